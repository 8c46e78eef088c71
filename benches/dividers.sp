HOGARD dividers: feedback delay, top frequency, power and monitor input load

.include spice/hogard_tspc_div2.spice
.include spice/hogard_div4.spice
.include spice/hogard_div32.spice
.include spice/hogard_refdiv.spice

.subckt bench_inverter vdd vss a y wn=0.84 wp=1.68
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inverter

.param chirp_start=0.7e9 chirp_rate=9e16 chirp_hold=5n top_input=1e9
.csparam chirp_start={chirp_start} chirp_rate={chirp_rate} chirp_hold={chirp_hold} top_input={top_input}

* supplies, one for each divider
* Every supply ramps up from zero with uic, because the dynamic nodes give no clean operating point.
vdrive drive 0 pwl(0 0 1n {vdd})
vdiv4 supply_div4 0 pwl(0 0 1n {vdd})
vrefdiv supply_refdiv 0 pwl(0 0 1n {vdd})
vdiv32 supply_div32 0 pwl(0 0 1n {vdd})
vidle supply_idle 0 pwl(0 0 1n {vdd})
vmon_en mon_en 0 pwl(0 0 1n {vdd})
vtop supply_top 0 pwl(0 0 1n {vdd})

* ILFD output stand-in, 640 MHz through two inverters
vilfd ilfd_src 0 pulse(0 {vdd} 1.5n 100p 100p 0.68125n 1.5625n)
xilfd1 drive 0 ilfd_src ilfd_mid bench_inverter
xilfd2 drive 0 ilfd_mid ilfd_out bench_inverter
cilfd ilfd_out 0 10f

* divide-by-4 with the PFD and logic loads
xdiv4 supply_div4 0 ilfd_out clk_fb fb_state0 fb_state1 hogard_div4
cfb clk_fb 0 20f
cstate0 fb_state0 0 10f
cstate1 fb_state1 0 10f

* second divide-by-4 on a chirp from 0.7 GHz, driven as by the ILFD's output buffer
* The chirp holds its start frequency to 5 ns and then rises by 90 MHz/ns, to 6.55 GHz at 70 ns.
btop top_src 0 v = {vdd/2} + {vdd/2}*sin(2*pi*({chirp_start}*time + 0.5*{chirp_rate}*pow(max(time - {chirp_hold}, 0), 2)))
rtop top_src top_in 100
xtop1 supply_top 0 top_in top_mid bench_inverter wn=1 wp=2
xtop2 supply_top 0 top_mid top_clk bench_inverter wn=3 wp=6
ctop_wire top_clk 0 6f
xtop supply_top 0 top_clk top_fb top_state0 top_state1 hogard_div4
ctop_fb top_fb 0 32f
ctop_state0 top_state0 0 10f
ctop_state1 top_state1 0 10f

* reference from off the block, 160 MHz with 100 ps edges
vref ref_src 0 pulse(0 {vdd} 1.3n 100p 100p 3.025n 6.25n)
rref ref_src ref_in 100
xrefdiv supply_refdiv 0 ref_in ref clk_half hogard_refdiv
cref ref 0 10f
chalf clk_half 0 20f

* monitor divider, enabled, on the weakest tank swing
vtank tank_src 0 sin(0 0.35 3.2g)
rtank tank_src tank 100
xdiv32 supply_div32 0 mon_en tank clk_mon hogard_div32
cmon clk_mon 0 10f

* monitor divider, idle, on the largest tank swing
vtank_idle tank_idle_src 0 sin(0 0.7 3.2g)
rtank_idle tank_idle_src tank_idle 100
xidle supply_idle 0 0 tank_idle clk_idle hogard_div32
cidle clk_idle 0 10f

.options method=trap
.control
set num_threads=1
echo running the transient
tran 5p 70n 0 5p uic

* measure over whole periods of every clock from 20 ns
meas tran vsupply find v(drive) at=60n > /dev/null
let half = vsupply/2
let start = 20e-9
let stop = 70e-9

* delay from the clock edge to the clk_fb rising edge
meas tran fb_edge when v(clk_fb)=$&half rise=1 td=40n > /dev/null
let clk_from = fb_edge - 1.5e-9
meas tran clk_edge when v(ilfd_out)=$&half rise=last from=$&clk_from to=$&fb_edge > /dev/null
let div4_delay_ps = 1e12*(fb_edge - clk_edge)
echo div4_delay_ps = $&div4_delay_ps

