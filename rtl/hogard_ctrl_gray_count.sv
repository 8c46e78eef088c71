// Free-running Gray counter

module hogard_ctrl_gray_count #(
    parameter int WIDTH = 7
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic             odd;
    logic [WIDTH-1:0] lower_ones;
    logic [WIDTH-1:0] flip;

    // Count in Gray code directly, one flip-flop a bit
    // With even parity the lowest bit flips, otherwise the bit above the lowest one that is set.
    // When only the top bit is left it flips itself, which wraps the count.
    assign odd        = ^gray;
    assign lower_ones = gray & -gray;

    always_comb begin
        if (!odd)
            flip = WIDTH'(1);
        else if (lower_ones[WIDTH-1])
            flip = lower_ones;
        else
            flip = lower_ones << 1;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) gray <= '0;
        else        gray <= gray ^ flip;

endmodule
