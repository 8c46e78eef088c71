// Host settings into the clk_half domain

module hogard_ctrl_command #(
    parameter int LEVELS = 17,
    parameter int EVENTS = 3,
    parameter logic [LEVELS-1:0] LEVELS_RESET = '0
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic [LEVELS+EVENTS-1:0] sent,
    input  logic                     request,
    output logic                     ack,
    output logic [LEVELS-1:0]        levels,
    output logic [EVENTS-1:0]        events,
    output logic                     update
);

    logic              request_seen;
    logic              arrived;
    logic              copy_clk;
    logic [EVENTS-1:0] written;

    hogard_ctrl_sync request_sync (.clk, .rst_n, .d(request), .q(request_seen));

    assign arrived = request_seen != ack;
    assign events  = update ? written : '0;

    // Copy a new snapshot, which the host side holds until the acknowledge returns
    hogard_ctrl_clock_gate copy_gate (.clk, .enable(arrived), .gated(copy_clk));

    always_ff @(posedge copy_clk or negedge rst_n)
        if (!rst_n) {levels, written} <= {LEVELS_RESET, EVENTS'(0)};
        else        {levels, written} <= sent;

    // Hand the events over for one cycle, after the settings written with them
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ack    <= 1'b0;
            update <= 1'b0;
        end else begin
            ack    <= request_seen;
            update <= arrived;
        end

endmodule
