# HOGARD datasheet

HOGARD is a 3.2 GHz integer-N clock synthesizer for the sampling clock of an ADC on a SKY130 1.8 V
chip. It multiplies a 156 to 164 MHz reference by exactly 20 and drives a 30 fF clock pin. The
feedback divider starts with an injection-locked ring that divides by 5, followed by a TSPC
divide-by-4. Its logic, clocked at half the reference, calibrates the oscillator band, the ILFD bias
and the pump current at start-up, watches lock and the reference, and runs a frequency and a
duty-cycle self-test that you start and read over APB.

Every figure below says whether it comes from the schematic (transistor netlists of kit devices
with junction areas and estimated wire loads), from the extracted layout, from the loop model or
from the RTL, and names its run. The ILFD is drawn, and every bench that simulates it runs its
extracted netlist, so each figure that rests on the ILFD (the ILFD's own rows, the frequency plan,
the loop model and the loop bench) comes from the extracted ILFD with the other blocks as
schematics.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 125 | °C |
| Reference frequency | 156 | 160 | 164 | MHz |
| Output frequency (20 times the reference) | 3120 | 3200 | 3280 | MHz |
| Clock pin load | | 30 | | fF |
| Coil quality factor at 3.2 GHz | 10 | | 12 | |

The sign-off corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and
ff (1.89 V, -40 °C, resistors and capacitors low). The coil's loss rises with temperature, so ss
runs the weakest tank (Q 10) and tt and ff run Q 12, which leaves less margin on the lowest
frequency reached, the band overlap and the divide-by-32. The crossing corners, where process,
supply, temperature and passives cross, are run outside CI and recorded in the crossing-corner
document, with what still fails there.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| ref_in | in | Reference, 156 to 164 MHz, CMOS levels |
| clk_out | out | ADC clock, 30 fF |
| coil_p, coil_n, coil_ct | analog | To the coil, centre tap at vss |
| por_n | in | Power-on reset of the logic, asynchronous, active low |
| pclk, presetn, psel, penable, pwrite, paddr[4:0], pwdata[15:0] | in | APB host port, in the host's clock domain |
| prdata[15:0], pready | out | APB read data and ready (always high) |
| lock | out | High while the loop is locked. Falls without a clock when the reference is lost |
| irq | out | High while STATUS.lol or STATUS.ref_lost is set |

The analog core and the logic meet at internal ports (band, ilfd_code, icp_code, vctrl_force,
vctrl_sel, en and the monitor controls from the logic, and clk_half, clk_fb, fb_state, clk_mon,
cp_hold and dcm_out to it). APB runs on pclk, so status can be read while the reference is missing.

The forcing taps are fixed fractions of vdd.

| Tap | vctrl_sel | Fraction of vdd | At 1.8 V |
|---|---|---|---|
| V_lo' | 0 | 0.13 | 0.23 V |
| V_lo | 1 | 0.25 | 0.45 V |
| V_mid | 2 (and 5 to 7) | 0.47 | 0.85 V |
| V_hi | 3 | 0.69 | 1.24 V |
| V_hi' | 4 | 0.81 | 1.46 V |

## Registers

paddr is a byte address. Each register is 16 bits wide and sits at a 32-bit word address. Bits not
listed read 0 and ignore writes. An access to any other address, including an unaligned one, reads
0 and changes nothing. pready is always high, so every access takes two pclk cycles.

