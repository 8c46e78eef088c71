Pump clamp testbench

.include spice/hogard_pfd.spice
.include spice/hogard_cp.spice
.include spice/hogard_filter.spice

.options method=trap
.param fref=160e6
.param fbscale=0
.param frac=0.47

* supplies
Vdd vdd 0 {vdd}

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

* ladder taps through about the ladder's own impedance
Vlo2 tap_lo2 0 {0.13*vdd}
Rlo2 tap_lo2 vlo2 20k
Vhi2 tap_hi2 0 {0.81*vdd}
Rhi2 tap_hi2 vhi2 20k
Vtap tap_mid 0 {0.47*vdd}
Rtap tap_mid vtap 20k

* stand-in for hogard_bias: 60 uA sourced into ib_cp
Ibias vdd ib_cp 60u

* pump at icp_code 15, the largest current and so the largest overshoot
Vicp icp 0 {vdd}
Xpfd vdd 0 ref fb up upb dn dnb hold hogard_pfd
Chold hold 0 5f ; logic input with wire
Xcp vdd 0 vdd up upb dn dnb icp icp icp icp 0 vtap vlo2 vhi2 ib_cp vcp hogard_cp
Xfilt vcp vctrl 0 hogard_filter
Cvco vctrl 0 0.73p ; control node of the VCO, as the vco bench measures it

.ic v(vcp)={frac*vdd} v(xfilt.nz)={frac*vdd} v(vctrl)={frac*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold the feedback low, so up stays on and vctrl runs into the upper clamp
echo running the upper clamp
reset
tran 1p 400n 0 50p
meas tran vctrl_peak max v(vctrl) from=100n to=400n
meas tran vhi2_level avg v(vhi2) from=100n to=400n
let clamp_high_mv = 1000*(vctrl_peak - vhi2_level)
print clamp_high_mv
rusage time
destroy all

* run the feedback 25 % fast, so dn wins and vctrl runs into the lower clamp
echo running the lower clamp
alterparam fbscale = 1.25
reset
tran 1p 400n 0 50p
meas tran vctrl_dip min v(vctrl) from=100n to=400n
meas tran vlo2_level avg v(vlo2) from=100n to=400n
let clamp_low_mv = 1000*(vlo2_level - vctrl_dip)
print clamp_low_mv
rusage time
.endc

.end
