* HOGARD injection-locked divide-by-5

.subckt hogard_ilfd vdd vss inj ilfd0 ilfd1 ilfd2 ilfd3 ib_ilfd ilfd_out

* Every fingered device has fingers of 7 um or more, so that its finger width falls in the same
* model bin as its total width. Ratios are set by finger counts and by resistor widths.

* run the five-stage ring on the shared tail
Xringp1 ring2 ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16 $ self-loaded, 640 MHz at code 8 with about 1 V across the ring
Xringn1 ring2 ring1 tail vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ 0.4 of the pull-up, centred trip point at that supply
Xringp2 ring3 ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16
Xringn2 ring3 ring2 tail vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
Xringp3 ring4 ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16
Xringn3 ring4 ring3 tail vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
Xringp4 ring5 ring4 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16
Xringn4 ring5 ring4 tail vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
Xringp5 ring1 ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16
Xringn5 ring1 ring5 tail vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18

* inject the tank into the tail current
Xinjector tail gate source vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=3.915 as=3.915 pd=27.87 ps=27.87 $ low Vt, saturated at ss, two fingers so that one drain strip loads tail and shunts less injection
Xbypass source vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF, grounds the injector source at 3.2 GHz
Xcouple gate inj sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, passes about 0.9 of the tank swing to the gate, bottom plate on the tank
Xgateres bias gate vss sky130_fd_pr__res_high_po_0p35 l=3 $ about 3.7 kOhm, corner near 80 MHz, gate settles in about 2 ns

* take the reference and filter it
* The 10 MOhm and 34 pF put a pole near 500 Hz between hogard_bias and the ring's current, so the
* bias noise is filtered before it sets the ring's speed. Nothing on pquiet moves with the ring or the code.
Xref ib_ilfd ib_ilfd ref_deg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ 2 units of 10 uA, low Vt keeps ib_ilfd above 0.6 V at ss
Xref_r vdd ref_deg vss sky130_fd_pr__res_high_po_0p69 l=30 $ about 0.3 V of degeneration at 20 uA
Xfilter ib_ilfd pquiet vss sky130_fd_pr__res_xhigh_po_0p35 l=1750 $ about 10 MOhm
Xcap vdd pquiet vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=10 nf=40 ad=59.45 as=59.45 pd=421.9 ps=421.9 $ about 34 pF, inverted at the gate's 1 V below vdd

* copy the reference into the nMOS mirror
Xcopy bias pquiet copy_deg vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=48 ad=56.84 as=56.84 pd=406.2 ps=406.2 $ 48 units, 480 uA, 1.7 times the tail at code 8, so its noise counts less
Xcopy_r vdd copy_deg vss sky130_fd_pr__res_high_po_5p73 l=10 $ 1/24 of Xref_r
Xshift bias mirror vss sky130_fd_pr__res_high_po_1p41 l=0.51 $ lifts the injector gate about 0.19 V above the mirror, so the injector stays saturated
Xdiode mirror mirror diode_deg vss sky130_fd_pr__nfet_01v8 w=424 l=1 nf=53 ad=62.44 as=62.44 pd=446.2 ps=446.2 $ 53 units of 9.1 uA, 640 MHz at code 8 with the drawn ring's wire
Xdiode_r diode_deg vss vss sky130_fd_pr__res_high_po_5p73 l=7.7 $ about 0.27 V at ss, degeneration cuts the mirror's flicker noise

* bypass the filter for 10 to 15 us after the bias starts
* The timer charges from a copy of the reference, so it starts with hogard_bias, and the inverter
* chain resets it once ib_ilfd has risen towards vdd with the bias off.
Xfast ib_ilfd start pquiet vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tracks the bias within a fraction of a microsecond
Xtimer timer ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 1 uA
Xtimer_cap vss timer vss vss sky130_fd_pr__nfet_01v8 w=80 l=10 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ about 7 pF
Xstartp start timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
Xstartn start timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xidlep running ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trips at 1.01 to 1.04 V, above ib_ilfd's 0.64 to 0.91 V while the bias runs
Xidlen running ib_ilfd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
Xstopp stopped running vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
Xstopn stopped running vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xreset timer stopped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* invert the code bits
* Code 0 is the fastest, because a low bit turns its branch on.
Xcodep0 on0 ilfd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
Xcoden0 on0 ilfd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xcodep1 on1 ilfd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcoden1 on1 ilfd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcodep2 on2 ilfd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcoden2 on2 ilfd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcodep3 on3 ilfd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcoden3 on3 ilfd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink the tail current in 24 base units and 15 switched units
* A branch that is off is steered to vdd rather than cut, so its unit stays saturated and its gate
* charge does not kick the mirror at a code change.
Xbase source mirror base_deg vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=24 ad=29 as=29 pd=207.2 ps=207.2 $ 24 units, sets the slowest code
Xbase_r base_deg vss vss sky130_fd_pr__res_high_po_5p73 l=18.14 $ 1/24 of a unit resistor
Xbit0 branch0 mirror bit0_deg vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit
Xbit0_r bit0_deg vss vss sky130_fd_pr__res_high_po_0p35 l=27.33 $ unit resistor, about 27 kOhm, 0.24 V at 9.1 uA
Xswitch0 branch0 on0 source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mV at 7.5 uA
Xdump0 branch0 ilfd0 vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Xswitch0
Xbit1 branch1 mirror bit1_deg vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ 2 units
Xbit1_r bit1_deg vss vss sky130_fd_pr__res_high_po_0p69 l=26.83 $ twice the width of the unit resistor
Xswitch1 branch1 on1 source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump1 branch1 ilfd1 vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbit2 branch2 mirror bit2_deg vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ 4 units
Xbit2_r bit2_deg vss vss sky130_fd_pr__res_high_po_1p41 l=27.41
Xswitch2 branch2 on2 source vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdump2 branch2 ilfd2 vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbit3 branch3 mirror bit3_deg vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ 8 units
Xbit3_r bit3_deg vss vss sky130_fd_pr__res_high_po_2p85 l=27.66
Xswitch3 branch3 on3 source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdump3 branch3 ilfd3 vdd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer the ring to full swing
Xcouplebuf ring1 bufin sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ about 23 fF, several times the first gate so the edge at buf stays steep
Xselfbias buf bufin vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 47 kOhm, holds the first inverter at its trip point
Xbuf1p buf bufin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge at buf, no larger because its load on ring1 narrows the lock range
Xbuf1n buf bufin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuf2p ilfd_out buf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the div4 clock inputs, about 15 fF
Xbuf2n ilfd_out buf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends hogard_ilfd
