// ============================================================================
// model_bench.sv : the macro model through a planned access sequence
// ============================================================================

`timescale 1ns/1ps

// The plan file holds "reset_release NS", "edges N" and one
// "access INDEX r|w ADDRESS DATA" line for each planned access, with the
// edge index counted from the first rising edge at 5 ns. Inputs move 8 ns
// after the edge before their own, as in the transistor benches.
module model_bench;

    localparam real PERIOD = 10.0;
    localparam real FIRST  = 5.0;
    localparam real SETTLE = 8.0;

    logic       clk = 1'b0, reset = 1'b0, we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    wire  [7:0] dout;
    wire        cal_done;

    sram32x8_model dut (.*);

    // plan
    real   release_ns;
    int    edges;
    int    count;
    int    index    [0:63];
    byte   kind     [0:63];
    int    address  [0:63];
    int    data     [0:63];

    // results
    logic [7:0] memory [0:31];
    bit         known  [0:31];
    real        last_change;
    int         cycles;

    initial begin
        string path, line, word;
        int    file, fields, k, a, d;
        byte   op;
        real   value;

        if (!$value$plusargs("plan=%s", path))
            $fatal(1, "model_bench: no +plan=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_bench: cannot open %s", path);
        release_ns = -1.0;
        edges = 0;
        count = 0;
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;
            if (word == "reset_release") begin
                if ($sscanf(line, "%s %f", word, value) != 2)
                    $fatal(1, "model_bench: garbled line '%s'", line);
                release_ns = value;
            end else if (word == "edges") begin
                if ($sscanf(line, "%s %d", word, edges) != 2)
                    $fatal(1, "model_bench: garbled line '%s'", line);
            end else if (word == "access") begin
                fields = $sscanf(line, "%s %d %c %d %d", word, k, op, a, d);
                if (fields != 5 || (op != "r" && op != "w") || count > 63)
                    $fatal(1, "model_bench: garbled line '%s'", line);
                index[count] = k;
                kind[count] = op;
                address[count] = a;
                data[count] = d;
                count++;
            end else
                $fatal(1, "model_bench: garbled line '%s'", line);
        end
        $fclose(file);
        if (release_ns < 0.0 || edges <= 0 || count == 0)
            $fatal(1, "model_bench: %s lacks reset_release, edges or accesses", path);
    end

    // ------------------------------------------------------------------------
    // Clock, reset and inputs
    // ------------------------------------------------------------------------

    initial begin
        #(FIRST);
        repeat (edges) begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #0.5;
        reset = 1'b1;
        #(release_ns - 0.5);
        reset = 1'b0;
    end

    initial begin
        #0;
        for (int n = 0; n < count; n++) begin
            #(FIRST + (index[n] - 1) * PERIOD + SETTLE - $realtime);
            we   = kind[n] == "w";
            addr = address[n];
            din  = kind[n] == "w" ? data[n] : 8'h00;
        end
        #(PERIOD);
        we = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Calibration and reads
    // ------------------------------------------------------------------------

    always @(dout)
        last_change = $realtime;

    initial begin
        cycles = 0;
        wait (reset === 1'b1);
        wait (reset === 1'b0);
        while (cal_done !== 1'b1) begin
            @(posedge clk or posedge cal_done);
            if (clk === 1'b1 && cal_done !== 1'b1)
                cycles++;
        end
        $display("cal_cycles = %0d", cycles);
        $display("code = %0d", dut.code);
    end

    initial begin
        real edge_time, access, worst, split, worst_split;
        int  words;

        for (int w = 0; w < 32; w++)
            known[w] = 1'b0;
        worst = -1.0;
        worst_split = 1.0e9;
        words = 0;
        #0;
        for (int n = 0; n < count; n++) begin
            edge_time = FIRST + index[n] * PERIOD;
            #(edge_time - $realtime);
            last_change = -1.0;
            #(PERIOD - 0.5);
            if (kind[n] == "w") begin
                memory[address[n]] = data[n];
                known[address[n]] = 1'b1;
                continue;
            end
            access = last_change > edge_time ? last_change - edge_time : -1.0;
            split = dut.core.split_mv;
            $display("read %0d at %.3f ns: expected %h got %h, access %.4f ns, split %.2f mV, code %0d",
                     address[n], edge_time, memory[address[n]], dout, access, split, dut.core.read_code);
            if (known[address[n]] && dout === memory[address[n]]) begin
                words++;
                if (access > worst)
                    worst = access;
            end
            if (split < worst_split)
                worst_split = split;
        end
        $display("words_ok = %0d", words);
        if (worst > 0.0)
            $display("access_ns = %.6f", worst);
        $display("split_mv = %.4f", worst_split);
        $finish;
    end

endmodule
