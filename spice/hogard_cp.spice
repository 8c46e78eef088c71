* HOGARD charge pump

.subckt hogard_cp vdd vss en up upb dn dnb icp0 icp1 icp2 icp3 force vtap vlo2 vhi2 ib_cp vcp

* control logic
Xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
Xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
Xfrb_p forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
Xfrb_n forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic
Xfeb_p1 fenb force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; buffer enable nand
Xfeb_p2 fenb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; buffer enable nand
Xfeb_n1 fenb force feb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; buffer enable nand
Xfeb_n2 feb1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; buffer enable nand
Xfen_p fen fenb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
Xfen_n fen fenb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* up allowed below vhi2
Xuk_p1 upkill en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand3
Xuk_p2 upkill forceb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand3
Xuk_p3 upkill belowhi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand3
Xuk_n1 upkill en uk1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nand3 stack
Xuk_n2 uk1 forceb uk2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nand3 stack
Xuk_n3 uk2 belowhi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nand3 stack
Xuok_p upok upkill vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
Xuok_n upok upkill vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* dn allowed above vlo2
Xdk_p1 dnkill en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand3
Xdk_p2 dnkill forceb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand3
Xdk_p3 dnkill abovelo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand3
Xdk_n1 dnkill en dk1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nand3 stack
Xdk_n2 dk1 forceb dk2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nand3 stack
Xdk_n3 dk2 abovelo vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nand3 stack
Xdok_p dnok dnkill vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic
Xdok_n dnok dnkill vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic

* steering drives
* Each gate opens its switch fast and closes it later, so at every transition both switches of a
* pair are briefly open. An overlap would short vcp to dump and lose part of every net pulse.
Xug_p1 ug1 upb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; nor, up and allowed, lvt rise closes the dump switch soon after its partner opens
Xug_p2 upg upkill ug1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; nor, up and allowed, lvt rise closes the dump switch soon after its partner opens
Xug_n1 upg upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor, fast fall opens the dump switch
Xug_n2 upg upkill vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor, fast fall opens the dump switch
Xugb_p1 upgb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nand, moderate rise closes the output switch soon after its partner opens
Xugb_p2 upgb upok vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nand, moderate rise closes the output switch soon after its partner opens
Xugb_n1 upgb up ugb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nand, fast fall opens the output switch
Xugb_n2 ugb1 upok vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nand, fast fall opens the output switch
Xdg_p1 dg1 dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; nor, dn and allowed, lvt rise closes the output switch soon after its partner opens
Xdg_p2 dng dnkill dg1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; nor, dn and allowed, lvt rise closes the output switch soon after its partner opens
Xdg_n1 dng dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor, fast fall opens the output switch
Xdg_n2 dng dnkill vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor, fast fall opens the output switch
Xdgb_p1 dngb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nand, moderate rise closes the dump switch soon after its partner opens
Xdgb_p2 dngb dnok vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nand, moderate rise closes the dump switch soon after its partner opens
Xdgb_n1 dngb dn dgb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nand, fast fall opens the dump switch
Xdgb_n2 dgb1 dnok vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nand, fast fall opens the dump switch

* bias diode and pmos bias
Xbd ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 ; diode, 16 fingers of 3.75 uA
Xboff ib_cp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the sinks off when disabled
Xbpn pbias ib_cp vss vss sky130_fd_pr__nfet_01v8 w=21 l=2.5 nf=3 ad=4.06 as=4.06 pd=29.16 ps=29.16 ; pmos bias current, 3 fingers of 3.75 uA
Xbpd0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pmos bias diode, unit of the pmos tails
Xbpd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pmos bias diode, unit of the pmos tails
Xbpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the pmos tails off when disabled

* cascode bias
* vcn sits one cascode vgs above the resistor's 0.25 V, so su and sd settle near 0.3 V.
Xcb_p0 vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA unit
Xcb_p1 vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA unit
Xcb_d vcn vcn vcr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; current density of the cascodes at code 4
Xcb_r vcr vss vss sky130_fd_pr__res_high_po_0p35 l=24 ; about 22 kOhm, 0.25 V at 11 uA
Xcb_c vcn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF against the kicks through the cascodes' gate overlap

* up sink and its switches
Xsu0 su ib_cp vss vss sky130_fd_pr__nfet_01v8 w=448 l=2.5 nf=64 ad=64.96 as=66.99 pd=466.56 ps=481.14 ; base, 64 fingers of 3.75 uA
Xsu1 su1 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=28 l=2.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; icp0, 4 fingers of 3.75 uA
Xsu2 su2 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=56 l=2.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 ; icp1, 8 fingers of 3.75 uA
Xsu3 su3 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 ; icp2, 16 fingers of 3.75 uA
Xsu4 su4 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=224 l=2.5 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86 ; icp3, 32 fingers of 3.75 uA
Xsu1s su icp0 su1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drain-side code switch keeps every unit at the diode's vgs
Xsu2s su icp1 su2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drain-side code switch
Xsu3s su icp2 su3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drain-side code switch
Xsu4s su icp3 su4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; drain-side code switch
Xsuv suc upgb vcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; idle path, cancels the pmos source, two 7 um fingers keep the channel charge small, lvt for room at V_hi
Xsuc suc vcn su vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; cascode, holds su still while the switches move
Xsud suc upg dump vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; up steers the sink away

