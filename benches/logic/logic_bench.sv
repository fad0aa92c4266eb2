// ============================================================================
// logic_bench.sv : self-checking controller bench around the model
// ============================================================================

`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD  = 10.0;
    localparam real SETTLE  = 2.0;     // pins move this long after a rise
    localparam real SAMPLE  = 9.0;     // dout is checked this long after a rise
    localparam real RELEASE = 7.5;     // reset release, mid-way through the low phase
    localparam int  WORDS   = 32;

    logic       clk   = 1'b0;
    logic       reset = 1'b1;
    logic [4:0] addr  = '0;
    logic [7:0] din   = '0;
    logic       we    = 1'b0;
    logic [7:0] dout;
    logic       cal_done;

    sram32x8_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Case and its expectations
    // ------------------------------------------------------------------------

    string case_name, expect_trials;
    int    expect_code, expect_cycles, accesses, seed;
    int    failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s (%0.3f ns)", case_name, message, $realtime);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name))     $fatal(1, "logic_bench: no +case");
        if (!$value$plusargs("code=%d", expect_code))   $fatal(1, "logic_bench: no +code");
        if (!$value$plusargs("cycles=%d", expect_cycles)) $fatal(1, "logic_bench: no +cycles");
        if (!$value$plusargs("trials=%s", expect_trials)) $fatal(1, "logic_bench: no +trials");
        if (!$value$plusargs("accesses=%d", accesses))  accesses = 0;
        if (!$value$plusargs("seed=%d", seed))          seed = 1;
    end

    // ------------------------------------------------------------------------
    // Reference memory and access monitor
    // ------------------------------------------------------------------------

    // An access counts when cal_done is high and reset low at its rising
    // edge. A reset asserted within 1.0 ns before the edge of a write, or in
    // the same time step, leaves that word either old or new.
    localparam real NEAR = 1.0;

    logic [7:0] memory   [WORDS];
    bit         known    [WORDS];
    bit         either   [WORDS];
    logic [7:0] other    [WORDS];
    logic [7:0] last_read;
    bit         read_valid = 1'b0;
    logic       done_at_fall = 1'b0;
    real        reset_rose = -100.0;
    int         checked_reads = 0;

    always @(posedge reset) reset_rose = $realtime;
    always @(negedge clk) #0.001 done_at_fall = cal_done;

    initial for (int w = 0; w < WORDS; w++) begin
        known[w]  = 1'b0;
        either[w] = 1'b0;
    end

    always @(posedge clk) begin
        logic       racing, taken, write;
        logic [4:0] a;
        logic [7:0] d;
        bit         check_read;
        real        edge_time;

        // Pins hold still for 2 ns after a rise, so 1 ps later they still show
        // what the edge saw, and a reset in the same step has been seen.
        edge_time = $realtime;
        #0.001;
        racing = done_at_fall === 1'b1 && edge_time - reset_rose <= NEAR;
        taken  = done_at_fall === 1'b1 && !racing && reset === 1'b0;
        write  = we;
        a      = addr;
        d      = din;
        check_read = 1'b0;

        // calibration reads row 0 and leaves dout undefined until a user read
        if (!taken)
            read_valid = 1'b0;

        if (racing && write === 1'b1) begin
            if (!either[a]) begin
                other[a]  = memory[a];
                either[a] = 1'b1;
            end
            memory[a] = d;
        end else if (taken && write === 1'b1) begin
            memory[a] = d;
            known[a]  = 1'b1;
            either[a] = 1'b0;
        end else if (taken && write === 1'b0) begin
            check_read = known[a];
            read_valid = 1'b0;
        end

        #(SAMPLE - 0.001);
        if (check_read) begin
            checked_reads++;
            if (either[a]) begin
                if (dout !== memory[a] && dout !== other[a])
                    fail($sformatf("word %0d read %h, neither %h nor %h", a, dout, other[a], memory[a]));
                memory[a] = dout;
                either[a] = 1'b0;
            end else if (dout !== memory[a]) begin
                fail($sformatf("word %0d read %h, expected %h", a, dout, memory[a]));
            end
            last_read  = dout;
            read_valid = 1'b1;
        end else if (read_valid && dout !== last_read) begin
            fail($sformatf("dout moved from %h to %h outside a read", last_read, dout));
        end
    end

    // ------------------------------------------------------------------------
    // Calibration watch
    // ------------------------------------------------------------------------

    // Rising edges from reset release to cal_done, and the margin result at
    // each falling edge, which ends the read launched at the rise before it.
    bit    counting = 1'b0;
    int    rises, falls;
    string trials;

    always @(posedge clk) if (counting) rises++;

    always @(negedge clk) if (counting) begin
        falls++;
        if (falls >= 5 && falls <= 7)
            trials = {trials, dut.margin_ok === 1'b1 ? "1" : dut.margin_ok === 1'b0 ? "0" : "x"};
    end

    int loads_at_done;

    always @(posedge cal_done) begin
        counting      = 1'b0;
        loads_at_done = dut.core.code_loads;
    end

    always @(negedge cal_done)
        if (reset !== 1'b1) fail("cal_done fell with reset low");

    // ------------------------------------------------------------------------
    // Pin drivers
    // ------------------------------------------------------------------------

    task automatic access(input bit write, input logic [4:0] a, input logic [7:0] d);
        @(posedge clk);
        #(SETTLE);
        we   = write;
        addr = a;
        din  = d;
    endtask

    task automatic random_access();
        int value;
        value = $random(seed);
        access(value[0], value[5:1], value[13:6]);
    endtask

    task automatic release_and_calibrate(input string label);
        @(posedge clk);
        #(RELEASE);
        reset    = 1'b0;
        rises    = 0;
        falls    = 0;
        trials   = "";
        counting = 1'b1;

        // traffic goes on while calibrating and must be ignored
        for (int cycle = 0; cycle < 20 && cal_done !== 1'b1; cycle++)
            random_access();
        if (cal_done !== 1'b1) begin
            fail($sformatf("%s: cal_done not raised within 20 cycles", label));
            counting = 1'b0;
            return;
        end
        access(1'b0, 5'd0, 8'h00);

        if (rises != expect_cycles)
            fail($sformatf("%s: cal_done after %0d rising edges, expected %0d", label, rises, expect_cycles));
        if (dut.cal_logic.code !== expect_code[2:0])
            fail($sformatf("%s: code %0d, expected %0d", label, dut.cal_logic.code, expect_code));
        if (trials != expect_trials)
            fail($sformatf("%s: trials %s, expected %s", label, trials, expect_trials));

        // the core's own code register takes one more edge, then stops
        repeat (2) @(posedge clk);
        if (dut.core.code_q !== expect_code[2:0])
            fail($sformatf("%s: core register holds code %0d, expected %0d", label, dut.core.code_q, expect_code));
        if (dut.core.code_loads - loads_at_done != 1)
            fail($sformatf("%s: code group clocked %0d times after cal_done, expected 1", label,
                           dut.core.code_loads - loads_at_done));
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    function automatic logic [7:0] word_value(input int w, input int pass);
        return (8'(w) * 8'd37 + 8'd11) ^ (pass[0] ? 8'hA5 : 8'h00);
    endfunction

    task automatic fill_and_check(input int pass);
        for (int w = 0; w < WORDS; w++) access(1'b1, 5'(w), word_value(w, pass));
        read_all();
    endtask

    task automatic read_all();
        for (int w = 0; w < WORDS; w++) access(1'b0, 5'(w ^ 5'h15), 8'h00);
    endtask

    task automatic all_known();
        for (int w = 0; w < WORDS; w++)
            if (!known[w]) fail($sformatf("word %0d never written", w));
    endtask

    // Reset 1.0, 0.5 and 0 ns before the edge of a write: the other words
    // keep their values and the addressed one is either old or new.
    task automatic reset_during_write();
        real advances [3] = '{1.0, 0.5, 0.0};
        fill_and_check(0);
        foreach (advances[k]) begin
            int target = 5 + 9 * k;
            access(1'b1, 5'(target), ~memory[target]);
            #(PERIOD - SETTLE - advances[k]);
            reset = 1'b1;
            repeat (2) @(negedge clk);
            release_and_calibrate($sformatf("reset %0.1f ns before a write", advances[k]));
            if (!either[target])
                fail($sformatf("word %0d not marked as written under reset", target));
            read_all();
            all_known();
        end
    endtask

    task automatic reset_in_traffic();
        real points [2] = '{3.7, 7.3};
        fill_and_check(0);
        foreach (points[k]) begin
            repeat (150) random_access();
            @(posedge clk);
            #(points[k]);
            reset = 1'b1;
            repeat (3) @(negedge clk);
            release_and_calibrate($sformatf("reset %0.1f ns after a rise in traffic", points[k]));
        end
        repeat (150) random_access();
        fill_and_check(1);
    endtask

    task automatic random_traffic();
        fill_and_check(0);
        repeat (accesses) random_access();
        read_all();
    endtask

    initial begin
        #0.001;
        repeat (2) @(posedge clk);
        release_and_calibrate("first calibration");

        // Icarus miscompiles a case on a string, hence the if chain
        if (case_name == "reset_write")        reset_during_write();
        else if (case_name == "reset_traffic") reset_in_traffic();
        else if (case_name == "random")        random_traffic();
        else                                   fill_and_check(0);

        access(1'b0, 5'd0, 8'h00);
        repeat (2) @(posedge clk);
        if (checked_reads == 0) fail("no read was checked");
        $display("checked_reads = %0d", checked_reads);
        $display("failures = %0d", failures);
        $display("finished %s", case_name);
        $finish;
    end

endmodule
