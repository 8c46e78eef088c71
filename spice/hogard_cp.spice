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
Xuk_p1 upkill en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand3
Xuk_p2 upkill forceb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand3
Xuk_p3 upkill belowhi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand3
Xuk_n1 upkill en uk1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nand3 stack
Xuk_n2 uk1 forceb uk2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nand3 stack
Xuk_n3 uk2 belowhi vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nand3 stack
Xuok_p upok upkill vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the steering nand, sized so the clamp acts at once
Xuok_n upok upkill vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the steering nand

* dn allowed above vlo2
Xdk_p1 dnkill en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand3
Xdk_p2 dnkill forceb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand3
Xdk_p3 dnkill abovelo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand3
Xdk_n1 dnkill en dk1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nand3 stack
Xdk_n2 dk1 forceb dk2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nand3 stack
Xdk_n3 dk2 abovelo vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nand3 stack
Xdok_p dnok dnkill vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the steering nand, sized so the clamp acts at once
Xdok_n dnok dnkill vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the steering nand

* steering drives
* A cross-coupled NAND pair drives each switch pair, so a switch closes only once its partner
* has opened. The charge is then set by the two opening edges, which take the same path on the
* up and the dn side, and every edge settles well inside the shortest PFD pulse.
Xuna_p1 una up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nand of up and allowed
Xuna_p2 una upok vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nand of up and allowed
Xuna_n1 una up una1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; nand stack
Xuna_n2 una1 upok vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; nand stack
Xua_p ua una vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; complement
Xua_n ua una vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; complement
Xun1_p1 un1 una vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cross-coupled nand
Xun1_p2 un1 un2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cross-coupled nand
Xun1_n1 un1 una un1s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cross-coupled nand
Xun1_n2 un1s un2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cross-coupled nand
Xun2_p1 un2 ua vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cross-coupled nand
Xun2_p2 un2 un1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cross-coupled nand
Xun2_n1 un2 ua un2s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cross-coupled nand
Xun2_n2 un2s un1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cross-coupled nand
Xupgb_p upgb un1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; idle switch drive
Xupgb_n upgb un1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; idle switch drive
Xupg_p upg un2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; dump switch drive
Xupg_n upg un2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dump switch drive

Xdna_p1 dna dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nand of dn and allowed
Xdna_p2 dna dnok vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nand of dn and allowed
Xdna_n1 dna dn dna1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; nand stack
Xdna_n2 dna1 dnok vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; nand stack
Xda_p da dna vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; complement
Xda_n da dna vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; complement
Xdn1_p1 dn1 dna vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cross-coupled nand
Xdn1_p2 dn1 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cross-coupled nand
Xdn1_n1 dn1 dna dn1s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cross-coupled nand
Xdn1_n2 dn1s dn2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cross-coupled nand
Xdn2_p1 dn2 da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cross-coupled nand
Xdn2_p2 dn2 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cross-coupled nand
Xdn2_n1 dn2 da dn2s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cross-coupled nand
Xdn2_n2 dn2s dn1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cross-coupled nand
Xdngb_p dngb dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; dump switch drive
Xdngb_n dngb dn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dump switch drive
Xdng_p dng dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; output switch drive
Xdng_n dng dn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output switch drive

* bias diode and pmos bias
Xbd ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 ; diode, 16 fingers of 3.75 uA
Xboff ib_cp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the sinks off when disabled
Xbpn pbias ib_cp vss vss sky130_fd_pr__nfet_01v8 w=21 l=2.5 nf=3 ad=4.06 as=4.06 pd=29.16 ps=29.16 ; pmos bias current, 3 fingers of 3.75 uA
Xbpd0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pmos bias diode, unit of the pmos tails
Xbpd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pmos bias diode, unit of the pmos tails
Xbpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the pmos tails off when disabled

* cascode bias
* vcn sits one cascode vgs above the resistor's 0.18 V, which leaves the cascode room at V_lo.
Xcb_p0 vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA unit
Xcb_p1 vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA unit
Xcb_d vcn vcn vcr vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; current density of the cascodes at code 4
Xcb_r vcr vss vss sky130_fd_pr__res_high_po_0p35 l=17 ; about 16 kOhm, 0.18 V at 11 uA
Xcb_c vcn vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 ; 3 pF against the kicks through the cascodes' gate overlap and the bias noise

* pmos cascode bias
* vpc sits one cascode vsg below vdd less 0.3 V, which leaves the source that much of vds.
Xpb_n0 vpc ib_cp vss vss sky130_fd_pr__nfet_01v8 w=7 l=2.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 3.75 uA unit
Xpb_n1 vpc ib_cp vss vss sky130_fd_pr__nfet_01v8 w=7 l=2.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 3.75 uA unit
Xpb_d vpc vpc vpcs vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; current density of the cascodes at code 4
Xpb_r vdd vpcs vss sky130_fd_pr__res_high_po_0p35 l=43 ; about 40 kOhm, 0.3 V at 7.5 uA
Xpb_c vpc vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF against the kicks through the cascodes' gate overlap
Xpb_off vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off when disabled

