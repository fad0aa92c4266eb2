// ============================================================================
// sram_cal.sv : replica code calibration and input multiplexer
// ============================================================================

`timescale 1ns/1ps

module sram_cal (
    input  logic       clk,
    input  logic       reset,
    input  logic [4:0] addr_in,
    input  logic [7:0] din_in,
    input  logic       we_in,
    input  logic       margin_ok,
    output logic [4:0] addr,
    output logic [7:0] din,
    output logic       we,
    output logic [2:0] code,
    output logic       ref_we,
    output logic       cal,
    output logic       cal_done
);

    // ------------------------------------------------------------------------
    // Sequence states
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        WAIT  = 3'd0,
        WRITE = 3'd1,
        TRIAL = 3'd2,
        DONE  = 3'd3
    } state_t;

    state_t     state;
    logic [1:0] sync;
    logic [2:0] trial_bit;
    logic [2:0] result;

    // Reset synchroniser
    always_ff @(negedge clk or posedge reset)
        if (reset) sync <= 2'b00;
        else       sync <= {sync[0], 1'b1};

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------

    logic [2:0] trial_code;
    assign trial_code = result | trial_bit;

    // Guard step, saturating at code 0
    logic [2:0] sar_code, final_code;
    assign sar_code   = margin_ok ? trial_code : result;
    assign final_code = (sar_code == 3'd0) ? 3'd0 : sar_code - 3'd1;

    logic last_trial;
    assign last_trial = (state == TRIAL) && (trial_bit == 3'b001);

    // margin_ok is read only in TRIAL, at the falling edge that ends the trial
    // read, because the amplifier clears it in the precharge that follows.
    always_ff @(negedge clk or posedge reset)
        if (reset) begin
            state     <= WAIT;
            trial_bit <= 3'b100;
            result    <= 3'b000;
        end else begin
            case (state)
                WAIT:  if (sync[1]) state <= WRITE;
                WRITE: state <= TRIAL;
                TRIAL: begin
                    result    <= sar_code;
                    trial_bit <= trial_bit >> 1;
                    if (last_trial) state <= DONE;
                end
                default: state <= DONE;
            endcase
        end

    // ------------------------------------------------------------------------
    // Core-side registers
    // ------------------------------------------------------------------------

    logic       user, hold;
    logic [2:0] code_q;
    logic       ref_we_q, cal_q;
    logic [2:0] code_next;
    logic       handover;

    assign handover = (state == DONE) || last_trial;

    always_comb begin
        code_next = code_q;
        case (state)
            WAIT:    code_next = 3'd0;
            WRITE:   code_next = trial_code;
            TRIAL:   code_next = last_trial ? final_code : (sar_code | (trial_bit >> 1));
            default: ;
        endcase
    end

    // A reset close to a rising edge must not let the core sample a user write
    // with some address or data bits already taken from the sequencer. Reset
    // therefore turns only the write strobe off at once (user), while the
    // address and data select (hold) is set towards the user's pins and passes
    // to the sequencer on a falling edge.
    always_ff @(negedge clk or posedge reset)
        if (reset) user <= 1'b0;
        else       user <= handover;

    always_ff @(negedge clk or posedge reset)
        if (reset) hold <= 1'b1;
        else       hold <= handover;

    always_ff @(negedge clk or posedge reset)
        if (reset) begin
            ref_we_q <= 1'b0;
            cal_q    <= 1'b0;
            code_q   <= 3'd0;
        end else begin
            ref_we_q <= (state == WAIT) && sync[1];
            cal_q    <= !handover;
            code_q   <= code_next;
        end

    // ------------------------------------------------------------------------
    // Input multiplexer
    // ------------------------------------------------------------------------

    // Reset also forces the outputs directly. In simulation a register takes
    // its asynchronous reset only on an edge of reset or of its own clock, so
    // a reset held from time 0 left the outputs unknown at the first rising
    // edge.
    logic select, enable;
    assign select = hold || reset;
    assign enable = user && !reset;

    assign addr     = select ? addr_in : 5'd0;
    assign din      = select ? din_in  : 8'h00;
    assign we       = enable ? we_in   : 1'b0;
    assign code     = reset ? 3'd0 : code_q;
    assign ref_we   = ref_we_q && !reset;
    assign cal      = cal_q && !reset;
    assign cal_done = enable;

endmodule
