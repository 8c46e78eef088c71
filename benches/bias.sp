HOGARD bias testbench

.include spice/hogard_bias.spice

.options method=trap

* Supplies, ramped from 0 V
Vdut vdd_dut 0 PWL(0 0 100n {vdd})
Vload vdd_load 0 PWL(0 0 100n {vdd})

* Enable, high from power-up, low from 2 us, high again at 3 us
Ven en_drive 0 PWL(0 0 100n {vdd} 2000n {vdd} 2001n 0 3000n 0 3001n {vdd})
Ren en_drive en 300

* Select code 2 until 4.5 us, then codes 0 to 7 for 100 ns each
Vs0 sel0_drive 0 PWL(0 0 100n 0 4600n 0 4601n {vdd} 4700n {vdd} 4701n 0 4800n 0 4801n {vdd} 4900n {vdd} 4901n 0 5000n 0 5001n {vdd} 5100n {vdd} 5101n 0 5200n 0 5201n {vdd})
Vs1 sel1_drive 0 PWL(0 0 100n {vdd} 4500n {vdd} 4501n 0 4700n 0 4701n {vdd} 4900n {vdd} 4901n 0 5100n 0 5101n {vdd})
Vs2 sel2_drive 0 PWL(0 0 100n 0 4900n 0 4901n {vdd})
Rs0 sel0_drive vsel0 300
Rs1 sel1_drive vsel1 300
Rs2 sel2_drive vsel2 300

xdut vdd_dut 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias

* Consumer stand-ins: VCO tail and ILFD DAC reference diodes, pump input diode
Vmvco vco_diode ib_vco 0
XLvco vco_diode vco_diode vdd_load vdd_load sky130_fd_pr__pfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vmilfd ilfd_diode ib_ilfd 0
XLilfd ilfd_diode ilfd_diode vdd_load vdd_load sky130_fd_pr__pfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmcp ib_cp cp_diode 0
XLcp cp_diode cp_diode 0 0 sky130_fd_pr__nfet_01v8 l=1 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pump input gate and wire on vtap, clamp comparator gates on vlo2 and vhi2
Cvtap vtap 0 20f
Cvlo2 vlo2 0 10f
Cvhi2 vhi2 0 10f

* R2 replica (w = 1 um, 9.5 kOhm at tt), read at this corner
XR2 r2_top 0 0 sky130_fd_pr__res_high_po w=1 l=28.08
Vr2 r2_top 0 1

* Second copy for the compliance sweep, all outputs on one node ramped slowly
* The ramp runs at 0.4 V/us, so that the output capacitance draws under 0.1 % of ib_ilfd.
Vcomp vdd_comp 0 PWL(0 0 100n {vdd})
Rcomp vdd_comp en_comp 300
xcomp vdd_comp 0 en_comp 0 0 0 comp_vco comp_ilfd comp_cp comp_tap comp_lo2 comp_hi2 hogard_bias
Vsweep sweep 0 PWL(0 0 600n 0 5300n 1.9)
Vcvco sweep comp_vco 0
Vcilfd sweep comp_ilfd 0
Vccp comp_cp sweep 0

.control
set num_threads=1
echo "bias: transient with power-up, disable, enable, select codes and output ramp"
tran 0.5n 5.3u 0 1n uic

echo "bias: measuring"

* Window the steady parts
let w_on = (time ge 4.3e-6)*(time le 4.4e-6)
let vddv = mean(v(vdd_dut)*w_on)/mean(w_on)
let w_pwr = (time ge 1.8e-6)*(time le 1.9e-6)
let w_off = (time ge 2.8e-6)*(time le 2.9e-6)

* Output currents after the enable edge
let ib_vco_ua = 1e6*mean(i(vmvco)*w_on)/mean(w_on)
let ib_ilfd_ua = 1e6*mean(i(vmilfd)*w_on)/mean(w_on)
let ib_cp_ua = 1e6*mean(i(vmcp)*w_on)/mean(w_on)
let r2_kohm = -1e-3/mean(i(vr2)*w_on)*mean(w_on)
let icp_r2_ratio = ib_cp_ua*1e-6*r2_kohm*1e3/vddv

* Block power without the output currents, supply and largest output current with enable low
let power_mw = 1e3*mean((-i(vdut) - i(vmcp))*v(vdd_dut)*w_on)/mean(w_on)
let off_na = 1e9*mean(-i(vdut)*w_off)/mean(w_off)
let off_vco = abs(1e9*mean(i(vmvco)*w_off)/mean(w_off))
let off_ilfd = abs(1e9*mean(i(vmilfd)*w_off)/mean(w_off))
let off_cp = abs(1e9*mean(i(vmcp)*w_off)/mean(w_off))
let off_larger = (off_vco + off_ilfd + abs(off_vco - off_ilfd))/2
let ib_off_na = (off_larger + off_cp + abs(off_larger - off_cp))/2