* up sink and its switches
* Below V_hi the switches conduct in triode, so suc carries charge between vcp and dump at every
* edge in proportion to their difference. The single 7 um finger keeps that charge small.
Xsu0 su ib_cp vss vss sky130_fd_pr__nfet_01v8 w=448 l=2.5 nf=64 ad=64.96 as=66.99 pd=466.56 ps=481.14 ; base, 64 fingers of 3.75 uA
Xsu1 su1 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=28 l=2.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; icp0, 4 fingers of 3.75 uA
Xsu2 su2 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=56 l=2.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 ; icp1, 8 fingers of 3.75 uA
Xsu3 su3 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 ; icp2, 16 fingers of 3.75 uA
Xsu4 su4 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=224 l=2.5 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86 ; icp3, 32 fingers of 3.75 uA
Xsu1s su icp0 su1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drain-side code switch keeps every unit at the diode's vgs
Xsu2s su icp1 su2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drain-side code switch
Xsu3s su icp2 su3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drain-side code switch
Xsu4s su icp3 su4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; drain-side code switch
Xsuc suc vcn su vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06 ; cascode at 0.5 um for its output resistance, wide for room at V_lo
Xsuv suc upgb vcp vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; idle path, cancels the pmos source, one finger keeps suc's charge small
Xsud suc upg dump vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; up steers the sink to dump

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
Xsdc sdc vcn sd vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06 ; cascode, as up
Xsdv sdc dng vcp vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; dn steers the sink to vcp
Xsdd sdc dngb dump vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; idle path

* pmos source
Xps psd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 ; 465 uA at code 15 with low overdrive, 10 um fingers
Xpsc vcp vpc psd vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=32 ad=55.68 as=58.58 pd=393.28 ps=416.48 ; cascode, keeps the source current from following vcp within a loop period
Xpoff vpb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off when disabled

* replica of the idle branch
* The servo holds the source at the replica's current, so the replica's own noise reaches vcp as
* many times over as the source is larger. At full size it passes once, where a quarter passed four
* times and made most of the pump's noise.
Xrp rpd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 ; copy of the source
Xrpc rep vpcq rpd vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=32 ad=55.68 as=58.58 pd=393.28 ps=416.48 ; copy of the cascode
Xrsc rsc vcnq rs vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06 ; copy of the sink's cascode
Xrsw rep en rsc vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; the idle switch's finger, same bin
Xrs0 rs ib_cp vss vss sky130_fd_pr__nfet_01v8 w=448 l=2.5 nf=64 ad=64.96 as=66.99 pd=466.56 ps=481.14 ; copy of the base, 64 fingers of 3.75 uA
Xrs1 rs1 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=28 l=2.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; copy of icp0
Xrs2 rs2 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=56 l=2.5 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 ; copy of icp1
Xrs3 rs3 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 ; copy of icp2
Xrs4 rs4 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=224 l=2.5 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86 ; copy of icp3
Xrs1s rs icp0 rs1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the code switch
Xrs2s rs icp1 rs2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the code switch
Xrs3s rs icp2 rs3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the code switch
Xrs4s rs icp3 rs4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of the code switch

* quiet copies of the cascode gates for the replica
* The main cascodes' overlap carries every step of vcp and dump onto their gate lines. The replica
* takes its gates through 200 ns filters, since the servo would otherwise turn those steps into
* source current.
Xrq_pr vpc vpcq vss sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kOhm
Xrq_pc vpcq vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF
Xrq_nr vcn vcnq vss sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kOhm
Xrq_nc vcnq vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF

* slow copy of vcp for the servo
* The servo follows a 2 us copy taken from dump, so that nothing resistive loads vcp and the
* current that slews the replica, which the source repeats, stays small.
Xvr dump vcps vss sky130_fd_pr__res_high_po_0p35 l=1000 ; 1 MOhm
Xvrc vcps vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF, 2 us with the resistor

* servo amplifier
* The pairs are degenerated, so that the servo settles in microseconds and does not answer the
* pulses' steps on its replica with source current.
Xsv_tn sv_tn ib_cp sv_tns vss sky130_fd_pr__nfet_01v8 w=7 l=2.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 3.75 uA tail
Xsv_tns sv_tns en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off when disabled
Xsv_n1 sv_a rep sv_n1s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos pair for the upper window
Xsv_n2 vpb vcps sv_n2s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos pair for the upper window
Xsv_n3 sv_a sv_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom near vhi2, long for a small offset
Xsv_n4 vpb sv_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom near vhi2, long for a small offset
Xsv_tp0 sv_tp pbias sv_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xsv_tps sv_tps enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off when disabled
Xsv_p1 sv_b rep sv_p1s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pmos pair overlaps the nmos pair mid-window
Xsv_p2 sv_c vcps sv_p2s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pmos pair overlaps the nmos pair mid-window
Xsv_p2s vpb en sv_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; blocks the path from the pulled-up output when disabled
Xsv_p3 sv_b sv_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom near vlo2, long for a small offset
Xsv_p4 vpb sv_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom near vlo2, long for a small offset
Xsv_offa sv_a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xsv_offb sv_b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xsv_rn1 sv_n1s sv_tn vss sky130_fd_pr__res_high_po_0p35 l=100 ; 100 kOhm degeneration
Xsv_rn2 sv_n2s sv_tn vss sky130_fd_pr__res_high_po_0p35 l=100 ; 100 kOhm degeneration
Xsv_rp1 sv_p1s sv_tp vss sky130_fd_pr__res_high_po_0p35 l=100 ; 100 kOhm degeneration
Xsv_rp2 sv_p2s sv_tp vss sky130_fd_pr__res_high_po_0p35 l=100 ; 100 kOhm degeneration
Xsvc rep vpb sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6 ; miller, 2.4 pF for the full-size replica's gain

