Pump clamp testbench

.include spice/hogard_bias.spice
.include spice/hogard_pfd.spice
.include spice/hogard_cp.spice
.include spice/hogard_filter.spice
.include spice/hogard_vco.spice
.include spice/hogard_coil.spice

.options method=trap
.param fref=160e6
.param fbscale=0
.param frac=0.47

* supplies
Vdd vdd 0 {vdd}
Vvco vvco 0 {vdd}

* bias enabled, forcing tap at V_mid, each control through the logic's output impedance
Ven en_drive 0 {vdd}
Ren en_drive en 300
Vsel1 sel1_drive 0 {vdd}
Rsel1 sel1_drive vsel1 300
Xbias vdd 0 en 0 vsel1 0 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
Xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ILFD DAC input

* reference through a kit inverter pair
Bref ref_src 0 V = {vdd/2}*(1-cos(2*pi*{fref}*time))
Xref_p1 ref_n ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_n1 ref_n ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_p2 ref ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_n2 ref ref_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback at fbscale times the reference, stopped at zero
Bfb fb_src 0 V = {vdd/2}*(1-cos(2*pi*{fbscale*fref}*time))
Xfb_p1 fb_n fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfb_n1 fb_n fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfb_p2 fb fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfb_n2 fb fb_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cfb fb 0 10f ; clock input of the logic with wire

* pump at icp_code 15, the largest current and so the largest overshoot
Xpfd vdd 0 ref fb up upb dn dnb hold hogard_pfd
Chold hold 0 5f ; logic input with wire
Xcp vdd 0 en up upb dn dnb vdd vdd vdd vdd 0 vtap vlo2 vhi2 ib_cp vcp hogard_cp
Xfilt vcp vctrl 0 hogard_filter

* VCO on the control node in band 3, its tank held still by the bench
Xvco vvco 0 vctrl vdd vdd 0 ib_vco coil_p coil_n 0 hogard_vco
Xcoil coil_p coil_n 0 0 hogard_coil
Rtank coil_p coil_n 1

* wire estimates of the top level
Cwire_vcp vcp 0 5f
Cwire_vctrl vctrl 0 5f
Cwire_vtap vtap 0 4f
Cwire_ib_cp ib_cp 0 4f
Cwire_ib_vco ib_vco 0 4f

.ic v(vcp)={frac*vdd} v(xfilt.nz)={frac*vdd} v(vctrl)={frac*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold the feedback low, so up stays on and vctrl runs into the upper clamp
* Each run starts near its clamp and reads its last 80 ns, which leaves out the bias start-up.
echo running the upper clamp
alterparam frac = 0.75
reset
tran 1p 120n 0 50p
meas tran vctrl_peak max v(vctrl) from=40n to=120n
meas tran vhi2_level avg v(vhi2) from=40n to=120n
let clamp_high_mv = 1000*(vctrl_peak - vhi2_level)
print clamp_high_mv
rusage time
destroy all

* run the feedback 25 % fast, so dn wins and vctrl runs into the lower clamp
echo running the lower clamp
alterparam fbscale = 1.25
alterparam frac = 0.2
reset
tran 1p 120n 0 50p
meas tran vctrl_dip min v(vctrl) from=40n to=120n
meas tran vlo2_level avg v(vlo2) from=40n to=120n
let clamp_low_mv = 1000*(vlo2_level - vctrl_dip)
print clamp_low_mv
rusage time
.endc

.end
