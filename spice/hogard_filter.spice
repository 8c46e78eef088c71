* HOGARD loop filter

.subckt hogard_filter vcp vctrl vss

* C1, 0.6 pF on the pump output
Xc1 vcp vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 ; 0.600 pF, bottom plate to vss

* zero: R2 then C2 of 24 equal plates
Xr2 vcp nz vss sky130_fd_pr__res_high_po w=1 l=28.03 ; 9.50 kOhm, w=1 is the width the bias resistor matches
Xc2_0 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_1 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_2 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_3 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_4 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_5 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_6 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_7 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_8 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_9 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_10 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_11 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_12 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_13 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_14 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_15 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_16 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_17 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_18 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_19 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_20 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_21 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_22 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_23 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF

* R3 into the control node of the VCO
Xr3 vcp vctrl vss sky130_fd_pr__res_high_po w=1 l=4.98 ; 2.00 kOhm, pole near 160 MHz with the 0.5 pF control node

.ends hogard_filter
