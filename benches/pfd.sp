PFD block testbench

.include spice/hogard_pfd.spice

.options method=trap
.param freq=160e6
.param skew=0
.param tstop=1
.param trestart=2

* supplies, the PFD on its own source for its power
Vdd vdd 0 {vdd}
Vpfd vpfd 0 {vdd}

* reference oscillator, gated off between tstop and trestart at a minimum
Bref ref_src 0 V = {vdd/2}*(1-cos(2*pi*{freq}*time))*(1-u(time-{tstop})+u(time-{trestart}))
Xref_p1 ref_n ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_n1 ref_n ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_p2 ref ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_n2 ref ref_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback clock, skew later than the reference
Bfb fb_src 0 V = {vdd/2}*(1-cos(2*pi*{freq}*(time-{skew})))
Xfb_p1 fb_n fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfb_n1 fb_n fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfb_p2 fb fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfb_n2 fb fb_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xpfd vpfd 0 ref fb up upb dn dnb hold hogard_pfd

* loads: the pump's input NAND gates on up and dn, wire on every output, the logic on hold
Xup_p up_in up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xup_n up_in up 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdn_p dn_in dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdn_n dn_in dn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cup_in up_in 0 10f ; rest of the pump's drive
Cdn_in dn_in 0 10f ; rest of the pump's drive
Cup up 0 3f
Cupb upb 0 3f
Cdn dn 0 3f
Cdnb dnb 0 3f
Chold hold 0 5f

* start with both flip-flops armed and the counter clear
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}
.ic v(xpfd.k1x)=0 v(xpfd.k2x)=0 v(xpfd.k3x)=0 v(xpfd.k1y)={vdd} v(xpfd.k2y)={vdd} v(xpfd.k3y)={vdd}
.csparam half={vdd/2}
.csparam period={1/freq}

.control
set num_threads=1

* reset pulse and power in lock, on the fourth reference edge
echo running lock
tran 1p 21.5n 0 5p
meas tran tur when v(up)=$&half rise=1 td=20n > /dev/null
meas tran tdr when v(dn)=$&half rise=1 td=20n > /dev/null
meas tran tuf when v(up)=$&half fall=1 td=20n > /dev/null
meas tran tdf when v(dn)=$&half fall=1 td=20n > /dev/null
let reset_pulse_ps = (min(tuf, tdf) - max(tur, tdr))*1e12
meas tran ipfd avg i(vpfd) from=12.5n to=18.75n > /dev/null
let power_uw = -ipfd*half*2*1e6
meas tran hold_in_lock_v max v(hold) from=5n to=21.5n > /dev/null
print reset_pulse_ps power_uw hold_in_lock_v

* width difference 20 ps either side of lock, against the edge offset at the inputs
echo running fb 20 ps early
alterparam skew=-20p
rusage time
reset
tran 1p 21.5n 0 5p
meas tran tref when v(ref)=$&half rise=1 td=20n > /dev/null
meas tran tfb when v(fb)=$&half rise=1 td=20n > /dev/null
meas tran tur when v(up)=$&half rise=1 td=20n > /dev/null
meas tran tdr when v(dn)=$&half rise=1 td=20n > /dev/null
meas tran tuf when v(up)=$&half fall=1 td=20n > /dev/null
meas tran tdf when v(dn)=$&half fall=1 td=20n > /dev/null
let early_diff = (tuf - tur) - (tdf - tdr)
let early_offset = tfb - tref
* the next reset starts a new plot, so the two values travel as variables
set early_diff = "$&early_diff"
set early_offset = "$&early_offset"

echo running fb 20 ps late
alterparam skew=20p
rusage time
reset
tran 1p 21.5n 0 5p
meas tran tref when v(ref)=$&half rise=1 td=20n > /dev/null
meas tran tfb when v(fb)=$&half rise=1 td=20n > /dev/null
meas tran tur when v(up)=$&half rise=1 td=20n > /dev/null
meas tran tdr when v(dn)=$&half rise=1 td=20n > /dev/null
meas tran tuf when v(up)=$&half fall=1 td=20n > /dev/null
meas tran tdf when v(dn)=$&half fall=1 td=20n > /dev/null
let pulse_slope = ((tuf - tur) - (tdf - tdr) - $early_diff)/(tfb - tref - $early_offset)
print pulse_slope

* widen up with fb 1 ns late
echo running ref leading by 1 ns
alterparam skew=1n
rusage time
reset
tran 1p 23n 0 5p
meas tran tur when v(up)=$&half rise=1 td=20n > /dev/null
meas tran tdr when v(dn)=$&half rise=1 td=20n > /dev/null
meas tran tuf when v(up)=$&half fall=1 td=20n > /dev/null
meas tran tdf when v(dn)=$&half fall=1 td=20n > /dev/null
let up_ps_ref_leads = (tuf - tur)*1e12
let dn_ps_ref_leads = (tdf - tdr)*1e12
print up_ps_ref_leads dn_ps_ref_leads

* widen dn with fb 1 ns early
echo running ref lagging by 1 ns
alterparam skew=-1n
rusage time
reset
tran 1p 22n 0 5p
meas tran tur when v(up)=$&half rise=1 td=19n > /dev/null
meas tran tdr when v(dn)=$&half rise=1 td=19n > /dev/null
meas tran tuf when v(up)=$&half fall=1 td=19n > /dev/null
meas tran tdf when v(dn)=$&half fall=1 td=19n > /dev/null
let up_ps_ref_lags = (tuf - tur)*1e12
let dn_ps_ref_lags = (tdf - tdr)*1e12
print up_ps_ref_lags dn_ps_ref_lags

* stop the reference after three edges and restart it at six periods
echo running missing reference
alterparam skew=0
alterparam tstop=18.75n
alterparam trestart=37.5n
rusage time
reset
tran 1p 45n 0 5p
meas tran thold when v(hold)=$&half rise=1 td=19n > /dev/null
meas tran tfree when v(hold)=$&half fall=1 td=19n > /dev/null
let hold_fb_edges = floor((thold - 2.25*period)/period)
* the fb edge that meets the last reference edge counts as the first of three
let hold_delay_ps = (thold - 4.25*period)*1e12
let hold_release_ps = (tfree - 6.25*period)*1e12
let t1 = thold + 0.3n
meas tran dn_in_hold max v(dn) from=$&t1 to=37n > /dev/null
meas tran up_in_hold max v(up) from=$&t1 to=37n > /dev/null
let pump_in_hold_v = (dn_in_hold + up_in_hold + abs(dn_in_hold - up_in_hold))/2
print hold_fb_edges hold_delay_ps hold_release_ps pump_in_hold_v
rusage time
.endc

.end
