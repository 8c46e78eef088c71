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

RESULTS_TABLE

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
VCO at 20 times the reference, and the pump code from the measured gain. The whole synthesizer
netlist then starts from a source-stepped operating point.

In the two-run form, a settling run keeps the bias, reference divider, PFD, pump and filter on
transistors and replaces the oscillator and dividers by a phase model of the measured tuning curve.
It steps the reference phase by 1 ns and runs for 2 us. `lock_error_ps` and `static_phase_ps` come
from its last 32 reference cycles. A second run on transistors alone starts in lock with the
reference 100 ps ahead. It must show exactly 200 VCO cycles in 10 reference cycles and a correction
of the right sign, or the bench fails. `power_mw` comes from that run. Set `HOGARD_LOOP=whole` for the
whole transistor run, which `make lock` does.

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