* dump follower
* The follower reads vcp itself and runs a 34 uA tail, because every millivolt that dump lags vcp
* by moves charge through suc and sdc at V_lo.
Xdf_tn df_tn ib_cp df_tns vss sky130_fd_pr__nfet_01v8 w=63 l=2.5 nf=9 ad=10.15 as=10.15 pd=72.9 ps=72.9 ; 34 uA tail, 9 fingers of 3.75 uA
Xdf_tns df_tns en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off when disabled
Xdf_n1 df_a dump df_tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos pair for the upper window
Xdf_n2 vdf vcp df_tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos pair for the upper window
Xdf_n3 df_a df_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom near vhi2, long for a small offset
Xdf_n4 vdf df_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom near vhi2, long for a small offset
Xdf_tp0 df_tp pbias df_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xdf_tp1 df_tp pbias df_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xdf_tp2 df_tp pbias df_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xdf_tp3 df_tp pbias df_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xdf_tp4 df_tp pbias df_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xdf_tp5 df_tp pbias df_tps vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 uA tail unit
Xdf_tps df_tps enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off when disabled
Xdf_p1 df_b dump df_tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pmos pair overlaps the nmos pair mid-window
Xdf_p2 df_c vcp df_tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt pmos pair overlaps the nmos pair mid-window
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
* The tail slews ch within a quarter of a nanosecond, since every picosecond of delay lets the
* largest pump current on past vhi2. With the bias off, vhi2 rises to vdd and turns the pair on, so
* the disabled output is held high, where a pull-down would draw the mirror's current through the
* pair.
Xch_t cht ib_cp chs vss sky130_fd_pr__nfet_01v8 w=84 l=2.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06 ; 45 uA tail, 12 fingers of 3.75 uA, slews ch within 250 ps
Xch_ts chs en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; off when disabled
Xch_1 cha vcp cht vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; input pair, four times the width so that the comparator has turned as vcp reaches vhi2
Xch_2 ch vhi2 cht vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input pair
Xch_3 cha cha vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt mirror keeps the pair saturated near vdd
Xch_4 ch cha vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt mirror keeps the pair saturated near vdd
Xch_off ch en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the output high when disabled
Xch1_p ch1 ch vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt and a weak nmos put the threshold above the pair's low level
Xch1_n ch1 ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, see above
Xch2_p ch2 ch1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; squaring
Xch2_n ch2 ch1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; squaring
Xch3_p belowhi ch2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; squaring
Xch3_n belowhi ch2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; squaring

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
Xcl2_p abovelo cl1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; squaring
Xcl2_n abovelo cl1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; squaring

* force buffer
* The vtap side of the pmos pair is folded through two mirrors, so that fg can reach vdd and turn
* the output device off at V_lo'. Tied to fg directly, it held fg near 1 V there.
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
Xfb_p3 fb_b fb_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom near vlo2, long for a small offset
Xfb_p4 fg fb_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom near vlo2, long for a small offset
Xfb_p5 fb_c fb_c vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as long as the direct mirror, so that the two err alike with fg high
Xfb_p6 fb_f fb_c vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; folds the vtap side up
Xfb_p7 fb_f fb_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; folded diode
Xfb_p8 fg fb_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pulls fg up with the vtap side
Xfb_offa fb_a fen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xfb_offb fb_b fenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xfb_offc fb_c fenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xfb_offf fb_f fen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirrors off when disabled
Xfbp vcp fg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 ; sources the sink, the R2 current and the slew of vcp at V_hi'
Xfbn fbn1 ib_cp vss vss sky130_fd_pr__nfet_01v8 w=448 l=2.5 nf=64 ad=64.96 as=66.99 pd=466.56 ps=481.14 ; sink of 64 units of 3.75 uA, twice the largest R2 current
Xfbns vcp fen fbn1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; off unless forced, on the vcp side so the sink's drain stays off vcp
Xfboff fg fen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output off unless forced
Xfbcs fbc fen fg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; connects the miller capacitor only when forced
Xfbcsp fbc fenb fg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; completes the switch, since fg sits near 1 V at V_lo', lvt for slow and cold
Xfbc vcp fbc sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; miller, 0.45 pF

.ends hogard_cp
