// Results from the clk_half domain to the host clock

module hogard_ctrl_report #(
    parameter int WIDTH = 46
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] results,
    output logic             pending,
    input  logic             pclk,
    input  logic             presetn,
    output logic [WIDTH-1:0] captured
);

    logic [WIDTH-1:0] sent;
    logic             request;
    logic             ack_seen;
    logic             load;
    logic             load_clk;
    logic             request_seen;
    logic             request_last;
    logic             ack;
    logic             capture;
    logic             capture_clk;

    // Send a new copy once the last one has been taken
    hogard_ctrl_sync ack_sync (.clk, .rst_n, .d(ack), .q(ack_seen));

    assign load    = ack_seen == request && results != sent;
    assign pending = ack_seen != request || results != sent;

    hogard_ctrl_clock_gate load_gate (.clk, .enable(load), .gated(load_clk));

    always_ff @(posedge load_clk or negedge rst_n)
        if (!rst_n) sent <= '0;
        else        sent <= results;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)    request <= 1'b0;
        else if (load) request <= ~request;

    // Take the copy, which holds still until the acknowledge returns
    hogard_ctrl_sync request_sync (.clk(pclk), .rst_n(presetn), .d(request), .q(request_seen));

    assign capture = request_seen != request_last;

    hogard_ctrl_clock_gate capture_gate (.clk(pclk), .enable(capture), .gated(capture_clk));

    always_ff @(posedge capture_clk or negedge presetn)
        if (!presetn) captured <= '0;
        else          captured <= sent;

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            request_last <= 1'b0;
            ack          <= 1'b0;
        end else begin
            request_last <= request_seen;
            ack          <= request_seen;
        end

endmodule
