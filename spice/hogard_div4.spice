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
xp3 retime2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges the larger retime3 gates within the low phase
xn2 retime2 retime1 retime_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xn3 retime_stack2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xn2
xp4 retime3 retime2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling clk_fb edge, not compared
* The clocked device sits next to retime3, so that retime3 shares no charge with the stack when
* retime2 rises in the low phase and falls only on the clock edge.
xn5 retime3 clk retime_stack3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising clk_fb edge, wide for a steep edge with little timing noise
xn4 retime_stack3 retime2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xn5

* feedback clock driver
xp6 clk_fb retime3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 20 fF (PFD and logic) and 12 fF of wire
xn6 clk_fb retime3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half of xp6

* state outputs
xp7 fb_state0 half_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF logic input, not timing critical
xn7 fb_state0 half_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp8 fb_state1 quarter_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xp7
xn8 fb_state1 quarter_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends hogard_div4
