# clk_half paths too long at the slow library corner

Static timing of the Yosys netlist at ss (1.60 V, 100 C, ideal clocks, no wires) left 0.10 ns at 12.2 ns on a 16-bit Gray decode that fed a subtraction. After the band window began to sum the monitor count, the sum's 16-bit carry chain missed by 4.0 ns, and the frequency self-test's final 16-bit subtraction was as long. An unpipelined 16-bit ripple carry costs about 14 ns at that corner.

The wide monitor count is registered after its decode, the band sum adds the monitor count directly with a registered half-window flag, in 11 bits, which any band's result fits, and the self-test adds each cycle's increment of the count instead of subtracting at the end. Setup slack before layout is now 0.61 ns in clk_half, 1.18 ns in clk_fb, 3.87 ns in clk_mon and 1.86 ns in pclk at ss, and every hold check is met at ss, tt and ff. The reset's recovery checks fail on the unbuffered fanout of the synchronised resets, which the flow's buffering has to carry. No layout, clock tree or derate was run.
