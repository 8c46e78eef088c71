* HOGARD LC VCO

.subckt hogard_vco vdd vss vctrl band0 band1 band2 ib_vco coil_p coil_n coil_ct

* tail mirror
Xdiode ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the 32:1 tail mirror
Xtail tail ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=0.25 nf=32 ad=55.68 as=59.16 pd=393.3 ps=417.9 $ 32 units, 3.2 mA, 6.0 mW in all at tt

* cross-coupled pair, own n-well at the tail to lower the threshold and keep the tail in saturation
Xcross_p coil_p coil_n tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ carries 3.2 mA with the tail near 0.9 V at tt
Xcross_n coil_n coil_p tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ matches Xcross_p

* band code complements
Xinv0_n band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level only
Xinv0_p band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static level only
Xinv1_n band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level only
Xinv1_p band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static level only
Xinv2_n band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level only
Xinv2_p band2b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static level only

* varactor gate levels, 0.55 and 0.70 of vdd at tt
* Each level comes from a string tap through a pMOS follower, so that the charge the swing pumps
* onto the varactor gates returns within nanoseconds. The followers' 0.52 V falls about 80 mV at
* 125 C, which moves the levels 0.03 vdd lower at ss.
Xdiv_top vdd ref_mid vss sky130_fd_pr__res_high_po_0p35 l=105.3 $ 106 kOhm, 10 uA through the 180 kOhm string
Xdiv_mid ref_mid ref_low vss sky130_fd_pr__res_high_po_0p35 l=25.9 $ 27 kOhm
Xdiv_low ref_low coil_ct vss sky130_fd_pr__res_high_po_0p35 l=46.1 $ 47 kOhm, returned to the tank ground
Xdec_mid ref_mid vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, filters divider noise
Xdec_low ref_low vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, filters divider noise
Xsource_mid gate_mid ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ a fifth of a tail unit, 20 uA
Xfollow_mid vss ref_mid gate_mid gate_mid sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9 $ own well at the source, output near 1.7 kOhm
Xsource_low gate_low ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ a fifth of a tail unit, 20 uA
Xfollow_low vss ref_low gate_low gate_low sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9 $ own well at the source, output near 1.7 kOhm
Xhold_mid gate_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, without it the follower rectifies the second harmonic
Xhold_low gate_low vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, as Xhold_mid

* low varactor level, gates at 0.55 vdd
Xblock_low_p coil_p var_low_p sky130_fd_pr__cap_mim_m3_1 w=26.18 l=26.18 $ 8 times the varactor maximum
Xblock_low_n coil_n var_low_n sky130_fd_pr__cap_mim_m3_1 w=26.18 l=26.18 $ 8 times the varactor maximum
Xgate_low_p var_low_p gate_low vss sky130_fd_pr__res_high_po_0p35 l=9.3 $ 10 kOhm, settles the gate in about 20 ns
Xgate_low_n var_low_n gate_low vss sky130_fd_pr__res_high_po_0p35 l=9.3 $ 10 kOhm, settles the gate in about 20 ns
Xvar_low_p vctrl var_low_p vctrl vss sky130_fd_pr__nfet_01v8 w=40.5 l=0.5 nf=9 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ tunes the bottom of the window
Xvar_low_n vctrl var_low_n vctrl vss sky130_fd_pr__nfet_01v8 w=40.5 l=0.5 nf=9 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ tunes the bottom of the window

* middle varactor level, gates at 0.70 vdd, most of it in the band segments
Xblock_mid_p coil_p var_mid_p sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77 $ 8 times the varactor maximum
Xblock_mid_n coil_n var_mid_n sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77 $ 8 times the varactor maximum
Xgate_mid_p var_mid_p gate_mid vss sky130_fd_pr__res_high_po_0p35 l=9.3 $ 10 kOhm, settles the gate in about 20 ns
Xgate_mid_n var_mid_n gate_mid vss sky130_fd_pr__res_high_po_0p35 l=9.3 $ 10 kOhm, settles the gate in about 20 ns
Xvar_mid_p vctrl var_mid_p vctrl vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.5 nf=3 ad=1.305 as=1.305 pd=10.044 ps=10.044 $ fills the middle of the window
Xvar_mid_n vctrl var_mid_n vctrl vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.5 nf=3 ad=1.305 as=1.305 pd=10.044 ps=10.044 $ fills the middle of the window
Xvar_mid0_p tune0 var_mid_p tune0 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.922 ps=5.922 $ band0 segment, unit
Xvar_mid0_n tune0 var_mid_n tune0 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.922 ps=5.922 $ band0 segment, unit
Xvar_mid1_p tune1 var_mid_p tune1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5 nf=2 ad=0.783 as=1.566 pd=5.922 ps=11.844 $ band1 segment, two units
Xvar_mid1_n tune1 var_mid_n tune1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5 nf=2 ad=0.783 as=1.566 pd=5.922 ps=11.844 $ band1 segment, two units
Xvar_mid2_p tune2 var_mid_p tune2 vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.5 nf=4 ad=1.566 as=2.349 pd=11.844 ps=17.766 $ band2 segment, four units
Xvar_mid2_n tune2 var_mid_n tune2 vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.5 nf=4 ad=1.566 as=2.349 pd=11.844 ps=17.766 $ band2 segment, four units