| Address | Name | Bits | Field | Access | Reset | Description |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | en | RW | 1 | Powers the bias, VCO and pump and runs the sequencer. Clearing it parks vctrl at V_mid and powers the loop down |
| | | 1 | start | W1 | 0 | Starts again from calibration (or from the manual codes in manual mode). Reads 0 |
| | | 2 | bist_freq | W1 | 0 | Requests the frequency self-test. Reads 0 |
| | | 3 | bist_duty | W1 | 0 | Requests the duty self-test. Reads 0 |
| | | 4 | manual | RW | 0 | Manual mode: the codes of CAL drive the loop. Takes effect at the next start |
| | | 5 | force | RW | 0 | In manual mode, holds vctrl at the tap of sel with the pump off instead of closing the loop |
| | | 8:6 | sel | RW | 2 | Tap held in manual mode: 0 V_lo', 1 V_lo, 2 V_mid, 3 V_hi, 4 V_hi', 5 to 7 V_mid |
| 0x04 | STATUS | 0 | locked | R | 0 | The lock output |
| | | 1 | lol | W1C | 0 | Loss of lock since last cleared. Sets irq |
| | | 2 | ref_lost | W1C | 0 | Reference lost since last cleared. Set without a clock, and can't be cleared while the reference is missing. Sets irq |
| | | 3 | busy | R | 0 | Calibration, acquisition or a self-test running, or results not yet readable |
| | | 5:4 | cal_error | R | 0 | 0 none, 1 band out of reach, 2 no ILFD code holds V_lo' and V_hi', 3 no lock after calibration |
| | | 6 | freq_fail | R | 0 | The last frequency self-test read outside 10240 ± 1 |
| 0x08 | CAL | 2:0 | band | RW | 4 | Band in use (0 is the lowest frequency) |
| | | 6:3 | ilfd_code | RW | 8 | ILFD bias code in use (0 is the fastest) |
| | | 10:7 | icp_code | RW | 4 | Pump code in use, Icp = (16 + icp_code) times the unit current |
| 0x0C | FREQ | 15:0 | count | R | 0 | clk_mon cycles over 16384 reference cycles in the last frequency self-test, 10240 at a ratio of exactly 20 |
| 0x10 | DUTY | 6:0 | duty | R | 0 | Measured duty cycle, 40 % + 0.25 % × DUTY |
| 0x14 | GAIN | 8:0 | gain | R | 0 | ILFD cycles counted over 640 reference cycles at V_hi' less those at V_lo', with the kept ILFD code |

CAL reads the codes in use. A write to CAL takes effect only in manual mode. The reset values of
CTRL start a calibration as soon as por_n is released, with no access from the host. Requests
written to CTRL raise busy within about 0.2 us. Wait for busy to fall before you read the results
of a calibration or a self-test. The self-tests run only when the loop is locked, in manual mode
with vctrl held, or after a calibration error, and a request made during calibration waits for it
to end.

## Calibration sequence

The logic runs these steps after por_n rises, and again after a write of CTRL.start.

| Step | What the logic does |
|---|---|
| Start | Powers up with vctrl forced to V_mid and waits 184 clk_half cycles for the bias and oscillator |
| Band search | Binary search on the clk_mon count at V_mid, then keeps the band whose centre is nearer 20 times the reference |
| ILFD sweep | A short ratio test of every ILFD code at V_mid, keeping the longest run of codes that pass |
| Edge tests | The middle code of that run and its neighbours, each with the exact-ratio test at V_hi' and V_lo'. The first code that holds both is kept |
| Gain | Counts ILFD cycles over 640 reference cycles at V_lo' and at V_hi'. Their difference sets icp_code so that Icp Kvco R2 over the reference holds its target |
| Acquire | Releases vctrl, closes the loop and waits for equal reference and feedback counts |

