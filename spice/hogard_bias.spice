* HOGARD bias generator

.subckt hogard_bias vdd vss en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2

* Enable inverter
XMenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only, 2x for balanced edges
XMenn en_n en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Beta multiplier, constant gm with K = 4
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nMOS, L = 2 for matching and low CLM
XM2 pbias nbias source_r vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ K = 4 units, gm = 1/Rs
XRs source_r vss vss sky130_fd_pr__res_high_po w=1 l=24.77 $ Rs sets 10 uA a branch
XM3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, L = 2 for matching
XM4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XM3

* Start-up
XMs1 start en_n vdd vdd sky130_fd_pr__pfet_01v8 l=16 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA while enabled
XMs2 start nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks several times the pull-up once nbias is up
XMs3 pbias start vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick strong enough to leave the zero state
XMs4 start en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off while disabled

* Disable clamps
XMe1 pbias en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
XMe2 nbias en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
XMe3 pass_gate en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
* Pull the tail up while disabled
XMe4 servo_tail en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMe5 servo_foot en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few hundred ohms, shared by both load sources

* nMOS cascode bias
XMn1 ncasc pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XM4, 10 uA
XMn2 ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/8 of XM1 leaves the sinks 0.3 to 0.5 V of Vds

* VCO and ILFD sinks
XMv1 vco_mid nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 10 units of XM1, 100 uA
XMv2 ib_vco ncasc vco_mid vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ cascode, short L for headroom
XMi1 ilfd_mid nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units of XM1, 20 uA
XMi2 ib_ilfd ncasc ilfd_mid vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode, short L for headroom

* pMOS cascode bias
XMq1 pcasc nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM1, 10 uA
XMq2 pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small W/L leaves the pass devices 0.35 to 0.5 V of Vds

* Servo amplifier
* The pair's wells sit on vdd. Their body effect lifts the tail, which keeps the pair out of triode
* against pass_gate at ff, 125 C and 1.71 V. A pair in triode there loses its gain and leaves sense
* 20 mV low.
XMt servo_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XM4, 10 uA tail
XMa servo_mirror sense servo_tail vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt keeps the tail in saturation at 0.45 V input
XMb pass_gate vlo servo_tail vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMa
XMc servo_mirror servo_mirror servo_foot vss sky130_fd_pr__nfet_01v8 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 4 keeps Vgs low enough for the pair at 125 C
XMd pass_gate servo_mirror servo_foot vss sky130_fd_pr__nfet_01v8 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMc
XCc pass_gate vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF dominant pole, referred to vdd

* Pump unit current, vlo across 3 R2 strips
XMp1 pass_mid pass_gate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 fingers carry 15.8 uA, Vsg high enough to keep pass_gate below the pair's drains
XMp2 sense pcasc pass_mid vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ cascode matches the output Vds
XRp1 sense servo_r1 vss sky130_fd_pr__res_high_po w=1 l=28.08 $ R2 strip
XRp2 servo_r1 servo_r2 vss sky130_fd_pr__res_high_po w=1 l=28.08 $ R2 strip
XRp3 servo_r2 vss vss sky130_fd_pr__res_high_po w=1 l=28.08 $ R2 strip

* Pump current output
XMo1 cp_mid pass_gate vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=38 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ 19 fingers for 60 uA from 15.8 uA
XMo2 ib_cp pcasc cp_mid vdd sky130_fd_pr__pfet_01v8 l=0.5 w=76 nf=19 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ cascode, matches XMp2

* Tap ladder
XRl6 vdd vhi2 vss sky130_fd_pr__res_high_po_0p69 l=119.91 $ 0.19 of 300k
XRl5 vhi2 vhi vss sky130_fd_pr__res_high_po_0p69 l=75.32 $ 0.12
XRl4 vhi vmid vss sky130_fd_pr__res_high_po_0p69 l=139.02 $ 0.22
XRl3 vmid vlo vss sky130_fd_pr__res_high_po_0p69 l=139.02 $ 0.22
XRl2 vlo vlo2 vss sky130_fd_pr__res_high_po_0p69 l=75.32 $ 0.12
XRl1 vlo2 ladder_bottom vss sky130_fd_pr__res_high_po_0p69 l=81.29 $ 0.13 less the switch
XMl ladder_bottom en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 70 ohm, taken out of XRl1

* Select inverters
XSp0 vsel0_n vsel0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
XSn0 vsel0_n vsel0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSp1 vsel1_n vsel1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
XSn1 vsel1_n vsel1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSp2 vsel2_n vsel2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
XSn2 vsel2_n vsel2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Tap multiplexer, bit 0
* At ss, -40 C and 1.71 V both halves of a minimum switch sit near threshold at mid-rail, and vtap
* then takes 200 ns to reach V_mid through three of them.
XAn1 mux_a vsel0 vlo vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XAp1 mux_a vsel0_n vlo vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XAn0 mux_a vsel0_n vlo2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XAp0 mux_a vsel0 vlo2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XBn1 mux_b vsel0 vhi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XBp1 mux_b vsel0_n vhi vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XBn0 mux_b vsel0_n vmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XBp0 mux_b vsel0 vmid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XCn1 mux_c vsel0 vmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XCp1 mux_c vsel0_n vmid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XCn0 mux_c vsel0_n vhi2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XCp0 mux_c vsel0 vhi2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C

* Tap multiplexer, bit 1
XDn1 mux_d vsel1 mux_b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XDp1 mux_d vsel1_n mux_b vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XDn0 mux_d vsel1_n mux_a vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XDp0 mux_d vsel1 mux_a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XEn1 mux_e vsel1 vmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XEp1 mux_e vsel1_n vmid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XEn0 mux_e vsel1_n mux_c vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XEp0 mux_e vsel1 mux_c vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C

* Tap multiplexer, bit 2
XFn1 vtap vsel2 mux_e vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XFp1 vtap vsel2_n mux_e vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XFn0 vtap vsel2_n mux_d vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C
XFp0 vtap vsel2 mux_d vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um for mid-rail at ss and -40 C

.ends hogard_bias
