Pump sign-off testbench

.include spice/hogard_bias.spice
.include spice/hogard_pfd.spice
.include spice/hogard_cp.spice
.include spice/hogard_filter.spice
.include spice/hogard_vco.spice
.include spice/hogard_coil.spice

.options method=trap
.param fref=160e6
.param skew=0
.param frac=0.47
.param refstop=1
.param fbon=1
.param enable=1
.param force=0
.param sel0=0
.param sel1=1
.param sel2=0
.param band0=0
.param band1=0
.param band2=1
.param kick=0
.param tank=1e9
.param ophold=1
.param icp0=0
.param icp1=0
.param icp2=1
.param icp3=0

* supplies, one per block for its power
Vdd vdd 0 {vdd}
Vpfd vpfd 0 {vdd}
Vcpp vcpp 0 {vdd}
Vvco vvco 0 {vdd}

* controls through the logic's output impedance
Ven en_drive 0 {enable*vdd}
Ren en_drive en 300
Vforce force_drive 0 {force*vdd}
Rforce force_drive force 300
Vsel0 sel0_drive 0 {sel0*vdd}
Rsel0 sel0_drive vsel0 300
Vsel1 sel1_drive 0 {sel1*vdd}
Rsel1 sel1_drive vsel1 300
Vsel2 sel2_drive 0 {sel2*vdd}
Rsel2 sel2_drive vsel2 300
Vband0 band0 0 {band0*vdd}
Vband1 band1 0 {band1*vdd}
Vband2 band2 0 {band2*vdd}
Vicp0 icp0 0 {icp0*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp3 icp3 0 {icp3*vdd}

* bias, with the ILFD's DAC input as a diode
Xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
Xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference through a kit inverter pair, stopped at a minimum after refstop
Bref ref_src 0 V = {vdd/2}*(1-cos(2*pi*{fref}*time))*(1-u(time-{refstop}))
Xref_p1 ref_n ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_n1 ref_n ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_p2 ref ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_n2 ref ref_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback clock in place of the VCO and dividers, skew later than the reference, held low with fbon 0
Bfb fb_src 0 V = {fbon*vdd/2}*(1-cos(2*pi*{fref}*(time-{skew})))
Xfb_p1 fb_n fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfb_n1 fb_n fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfb_p2 fb fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfb_n2 fb fb_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cfb fb 0 10f ; logic input and wire

* PFD, pump and filter
Xpfd vpfd 0 ref fb up upb dn dnb hold hogard_pfd
Chold hold 0 5f ; logic input with wire
Xcp vcpp 0 en up upb dn dnb icp0 icp1 icp2 icp3 force vtap vlo2 vhi2 ib_cp vcp hogard_cp
Vam vcp vcpf 0
Xfilt vcpf vctrl 0 hogard_filter

* wire estimates of the top level
Cwire_up up 0 3f
Cwire_upb upb 0 3f
Cwire_dn dn 0 3f
Cwire_dnb dnb 0 3f
Cwire_vcp vcp 0 5f
Cwire_vctrl vctrl 0 5f
Cwire_vtap vtap 0 4f
Cwire_ib_cp ib_cp 0 4f
Cwire_ib_vco ib_vco 0 4f

* VCO on the control node, in the band under test
Xvco vvco 0 vctrl band0 band1 band2 ib_vco coil_p coil_n 0 hogard_vco
Xcoil coil_p coil_n 0 0 hogard_coil
Cload_p coil_p 0 80f ; ILFD or divide-by-32 input, buffer and wire
Cload_n coil_n 0 80f ; ILFD or divide-by-32 input, buffer and wire
Ikick 0 coil_p pulse(0 {kick} 50p 20p 20p 100p 1) ; a noiseless symmetric tank never starts
Rtank coil_p coil_n {tank} ; holds the tank still in the pump's own runs

* start at the level with the flip-flops armed and the counter clear
* The filter node is held at the level through the operating point only, and left to the forcing
* buffer where it sets the level itself.
Bop vcpf 0 I = {ophold}*(v(vcpf) - {frac*vdd})*(1 - u(time - 1e-15))
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}
.ic v(xpfd.k1x)=0 v(xpfd.k2x)=0 v(xpfd.k3x)=0 v(xpfd.k1y)={vdd} v(xpfd.k2y)={vdd} v(xpfd.k3y)={vdd}

.end