A cold start from por_n to lock takes 29.7 to 32.5 us over 156, 160 and 164 MHz and 8 initial feedback phases at each, at tt, ss and ff (the logic's RTL around the loop model with each corner's parameters, measured on the extracted ILFD and the other blocks' schematics, model bench in the CI run of commit 7b278bc on this machine, 24 cold starts a corner with none failing). A failed step ends with cal_error set, vctrl
forced to V_mid and the pump off, so the loop is never left at a rail. While the loop is closed
the pump stops pumping up above V_hi' and down below V_lo', so vctrl can't run to a rail where the
ILFD has slipped.

On a lost reference the PFD holds the pump itself on the third feedback edge without a reference
edge, so vctrl moves by less than the hold step below. ref_lost is set in the feedback clock's
domain, and the loop relocks with its codes kept once the reference returns (logic bench cases for
outages of 50 ns, 0.3 us and 10 us). A loss of lock forces vctrl to V_mid and acquires again. If
the reference has moved so far that the band no longer holds it, the logic calibrates again.

The bias and the pump settle within 1 % of their current and 10 mV of V_mid 500, 400 and 320 ns
after en rises at ss, tt and ff (schematic, development runs startup_ss, startup_tt and startup_ff
of the bias driving the pump and filter).

## Self-tests

The frequency self-test counts clk_mon (the VCO divided by 32) over 16384 reference cycles. At a
VCO-to-reference ratio of exactly 20 the count is 10240 for any reference frequency, and the test
sets freq_fail for any count outside 10240 ± 1. One count is 0.01 % of the ratio, so a ratio of
20.02, which an ILFD slip can cause, reads 10250 and fails. The logic bench sets ratios of 19, 21,
20.02 and 20 and reads 9728, 10752, 10250 and 10240, with freq_fail set for the first three only.

The duty self-test turns the monitor on, binary-searches the ladder tap once in each chopper state,
reports the mean of the two flip taps in DUTY, and turns the monitor off again. The monitor's error
against the duty at the pin is given below.

## Logic implementation

hogard_ctrl is synthesised from the same RTL that the logic bench simulates and taken through the
stock OpenROAD flow on sky130hd by `flow/run.py`, the flow bench. The flow times the block at the
slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, -40 °C) libraries with a 5 % derate on every cell
and wire, early and late. The kit has no standard-cell library at 125 °C. The clocks are
constrained as follows, and the clock domains are asynchronous to each other.

| Clock | Period | Rate | Source |
|---|---|---|---|
| clk_half | 12.5 ns | 80 MHz | Reference divided by 2, at most 82 MHz in use |
| clk_fb | 5.5 ns | 182 MHz | Feedback (VCO/20), up to 179 MHz at the top of band 7 at ff |
| clk_mon | 8.8 ns | 114 MHz | Monitor (VCO/32), up to 112 MHz |
| pclk | 20 ns | 50 MHz | Host APB clock. Your pclk must not run faster than 50 MHz |

Every crossing between domains ends on a synchroniser or on a register that a handshake holds
still, and is bounded by the shorter of the two periods. The counts sampled with fb_state are held
to 1.2 ns from clk_fb, so that they reach their sampler within one ILFD cycle. The analog controls
are launched by clk_half and settle within half its period at the block pins. lock and irq are
bounded to 5 ns and must be synchronised by your host logic.

FLOW_TABLE

![Routed hogard_ctrl, written by flow/picture.py](img/ctrl_layout.png)

## Electrical characteristics

All figures in this table come from the CI run of commit 7b278bc on this machine, in which every
bench that simulates the ILFD ran its extracted layout with the other blocks as schematics. Limits
are the specification's.