* supply powers
meas tran i_div4 avg i(vdiv4) from=$&start to=$&stop > /dev/null
meas tran i_refdiv avg i(vrefdiv) from=$&start to=$&stop > /dev/null
meas tran i_div32 avg i(vdiv32) from=$&start to=$&stop > /dev/null
meas tran i_idle avg i(vidle) from=$&start to=$&stop > /dev/null
let div4_power_uw = -1e6*vsupply*i_div4
let refdiv_power_uw = -1e6*vsupply*i_refdiv
let div32_power_uw = -1e6*vsupply*i_div32
let div32_idle_nw = -1e9*vsupply*i_idle
echo div4_power_uw = $&div4_power_uw
echo refdiv_power_uw = $&refdiv_power_uw
echo div32_power_uw = $&div32_power_uw
echo div32_idle_nw = $&div32_idle_nw
let divider_power_uw = div4_power_uw + refdiv_power_uw + div32_power_uw
echo divider_power_uw = $&divider_power_uw

* monitor input load, the capacitive part of the tank current
let tank_current = (v(tank_src) - v(tank))/100
let tank_slope = deriv(v(tank))
let charge_product = tank_current*tank_slope
let slope_square = tank_slope*tank_slope
meas tran charge_sum integ charge_product from=$&start to=$&stop > /dev/null
meas tran slope_sum integ slope_square from=$&start to=$&stop > /dev/null
let div32_input_ff = 1e15*charge_sum/slope_sum
echo div32_input_ff = $&div32_input_ff

* reference edges after the buffer, 10 to 90 %
let low_level = 0.1*vsupply
let high_level = 0.9*vsupply
meas tran ref_rise trig v(ref) val=$&low_level rise=3 targ v(ref) val=$&high_level rise=3 > /dev/null
meas tran ref_fall trig v(ref) val=$&high_level fall=3 targ v(ref) val=$&low_level fall=3 > /dev/null
let ref_rise_ps = 1e12*ref_rise
let ref_fall_ps = 1e12*ref_fall
echo ref edges in ps: rise $&ref_rise_ps fall $&ref_fall_ps

* clocks still running
meas tran fb_period trig v(clk_fb) val=$&half rise=3 targ v(clk_fb) val=$&half rise=4 > /dev/null
meas tran half_period trig v(clk_half) val=$&half rise=2 targ v(clk_half) val=$&half rise=3 > /dev/null
meas tran mon_period trig v(clk_mon) val=$&half rise=3 targ v(clk_mon) val=$&half rise=4 > /dev/null
meas tran idle_max max v(clk_idle) from=$&start to=$&stop > /dev/null
let fb_ns = 1e9*fb_period
let half_ns = 1e9*half_period
let mon_ns = 1e9*mon_period
echo periods in ns: clk_fb $&fb_ns, clk_half $&half_ns, clk_mon $&mon_ns, idle clk_mon peak $&idle_max V

* walk the chirped divider's output edges, each must be exactly 4 input cycles after the last
* The input cycle count at an edge comes from the chirp's own phase. The figure is the input
* frequency at the last correct edge, so it reads low by at most one output period of chirp.
echo checking top_fb against its input/4
let f0 = $&chirp_start
let rate = $&chirp_rate
let hold = $&chirp_hold
meas tran last_edge when v(top_fb)=$&half rise=last > /dev/null
let edge_index = 1
let previous_count = -1
let fmax = 0
let done = 0
while done = 0
  meas tran edge when v(top_fb)=$&half rise=$&edge_index > /dev/null
  let ramp = edge - hold
  if ramp < 0
    let ramp = 0
  end
  let input_count = f0*edge + 0.5*rate*ramp*ramp
  if edge > 10e-9
    if previous_count > 0
      if abs(input_count - previous_count - 4) < 0.5
        let fmax = f0 + rate*ramp
      else
        let done = 1
      end
    end
    let previous_count = input_count
  end
  if edge >= last_edge
    let done = 1
  end
  let edge_index = edge_index + 1
end
let div4_fmax_mhz = fmax/1e6
let div4_top_ratio = fmax/$&top_input
let top_end = (f0 + rate*(70e-9 - hold))/1e6
echo div4_fmax_mhz = $&div4_fmax_mhz
echo div4_top_ratio = $&div4_top_ratio
if div4_fmax_mhz > 0.97*top_end
  echo "error: the divide-by-4 still divides near the end of its chirp, $&top_end MHz"
end

rusage time
.endc

.end
