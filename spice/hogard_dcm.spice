* HOGARD duty-cycle monitor

.subckt hogard_dcm vdd vss dcm_en clk_out dcm_tap0 dcm_tap1 dcm_tap2 dcm_tap3 dcm_tap4 dcm_tap5 dcm_chop dcm_clk dcm_out

* Enable
Xenable_p enable_n dcm_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
Xenable_n enable_n dcm_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* Halving divider and two-pole average
* The divider is switched at its foot, not at clk_out. A series switch at the pin charges its own
* node through the nMOS on falls and the pMOS on rises, and that moved the average by 2.4 %.
* When idle, only the first 51k section hangs on clk_out (0.9 fF) and no current flows.
* The average is halved so that the tap switches and the chopper pass 0.34 to 0.57 V with an nMOS.
Xdivider_upper1 clk_out upper_mid vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51k, short for 0.9 fF on clk_out
Xdivider_upper2 upper_mid average vss sky130_fd_pr__res_high_po w=0.69 l=420 $ 199k, long for ratio matching
Xdivider_lower2 average lower_mid vss sky130_fd_pr__res_high_po w=0.69 l=420 $ same as the upper half
Xdivider_lower1 lower_mid divider_foot vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same as the upper half
Xdivider_off divider_foot dcm_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.8k, raises the scale 0.16 %, matched by the ladder foot
Xfilter_cap1 average vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, with 31 fF of resistor ends gives a 7.5 ns pole
Xfilter_res average filtered vss sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50k
Xfilter_cap2 filtered vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, second pole near 5 ns, absorbs preamplifier kick

* Ladder taps at 20 to 30 % of vdd in 0.25 % steps, which is 40 to 60 % on the halved average
* The string is 200k so that a tap step settles well inside one comparator clock.
* The whole ladder sits 0.15 % of vdd low, which is 0.3 % of duty. The buffer's clk_out averages
* 0.27 to 0.44 % of vdd below its duty at half supply at the nominal corners, because its edges
* approach the rails slowly. The shift puts each flip at the pin's duty rather than at its mean.
Xladder_top vdd tap40 vss sky130_fd_pr__res_high_po w=0.69 l=296.54 $ 280.6 units, 140.3k
Xladder39 tap40 tap39 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit 500 ohm, wide so the head stays near 23 % for tc tracking
Xladder38 tap39 tap38 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder37 tap38 tap37 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder36 tap37 tap36 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder35 tap36 tap35 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder34 tap35 tap34 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder33 tap34 tap33 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder32 tap33 tap32 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder31 tap32 tap31 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder30 tap31 tap30 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder29 tap30 tap29 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder28 tap29 tap28 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder27 tap28 tap27 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder26 tap27 tap26 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder25 tap26 tap25 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder24 tap25 tap24 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder23 tap24 tap23 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder22 tap23 tap22 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder21 tap22 tap21 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder20 tap21 tap20 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder19 tap20 tap19 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder18 tap19 tap18 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder17 tap18 tap17 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder16 tap17 tap16 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder15 tap16 tap15 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder14 tap15 tap14 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder13 tap14 tap13 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder12 tap13 tap12 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder11 tap12 tap11 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder10 tap11 tap10 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder9 tap10 tap9 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder8 tap9 tap8 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder7 tap8 tap7 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder6 tap7 tap6 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder5 tap6 tap5 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder4 tap5 tap4 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder3 tap4 tap3 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder2 tap3 tap2 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder1 tap2 tap1 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder0 tap1 tap0 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ unit
Xladder_bottom tap0 ladder_foot vss sky130_fd_pr__res_high_po w=0.69 l=83.07 $ 79.4 units, 39.7k
Xladder_off ladder_foot dcm_en vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 7.5 times the divider foot, so both scales shift alike

* Bit complements
Xbit0_p bit0_n dcm_tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit0_n bit0_n dcm_tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit1_p bit1_n dcm_tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit1_n bit1_n dcm_tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit2_p bit2_n dcm_tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit2_n bit2_n dcm_tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit3_p bit3_n dcm_tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit3_n bit3_n dcm_tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit4_p bit4_n dcm_tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit4_n bit4_n dcm_tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit5_p bit5_n dcm_tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xbit5_n bit5_n dcm_tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select

