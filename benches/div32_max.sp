HOGARD divide-by-32 highest input frequency

.include spice/hogard_tspc_div2.spice
.include spice/hogard_div32.spice

.param div32_start=3.2e9 div32_rate=2.6e16 div2_start=4e9 div2_rate=2.667e16
.csparam div32_start={div32_start} div32_rate={div32_rate} div2_start={div2_start} div2_rate={div2_rate}

.subckt bench_inverter vdd vss a y wn=0.84 wp=1.68
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inverter

* supply and enable
vsupply supply 0 pwl(0 0 1n {vdd})
vmon_en mon_en 0 pwl(0 0 1n {vdd})

* tank node, 0.35 V peak, chirp from 3.2 to 11 GHz over 300 ns
btank tank_src 0 v = 0.35*sin(2*pi*({div32_start}*time + 0.5*{div32_rate}*time*time))
rtank tank_src tank 100
xdiv32 supply 0 mon_en tank clk_mon hogard_div32
cmon clk_mon 0 10f

* divide-by-2 leaf at full swing, chirp from 4 to 12 GHz, loaded by a second stage
bclock clock_src 0 v = {vdd/2} + {vdd/2}*sin(2*pi*({div2_start}*time + 0.5*{div2_rate}*time*time))
rclock clock_src clock_in 100
xdrive1 supply 0 clock_in clock_mid bench_inverter wn=1 wp=2
xdrive2 supply 0 clock_mid clock bench_inverter wn=2 wp=4
xleaf supply 0 clock half half_b hogard_tspc_div2
xload supply 0 half quarter quarter_b hogard_tspc_div2

.options method=trap
.control
set num_threads=1
echo running the chirp
tran 1.6p 300n 0 1.6p uic

meas tran vfinal find v(supply) at=290n > /dev/null
let threshold = vfinal/2
let settle = 15e-9

* walk the output edges, each must be exactly ratio input cycles after the last
* The input cycle count at an edge comes from the chirp's own phase, f0*t + rate*t^2/2.
* The figure is the input frequency at the last correct edge, so it reads low by at most one
* output period of chirp (about 0.17 GHz for the divide-by-32 near 5 GHz).
foreach case 1 2
  if $case = 1
    set node = clk_mon
    set label = div32_fmax_mhz
    let ratio = 32
    let f0 = $&div32_start
    let rate = $&div32_rate
  else
    set node = half
    set label = div2_fmax_mhz
    let ratio = 2
    let f0 = $&div2_start
    let rate = $&div2_rate
  end
  echo checking $node against input/$&ratio
  meas tran last_edge when v($node)=$&threshold rise=last > /dev/null
  let edge_index = 1
  let previous_count = -1
  let fmax = 0
  let done = 0
  while done = 0
    meas tran edge when v($node)=$&threshold rise=$&edge_index > /dev/null
    let input_count = f0*edge + 0.5*rate*edge*edge
    if edge > settle
      if previous_count > 0
        if abs(input_count - previous_count - ratio) < 0.5
          let fmax = f0 + rate*edge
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
  let fmax_mhz = fmax/1e6
  echo $label = $&fmax_mhz
end

rusage time
.endc

.end