| Parameter | Condition | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lowest frequency reached | band 0 at V_lo | 2962.1 MHz | 2837.2 MHz | 3076.2 MHz | at most 3120 MHz |
| Highest frequency reached | band 7 at V_hi | 3455.1 MHz | 3314.3 MHz | 3581.4 MHz | at least 3280 MHz |
| Band span | each of 8 bands, V_lo to V_hi | 115.1 to 116.4 MHz | 95.2 to 98.1 MHz | 131.3 to 134.0 MHz | 80 to 150 MHz |
| VCO gain | average over V_lo to V_hi, each band | 145.3 to 147.0 MHz/V | 126.6 to 130.4 MHz/V | 157.9 to 161.1 MHz/V | |
| Local slope against its average | 0.088 vdd steps | 7.5 % | 5.8 % | 7.0 % | at most 8 % (project) |
| VCO control node | over the bands | 587 to 765 fF | 599 to 790 fF | 578 to 743 fF | |
| Tank swing | over the bands | 404 to 507 mV | 308 to 422 mV | 420 to 514 mV | |
| ILFD lock margin below and above each band | calibrated code, weakest swing, extracted ILFD | 140.7 MHz or more | 119.3 MHz or more | 136.0 MHz or more | at least 20 MHz |
| Reference spur | PFD and pump in lock | -66.9 dBc | -66.2 dBc | -67.9 dBc | at most -40 dBc |
| Static phase offset | V_lo, V_mid and V_hi | -10.3 to -7.7 ps | -18.2 to -15.6 ps | -6.6 to -6.0 ps | -32 to 32 ps (project) |
| Pump charge gain against its DC current | V_lo, V_mid and V_hi, icp_code 4 | -16.85 to -8.64 % | -16.51 to -0.16 % | -10.13 to -3.21 % | -3 to 3 % (project), not met |
| vctrl step after a lost reference | from lock at V_hi | 43.5 mV | 73.7 mV | 44.5 mV | at most 100 mV (project) |
| Forced vctrl settling | V_hi' to V_lo' and V_lo' to V_mid | 100.0 ns | 87.7 ns | 64.1 ns | at most 390 ns (project) |
| Duty cycle at clk_out | 3 sigma of 12 mismatch samples | 47.9 to 51.3 % | 47.5 to 52.7 % | 48.1 to 50.7 % | 45 to 55 % |
| Duty monitor error | 3 sigma of 8 samples | -0.36 to 0.61 % | -0.87 to 0.87 % | -0.43 to 0.56 % | -1 to 1 % |
| Power, closed loop | monitors idle | 14.43 mW | 13.69 mW | 15.25 mW | at most 40 mW at tt |

The power comes from the transistor run of the loop bench, in lock, with the monitors idle. Block
power at tt from the block benches of the same run is 5.98 mW for the VCO, 3.92 mW for the buffer,
1.97 mW for the pump, 1.67 mW for the ILFD (extracted layout), 0.34 mW for the divide-by-4,
reference divider and divide-by-32 together, 0.22 mW for the PFD and 0.13 mW for the bias
(schematic). The PFD is over the plan's 0.2 mW, which the pending list records.

## Loop dynamics

The loop model (model/) is a sampled model of the type-II loop: the pump's charge per reference
cycle with its clamps at V_lo' and V_hi', the filter's impedance, the VCO's measured tuning law and
control node, the ILFD's tracking pole and its slip outside its lock range, and the dividers'
delay. Its parameters are measured by the model bench at the same corner, on the ILFD's extracted
layout and the other blocks' schematics. The
calibration holds Icp Kvco R2 over the reference, so the bandwidth stays within about 25 % over the
bands, references and corners.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth, every lock point that calibration reaches | 2.88 to 3.68 MHz | 3.16 to 3.48 MHz | 3.04 to 3.57 MHz | 2.5 to 6 MHz |
| Phase margin with the sampling delay | 66.6 to 73.5 deg | 65.6 to 69.8 deg | 68.1 to 73.2 deg | at least 50 deg |
| Lock time, cold start with calibration | 31.26 us | 31.67 us | 32.49 us | at most 50 us |
| Slowest acquisition from V_mid, 24 releases | 2.15 us | 2.66 us | 1.67 us | |
| Model against the settling run after a 1 ns step | 5.17 % | 4.56 % | 2.19 % | at most 20 % |
| Lock error, settling run, last 32 cycles | 2.33 ps | 1.37 ps | 1.49 ps | at most 10 ps |
| Static phase, settling run | 2.06 ps | -25.08 ps | -7.99 ps | |