* dn sink, same as up
Xsd0 sd ib_cp vss vss sky130_fd_pr__nfet_01v8 w=448 l=2.5 nf=64 ad=64.96 as=66.99 pd=466.56 ps=481.14 ; base, 64 fingers of 3.75 uA
Xsd1 sd1 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=28 l=2.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; icp0, 4 fingers of 3.75 uA
Xsd2 sd2 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=56 l=2.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 ; icp1, 8 fingers of 3.75 uA
Xsd3 sd3 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 ; icp2, 16 fingers of 3.75 uA
Xsd4 sd4 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=224 l=2.5 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86 ; icp3, 32 fingers of 3.75 uA
Xsd1s sd icp0 sd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as up sink
Xsd2s sd icp1 sd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as up sink
Xsd3s sd icp2 sd3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as up sink
Xsd4s sd icp3 sd4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as up sink
Xsdv sdc dng vcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; dn steers the sink to vcp
Xsdc sdc vcn sd vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; cascode, as up
Xsdd sdc dngb dump vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; idle path

* pmos source
Xps vcp vpb vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 ; 465 uA at code 15 with low overdrive for a high ro at V_hi, 10 um fingers
Xpoff vpb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off when disabled

* quarter replica of the idle branch
Xrp rep vpb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; quarter of the source, same fingers
Xrsw rsc en rep vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; one finger of the output switch, same bin as the main switch
Xrsc rsc vcn rs vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; one finger of the cascode
Xrs0 rs ib_cp vss vss sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 ; quarter base, 16 fingers of 3.75 uA
Xrs1 rs1 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=7 l=2.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; quarter icp0, 1 fingers of 3.75 uA
Xrs2 rs2 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=14 l=2.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; quarter icp1, 2 fingers of 3.75 uA
Xrs3 rs3 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=28 l=2.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; quarter icp2, 4 fingers of 3.75 uA
Xrs4 rs4 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=56 l=2.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 ; quarter icp3, 8 fingers of 3.75 uA
Xrs1s rs icp0 rs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; quarter code switch
Xrs2s rs icp1 rs2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; quarter code switch
Xrs3s rs icp2 rs3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter code switch
Xrs4s rs icp3 rs4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter code switch

* slow copy of vcp
* The servo and the dump follower track this 100 ns copy, so neither chases the pulses and the
* servo's positive path through the source and R2 stays weak against the replica's own loop.
Xvf vcp vcps vss sky130_fd_pr__res_high_po_0p35 l=100 ; 100 kOhm
Xvfc vcps vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, 100 ns with the resistor

* servo amplifier
Xsv_tn sv_tn ib_cp sv_tns vss sky130_fd_pr__nfet_01v8 w=21 l=2.5 nf=3 ad=4.06 as=4.06 pd=29.16 ps=29.16 ; 11 uA tail, 3 fingers of 3.75 uA
Xsv_tns sv_tns en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off when disabled
Xsv_n1 sv_a rep sv_tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos pair for the upper window
Xsv_n2 vpb vcps sv_tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos pair for the upper window
Xsv_n3 sv_a sv_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom near vhi2, long for a small offset
Xsv_n4 vpb sv_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom near vhi2, long for a small offset
Xsv_tp0 sv_tp pbias sv_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xsv_tp1 sv_tp pbias sv_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xsv_tps sv_tps enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off when disabled
Xsv_p1 sv_b rep sv_tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pmos pair overlaps the nmos pair mid-window
Xsv_p2 sv_c vcps sv_tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pmos pair overlaps the nmos pair mid-window
Xsv_p2s vpb en sv_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; blocks the path from the pulled-up output when disabled
Xsv_p3 sv_b sv_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom near vlo2, long for a small offset
Xsv_p4 vpb sv_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom near vlo2, long for a small offset
Xsv_offa sv_a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xsv_offb sv_b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xsvc rep vpb sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 ; miller, 0.6 pF, small so that rep moves faster than vcp

