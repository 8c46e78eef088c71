# HOGARD

HOGARD is a 3.2 GHz integer-N clock synthesizer IP for the sampling clock of a high-speed ADC on a
SKY130 1.8 V chip. It multiplies a 156 to 164 MHz reference by 20 with a type-II charge-pump loop
around a pMOS cross-coupled LC oscillator. The first divider is an injection-locked five-stage ring
that divides by 5, so no prescaler runs at the oscillator frequency, and a TSPC divide-by-4 follows
it. Its logic (hogard_ctrl) calibrates the band, the divider's bias and the pump current at
start-up, watches lock and the reference, and runs a frequency and a duty-cycle self-test whose
results the host reads over APB. Every analog block is a hand-written SPICE subcircuit of kit
devices under `spice/`, and the logic is SystemVerilog under `rtl/`.

```
 ref_in ──► refdiv ──ref──► PFD ──up/dn──► pump ──vcp──► filter ──vctrl──► VCO ══ coil
              │ clk_half         ▲  cp_hold                                  │ tank
              ▼                  │                                           ├──► buffer ──► clk_out (30 fF)
        hogard_ctrl ◄────────────┼── clk_fb, fb_state ◄── ÷4 ◄── ILFD ÷5 ◄──┤
          ▲   ▲ APB  ◄── clk_mon ◄── ÷32 ◄───────────────────────────────────┘
          │   └───── dcm_out ◄── duty monitor ◄── clk_out
          └── codes, vctrl_force, vctrl_sel, monitor controls
```

## Results

