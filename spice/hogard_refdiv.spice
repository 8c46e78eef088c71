* Reference buffer and divide-by-2

.subckt hogard_refdiv vdd vss ref_in ref clk_half

* input buffer
xp1 ref_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small load on the off-block driver, fan-out near 3 into xp2 and xp3
xn1 ref_b ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half of xp1
xp2 ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 10 fF PFD input, edges well under the 100 ps at ref_in
xn2 ref ref_b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ half of xp2

* divider clock, kept off the PFD's edge
xp3 clock ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one divider clock input
xn3 clock ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* divide-by-2
xhalf vdd vss clock half half_b hogard_tspc_div2

* logic clock driver
xp4 clk_half half vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 20 fF logic clock, edges near 60 ps
xn4 clk_half half vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of xp4

.ends hogard_refdiv