* dump follower
Xdf_tn df_tn ib_cp df_tns vss sky130_fd_pr__nfet_01v8 w=21 l=2.5 nf=3 ad=4.06 as=4.06 pd=29.16 ps=29.16 ; 11 uA tail, 3 fingers of 3.75 uA
Xdf_tns df_tns en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off when disabled
Xdf_n1 df_a dump df_tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos pair for the upper window
Xdf_n2 vdf vcps df_tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos pair for the upper window
Xdf_n3 df_a df_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom near vhi2, long for a small offset
Xdf_n4 vdf df_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom near vhi2, long for a small offset
Xdf_tp0 df_tp pbias df_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xdf_tp1 df_tp pbias df_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xdf_tps df_tps enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off when disabled
Xdf_p1 df_b dump df_tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pmos pair overlaps the nmos pair mid-window
Xdf_p2 df_c vcps df_tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pmos pair overlaps the nmos pair mid-window
Xdf_p2s vdf en df_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; blocks the path from the pulled-up output when disabled
Xdf_p3 df_b df_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom near vlo2, long for a small offset
Xdf_p4 vdf df_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom near vlo2, long for a small offset
Xdf_offa df_a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xdf_offb df_b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xdfm dump vdf vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; two sinks at 0.3 V overdrive, long enough to keep vdf inside the amplifier's range
Xdfc dump vdf sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; miller, 1 pF against the 4 pF on dump
Xdfd dump vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 ; 4 pF holds dump still against the sinks' steps
Xdfb dump ib_cp vss vss sky130_fd_pr__nfet_01v8 w=28 l=2.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; bleed keeps dump below vdd while dn holds the sink on vcp, 4 fingers of 3.75 uA
Xdfoff vdf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off when disabled

* clamp comparator at vhi2
Xch_t cht ib_cp chs vss sky130_fd_pr__nfet_01v8 w=28 l=2.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; 15 uA tail, 4 fingers of 3.75 uA
Xch_ts chs en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off when disabled
Xch_1 cha vcp cht vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input pair
Xch_2 ch vhi2 cht vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input pair
Xch_3 cha cha vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt mirror keeps the pair saturated near vdd
Xch_4 ch cha vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt mirror keeps the pair saturated near vdd
Xch_off ch enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; defined output when disabled
Xch1_p ch1 ch vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt and a weak nmos put the threshold above the pair's low level
Xch1_n ch1 ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, see above
Xch2_p ch2 ch1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; squaring
Xch2_n ch2 ch1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; squaring
Xch3_p belowhi ch2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; squaring
Xch3_n belowhi ch2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; squaring

* clamp comparator at vlo2
Xcl_t0 clt pbias cls vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xcl_t1 clt pbias cls vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xcl_ts cls enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off when disabled
Xcl_1 cla vcp clt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt pair leaves the tail room at vdd 1.71
Xcl_2 cl vlo2 clt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt pair leaves the tail room at vdd 1.71
Xcl_3 cla cla vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt mirror keeps the pair saturated at vlo2
Xcl_4 cl cla vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt mirror keeps the pair saturated at vlo2
Xcl_off cl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; defined output when disabled
Xcl1_p cl1 cl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, puts the threshold below the pair's high level
Xcl1_n cl1 cl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong, see above
Xcl2_p abovelo cl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; squaring
Xcl2_n abovelo cl1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; squaring

* force buffer
Xfb_tn fb_tn ib_cp fb_tns vss sky130_fd_pr__nfet_01v8 w=21 l=2.5 nf=3 ad=4.06 as=4.06 pd=29.16 ps=29.16 ; 11 uA tail, 3 fingers of 3.75 uA
Xfb_tns fb_tns fen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off when disabled
Xfb_n1 fb_a vcp fb_tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos pair for the upper window
Xfb_n2 fg vtap fb_tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos pair for the upper window
Xfb_n3 fb_a fb_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom near vhi2, long for a small offset
Xfb_n4 fg fb_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom near vhi2, long for a small offset
Xfb_tp0 fb_tp pbias fb_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xfb_tp1 fb_tp pbias fb_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xfb_tps fb_tps fenb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off when disabled
Xfb_p1 fb_b vcp fb_tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pmos pair overlaps the nmos pair mid-window
Xfb_p2 fb_c vtap fb_tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pmos pair overlaps the nmos pair mid-window
Xfb_p2s fg fen fb_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; blocks the path from the pulled-up output when disabled
Xfb_p3 fb_b fb_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom near vlo2, long for a small offset
Xfb_p4 fg fb_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom near vlo2, long for a small offset
Xfb_offa fb_a fen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xfb_offb fb_b fenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xfbp vcp fg vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.5 nf=3 ad=4.06 as=4.06 pd=29.16 ps=29.16 ; sources the R2 current and C1 slew, long to keep fg inside the amplifier's range
Xfbn vcp ib_cp fbn1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 150 uA sink
Xfbns fbn1 fen vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; off unless forced
Xfboff fg fen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output off unless forced
Xfbcs fbc fen fg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; connects the miller capacitor only when forced
Xfbc vcp fbc sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; miller, 0.45 pF

.ends hogard_cp