The tables give every row of the specification and the project's own rows. Every figure comes
from the schematic (transistor netlists with junction areas and estimated wire loads), from the
extracted layout, from the loop model built from block runs at the same corner, from the RTL or
from the routed logic, as the source column says. The ILFD is drawn, and every bench that simulates
it runs its extracted netlist with the other blocks as schematics. All figures come from one run,
the CI run of commit 8b4859d on this machine (`.ci/run` on a clean clone with an empty HOME, which
runs `signoff run` on `signoff/hogard.toml` and `signoff/ilfd.toml` with four benches at a time),
unless the row names another. Its verdicts were SIGNOFF OPEN for the synthesizer, with only the
listed rows failing, and SIGNOFF PASS for the drawn ILFD. `doc/rows.md` gives every row with its
limit and its least and greatest figure at each corner, generated from that run's figures.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| cover_low | at most 3120 MHz | 2964.6 MHz | 2839.7 MHz | 3078.8 MHz | schematic VCO with the extracted ILFD, vco bench |
| cover_high | at least 3280 MHz | 3458.8 MHz | 3318.1 MHz | 3585.5 MHz | schematic VCO with the extracted ILFD, vco bench |
| band_span | 80 to 150 MHz | 115.4 to 116.5 MHz | 95.5 to 98.3 MHz | 132.1 to 133.8 MHz | schematic VCO with the extracted ILFD, vco bench |
| band_overlap | at least 0.333 | 0.464 or more | 0.351 or more | 0.536 or more | schematic VCO with the extracted ILFD, vco bench |
| ilfd_margin_low | at least 20 MHz | 176.0 MHz or more | 136.0 MHz or more | 156.2 MHz or more | extracted layout, vco bench |
| ilfd_margin_high | at least 20 MHz | 155.9 MHz or more | 133.3 MHz or more | 153.1 MHz or more | extracted layout, vco bench |
| ilfd_margin (drawn ILFD's own) | at least 20 MHz | 155.9 MHz | 133.3 MHz | 153.1 MHz | extracted layout, ilfd bench of `signoff/ilfd.toml` |
| div32_margin | at least 10 % | 74.4 % | 38.5 % | 131.5 % | schematic, vco bench |
| lock_time | at most 50 us | 31.26 us | 31.67 us | 32.49 us | model from the extracted ILFD and the schematics, with the RTL, 24 cold starts a corner |
| bandwidth | 2.5 to 6 MHz | 3.13 to 3.70 MHz | 3.08 to 3.51 MHz | 3.01 to 3.62 MHz | model from the extracted ILFD and the schematics |
| phase_margin | at least 50 deg | 66.0 deg or more | 65.6 deg or more | 68.0 deg or more | model from the extracted ILFD and the schematics |
| jitter | at most 1.5 ps (stretch 1.2 ps) | | 1.314 ps | | model from the extracted ILFD and the schematics, an estimate; misses the stretch |
| ref_spur | at most -40 dBc (stretch -45 dBc) | -66.9 dBc | -66.2 dBc | -67.9 dBc | schematic, pump bench; meets the stretch |
| duty | 45 to 55 %, 3 sigma of 12 samples | 50.1 to 51.0 % | 49.9 to 51.3 % | 50.0 to 50.7 % | schematic, buffer bench, 0.25 V peak drive |
| dcm_error | -1 to 1 %, 3 sigma of 8 samples | -0.42 to 0.60 % | -0.65 to 0.34 % | -0.10 to 0.52 % | schematic, dcm bench |
| power | at most 40 mW at tt | 14.07 mW | | | extracted ILFD and schematics, loop bench transistor run |
| lock_typical, lock_corners | at most 10 ps | 1.63 ps | 0.28 ps | 4.55 ps | extracted ILFD and schematics, loop bench settling run, with 200 VCO cycles in 10 reference cycles in each transistor run |
| model_agreement | at most 20 % | 3.82 % | 3.69 % | 5.34 % | model against the settling run, extracted ILFD and schematics |
| logic_failures, logic_cases | 0 failures, at least 6 cases | 0 failures in 12 cases | | | RTL, logic bench |
| flow_violations | 0 | 0 | | | routed logic, flow bench |
| setup_slack_slow, setup_slack_fast | at least 0 ns with a 5 % derate | | 0.0108 ns (slow library) | 0.846 ns (fast library) | routed logic, flow bench |
| hold_slack_slow, hold_slack_fast | at least 0 ns with a 5 % derate | | 0.2857 ns (slow library) | 0.0937 ns (fast library) | routed logic, flow bench |
| ilfd_area | reported | 28105 um2 | | | extracted layout, `signoff/hogard.toml` and `signoff/ilfd.toml` |

The project adds its own rows for the design review's fixes and the blocks' budgets.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| icp_r2_ratio | 0.3072 to 0.3262 | 0.3162 | 0.3179 | 0.3153 | schematic, bias bench |
| reset_pulse | 150 to 250 ps | 190.8 ps | 219.1 ps | 165.3 ps | schematic, pfd bench |
| static_offset | -32 to 32 ps | -10.3 to -7.7 ps | -18.2 to -15.6 ps | -6.6 to -6.0 ps | schematic, pump bench |
| hold_step | at most 100 mV | 43.5 mV | 73.7 mV | 44.5 mV | schematic, pump bench |
| pump_off_current | at most 1 uA | 0.013 uA | 0.246 uA | 0.003 uA | schematic, pump bench |
| charge_gain | -3 to 3 % | -16.85 to -8.64 % | -16.51 to -0.16 % | -10.13 to -3.21 % | schematic, pump bench, out of reach (listed) |
| clamp_high | -200 to 100 mV | 30.1 mV | -105.9 mV | 47.6 mV | schematic, clamp bench |
| clamp_low | -200 to 100 mV | 64.1 mV | 24.2 mV | 61.8 mV | schematic, clamp bench |
| force_settle | at most 390 ns | 100.0 ns | 87.7 ns | 64.1 ns | schematic, clamp bench |
| release_unlocked | 0 | 0 | 0 | 0 | model from the extracted ILFD and the schematics, 24 releases a corner |
| vco_slope | at most 8 % | 7.6 % | 5.9 % | 7.0 % | schematic VCO with the extracted ILFD, vco bench |
| ilfd_lock_range | at least 11 % at zero sweep rate | 14.21 % | 11.41 % | 15.09 % | extracted layout, ilfd bench |
| ilfd_code_step | at most 5 % | 3.56 % | 3.37 % | 3.83 % | extracted layout, ilfd bench |
| duty_tank | 45 to 55 %, 3 sigma of 12 samples, at ss with -40 °C | | 48.7 to 51.5 % (at -40 °C) | | schematic buffer driven by the VCO's tank at 3120 MHz, with the extracted ILFD, tank_duty bench |
| ilfd_tracking_pole | at least 23 MHz | 45.6 MHz | 36.4 MHz | 46.1 MHz | extracted layout, ilfd bench |
| ilfd_free_running | 608 to 672 MHz at tt | 642.7 MHz | | | extracted layout, ilfd bench |
| ilfd_power | at most 2 mW at tt | 1.67 mW | | | extracted layout, ilfd bench |
| ilfd_top_output | at most 1000 MHz | 777.2 MHz | 728.5 MHz | 820.2 MHz | extracted layout, ilfd bench |
| div4_top | at least 1.3 | 4.72 | 3.64 | 5.87 | schematic, dividers bench |
| divider_power | at most 500 uW at tt | 337.3 uW | | | schematic, dividers bench |

The rows not met are listed with their reasons in `signoff/pending`, which CI prints. The pump's
charge gain at V_lo is out of reach with this pump after three recorded attempts, and the row
carries those notes as its out-of-reach records. The other two entries are crossing corners,
run outside CI. At two of them the synthesizer does not lock, and at the other two its lock is not
shown, because the ILFD's bias reference leaves the range that its ring needs
(crossing_ilfd_reference). At ss_cold the duty monitor's bench also stops (crossing_dcm).

The whole transistor loop at tt (`make lock` on commit 8b4859d, on the extracted ILFD and the
other blocks' schematics) starts from its presets at 160 MHz, band 4, ILFD code 8 and icp_code 6,
takes a 1 ns reference phase step and runs for 2 us. Over its last 32 reference cycles it holds a
lock error of 0.82 ps at a static phase of -13.97 ps with exactly 640 VCO cycles, and draws
13.84 mW. The model's response to the same reference edges stays within 11.01 % of the step of the
transistor loop's, the largest difference at 40.7 ns, where the transistor loop has corrected less.
The run took 2503 CPU-s. The loop bench's two-run form at tt in the CI run gives a lock error of
1.63 ps and a static phase of 8.28 ps at 14.07 mW.

The CI run of commit 8b4859d ran as CI does, with the shared documents beside a clean clone and an
empty HOME. It took 54 minutes 2 seconds of wall time with four benches at a time on eight cores,
and 150.4 CPU-minutes in all (user and system time of `.ci/run`, the planted faults and the drawn
ILFD's configuration included), against the 200 CPU-minutes allowed and the aim of 30 minutes. A
`make lock` run shared the machine for its last 2 minutes. The benches' own cpu_s add up to 147.9
CPU-minutes: 116.8 for the synthesizer's rows, 21.0 for its faults and 10.1 for the drawn ILFD's
bench. The loop bench took 642, 676 and 773 CPU-s at tt, ss and ff, the model bench 308, 501 and
334 s, the vco bench 337, 268 and 294 s, the tank_duty bench 797 s for its 12 samples at ss with
-40 °C, the flow bench 477 s and the logic bench 58 s.

Four faults are planted as patches on a copy of the project, each a slip that a designer could
make, and CI checks that each is caught: R2's strip length a decimal place off in the loop filter
(caught by phase_margin, 19.9 to 29.0 degrees on the patched copy over tt, ss and ff in the same CI
run), a bias servo strip typed on the wrong tap (caught by icp_r2_ratio, 0.472 to 0.475), the duty
self-test's chopper starting in the wrong state (caught by the logic bench, 1 failure), and a via
left out of the drawn ring's third stage (caught by LVS in `signoff/ilfd.toml`).

## Tools

You need ngspice 45, Icarus Verilog 13, Magic and Netgen (for the drawn ILFD's DRC, LVS and
extraction), a Python with the klayout module named by `$PYTHON_EXE` (for the layout),
OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys, OpenROAD and KLayout (for the logic's
flow), Python 3.11 with `venv`, GNU make and the `signoff` command. `signoff` is the project's sign-off tool. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list. The PDK is sky130A under `$PDK_ROOT`. The Python environment (numpy, scipy, matplotlib,
pytest, python-control and cocotb) is set up by make in `.venv`.

## Commands

| Command | What it does |
|---|---|
| `make test` | Runs the measurement tests, draws and extracts the ILFD, runs the whole `signoff run` on every configuration in `signoff/` (the synthesizer's and the drawn ILFD's), prints `signoff/pending`, and fails unless every verdict is `SIGNOFF PASS` or `SIGNOFF OPEN` |
| `make layout` | Draws the ILFD into `build/gds/hogard_ilfd.gds` and writes `doc/img/ilfd_layout.png` |
| `make pex` | Extracts the drawn ILFD through `signoff extract` and merges its parallel fingers and long resistor chains into `build/pex/hogard_ilfd.spice`, the netlist that every bench simulates |
| `make lock` | Runs the whole transistor loop at tt for 2 us from its presets with a 1 ns reference phase step, prints its figures with the model's agreement, and writes `doc/img/lock_transient.png` |
| `make ctrl-picture` | Writes `doc/img/ctrl_layout.png` from the flow bench's routed hogard_ctrl, running the flow first if it has not run |
| `make rows` | Writes `doc/rows.md`, the table of every row, from the figures of the last `make test` |
| `make crossings` | Runs each block's shortest bench at the crossing corners and writes `doc/crossings.md` |
| `make vco-settling` | Runs the VCO for 300 ns after start-up and after a control step at tt, ss and ff |

`make test` and `make lock` are the two commands of a fresh machine, and both set up their own
Python environment. `make lock` takes about 2500 CPU-s. `make crossings` and `make vco-settling` are sweeps outside CI whose results are recorded in
`doc/crossings.md` and in the VCO's failure notes.

## Benches

The model bench and the loop bench are one script, `benches/pll.py`. As the model bench it measures
every block at the corner through ngspice (tuning laws of the bands that hold part of 3.12 to 3.28
GHz at seven control levels, each from its own operating point with the ILFD code that the band
keeps and read from two late windows, the control node, the filter, the pump's DC current, output
admittance and charge gain, the ILFD's free-running map, tracking pole and lock edges, and the
dividers' delay) and builds the loop model of `model/` from them. It prints the bandwidth and phase
margin of the sampled loop at every lock point that calibration reaches, an acquisition sweep from
V_mid, the lock time of the logic's own cold start (the cocotb bench run at 8 initial phases at
each reference with this corner's parameters) and, at ss, the jitter estimate.

As the loop bench it measures only the lock points that calibration reaches, picks the one with
the least phase margin in the model, and runs two transistor decks there. The settling run keeps the
bias, reference divider, PFD, pump and filter on transistors and replaces the oscillator and
dividers by a phase model fitted at the corner (settled tuning law, control node against vctrl,
ILFD tracking pole, divider delay and the varactors' lag). It steps the reference phase by 1 ns and
runs for 2 us, and the model's response to the same reference edges gives `agreement_pct`. The
transistor check then runs the whole synthesizer on transistors for 10 reference cycles from lock,
once with vcp held (open loop) and once closed with the reference 1 ns ahead. The closed run must
make exactly 200 VCO cycles, and its correction must be at least half of the model's prediction and
larger than the open run's drift, or the bench fails. Set `HOGARD_LOOP=whole` for the whole
transistor loop, which `make lock` does.

The drawn ILFD has its own configuration, `signoff/ilfd.toml`, of kind analog: DRC in the kit's
KLayout deck and in Magic's full rules, LVS with Netgen, the cell's area, and one bench,
`benches/vco.py ilfd`. That bench runs the VCO, coil, bias and dividers as schematics around the
extracted ILFD, tunes every band at V_lo and V_hi, calibrates the ILFD's code for each band that
holds part of 3.12 to 3.28 GHz, finds the lock edges of each code at the weakest swing of its bands
on a chirp, sweeps the band that comes nearest a lock edge from V_lo to V_hi with the tank itself
driving the ILFD, which must hold lock, and prints the smallest margin as `margin_mhz`.

The flow bench (`flow/run.py`) takes hogard_ctrl from the RTL that the logic bench simulates
through the stock OpenROAD flow on sky130hd (synthesis with read_slang, floorplan, placement, clock
tree and routing) with its constraints in `flow/hogard_ctrl.sdc`, times it at the slow and fast
libraries with a 5 % derate, and prints the violations after routing, each corner's setup and hold
slack, the cell count, the area and the power, all parsed from the flow's own reports.

The logic bench (`benches/logic/run.py`) runs hogard_ctrl under Icarus with cocotb, around the
time-domain loop model, through every case of the specification, and prints `failures` and
`cases`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top level `hogard_pll.spice` that wires them |
| `layout/` | The ILFD's layout script, the picture code in the kit's colours that the flow's picture shares, and the configuration that `make pex` extracts it with |
| `rtl/` | hogard_ctrl, one module a file, and the generated pump-code rule |
| `flow/` | The flow bench, its ORFS configuration and constraints, and the routed picture's script |
| `model/` | The loop model: parameters, tuning law, sampled gain, time-domain loop, calibration, acquisition, block measurements and the jitter estimate |
| `benches/` | Testbenches, as ngspice decks, Python command benches and the cocotb logic bench |
| `hogard/` | Simulation runner and measurement code used by the benches |
| `tools/` | Plot generators, the pump-code rule generator, the crossing-corner runner and the merge of the extracted ILFD's devices |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code and the model, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, crossing corners, design failure notes and plots |
