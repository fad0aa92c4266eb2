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
    // Asserted at once, released on the second falling edge after reset falls.
    always_ff @(negedge clk or posedge reset)
        if (reset) sync <= 2'b00;
        else       sync <= {sync[0], 1'b1};

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------

    // Trial code: bits already kept, the bit under test set, the rest clear
    logic [2:0] trial_code;
    assign trial_code = result | trial_bit;

    // Guard step: one code later (fewer replica cells), saturating at 0
    logic [2:0] sar_code, final_code;
    assign sar_code   = (margin_ok ? trial_code : result);
    assign final_code = (sar_code == 3'd0) ? 3'd0 : sar_code - 3'd1;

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
                    // margin_ok here is the latched result of the read launched one edge ago
                    if (margin_ok) result <= trial_code;
                    trial_bit <= trial_bit >> 1;
                    if (trial_bit == 3'b001) state <= DONE;
                end
                default: state <= DONE;
            endcase
        end

    // ------------------------------------------------------------------------
    // Core-side outputs
    // ------------------------------------------------------------------------

    // Every core-side register takes its value on the falling edge and has no
    // asynchronous reset, so a reset close to a rising edge never changes what
    // the core samples on that edge.
    logic       user;
    logic [2:0] code_q;
    logic       ref_we_q, cal_q, cal_we_q;
    logic [2:0] code_next;

    always_comb begin
        code_next = code_q;
        case (state)
            WAIT:    code_next = 3'd0;
            WRITE:   code_next = trial_bit | result;
            TRIAL:   code_next = (trial_bit == 3'b001) ? final_code
                                                       : (sar_code | (trial_bit >> 1));
            default: ;
        endcase
    end

    always_ff @(negedge clk) begin
        user     <= (state == DONE) || (state == TRIAL && trial_bit == 3'b001);
        ref_we_q <= (state == WAIT && sync[1]);
        cal_we_q <= (state == WAIT && sync[1]);
        cal_q    <= !((state == DONE) || (state == TRIAL && trial_bit == 3'b001));
        code_q   <= code_next;
    end

    // Input multiplexer
    assign addr     = user ? addr_in : 5'd0;
    assign din      = user ? din_in  : 8'h00;
    assign we       = user ? we_in   : cal_we_q;
    assign code     = code_q;
    assign ref_we   = ref_we_q;
    assign cal      = cal_q;
    assign cal_done = user;

endmodule
