* Monitor divide-by-32 from one tank node

.subckt hogard_div32 vdd vss mon_en tank clk_mon

* enable and power switch
xp0 mon_en_b mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xn0 mon_en_b mon_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xswitch vmon mon_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ header for the whole divider, a few tens of mV drop at ss
xdecap vss vmon vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.3 pF on the switched rail
* Ground the rail while idle. A floating rail leaves every node of the divider on leakage alone,
* which the tank then drives through the input capacitor and the simulator crawls.
xrailoff vmon mon_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drains the decap in a few ns, off while running

* input coupling and self-bias
xcouple tank gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, several times the gate so the tank swing reaches it
xbias gate amp vss sky130_fd_pr__res_high_po_0p35 l=40 $ about 40 kOhm, high-pass corner well below 2.9 GHz
xbalance tank vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 22 fF, matches the ILFD's input load on the other tank node
xpamp amp gate vmon vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gain at 3.85 GHz from 0.35 V peak at ss, bias current sets the power
xnamp amp gate vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of xpamp, trip point near mid-rail

* squaring inverter
xpsquare clock amp vmon vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same ratio as the amplifier, so its threshold tracks the bias point
xnsquare clock amp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of xpsquare

* five stages
x1 vmon vss clock div2 div2_b hogard_tspc_div2
x2 vmon vss div2 div4 div4_b hogard_tspc_div2
x3 vmon vss div4 div8 div8_b hogard_tspc_div2
x4 vmon vss div8 div16 div16_b hogard_tspc_div2
x5 vmon vss div16 div32 div32_b hogard_tspc_div2

* output driver and hold
xpout clk_mon div32_b vmon vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF logic input at 100 MHz
xnout clk_mon div32_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold clk_mon mon_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds clk_mon low while the rail is off

.ends hogard_div32
