# Clock gates mapped as a NAND gate and cloned inverters

The first routed hogard_ctrl (development run build/dev/flow/run2, stock flow on sky130hd) had 666 clock inverters. Yosys had mapped each latch-and-AND clock gate of the RTL into a latch, a NAND gate and an inverter, and the clock tree step's repair_clock_inverters cloned that inverter beside every register it clocked. The tree builder then skipped each cloned net as a single sink (CTS-0041) and buffered the NAND gate's output instead, so every gated register hung from its own inverter. Timing still closed at 80 MHz, but the block had 5779 instances with its tap cells, and the flow took 1000 CPU-s and 402 s of wall time in detailed routing alone.

Under SYNTHESIS, hogard_ctrl_clock_gate now instantiates the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), which holds the same latch and AND gate in one cell and which the tree builder treats as a gate. Icarus still simulates the latch and AND gate. In development run build/dev/flow/run3 the block had 7 clock gate cells and 59 clock inverters, and the flow took 593 CPU-s.
