// Exact-ratio test in the clk_mon domain

module hogard_ctrl_ratio #(
    parameter int WIDTH = 7,
    parameter int SHORT_WINDOW = 40,
    parameter int LONG_WINDOW = 160
) (
    input  logic             clk_mon,
    input  logic             rst_n,
    input  logic [1:0]       fb_state,
    input  logic [WIDTH-1:0] rise_gray,
    input  logic [WIDTH-1:0] fall_gray,
    input  logic             request_toggle,
    input  logic             long_window,
    output logic             done_toggle,
    output logic [WIDTH+1:0] result
);

    logic [WIDTH+1:0] cycles;
    logic [WIDTH+1:0] first;
    logic [7:0]       remaining;
    logic             request_seen;
    logic             long_seen;
    logic             running;

    hogard_ctrl_ilfd_phase #(.WIDTH(WIDTH)) phase (
        .clk(clk_mon), .rst_n, .fb_state, .rise_gray, .fall_gray, .cycles
    );

    hogard_ctrl_sync #(.WIDTH(2)) request_sync (
        .clk(clk_mon), .rst_n, .d({request_toggle, long_window}), .q({request_seen, long_seen})
    );

    // Count ILFD cycles over a whole number of clk_mon cycles
    always_ff @(posedge clk_mon or negedge rst_n)
        if (!rst_n) begin
            first       <= '0;
            remaining   <= '0;
            running     <= 1'b0;
            done_toggle <= 1'b0;
            result      <= '0;
        end else if (!running) begin
            if (request_seen != done_toggle) begin
                first     <= cycles;
                remaining <= 8'(long_seen ? LONG_WINDOW - 1 : SHORT_WINDOW - 1);
                running   <= 1'b1;
            end
        end else if (remaining == '0) begin
            result      <= cycles - first;
            done_toggle <= request_seen;
            running     <= 1'b0;
        end else begin
            remaining <= remaining - 1'b1;
        end

endmodule
