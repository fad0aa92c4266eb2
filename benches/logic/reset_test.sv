// ============================================================================
// reset_test.sv : sram_cal outputs defined from reset onwards
// ============================================================================

`timescale 1ns/1ps

module reset_lane #(
    parameter int  LANE        = 0,
    parameter bit  CLOCK_HIGH  = 0,     // clock level at time 0
    parameter bit  RESET_AT_0  = 0,     // reset high from time 0, no edge
    parameter real FIRST_RESET = 0.0    // otherwise the first assertion, ns
) ();

    localparam real PERIOD = 10.0;
    localparam int  PHASES = 10;

    // Assertion from its rising edge (negative ahead of it) and release after a rise, ns
    real assert_phase  [PHASES] = '{-1.0, -0.5, -0.1, 0.0, 0.1, 2.5, 5.0, 5.1, 7.5, 9.9};
    real release_phase [PHASES] = '{7.5, 5.0, 0.0, 2.5, 9.9, 5.1, 7.5, 0.1, 5.0, 7.5};

    logic       clk       = CLOCK_HIGH;
    logic       reset     = RESET_AT_0;
    logic [4:0] addr_in   = '0;
    logic [7:0] din_in    = '0;
    logic       we_in     = 1'b0;
    logic       margin_ok = 1'b0;

    logic [4:0] addr;
    logic [7:0] din;
    logic       we, ref_we, cal, cal_done;
    logic [2:0] code;

    sram_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Margin amplifier stand-in
    // ------------------------------------------------------------------------

    // Reads at or below the limit pass; 8 never passes. The result is valid
    // 2 ns after the rise and cleared 0.2 ns after the fall, as in the core.
    int pass_limit = 3;

    logic [2:0] sampled_code;
    logic       sampled_cal;

    always @(posedge clk) begin
        sampled_code = code;
        sampled_cal  = cal;
        #2.0 margin_ok = sampled_cal && (sampled_code <= pass_limit);
        #3.2 margin_ok = 1'b0;
    end

    // ------------------------------------------------------------------------
    // User traffic
    // ------------------------------------------------------------------------

    // Pins change 2 ns after each rise, inside the 1.0 ns / 0.3 ns window
    int seed = 2026 + LANE;

    always @(posedge clk) begin
        #2.0;
        addr_in = $random(seed) % 32;
        din_in  = $random(seed) % 256;
        we_in   = $random(seed) % 2;
    end

    // ------------------------------------------------------------------------
    // Unknown-output monitor
    // ------------------------------------------------------------------------

    // Armed by the first clock edge of either polarity after the first
    // assertion of reset, and never disarmed.
    bit asserted = RESET_AT_0;
    bit armed    = 1'b0;
    int unknown  = 0;

    always @(posedge reset) asserted = 1'b1;
    always @(clk) if (asserted) armed = 1'b1;

    task automatic check(input string when_seen);
        string ports = "";
        if ($isunknown(addr))     ports = {ports, " addr"};
        if ($isunknown(din))      ports = {ports, " din"};
        if ($isunknown(we))       ports = {ports, " we"};
        if ($isunknown(code))     ports = {ports, " code"};
        if ($isunknown(ref_we))   ports = {ports, " ref_we"};
        if ($isunknown(cal))      ports = {ports, " cal"};
        if ($isunknown(cal_done)) ports = {ports, " cal_done"};
        if (ports != "") begin
            unknown++;
            if (unknown <= 5)
                $display("reset_test: lane %0d unknown output at %0.3f ns (%s):%s",
                         LANE, $realtime, when_seen, ports);
        end
    endtask

    // Outputs move only at events, so a check 1 ps after every edge and
    // every output change covers the whole time after arming.
    always @(clk) if (armed) #0.001 check("clock edge");
    always @(addr or din or we or code or ref_we or cal or cal_done)
        if (armed) #0.001 check("output change");

    // ------------------------------------------------------------------------
    // Reset schedule
    // ------------------------------------------------------------------------

    bit finished = 1'b0;
    int calibrations = 0;

    always @(posedge cal_done) calibrations++;

    task automatic wait_rise_then(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    initial begin
        if (!RESET_AT_0) begin
            #(FIRST_RESET) reset = 1'b1;
        end
        wait_rise_then(release_phase[0]);
        reset = 1'b0;

        for (int phase = 0; phase < PHASES; phase++) begin
            pass_limit = (LANE + phase) % 9;
            repeat (12 + phase % 3) @(posedge clk);

            // assert at the phase, counted from the rise it leads or follows
            if (assert_phase[phase] < 0.0) wait_rise_then(PERIOD + assert_phase[phase]);
            else                           wait_rise_then(assert_phase[phase]);
            reset = 1'b1;

            repeat (1 + phase % 3) @(negedge clk);
            wait_rise_then(release_phase[phase]);
            reset = 1'b0;
        end

        repeat (12) @(posedge clk);
        finished = 1'b1;
    end

endmodule


module reset_test;

    // Lanes: reset from time 0 with either clock level, reset before the
    // first edge, and reset first asserted after traffic has started.
    reset_lane #(.LANE(0), .CLOCK_HIGH(0), .RESET_AT_0(1))                     lane0 ();
    reset_lane #(.LANE(1), .CLOCK_HIGH(1), .RESET_AT_0(1))                     lane1 ();
    reset_lane #(.LANE(2), .CLOCK_HIGH(0), .RESET_AT_0(0), .FIRST_RESET(1.0))  lane2 ();
    reset_lane #(.LANE(3), .CLOCK_HIGH(1), .RESET_AT_0(0), .FIRST_RESET(4.9))  lane3 ();
    reset_lane #(.LANE(4), .CLOCK_HIGH(0), .RESET_AT_0(0), .FIRST_RESET(37.3)) lane4 ();

    initial begin
        wait (lane0.finished && lane1.finished && lane2.finished && lane3.finished && lane4.finished);
        $display("reset_test: calibrations %0d %0d %0d %0d %0d", lane0.calibrations,
                 lane1.calibrations, lane2.calibrations, lane3.calibrations, lane4.calibrations);
        $display("unknown_outputs = %0d", lane0.unknown + lane1.unknown + lane2.unknown
                                          + lane3.unknown + lane4.unknown);
        $display("finished reset_test");
        $finish;
    end

endmodule
