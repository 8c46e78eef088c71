* Feedback divide-by-4

.subckt hogard_div4 vdd vss clk clk_fb fb_state0 fb_state1

* ripple stages
xfirst vdd vss clk half half_b hogard_tspc_div2
xsecond vdd vss half quarter quarter_b hogard_tspc_div2

* retiming flip-flop on clk
* quarter settles two leaf delays after clk, so it is sampled again on the next clk edge.
* clk_fb then rises one clk-to-q delay after clk, one ILFD period later than quarter.
xp1 retime_stack1 quarter vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ series pair with xp2, as in the leaf
xp2 retime1 clk retime_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as xp1
xn1 retime1 quarter vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp3 retime2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum precharge
xn2 retime2 retime1 retime_stack2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ evaluate stack, as in the leaf
xn3 retime_stack2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as xn2
xp4 retime3 retime2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ falling clk_fb edge, not compared
xn4 retime3 retime2 retime_stack3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rising clk_fb edge path, clock load kept at one leaf
xn5 retime_stack3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as xn4

* feedback clock driver
xp6 clk_fb retime3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 20 fF (PFD and logic), limited by what retime3 can drive
xn6 clk_fb retime3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of xp6

* state outputs
xp7 fb_state0 half_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF logic input, not timing critical
xn7 fb_state0 half_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp8 fb_state1 quarter_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xp7
xn8 fb_state1 quarter_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends hogard_div4
