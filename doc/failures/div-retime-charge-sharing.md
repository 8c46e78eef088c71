# Divide-by-4: retime3 drooped before its clock edge

The jitter estimate put 1.08 ps of timing noise on each rising edge at retime3, the node of the divide-by-4's retiming flip-flop that sets the rising clk_fb edge, at ss (model, schematic, development run noise_ss2). Its edge shape showed the node leaving its high level about 730 ps before the clock edge (run c7_ss7 of the ilfd run folder). When retime2 rose in the clock's low phase, the device it drives shared retime3's charge with the node inside the stack, so retime3 drooped and floated until the clock edge, and the estimate counts the noise of the whole droop. The clocked device now sits next to retime3, and the stack devices are 2 um, which gives 84 fs at ss (run c7b_ss7) and 88 fs on the final netlists (run fin2_ss8). The divide-by-4 still divides by exactly 4 up to 3.64 GHz at ss, 4.72 GHz at tt and 5.87 GHz at ff, and its clk_fb edge follows the clock by 125, 100 and 80 ps (schematic, dividers bench, signoff sim run ilfddev.div2).
