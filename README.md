# HOGARD

HOGARD is a 3.2 GHz integer-N clock synthesizer IP for the sampling clock of a high-speed ADC on a
SKY130 1.8 V chip. It multiplies a 156 to 164 MHz reference by 20 with a type-II charge-pump loop
around a pMOS cross-coupled LC oscillator. The first divider is an injection-locked five-stage ring
that divides by 5, so no prescaler runs at the oscillator frequency, and a TSPC divide-by-4 follows
it. The IP calibrates its own band, divider bias and pump current at start-up, and it carries a
frequency monitor (divide-by-32) and a duty-cycle monitor whose results the host reads over APB.
Every analog block is a hand-written SPICE subcircuit of kit devices under `spice/`.

```
 ref_in ──► refdiv ──ref──► PFD ──up/dn──► pump ──vcp──► filter ──vctrl──► VCO ══ coil
              │ clk_half         ▲  cp_hold                                  │ tank
              ▼                  │                                           ├──► buffer ──► clk_out (30 fF)
            logic ◄──────────────┼── clk_fb, fb_state ◄── ÷4 ◄── ILFD ÷5 ◄──┤
              ▲  ◄── clk_mon ◄── ÷32 ◄───────────────────────────────────────┘
              └───── dcm_out ◄── duty monitor ◄── clk_out
```

## Results

The table gives the state of every row of the specification. Schematic figures come from the
transistor netlists with junction areas and estimated wire loads, and no block is drawn yet. Each
figure names the run that made it. `signoff run` measures them again in every CI run and writes them
to `build/signoff/hogard/report.json`.

| Row | Limit | Result | Source and run |
|---|---|---|---|
| cover_low | at most 3120 MHz | 2991.7, 2866.4 and 3111.1 MHz at tt, ss and ff | schematic, vco bench, development run vco3 |
| cover_high | at least 3280 MHz | 3500.6, 3355.3 and 3626.9 MHz at tt, ss and ff | schematic, vco bench, development run vco3 |
| band_span | 80 to 150 MHz | 102.1 to 136.0 MHz over all bands and corners | schematic, vco bench, development run vco3 |
| band_overlap | at least 0.333 | 0.384 or more (ss) | schematic, vco bench, development run vco3 |
| ilfd_margin_low | at least 20 MHz | 105.4 MHz or more (ss) | schematic, vco bench, development run vco3 |
| ilfd_margin_high | at least 20 MHz | 151.3 MHz or more (ss) | schematic, vco bench, development run vco3 |
| div32_margin | at least 10 % | 39.7 % or more (ss) | schematic, vco bench, development run vco3 |
| ref_spur | at most -40 dBc (stretch -45) | -62.1, -57.8 and -63.0 dBc at tt, ss and ff | schematic, pump bench, development run v2 |
| duty | 45 to 55 %, 3 sigma of 12 samples | 47.5 to 52.7 % over all corners | schematic, buffer bench, development run v2 |
| dcm_error | -1 to 1 %, 3 sigma of 8 samples | -0.60, -0.59 and -0.54 % at tt, ss and ff | schematic, dcm bench, development runs final_tt, final_ss and final_ff |
| power | at most 40 mW at tt | 12.07 mW at tt | schematic, loop bench transistor run, CI run of commit 336ed47 |
| lock_typical | at most 10 ps at tt | 0.38 ps at tt (static phase -1.30 ps) | schematic, loop bench settling run, CI run of commit 336ed47 |
| lock_corners | at most 10 ps, every corner | 0.38, 0.33 and 0.02 ps at tt, ss and ff, with 200 VCO cycles in 10 reference cycles in each transistor run | schematic, loop bench settling and transistor runs, CI run of commit 336ed47 |
| lock_time, bandwidth, phase_margin, jitter, model_agreement | as specified | not measured, the loop model is not built yet | model |
| logic_failures, logic_cases | 0 failures, 6 cases | not measured, the logic is not built yet | RTL |
| flow_violations and slack rows | 0 violations, no negative slack | not measured, the logic is not built yet | routed logic |
| ilfd_area | reported | not measured, the ILFD is not drawn yet | extracted layout |

