* HOGARD injection-locked divide-by-5

.subckt hogard_ilfd vdd vss inj ilfd0 ilfd1 ilfd2 ilfd3 ib_ilfd ilfd_out

* five-stage ring on the shared tail
Xringp1 ring2 ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ self-loaded, runs 640 MHz at code 8 with about 1 V across the ring, leaving the tail headroom
Xringn1 ring2 ring1 tail vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ about 0.4 of the pull-up, for a centred trip point at that supply
Xringp2 ring3 ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xringn2 ring3 ring2 tail vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
Xringp3 ring4 ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xringn3 ring4 ring3 tail vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
Xringp4 ring5 ring4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xringn4 ring5 ring4 tail vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
Xringp5 ring1 ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xringn5 ring1 ring5 tail vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* injector and current sink
Xinjector tail gate source vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ short for gain at 3.2 GHz, about 8 fF at the gate
Xsink source mirror vss vss sky130_fd_pr__nfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ long and wide, stays saturated while the source node rises under injection
Xbypass source vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, grounds the injector source at 3.2 GHz
Xcouple inj gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 76 fF, passes about 0.9 of the tank swing to the gate
Xgateres bias gate vss sky130_fd_pr__res_high_po_0p35 l=120 $ about 120 kOhm, corner near 16 MHz with the coupling cap

* reference and bias DAC
* Code 0 is the fastest, because a low bit turns its branch on.
* Every mirror pMOS is the same 2.5/1.25 unit, repeated rather than fingered, because the kit picks
* its model bin by total width and nf>1 devices land in the wrong bin.
Xref0 ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 8 units carry the 20 uA reference, 2.5 uA each
Xref1 ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xref2 ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xref3 ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xref4 ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xref5 ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xref6 ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xref7 ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase0 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 24 units always on, set the slowest code
Xbase1 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase2 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase3 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase4 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase5 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase6 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase7 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase8 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase9 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase10 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase11 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase12 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase13 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase14 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase15 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase16 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase17 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase18 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase19 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase20 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase21 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase22 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbase23 bias ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xunit0_0 branch0 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ bit 0, 1 unit
Xswitch0 bias ilfd0 branch0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, it carries at most 20 uA
Xunit1_0 branch1 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ bit 1, 2 units
Xunit1_1 branch1 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xswitch1 bias ilfd1 branch1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit2_0 branch2 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ bit 2, 4 units
Xunit2_1 branch2 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xunit2_2 branch2 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xunit2_3 branch2 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xswitch2 bias ilfd2 branch2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit3_0 branch3 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ bit 3, 8 units
Xunit3_1 branch3 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xunit3_2 branch3 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xunit3_3 branch3 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xunit3_4 branch3 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xunit3_5 branch3 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xunit3_6 branch3 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xunit3_7 branch3 ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xswitch3 bias ilfd3 branch3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshift bias mirror vss sky130_fd_pr__res_high_po_1p41 l=23.5 $ about 5.7 kOhm, puts the injector source near 0.3 V at code 8
Xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as the sink

* output buffer
Xcouplebuf ring1 bufin sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ about 14 fF, the ring swings between 0.7 V and vdd
Xselfbias buf bufin vss sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kOhm, holds the first inverter at its trip point
Xbuf1p buf bufin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, under 3 fF on ring1
Xbuf1n buf bufin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbuf2p ilfd_out buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the div4 clock input, about 10 fF
Xbuf2n ilfd_out buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hogard_ilfd
