// Gray count into another clock domain

module hogard_ctrl_gray_sync #(
    parameter int WIDTH = 16,
    parameter bit REGISTERED = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary;

    hogard_ctrl_sync #(.WIDTH(WIDTH)) sync (.clk, .rst_n, .d(gray), .q(gray_sync));

    // Decode, each bit the parity of the code bits at and above it
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
        assign binary[bit_index] = ^(gray_sync >> bit_index);
    end

    // Register a wide count, whose decode is a long chain
    if (REGISTERED) begin : late
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) count <= '0;
            else        count <= binary;
    end else begin : early
        assign count = binary;
    end

endmodule
