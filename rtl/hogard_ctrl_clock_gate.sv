// Clock gate

module hogard_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    // Use the kit's integrated clock gate in synthesis
    // Mapped apart, the latch and AND gate became a NAND gate and an inverter, and the flow cloned
    // that inverter beside every gated register before it built the clock trees.
    sky130_fd_sc_hd__dlclkp_1 latch_and (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic open;

    // Latch the enable while the clock is low, so the gated clock never glitches
    always_latch
        if (!clk)
            open = enable;

    assign gated = clk && open;
`endif

endmodule
