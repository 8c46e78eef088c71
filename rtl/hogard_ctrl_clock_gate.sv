// Clock gate

module hogard_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic open;

    // Latch the enable while the clock is low, so the gated clock never glitches
    always_latch
        if (!clk)
            open = enable;

    assign gated = clk && open;

endmodule
