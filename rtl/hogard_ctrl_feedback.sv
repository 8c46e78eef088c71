// Feedback clock domain: edge counts and reference watchdog

module hogard_ctrl_feedback #(
    parameter int WIDTH = 7,
    parameter int QUIET_LIMIT = 5
) (
    input  logic             clk_fb,
    input  logic             rst_n,
    input  logic             half_toggle,
    input  logic             ack_toggle,
    output logic [WIDTH-1:0] rise_gray,
    output logic [WIDTH-1:0] fall_gray,
    output logic             lost_toggle,
    output logic             ref_lost
);

    logic       half_seen;
    logic       half_last;
    logic       ack_seen;
    logic [2:0] quiet;
    logic       quiet_edge;
    logic       silent;
    logic       lost_next;

    // Count rising edges
    hogard_ctrl_gray_count #(.WIDTH(WIDTH)) rise_count (.clk(clk_fb), .rst_n, .gray(rise_gray));

    // Copy the count on the falling edge
    // The copy moves half a feedback period away from the rising count, so a sampler that sees
    // the ILFD phase near a rising edge can read a count that is not moving.
    always_ff @(negedge clk_fb or negedge rst_n)
        if (!rst_n) fall_gray <= '0;
        else        fall_gray <= rise_gray;

    // Watch the clk_half toggle
    hogard_ctrl_sync half_sync (.clk(clk_fb), .rst_n, .d(half_toggle), .q(half_seen));
    hogard_ctrl_sync ack_sync (.clk(clk_fb), .rst_n, .d(ack_toggle), .q(ack_seen));

    assign quiet_edge = half_seen != half_last;
    assign silent     = quiet == 3'(QUIET_LIMIT) && !quiet_edge;
    assign lost_next  = silent && lost_toggle == ack_seen ? ~lost_toggle : lost_toggle;

    // Raise a loss once clk_half has been quiet and hold it until clk_half acknowledges
    // A loss is raised again while the reference stays away after an acknowledge, so that a
    // second outage that starts before the first acknowledge arrives is still reported.
    always_ff @(posedge clk_fb or negedge rst_n)
        if (!rst_n) begin
            half_last   <= 1'b0;
            quiet       <= '0;
            lost_toggle <= 1'b0;
            ref_lost    <= 1'b0;
        end else begin
            half_last   <= half_seen;
            lost_toggle <= lost_next;
            ref_lost    <= lost_next ^ ack_seen;
            if (quiet_edge)
                quiet <= '0;
            else if (quiet != 3'(QUIET_LIMIT))
                quiet <= quiet + 1'b1;
        end

endmodule
