Pump sign-off testbench

.include spice/hogard_pfd.spice
.include spice/hogard_cp.spice
.include spice/hogard_filter.spice
.include spice/hogard_vco.spice
.include spice/hogard_coil.spice

.options method=trap
.param fref=160e6
.param skew=0
.param frac=0.47
.param tstop=1
.param vcoon=0
.param kvfrac=0.36

* supplies, one per block for its power
Vdd vdd 0 {vdd}
Vpfd vpfd 0 {vdd}
Vcpp vcpp 0 {vdd}

* reference through a kit inverter pair, stopped at a minimum after tstop
Bref ref_src 0 V = {vdd/2}*(1-cos(2*pi*{fref}*time))*(1-u(time-{tstop}))
Xref_p1 ref_n ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_n1 ref_n ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_p2 ref ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_n2 ref ref_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback clock in place of the VCO and dividers, skew later than the reference
Bfb fb_src 0 V = {vdd/2}*(1-cos(2*pi*{fref}*(time-{skew})))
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

* pump at icp_code 4, 300 uA
Vicp2 icp2 0 {vdd}
Xpfd vpfd 0 ref fb up upb dn dnb hold hogard_pfd
Chold hold 0 5f ; logic input with wire
Xcp vcpp 0 vcpp up upb dn dnb 0 0 icp2 0 0 vtap vlo2 vhi2 ib_cp vcp hogard_cp
Vam vcp vcpf 0
Xfilt vcpf vctrl 0 hogard_filter
Cvco vctrl 0 0.5p ; control node of the VCO

* VCO in band 4 for its gain, powered only in its own two runs
Vvco vvco 0 {vcoon*vdd}
Ivco ib_vco 0 {vcoon*100u} ; stand-in for hogard_bias, which sinks 100 uA
Vkv vkv 0 {kvfrac*vdd}
Vband2 band2 0 {vdd}
Xvco vvco 0 vkv 0 0 band2 ib_vco coil_p coil_n 0 hogard_vco
Xcoil coil_p coil_n 0 0 hogard_coil
Cload_p coil_p 0 80f ; ILFD or div32 input, buffer and wire
Cload_n coil_n 0 80f ; ILFD or div32 input, buffer and wire
Ikick 0 coil_p pulse(0 {vcoon*1m} 50p 20p 20p 100p 1) ; a noiseless symmetric tank never starts
Bdiff vdiff 0 V = v(coil_p) - v(coil_n)

* start at the level with the flip-flops armed and the counter clear
.ic v(vcpf)={frac*vdd} v(xfilt.nz)={frac*vdd} v(vctrl)={frac*vdd}
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}
.ic v(xpfd.k1x)=0 v(xpfd.k2x)=0 v(xpfd.k3x)=0 v(xpfd.k1y)={vdd} v(xpfd.k2y)={vdd} v(xpfd.k3y)={vdd}

.csparam tsim={7/fref+50e-12}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* measure the VCO gain in band 4 between 0.36 and 0.58 of vdd
echo running VCO gain
alterparam vcoon = 1
foreach point 36 58
  alterparam kvfrac = 0.$point
  reset
  tran 1p 13n 0 6.25p
  wrdata pump_kvco{$point}.txt v(vdiff) v(vkv)
  rusage time
  destroy all
end
alterparam vcoon = 0

* run each level with the feedback 20 ps early and 20 ps late
foreach level 25 47 69
  echo running level 0.$level of vdd
  alterparam frac = 0.$level
  foreach skew -20p 20p
    alterparam skew = $skew
    reset
    tran 1p $&tsim 0 25p
    wrdata pump_l{$level}.s{$skew}.txt v(ref) v(fb) i(vam) v(vctrl) i(vpfd) i(vcpp)
    rusage time
    destroy all
  end
end

* stop the reference after five periods in lock at V_hi, and let vctrl settle for 100 ns after the hold
echo running missing reference at level 0.69
alterparam frac = 0.69
alterparam skew = 0
alterparam tstop = 31.25n
reset
tran 1p 150.05n 0 25p
wrdata pump_hold.txt v(vctrl) v(hold) v(ref)
rusage time
.endc

.end