* Tap tree, bit 0
Xtree1_0 stage1_0 bit0_n tap0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_1 stage1_0 dcm_tap0 tap1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_2 stage1_1 bit0_n tap2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_3 stage1_1 dcm_tap0 tap3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_4 stage1_2 bit0_n tap4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_5 stage1_2 dcm_tap0 tap5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_6 stage1_3 bit0_n tap6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_7 stage1_3 dcm_tap0 tap7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_8 stage1_4 bit0_n tap8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_9 stage1_4 dcm_tap0 tap9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_10 stage1_5 bit0_n tap10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_11 stage1_5 dcm_tap0 tap11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_12 stage1_6 bit0_n tap12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_13 stage1_6 dcm_tap0 tap13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_14 stage1_7 bit0_n tap14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_15 stage1_7 dcm_tap0 tap15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_16 stage1_8 bit0_n tap16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_17 stage1_8 dcm_tap0 tap17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_18 stage1_9 bit0_n tap18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_19 stage1_9 dcm_tap0 tap19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_20 stage1_10 bit0_n tap20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_21 stage1_10 dcm_tap0 tap21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_22 stage1_11 bit0_n tap22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_23 stage1_11 dcm_tap0 tap23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_24 stage1_12 bit0_n tap24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_25 stage1_12 dcm_tap0 tap25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_26 stage1_13 bit0_n tap26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_27 stage1_13 dcm_tap0 tap27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_28 stage1_14 bit0_n tap28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_29 stage1_14 dcm_tap0 tap29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_30 stage1_15 bit0_n tap30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_31 stage1_15 dcm_tap0 tap31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_32 stage1_16 bit0_n tap32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_33 stage1_16 dcm_tap0 tap33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_34 stage1_17 bit0_n tap34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_35 stage1_17 dcm_tap0 tap35 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_36 stage1_18 bit0_n tap36 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_37 stage1_18 dcm_tap0 tap37 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_38 stage1_19 bit0_n tap38 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree1_39 stage1_19 dcm_tap0 tap39 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd

* Tap tree, bit 1
Xtree2_0 stage2_0 bit1_n stage1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_1 stage2_0 dcm_tap1 stage1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_2 stage2_1 bit1_n stage1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_3 stage2_1 dcm_tap1 stage1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_4 stage2_2 bit1_n stage1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_5 stage2_2 dcm_tap1 stage1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_6 stage2_3 bit1_n stage1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_7 stage2_3 dcm_tap1 stage1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_8 stage2_4 bit1_n stage1_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_9 stage2_4 dcm_tap1 stage1_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_10 stage2_5 bit1_n stage1_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_11 stage2_5 dcm_tap1 stage1_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_12 stage2_6 bit1_n stage1_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_13 stage2_6 dcm_tap1 stage1_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_14 stage2_7 bit1_n stage1_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_15 stage2_7 dcm_tap1 stage1_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_16 stage2_8 bit1_n stage1_16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_17 stage2_8 dcm_tap1 stage1_17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_18 stage2_9 bit1_n stage1_18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree2_19 stage2_9 dcm_tap1 stage1_19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd

* Tap tree, bit 2
Xtree3_0 stage3_0 bit2_n stage2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree3_1 stage3_0 dcm_tap2 stage2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree3_2 stage3_1 bit2_n stage2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree3_3 stage3_1 dcm_tap2 stage2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree3_4 stage3_2 bit2_n stage2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree3_5 stage3_2 dcm_tap2 stage2_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree3_6 stage3_3 bit2_n stage2_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree3_7 stage3_3 dcm_tap2 stage2_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree3_8 stage3_4 bit2_n stage2_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree3_9 stage3_4 dcm_tap2 stage2_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd

* Tap tree, bits 3 and 4
Xtree4_0 stage4_0 bit3_n stage3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree4_1 stage4_0 dcm_tap3 stage3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree4_2 stage4_1 bit3_n stage3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree4_3 stage4_1 dcm_tap3 stage3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree5_0 stage5_0 bit4_n stage4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree5_1 stage5_0 dcm_tap4 stage4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd

* Codes 40 to 63 all select tap 40
Xtree_high0 stage5_upper bit3_n stage3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree_high1 stage5_1 bit4_n stage5_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree_high2 stage5_1 dcm_tap3 tap40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree_high3 stage5_1 dcm_tap4 tap40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd

* Tap tree, bit 5
Xtree6_0 tap_select bit5_n stage5_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd
Xtree6_1 tap_select dcm_tap5 stage5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass switch, 1.2 V overdrive at 0.3 vdd

* Input chopper
Xchop_inv_p chop_n dcm_chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
Xchop_inv_n chop_n dcm_chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
Xchop1 plus_in chop_n filtered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, all four equal so injection cancels
Xchop2 minus_in chop_n tap_select vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xchop3 plus_in dcm_chop tap_select vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xchop4 minus_in dcm_chop filtered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Preamplifier
* It keeps the comparator's kickback off the filter, and it sits after the chopper, so its offset cancels.
* The pair runs in weak inversion at low current. Its channel charge changes when a far tap
* swings the pair, and that charge lands on the slow filter node, so it must stay near 1 fC.
* The loads are 1.1 times the tail resistor, so the outputs sit near 0.5 V. Larger loads put the pair
* in triode at the low taps.
* The pair's well is on vdd, not on its source. Its body effect lifts the common source, most of all
* where the threshold is lowest (ff at 125 C and 1.71 V). With the well on the source, the pair had
* 0.05 V across it there at the 40 % tap and a gain under 1.
Xamp_on amp_supply enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header, 0.1 V drop
Xamp_tail amp_supply amp_source vss sky130_fd_pr__res_high_po w=0.35 l=199.7 $ 200k, about 3.5 uA to keep the channel charge near 1 fC
Xpair_plus amp_minus plus_in amp_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at 0.3 vdd, 0.5 um for matching
Xpair_minus amp_plus minus_in amp_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the plus side
Xamp_load_plus amp_plus vss vss sky130_fd_pr__res_high_po w=0.35 l=219.8 $ 220k, gain about 5 from 40 to 60 %
Xamp_load_minus amp_minus vss vss sky130_fd_pr__res_high_po w=0.35 l=219.8 $ same as the plus side

* Gated comparator clock
Xclock_nand_p1 reset dcm_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and four resets
Xclock_nand_p2 reset dcm_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the clock side
Xclock_nand_n1 reset dcm_clk clock_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the pMOS
Xclock_nand_n2 clock_mid dcm_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the pMOS

* StrongARM comparator
* It has a pMOS input because the preamplifier outputs sit near 0.5 V, too low for an nMOS pair to regenerate in time.
Xtail tail reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the regeneration speed
Xinput_plus drain_plus amp_plus tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset divided by the preamplifier gain and chopped
Xinput_minus drain_minus amp_minus tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the plus input
Xlatch_p1 decide_plus decide_minus drain_plus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
Xlatch_p2 decide_minus decide_plus drain_minus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
Xlatch_n1 decide_plus decide_minus vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
Xlatch_n2 decide_minus decide_plus vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
Xreset1 decide_plus reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets within half a clock
Xreset2 decide_minus reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xreset3 drain_plus reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the memory of the last decision
Xreset4 drain_minus reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Hold latch
* A high decide_minus means plus_in was the higher input, which sets held.
Xhold_p1 hold_mid1 decide_plus vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, symmetric load on the comparator
Xhold_p2 held held_n hold_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold_n1 held decide_plus vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold_n2 held held_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold_p3 hold_mid2 decide_minus vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold_p4 held_n held hold_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold_n3 held_n decide_minus vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold_n4 held_n held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Output sense
* With dcm_chop = 1 the filter drives the minus side, so the output takes held_n.
Xsense1_n sense_mux dcm_chop held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
Xsense1_p sense_mux chop_n held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsense2_n sense_mux chop_n held_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsense2_p sense_mux dcm_chop held_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xout_p dcm_out sense_mux vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a logic input and wire
Xout_n dcm_out sense_mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives a logic input and wire

.ends hogard_dcm