The figures come from the model bench (model) and the loop bench (settling run against the model,
extracted ILFD and schematics) in the CI run of commit 7b278bc on this machine. The loop bench runs
at the lock point where the model predicts the least margin (160 MHz, band 4, icp_code 7 at tt,
156 MHz, band 5, icp_code 10 at ss and 156 MHz, band 0, icp_code 3 at ff). Its transistor check
from lock corrects a 1 ns lead by 841.7, 762.3 and 791.3 ps over 10 reference cycles at tt, ss and
ff, against 866.4, 826.8 and 846.7 ps that the model predicts and -44.2, -52.1 and -84.5 ps of
drift in the same window with the loop open, and makes exactly 200 VCO cycles in each.

## Jitter

Integrated jitter from 10 kHz to 80 MHz at ss is 1.330 ps, against the limit of 1.5 ps and the
stretch of 1.2 ps. It is an estimate (model bench at ss in the CI run of commit 7b278bc on this
machine, with the ILFD's extracted layout and the other blocks' schematics): the VCO's noise from
.noise at its bias points through the cycle, weighted by the impulse sensitivity function from
small charge kicks in one transient of the settled VCO, and the pump, PFD, ILFD, reference path,
filter and bias as further sources, each shaped by its transfer function through the loop.

| Source | Jitter at ss |
|---|---|
| Pump | 1.229 ps |
| Bias | 0.343 ps |
| VCO | 0.327 ps |
| Dividers and PFD | 0.162 ps |
| Filter | 0.074 ps |
| ILFD | 0.058 ps |
| Buffer | 0.026 ps |
| Reference path (for information) | 0.072 ps |

The pump's sinks and source make most of it. The plan's 0.6 ps for the pump and bias is out of
reach with this pump, because the sinks and source have no headroom for degeneration at the ends of
the control window.

![Phase noise by source at ss, an estimate](img/phase_noise_ss.png)

## Lock transient

The whole synthesizer on transistors at tt (`make lock` on commit 619d0eb, before the ILFD was
drawn, so with the ILFD's schematic and the other blocks' netlists of this release) starts in lock
at 160 MHz, band 4, ILFD code 8 and icp_code 7, takes a 1 ns reference phase step 21 ns later, and
runs for 2 us. Over its last 32 reference cycles the feedback edges stay within 0.95 ps of each
other at a static phase of -14.61 ps, with exactly 640 VCO cycles, and the synthesizer draws
14.05 mW. The model's response to the same reference edges stays within 5.69 % of the step of the
transistor loop's (largest at 215 ns). It has not been run on the extracted ILFD. The two-run form
of the loop bench, which CI runs at every corner on the extracted ILFD, gives the figures in the
table under Loop dynamics.

![Whole transistor loop after a 1 ns phase step at tt](img/lock_transient.png)

## Tuning curves

![Tuning curves at tt](img/vco_tuning_tt.png)

## Drawn ILFD

The ILFD (ring, injector, bias DAC and buffer) is drawn. `layout/hogard_ilfd.py` draws it with
klayout.db from the kit's layers and rules, reading each device's model and size from its
schematic, and `make layout` writes the GDS and the picture below. `make pex` extracts it with Magic
through `signoff extract` (capacitance only) and merges its parallel fingers and its 56-body filter
resistor into single devices (`tools/merge_devices.py`), and every bench that simulates the ILFD,
in both sign-off configurations, runs that netlist. The ring is five identical slices, folded so
that each node is one short met2 wire of the same length, inside a p+ guard ring on vss around the
nMOS and the injector and an n+ ring on vdd around the pMOS. The tank input reaches the injector's
gate through the coupling capacitor's bottom plate at the cell's left edge and a gate route between
vss shields over a vss plane. The 1.9 pF bypass capacitor lies between the ring and the DAC, filter
and start-up timer. inj and ilfd_out sit at opposite edges, and the code bits, ib_ilfd, vdd and vss
at the bottom edge.

![Drawn ILFD, written by layout/hogard_ilfd.py](img/ilfd_layout.png)

