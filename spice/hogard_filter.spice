* HOGARD loop filter

.subckt hogard_filter vcp vctrl vss

* C1 is small, because the pump's own output (0.3 to 0.6 pF) and the VCO's control node behind R3
* (0.6 to 1.0 pF near lock) already load vcp and set the pole above the crossover
Xc1 vcp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 0.200 pF, bottom plate to vss

* zero: R2 then C2 of 35 equal plates, the zero a decade below the crossover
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
Xc2_24 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_25 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_26 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_27 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_28 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_29 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_30 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_31 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_32 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_33 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF
Xc2_34 nz vss sky130_fd_pr__cap_mim_m3_1 w=27.99 l=27.99 ; 1.584 pF

* R3 into the control node of the VCO, two 2 kOhm strips in parallel; the pole with the
* 0.26 to 1.4 pF node stays above 110 MHz
Xr3a vcp vctrl vss sky130_fd_pr__res_high_po w=1 l=4.98 ; 2.00 kOhm
Xr3b vcp vctrl vss sky130_fd_pr__res_high_po w=1 l=4.98 ; 2.00 kOhm

.ends hogard_filter
