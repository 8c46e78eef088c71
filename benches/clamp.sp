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
.param refon=1
.param force=0
.param sel1a=1
.param sel1b=1
.param sel2a=0
.param sel2b=0
.param tstep=1

* supplies
Vdd vdd 0 {vdd}
Vvco vvco 0 {vdd}

* bias enabled, forcing tap and force through the logic's output impedance, the tap stepped at tstep
Ven en_drive 0 {vdd}
Ren en_drive en 300
Vsel1 sel1_drive 0 pwl(0 {sel1a*vdd} {tstep} {sel1a*vdd} {tstep+100p} {sel1b*vdd})
Rsel1 sel1_drive vsel1 300
Vsel2 sel2_drive 0 pwl(0 {sel2a*vdd} {tstep} {sel2a*vdd} {tstep+100p} {sel2b*vdd})
Rsel2 sel2_drive vsel2 300
Vforce force_drive 0 {force*vdd}
Rforce force_drive force 300
Xbias vdd 0 en 0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
Xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ILFD DAC input

* reference through a kit inverter pair, held low in the force runs
Bref ref_src 0 V = {refon*vdd/2}*(1-cos(2*pi*{fref}*time))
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
Xcp vdd 0 en up upb dn dnb vdd vdd vdd vdd force vtap vlo2 vhi2 ib_cp vcp hogard_cp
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

* error of the control node against the forcing tap, a probe for the force runs
Berror error 0 V = abs(v(vctrl) - v(vtap))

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
destroy all

* step the forced tap from V_hi' to V_lo' and from V_lo' to V_mid with the pump off and the reference
* held, and read when vctrl last leaves 10 mV of the tap and where the plate of C2 is 400 ns after
* the step. A run still outside 10 mV at its end reads 10 us.
echo running the force step down
alterparam fbscale = 0
alterparam refon = 0
alterparam force = 1
alterparam frac = 0.81
alterparam sel2a = 1
alterparam sel1a = 0
alterparam sel1b = 0
alterparam tstep = 50n
reset
tran 1n 650n 0 2n
meas tran down_last when v(error)=0.01 fall=last
meas tran down_end max v(error) from=550n to=650n
meas tran down_plate find v(xfilt.nz) at=450n
meas tran down_tap find v(vtap) at=450n
let force_down_ns = (down_last - 50n)*1e9 + 1e4*(down_end gt 0.01)
let force_down_end_mv = 1000*down_end
let c2_down_mv = 1000*(down_plate - down_tap)
print force_down_ns force_down_end_mv c2_down_mv
set force_down = "$&force_down_ns"
rusage time
destroy all

echo running the force step up
alterparam frac = 0.13
alterparam sel2a = 0
alterparam sel1b = 1
reset
tran 1n 650n 0 2n
meas tran up_last when v(error)=0.01 fall=last
meas tran up_end max v(error) from=550n to=650n
meas tran up_plate find v(xfilt.nz) at=450n
meas tran up_tap find v(vtap) at=450n
let force_up_ns = (up_last - 50n)*1e9 + 1e4*(up_end gt 0.01)
let force_up_end_mv = 1000*up_end
let c2_up_mv = 1000*(up_plate - up_tap)
let force_settle_ns = (force_up_ns gt $force_down)*force_up_ns + (force_up_ns le $force_down)*$force_down
print force_up_ns force_up_end_mv c2_up_mv force_settle_ns
rusage time
.endc

.end