The cell is 91.1 by 308.4 um, and its area is 28105 um2 (hogard_ilfd.area_um2 in the CI run of
commit 7b278bc, extracted layout). It has no DRC error in the kit's KLayout deck or in Magic's full
rules, and LVS matches its schematic. Antenna rules are not run. In its own sign-off configuration
(`signoff/ilfd.toml`, verdict SIGNOFF PASS in that run) the bench injects the extracted ILFD from
the tuned bands of the schematic VCO at the same corner, and the smallest lock margin beyond a band
end at the calibrated code is 140.7, 119.3 and 136.0 MHz at tt, ss and ff, against at least 20 MHz.

Magic puts 8.8 to 10.1 fF of wiring on each ring node and 11.3 fF on the tail, and the drawn ring
runs at 0.85 of its schematic's speed. The bias DAC is sized on the extracted netlist, 53 diode
units of 9.06 uA, so that code 8 runs at 640 MHz at tt. The table sets the schematic and the
extracted layout of the same netlist side by side, from the ilfd bench with a 20 uA reference
(development runs fin_ilfd_s_tt, fin_ilfd_x_tt, fin_ilfd_s_ss, fin_ilfd_x_ss and fin_ilfd_x_ff3).
The calibration codes are those that the vco bench chose on the extracted ILFD at that corner
(development runs fin_vco_tt, fin_vco_ss and fin_vco_ff). At ff the schematic's map did not settle
within the bench's two windows (3.6 MHz apart, run fin_ilfd_s_ff3), so it has no column.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff extracted |
|---|---|---|---|---|---|
| Free-running at code 0, 8 and 15 (MHz) | 907.3, 750.0, 603.7 | 774.9, 640.2, 515.3 | 852.3, 711.5, 577.4 | 734.0, 612.3, 496.8 | 816.2, 667.3, 532.4 |
| Free-running at the calibration codes (MHz) | 790.1 to 708.6 (codes 6 to 10) | 674.6 to 605.1 (codes 6 to 10) | 729.8 to 693.6 (codes 7 to 9) | 628.3 to 596.6 (codes 7 to 9) | 667.3 to 629.1 (codes 8 to 10) |
| Lock range at 0.35 V, code nearest 3.2 GHz | 14.59 % | 14.16 % | 12.05 % | 11.57 % | 15.46 % |
| Tracking pole at 3.2 GHz and 0.35 V | 46.6 MHz | 45.4 MHz | 38.0 MHz | 37.0 MHz | 49.6 MHz |
| Input capacitance at inj | 28.9 fF | 41.9 fF | 30.4 fF | 43.9 fF | 40.8 fF |
| Power, locked, with the divide-by-4 | 1.65 mW | 1.67 mW | 1.52 mW | 1.53 mW | 1.82 mW |

## What is estimated

The jitter is an estimate from .noise and the impulse sensitivity function, not a transient noise
run. The loop's bandwidth, phase margin and lock time come from the loop model, whose parameters are
measured on the schematic at the same corner. Wire loads are estimated for every block but the ILFD,
whose extraction gives its own. That extraction is of capacitance only, so the resistance of the li
that carries the far half of each ring strip (about 31 Ohm a ring pMOS and 68 Ohm a ring nMOS,
estimated from the strips' sheet resistance) is not simulated, and Magic counts 22 fF between gate and inj from the met4 over
the coupling capacitor's bottom plate, which the top plate screens.

The idle pump's output admittance enters the model as one conductance and one capacitance, which
fit its measured admittance within 21 % at tt and 60 % at ff (model bench, development run
mod_ff), and that capacitance is part of the model's C1. The model's agreement with the settling
run on transistors bounds what this costs. The vco bench's tuning points at ff may read up to
1.2 MHz high, because the varactor gates' own tail is still settling after its start-up window
(`make vco-settling`). The logic's power comes from OpenROAD's report_power on the routed layout
with the default data activity of 0.1 a clock period, not from a simulation of the gates, and its
figure in lock takes the registers and clock buffers behind the stopped clocks off the total.