The project adds its own rows for the design review's fixes.

| Row | Limit | Result | Source and run |
|---|---|---|---|
| icp_r2_ratio | 0.3072 to 0.3262 | 0.3152 to 0.3160 | schematic, bias bench, development run v2 |
| reset_pulse | 150 to 250 ps | 199.6 to 214.2 ps | schematic, pfd bench, development run v2 |
| static_offset | -32 to 32 ps | -23.4 to -10.3 ps at V_lo, V_mid and V_hi | schematic, pump bench, development run v2 |
| hold_step | at most 100 mV | 71.0, 94.4 and 62.9 mV at tt, ss and ff | schematic, pump bench, development run v2 |
| clamp_high | -200 to 100 mV | 91.8, 94.9 and 82.5 mV at tt, ss and ff | schematic, clamp bench, development run v2 |
| clamp_low | -200 to 100 mV | 51.1, 25.9 and 62.5 mV at tt, ss and ff | schematic, clamp bench, development run v2 |

The development runs are `signoff sim` runs of one bench at the three corners. Run vco3 was made on
commit c602cdb and run v2 on commit 162edfd, whose netlists are the same as this release's for those
benches.

Rows not yet met, and the parts of the specification not built yet, are listed with their reasons
in `signoff/pending`, which CI prints.

## Tools

You need ngspice 45, Python 3.11 with `venv`, GNU make and the `signoff` command. `signoff` is the
project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list. The PDK is sky130A under
`$PDK_ROOT`.

## Commands

| Command | What it does |
|---|---|
| `make lock` | Runs the whole transistor loop at tt for 2 us from its presets with a 1 ns reference phase step, prints its figures and writes `doc/img/lock_transient.png` |
| `make test` | Runs the measurement tests and the whole `signoff run`, prints `signoff/pending`, and fails unless the verdict is `SIGNOFF PASS` or `SIGNOFF OPEN` |

Both set up their own Python environment in `.venv` on a fresh machine. `make lock` takes about
three CPU hours, because the whole loop on transistors runs at 50 time steps a VCO cycle. For that
reason the loop bench in `make test` uses the two-run form described under "Loop bench".

## Loop bench

The loop bench (`benches/loop.py`) first measures its presets on the corner's netlists: the ILFD
code from two free-running runs of the divider, the band by a binary search on the VCO frequency
at V_mid, the tuning curve of that band at V_lo, V_mid and V_hi, the control voltage that puts the
VCO at 20 times the reference, and the pump code from the measured gain. For these runs a bench
source holds the pump output (vcp), as the pump's forcing switches do, so the VCO sees the filter's
R3 as it does in the loop. Every open-loop run starts from its own source-stepped operating point.

In the two-run form, a settling run keeps the bias, reference divider, PFD, pump and filter on
transistors and replaces the oscillator and dividers by a phase model of the measured tuning curve.
It steps the reference phase by 1 ns and runs for 2 us. `lock_error_ps` and `static_phase_ps` come
from its last 32 reference cycles. A second run on transistors alone starts in lock. It starts
from the operating point of an open-loop run whose feedback edges place the reference, holds vcp
through a bench switch until 1 ns before the first reference edge that is moved 100 ps ahead, and
runs 10 reference cycles from there. It must show exactly 200 VCO cycles in those cycles and a
correction of the right sign, or the bench fails. `power_mw` comes from that run. Set
`HOGARD_LOOP=whole` for the whole transistor run, which `make lock` does.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top level `hogard_pll.spice` that wires them |
| `benches/` | Testbenches, as ngspice decks or Python command benches |
| `benches/dev/` | Development loop with behavioural stand-ins, outside every sign-off row |
| `hogard/` | Simulation runner and measurement code used by the benches |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code |
| `doc/` | Datasheet, design review, design failure notes and plots |