* Settling within 1 % of every output, from the enable edge and from the start of the supply ramp
* Judge 20 ns means, because trap ringing on the ammeter currents lasts for microseconds.
let vco_end = mean(i(vmvco)*w_on)/mean(w_on)
let ilfd_end = mean(i(vmilfd)*w_on)/mean(w_on)
let cp_end = mean(i(vmcp)*w_on)/mean(w_on)
let vco_pwr = mean(i(vmvco)*w_pwr)/mean(w_pwr)
let ilfd_pwr = mean(i(vmilfd)*w_pwr)/mean(w_pwr)
let cp_pwr = mean(i(vmcp)*w_pwr)/mean(w_pwr)
let startup_ns = 0
let powerup_ns = 0
let k = 0
while k lt 95
  let lo = k*20e-9
  let win = (time ge lo)*(time lt lo + 20e-9)
  let err_vco = abs(mean(i(vmvco)*win)/mean(win)/vco_pwr - 1)
  let err_ilfd = abs(mean(i(vmilfd)*win)/mean(win)/ilfd_pwr - 1)
  let err_cp = abs(mean(i(vmcp)*win)/mean(win)/cp_pwr - 1)
  if (err_vco gt 0.01) or (err_ilfd gt 0.01) or (err_cp gt 0.01)
    let powerup_ns = (lo + 20e-9)*1e9
  end
  let lo = 3.0e-6 + k*20e-9
  let win = (time ge lo)*(time lt lo + 20e-9)
  let err_vco = abs(mean(i(vmvco)*win)/mean(win)/vco_end - 1)
  let err_ilfd = abs(mean(i(vmilfd)*win)/mean(win)/ilfd_end - 1)
  let err_cp = abs(mean(i(vmcp)*win)/mean(win)/cp_end - 1)
  if (k lt 70) and ((err_vco gt 0.01) or (err_ilfd gt 0.01) or (err_cp gt 0.01))
    let startup_ns = (lo + 20e-9 - 3.0005e-6)*1e9
  end
  let k = k + 1
end

* Ladder taps as fractions of vdd
let tap_lo2_frac = mean(v(vlo2)*w_on)/mean(w_on)/vddv
let tap_lo_frac = mean(v(xdut.vlo)*w_on)/mean(w_on)/vddv
let tap_mid_frac = mean(v(xdut.vmid)*w_on)/mean(w_on)/vddv
let tap_hi_frac = mean(v(xdut.vhi)*w_on)/mean(w_on)/vddv
let tap_hi2_frac = mean(v(vhi2)*w_on)/mean(w_on)/vddv

print ib_vco_ua ib_ilfd_ua ib_cp_ua r2_kohm icp_r2_ratio
print power_mw off_na ib_off_na startup_ns powerup_ns
print tap_lo2_frac tap_lo_frac tap_mid_frac tap_hi_frac tap_hi2_frac

* Multiplexer output for each select code
foreach code 0 1 2 3 4 5 6 7
  let slot = (time ge 4.56e-6 + $code*100e-9)*(time le 4.595e-6 + $code*100e-9)
  let vtap_frac_code$code = mean(v(vtap)*slot)/mean(slot)/vddv
  print vtap_frac_code$code
end

* Output voltage range that holds each current within 1 % of its loaded value
let inside = (time ge 600e-9)*(v(sweep) le vddv)
let ok_vco = (abs(i(vcvco) - vco_end) lt 0.01*vco_end)*inside
let ok_ilfd = (abs(i(vcilfd) - ilfd_end) lt 0.01*ilfd_end)*inside
let ok_cp = (abs(i(vccp) - cp_end) lt 0.01*cp_end)*inside
let ib_vco_vmin_v = vecmin(ok_vco*v(sweep) + (1 - ok_vco)*9)
let ib_vco_vmax_v = vecmax(ok_vco*v(sweep))
let ib_ilfd_vmin_v = vecmin(ok_ilfd*v(sweep) + (1 - ok_ilfd)*9)
let ib_ilfd_vmax_v = vecmax(ok_ilfd*v(sweep))
let ib_cp_vmin_v = vecmin(ok_cp*v(sweep) + (1 - ok_cp)*9)
let ib_cp_vmax_v = vecmax(ok_cp*v(sweep))
print ib_vco_vmin_v ib_vco_vmax_v ib_ilfd_vmin_v ib_ilfd_vmax_v ib_cp_vmin_v ib_cp_vmax_v

rusage time
.endc

.end
