# Logic power five times its budget

The first synthesis on sky130hd had 1034 flip-flops, and OpenSTA estimated 5.1 mW at 10 % toggle activity, 86 % of it flip-flop internal power (Yosys netlist, tt, no clock tree). Each flip-flop costs about 41 fJ a clock cycle, so the 1 mW budget holds only about 250 flip-flops clocked at 80 MHz, and every block of the first version was clocked all the time.

The ILFD cycle counts became 9 bits (modulo 512, which every expected count clears), the clk_fb counter counts in Gray code directly, the host settings cross as a snapshot instead of a synchroniser a bit, and a decode register was dropped. Seven clock gates stop the sequencer and the registers that load only on events. A lock detector clocked 8 cycles in 32 lets the sequencer sleep in lock. The estimate in lock is now 0.46 mW of flip-flops plus 0.05 to 0.59 mW of combinational logic, depending on whether only the always-clocked paths toggle or every net at 10 % (0.5 to 1.06 mW). With every clock running, as while calibrating, it is about 3.6 mW. These figures come from OpenSTA's per-cell power of the Yosys netlist, with each gated flip-flop scaled by its gate's duty in lock. They include no clock tree, no wires and no activity from a gate-level simulation, so the budget is not shown to be met.