* top varactor level, gates at vdd
Xblock_top_p coil_p var_top_p sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92 $ 8 times the varactor maximum
Xblock_top_n coil_n var_top_n sky130_fd_pr__cap_mim_m3_1 w=30.92 l=30.92 $ 8 times the varactor maximum
Xgate_top_p var_top_p vdd vss sky130_fd_pr__res_high_po_0p35 l=9.3 $ 10 kOhm, settles the gate in about 20 ns
Xgate_top_n var_top_n vdd vss sky130_fd_pr__res_high_po_0p35 l=9.3 $ 10 kOhm, settles the gate in about 20 ns
Xvar_top_p vctrl var_top_p vctrl vss sky130_fd_pr__nfet_01v8 w=46.8 l=0.5 nf=13 ad=7.308 as=7.308 pd=54.054 ps=54.054 $ tunes the top of the window
Xvar_top_n vctrl var_top_n vctrl vss sky130_fd_pr__nfet_01v8 w=46.8 l=0.5 nf=13 ad=7.308 as=7.308 pd=54.054 ps=54.054 $ tunes the top of the window
Xvar_top0_p tune0 var_top_p tune0 vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.5 nf=1 ad=0.3915 as=0.3915 pd=3.222 ps=3.222 $ band0 segment, unit
Xvar_top0_n tune0 var_top_n tune0 vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.5 nf=1 ad=0.3915 as=0.3915 pd=3.222 ps=3.222 $ band0 segment, unit
Xvar_top1_p tune1 var_top_p tune1 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.922 ps=5.922 $ band1 segment, two units
Xvar_top1_n tune1 var_top_n tune1 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 ad=0.783 as=0.783 pd=5.922 ps=5.922 $ band1 segment, two units
Xvar_top2_p tune2 var_top_p tune2 vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5 nf=2 ad=0.783 as=1.566 pd=5.922 ps=11.844 $ band2 segment, four units
Xvar_top2_n tune2 var_top_n tune2 vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5 nf=2 ad=0.783 as=1.566 pd=5.922 ps=11.844 $ band2 segment, four units

* segment steering: a low band bit tunes the segment, a high bit parks it at vdd (minimum capacitance)
Xpass0_n tune0 band0b vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries charge only
Xpass0_p tune0 band0 vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries charge only
Xpark0 tune0 band0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries charge only
Xpass1_n tune1 band1b vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries charge only
Xpass1_p tune1 band1 vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries charge only
Xpark1 tune1 band1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries charge only
Xpass2_n tune2 band2b vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries charge only
Xpass2_p tune2 band2 vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries charge only
Xpark2 tune2 band2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries charge only

* switched capacitors, on while the band bit is low; drain and source rest at the bit level
Xbit0_p coil_p bit0_p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ 90 fF, about 80 fF of band step
Xbit0_n coil_n bit0_n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ 90 fF, about 80 fF of band step
Xswitch0 bit0_p band0b bit0_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ switch Q about 40 at ss
Xrest0_p bit0_p band0 vss sky130_fd_pr__res_high_po_0p35 l=59 $ 60 kOhm
Xrest0_n bit0_n band0 vss sky130_fd_pr__res_high_po_0p35 l=59 $ 60 kOhm
Xbit1_p coil_p bit1_p sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 $ 175 fF, trimmed for even steps
Xbit1_n coil_n bit1_n sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 $ 175 fF, trimmed for even steps
Xswitch1 bit1_p band1b bit1_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ switch Q about 40 at ss
Xrest1_p bit1_p band1 vss sky130_fd_pr__res_high_po_0p35 l=59 $ 60 kOhm
Xrest1_n bit1_n band1 vss sky130_fd_pr__res_high_po_0p35 l=59 $ 60 kOhm
Xbit2_p coil_p bit2_p sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ 370 fF, trimmed for even steps
Xbit2_n coil_n bit2_n sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ 370 fF, trimmed for even steps
Xswitch2 bit2_p band2b bit2_n vss sky130_fd_pr__nfet_01v8 w=165 l=0.15 nf=33 ad=24.65 as=24.65 pd=179.9 ps=179.9 $ switch Q about 40 at ss
Xrest2_p bit2_p band2 vss sky130_fd_pr__res_high_po_0p35 l=59 $ 60 kOhm
Xrest2_n bit2_n band2 vss sky130_fd_pr__res_high_po_0p35 l=59 $ 60 kOhm

* fixed tank capacitance, part MOS to keep the MIM share near 55 %
* The MOS part has its own channel node, so that the charge it pumps as the swing builds does not
* land on the varactor levels.
Xfixed_p channel coil_p channel channel sky130_fd_pr__pfet_01v8 w=348 l=0.18 nf=58 ad=50.46 as=52.2 pd=364.8 ps=377.4 $ own well at the channel, no body effect
Xfixed_n channel coil_n channel channel sky130_fd_pr__pfet_01v8 w=348 l=0.18 nf=58 ad=50.46 as=52.2 pd=364.8 ps=377.4 $ matches Xfixed_p
Xchannel channel channel vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=5.22 pd=34 ps=40 $ 0.6 V below vdd, keeps the oxide under 1.8 V at the ff swing
Xchannel_load channel coil_ct vss sky130_fd_pr__res_high_po_0p35 l=64.1 $ 65 kOhm, about 18 uA
Xchannel_hold channel vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF
Xfixed coil_p coil_n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 480 fF across the tank, sets band 7

.ends hogard_vco
