// ILFD cycle count in the sampling clock's domain

module hogard_ctrl_ilfd_phase #(
    parameter int WIDTH = 7,
    parameter logic [1:0] STATE_AT_RISE = 2'd2,
    parameter bit COUNT_DOWN = 1'b1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [1:0]       fb_state,
    input  logic [WIDTH-1:0] rise_gray,
    input  logic [WIDTH-1:0] fall_gray,
    output logic [WIDTH+1:0] cycles
);

    logic [1:0]       state;
    logic [1:0]       phase;
    logic [WIDTH-1:0] rise_count;
    logic [WIDTH-1:0] fall_count;
    logic [WIDTH-1:0] periods;

    // Sample the divider state and both counts on the same edge
    hogard_ctrl_sync #(.WIDTH(2)) state_sync (.clk, .rst_n, .d(fb_state), .q(state));
    hogard_ctrl_gray_sync #(.WIDTH(WIDTH)) rise_sync (.clk, .rst_n, .gray(rise_gray), .count(rise_count));
    hogard_ctrl_gray_sync #(.WIDTH(WIDTH)) fall_sync (.clk, .rst_n, .gray(fall_gray), .count(fall_count));

    // Number the ILFD cycles from the rising edge of clk_fb
    assign phase = COUNT_DOWN ? STATE_AT_RISE - state : state - STATE_AT_RISE;

    // Take whichever count was still when the state was sampled
    // The rising count moves at phase 0 and the falling copy at phase 2. Phase 0 reads the
    // copy plus one, because the copy has not yet taken the edge that began this period.
    always_comb
        case (phase)
            2'd0:    periods = fall_count + 1'b1;
            2'd3:    periods = fall_count;
            default: periods = rise_count;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cycles <= '0;
        else        cycles <= {periods, phase};

endmodule
