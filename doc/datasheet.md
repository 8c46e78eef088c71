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

At two crossing corners the synthesizer does not lock (listed as unmet). At slow transistors with
1.71 V and -40 °C, and at fast transistors with 1.71 V and 125 °C, the ILFD's bias reference leaves
the range that the ring needs, so no ILFD code reaches the 624 to 656 MHz that the output range
needs. At the first the extracted ILFD runs at most 493.2 MHz (code 0), and the vco bench's chirp of
its input from 3404 down to 2737 MHz found no lock edge. At the second it runs at least 749.5 MHz
(code 15), and the chirp from 3037.6 up to 3335 MHz found no lock edge. The same reference puts the
fastest code at 541 MHz at fast transistors with 1.89 V, -40 °C and high passives, and the slowest
at 675.4 MHz at slow transistors with 1.71 V, 125 °C and low passives, and lock over the output
range has not been shown at either. These figures come from the crossing-corner vco runs on the
real bias, with the ILFD extracted as drawn before its injector was narrowed to 18 um.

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

A cold start from por_n to lock takes at most 31.26, 31.67 and 32.49 us at tt, ss and ff over 156, 160 and 164 MHz and 8 initial feedback phases at each (the logic's RTL around the loop model with each corner's parameters, measured on the extracted ILFD and the other blocks' schematics, model bench in the CI run of commit 8b4859d on this machine, 24 cold starts a corner with none failing). A failed step ends with cal_error set, vctrl
forced to V_mid and the pump off, so the loop is never left at a rail. While the loop is closed
the pump stops pumping up above V_hi' and down below V_lo', so vctrl can't run to a rail where the
ILFD has slipped.

On a lost reference the PFD holds the pump itself on the third feedback edge without a reference
edge, so vctrl moves by less than the hold step below. ref_lost is set in the feedback clock's
domain, and the loop relocks with its codes kept once the reference returns (logic bench cases for
outages of 50 ns, 0.3 us and 10 us). A loss of lock forces vctrl to V_mid and acquires again. If
the reference has moved so far that the band no longer holds it, the logic calibrates again.

A calibration holds lock over a limited change of temperature. At slow transistors and 1.71 V,
band 4 reaches 3123.3 to 3275.6 MHz from V_lo to V_hi at -40 °C but only 3043.1 to 3141.1 MHz at
125 °C, and bands 2 to 7 move by 69 to 160 MHz at their ends between the two (schematic VCO with
the extracted ILFD, the crossing-corner vco run at ss_cold, made before the ILFD's injector was
narrowed and the buffer changed, and the vco bench at ss in the CI run of commit 8b4859d). A band
kept for 3.2 GHz when the chip is cold can't hold it once the chip is hot. The loop then loses
lock, forces vctrl to V_mid and calibrates again, and clk_out is off frequency until it has
relocked, for about as long as a cold start (not timed). The change of temperature that one
calibration holds has not been measured.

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

The figures come from the flow bench in the CI run of commit c4fc1a3 on this machine (routed
layout, with the flow's own extracted wires). The CI run of commit 8b4859d, on the same RTL, gave
the same figures, with a flow CPU time of 477 CPU-s.

| Figure | Value |
|---|---|
| Cells, without tap and fill cells | 4006 (765 registers, 7 clock gates and 133 clock buffers in development run run7 of the same flow, which gave the same count) |
| Cell area | 40410 um2 |
| Block area | 118825 um2 (344.7 um square), 36.4 % used |
| Violations after routing (routing DRC, antenna nets and pins) | 0 |
| Worst setup slack, slow and fast library, 5 % derate | 0.0108 ns and 0.846 ns |
| Worst hold slack, slow and fast library, 5 % derate | 0.2857 ns and 0.0937 ns |
| Power at tt, every clock running (calibration) | 5.38 mW |
| Power at tt in lock, estimate | 1.48 mW |
| Flow CPU time | 424 CPU-s on two cores |

The worst setup path at the slow library runs from a bit of the clk_fb Gray count to the first
stage of its synchroniser in the ILFD cycle sampler, which the constraints hold to 1.2 ns. The
power is OpenROAD's report_power with every clock at its rate and the data inputs at the tool's
default activity. In lock, clk_mon is stopped and the sequencer's
clocks are gated, and their registers and clock buffers are taken off the total.

![Routed hogard_ctrl from the CI run of commit c4fc1a3, written by flow/picture.py](img/ctrl_layout.png)

## Electrical characteristics

All figures in this table come from the CI run of commit 8b4859d on this machine, in which every
bench that simulates the ILFD ran its extracted layout with the other blocks as schematics. Limits
are the specification's unless marked as the project's. [rows.md](rows.md) gives every row of sign-off with
its least and greatest figure at each corner.

| Parameter | Condition | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lowest frequency reached | band 0 at V_lo | 2964.6 MHz | 2839.7 MHz | 3078.8 MHz | at most 3120 MHz |
| Highest frequency reached | band 7 at V_hi | 3458.8 MHz | 3318.1 MHz | 3585.5 MHz | at least 3280 MHz |
| Band span | each of 8 bands, V_lo to V_hi | 115.4 to 116.5 MHz | 95.5 to 98.3 MHz | 132.1 to 133.8 MHz | 80 to 150 MHz |
| Band overlap | adjacent bands, share of the wider span | 0.464 or more | 0.351 or more | 0.536 or more | at least 0.333 |
| VCO gain | average over V_lo to V_hi, each band | 145.7 to 147.1 MHz/V | 126.9 to 130.7 MHz/V | 158.9 to 160.8 MHz/V | |
| Local slope against its average | 0.088 vdd steps | 7.6 % | 5.9 % | 7.0 % | at most 8 % (project) |
| Tank swing | over the bands, at V_lo | 405 to 509 mV | 309 to 424 mV | 422 to 515 mV | |
| ILFD lock margin below and above each band | calibrated code, weakest swing, extracted ILFD | 155.9 MHz or more | 133.3 MHz or more | 153.1 MHz or more | at least 20 MHz |
| Divide-by-32 margin | above the top of band 7 | 74.4 % | 38.5 % | 131.5 % | at least 10 % |
| Reference spur | PFD and pump in lock | -66.9 dBc | -66.2 dBc | -67.9 dBc | at most -40 dBc (stretch -45 dBc) |
| Static phase offset | V_lo, V_mid and V_hi | -10.3 to -7.7 ps | -18.2 to -15.6 ps | -6.6 to -6.0 ps | -32 to 32 ps (project) |
| Pump charge gain against its DC current | V_lo, V_mid and V_hi, icp_code 4 | -16.85 to -8.64 % | -16.51 to -0.16 % | -10.13 to -3.21 % | -3 to 3 % (project), out of reach |
| vctrl step after a lost reference | from lock at V_hi | 43.5 mV | 73.7 mV | 44.5 mV | at most 100 mV (project) |
| Forced vctrl settling | V_hi' to V_lo' and V_lo' to V_mid | 100.0 ns | 87.7 ns | 64.1 ns | at most 390 ns (project) |
| Duty cycle at clk_out | 3 sigma of 12 mismatch samples, 0.25 V peak drive | 50.1 to 51.0 % | 49.9 to 51.3 % | 50.0 to 50.7 % | 45 to 55 % |
| Duty cycle at clk_out, driven by the tank | 3 sigma of 12 mismatch samples of every device, 3120 MHz, at -40 °C | | 48.7 to 51.5 % | | 45 to 55 % (project) |
| Duty monitor error | 3 sigma of 8 samples | -0.42 to 0.60 % | -0.65 to 0.34 % | -0.10 to 0.52 % | -1 to 1 % |
| Power, closed loop | monitors idle | 14.07 mW | 13.55 mW | 15.04 mW | at most 40 mW at tt |
| Logic power | routed, in lock, estimate | 1.48 mW | | | |

The power comes from the transistor run of the loop bench, in lock, with the monitors idle, and
leaves out hogard_ctrl, whose figure comes from the flow bench (see Logic implementation). Block
power at tt from the block benches of the same run is 5.98 mW for the VCO, 3.72 to 3.76 mW for the buffer,
1.97 mW for the pump, 1.67 mW for the ILFD (extracted layout), 0.34 mW for the divide-by-4,
reference divider and divide-by-32 together, 0.22 mW for the PFD and 0.13 mW for the bias
(schematic). The VCO's control node measured 587 to 765 fF at tt, 599 to 790 fF at ss and 578 to
743 fF at ff over the bands in the CI run of commit 7b278bc, which had the same VCO.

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
| Bandwidth, every lock point that calibration reaches | 3.13 to 3.70 MHz | 3.08 to 3.51 MHz | 3.01 to 3.62 MHz | 2.5 to 6 MHz |
| Phase margin with the sampling delay | 66.0 to 72.7 deg | 65.6 to 71.8 deg | 68.0 to 72.4 deg | at least 50 deg |
| Lock time, cold start with calibration | 31.26 us | 31.67 us | 32.49 us | at most 50 us |
| Slowest acquisition from V_mid, 24 releases | 2.18 us | 2.57 us | 1.68 us | |
| Model against the settling run after a 1 ns step | 3.82 % | 3.69 % | 5.34 % | at most 20 % |
| Lock error, settling run, last 32 cycles | 1.63 ps | 0.28 ps | 4.55 ps | at most 10 ps |
| Static phase, settling run | 8.28 ps | -30.58 ps | 5.83 ps | |

The figures come from the model bench (model) and the loop bench (settling run against the model,
extracted ILFD and schematics) in the CI run of commit 8b4859d on this machine. The model reads
each band's tuning law at seven control levels, each from its own operating point with the ILFD
code that the band keeps. The loop bench runs at the lock point where the model predicts the least
margin (160 MHz, band 4, icp_code 6 at tt, 160 MHz, band 6, icp_code 10 at ss and 156 MHz, band 0,
icp_code 3 at ff). Its transistor check from lock finds the open-loop VCO at 3199.68, 3200.11 and
3119.53 MHz against presets of 3200, 3200 and 3120 MHz, corrects a 1 ns lead by 845.2, 809.7 and
811.1 ps over 10 reference cycles at tt, ss and ff, against 860.1, 824.9 and 812.5 ps that the
model predicts and 5.6, 3.4 and 8.7 ps of drift in the same window with the loop open, and makes
exactly 200 VCO cycles in each.

## Jitter

Integrated jitter from 10 kHz to 80 MHz at ss is 1.314 ps, against the limit of 1.5 ps. It misses
the stretch of 1.2 ps. It is an estimate (model bench at ss in the CI run of commit 8b4859d on this
machine, with the ILFD's extracted layout and the other blocks' schematics): the VCO's noise from
.noise at its bias points through the cycle, weighted by the impulse sensitivity function from
small charge kicks in one transient of the settled VCO, and the pump, PFD, ILFD, reference path,
filter and bias as further sources, each shaped by its transfer function through the loop.

| Source | Jitter at ss |
|---|---|
| Pump | 1.204 ps |
| Bias | 0.341 ps |
| VCO | 0.332 ps |
| Dividers and PFD | 0.204 ps |
| Filter | 0.072 ps |
| ILFD | 0.057 ps |
| Buffer | 0.016 ps |
| Reference path (for information) | 0.071 ps |

The pump's sinks and source make most of it. The plan's 0.6 ps for the pump and bias is out of
reach with this pump, because the sinks and source have no headroom for degeneration at the ends of
the control window.

![Phase noise by source at ss, an estimate from the model bench in the CI run of commit 8b4859d](img/phase_noise_ss.png)

## Lock transient

The whole synthesizer on transistors at tt (`make lock` on commit 8b4859d, with the ILFD's
extracted layout and the other blocks' schematics) starts in lock at 160 MHz, band 4, ILFD code 8
and icp_code 6, takes a 1 ns reference phase step, and runs for 2 us. Over its last 32 reference
cycles the feedback edges stay within 0.82 ps of each other at a static phase of -13.97 ps, with
exactly 640 VCO cycles, and the synthesizer draws 13.84 mW. The model's response to the same
reference edges stays within 11.01 % of the step of the transistor loop's, the largest difference
at 40.7 ns, where the transistor loop has corrected less. The run took 2503 CPU-s. The two-run form
of the loop bench, which CI runs at every corner, gives the figures in the table under Loop
dynamics.

![Whole transistor loop after a 1 ns phase step at tt, make lock on commit 8b4859d](img/lock_transient.png)

## Tuning curves

![Tuning curves at tt, vco bench in the CI run of commit 8b4859d, schematic VCO with the extracted ILFD](img/vco_tuning_tt.png)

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
commit 8b4859d, extracted layout). It has no DRC error in the kit's KLayout deck or in Magic's full
rules, and LVS matches its schematic. Antenna rules are not run. In its own sign-off configuration
(`signoff/ilfd.toml`, verdict SIGNOFF PASS in that run) the bench injects the extracted ILFD from
the tuned bands of the schematic VCO at the same corner, and the smallest lock margin beyond a band
end at the calibrated code is 155.9, 133.3 and 153.1 MHz at tt, ss and ff, against at least 20 MHz.

Magic puts 8.8 to 10.1 fF of wiring on each ring node and 9.5 fF on the tail, and the drawn ring
runs at about 0.85 of its schematic's speed. The bias DAC is sized on the extracted netlist, 53
diode units of 9.06 uA, so that code 8 runs near 640 MHz at tt. The injector is 18 um in two
fingers, so that a single drain strip loads the tail. The table gives the ILFD's own figures from
the ilfd bench with a 20 uA reference in the CI run of commit 8b4859d, and the calibration codes
that the vco bench chose in the same run. The input capacitance comes from development runs
ilfd4_inj18buf_tt, _ss and _ff of the same drawing.

| Figure | tt | ss | ff |
|---|---|---|---|
| Free-running at code 0, 8 and 15 (MHz) | 777.2, 642.7, 517.7 | 728.5, 611.3, 497.9 | 820.2, 670.9, 535.0 |
| Calibration codes and their free-running frequency (MHz) | codes 7 to 10, 660.7 to 608.3 | codes 7 to 9, 649.1 to 617.0 | codes 8 to 10, 664.5 to 626.4 |
| Largest step between codes | 3.56 % | 3.37 % | 3.83 % |
| Lock range at 0.35 V, code nearest 3.2 GHz, zero sweep rate | 14.21 % | 11.41 % | 15.09 % |
| Tracking pole at 3.2 GHz and 0.35 V | 45.6 MHz | 36.4 MHz | 46.1 MHz |
| Input capacitance at inj | 33.1 fF | 34.2 fF | 32.2 fF |
| Power, locked, with the divide-by-4 | 1.67 mW | 1.53 mW | 1.81 mW |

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
