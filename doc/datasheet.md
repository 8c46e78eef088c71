# HOGARD datasheet

HOGARD is a 3.2 GHz integer-N clock synthesizer for the sampling clock of an ADC on a SKY130 1.8 V
chip. It multiplies a 156 to 164 MHz reference by exactly 20 and drives a 30 fF clock pin. The
feedback divider starts with an injection-locked ring that divides by 5, followed by a TSPC
divide-by-4. Logic clocked at half the reference calibrates the oscillator band, the ILFD bias and the
pump current at start-up, watches lock, and runs a frequency and a duty-cycle self-test.

Every figure below says whether it comes from the schematic, the model or the extracted layout, and
names its run. No block is drawn yet, and the logic and the loop model are not built yet, so their
figures are marked as not measured.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 125 | °C |
| Reference frequency | 156 | 160 | 164 | MHz |
| Output frequency (20 times the reference) | 3120 | 3200 | 3280 | MHz |
| Clock pin load | | 30 | | fF |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| ref_in | in | Reference, 156 to 164 MHz, CMOS levels |
| clk_out | out | ADC clock, 30 fF |
| coil_p, coil_n, coil_ct | analog | To the coil, centre tap at vss |
| en | in | Powers the bias, VCO and pump |
| band[2:0], ilfd_code[3:0], icp_code[3:0] | in | Calibration codes, band 0 is the lowest frequency |
| vctrl_force, vctrl_sel[2:0] | in | Pump off and vctrl held at a tap (V_lo', V_lo, V_mid, V_hi, V_hi') |
| mon_en, dcm_en, dcm_tap[5:0], dcm_chop, dcm_clk | in | Monitor controls |
| clk_half, clk_fb, fb_state[1:0], clk_mon, cp_hold, dcm_out | out | To the logic |

The host port is APB (pclk, presetn, psel, penable, pwrite, paddr[4:0], pwdata[15:0], prdata[15:0],
pready) in the host's clock domain, so that status can be read while the reference is missing.

The forcing taps are fixed fractions of vdd.

| Tap | vctrl_sel | Fraction of vdd | At 1.8 V |
|---|---|---|---|
| V_lo' | 0 | 0.13 | 0.23 V |
| V_lo | 1 | 0.25 | 0.45 V |
| V_mid | 2 (and 5 to 7) | 0.47 | 0.85 V |
| V_hi | 3 | 0.69 | 1.24 V |
| V_hi' | 4 | 0.81 | 1.46 V |

## Registers

paddr is a byte address. Each register is 16 bits wide and sits at a 32-bit word address, so that a
host on a 32-bit bus reaches every register with aligned accesses. The logic that holds these
registers is not built yet.

| Address | Name | Contents |
|---|---|---|
| 0x00 | CTRL | en, start, bist_freq, bist_duty, manual codes |
| 0x04 | STATUS | locked, lol and ref_lost (sticky, write 1 to clear), busy, cal_error[1:0], freq_fail |
| 0x08 | CAL | band, ilfd_code, icp_code (written only in manual mode) |
| 0x0C | FREQ | last clk_mon count of the frequency self-test |
| 0x10 | DUTY | measured duty, 0.25 % steps from 40 % |
| 0x14 | GAIN | gain count difference between V_hi' and V_lo' |

## Self-tests

The frequency self-test counts clk_mon (the VCO divided by 32) over 16384 reference cycles. At a
VCO-to-reference ratio of exactly 20 the count is 10240 for any reference frequency, and the test sets
freq_fail for any count outside 10240 ± 1. One count is then 0.01 % of the ratio, so a ratio of 20.02,
which an ILFD slip can cause, reads 10250 and fails. The count fits the 16-bit FREQ register. The
shorter counts that calibration uses (160 over 256 reference cycles) are not used for this test,
because one count there is 0.625 % and ratios from 19.75 to 20.25 would pass.

The duty self-test turns the monitor on, binary-searches the ladder tap once in each chopper state,
reports the mean of the two flip taps in DUTY, and turns the monitor off again.

## Calibration

| Step | What the logic does | Time |
|---|---|---|
| Start | Reset, bias and VCO start, vctrl forced to V_mid | 2 us |
| Band search | Binary search on the clk_mon count at V_mid, for the band whose centre is nearest the target | 6.3 us |
| ILFD sweep | The 16 codes at V_mid with a coarse ratio test, giving the locking window | 8 us |
| Edge tests | The codes nearest the window's middle, each with the exact-ratio test at V_hi' and V_lo'. The code that holds both is kept | 12.2 us |
| Gain | Counts at V_lo' and V_hi' give Kvco and set icp_code | 9 us |
| Acquire | Release vctrl at V_mid, close the loop, wait for equal reference and feedback counts | 6 us |

While the loop is closed the pump stops pumping up above V_hi' and down below V_lo', so vctrl can't
run to a rail where the ILFD has slipped. Note that the clamp overshoots V_hi' by 35 to 85 mV in a
400 ns run at tt with up held (schematic, development run of PFD, pump, filter and bias), so the edge
test at V_hi' must leave that much room.

## Electrical characteristics

All figures in this table come from the schematic (transistor netlists of kit devices with
junction areas and estimated wire loads), from the `signoff sim` runs that the README's results
table names. The closed-loop power comes from the transistor run of the loop bench in the CI run
of commit 336ed47. Limits are the specification's.

| Parameter | Condition | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lowest frequency reached | bands with the calibrated ILFD | 2991.7 MHz | 2866.4 MHz | 3111.1 MHz | at most 3120 MHz |
| Highest frequency reached | bands with the calibrated ILFD | 3500.6 MHz | 3355.3 MHz | 3626.9 MHz | at least 3280 MHz |
| Band span | each of 8 bands, V_lo to V_hi | 119 to 120 MHz | 102 to 105 MHz | 132 to 136 MHz | 80 to 150 MHz |
| VCO gain | over the window | 150 to 152 MHz/V | 136 to 139 MHz/V | 158 to 164 MHz/V | |
| VCO control node capacitance | over the bands | 643 to 829 fF | 657 to 861 fF | 636 to 812 fF | |
| Reference spur | PFD and pump in lock | -62.1 dBc | -57.8 dBc | -63.0 dBc | at most -40 dBc |
| Static phase offset | V_lo, V_mid, V_hi | -12.7 to -10.3 ps | -23.4 to -17.0 ps | -16.1 to -12.1 ps | |
| Pump charge gain near lock | V_lo to V_hi, icp_code 4 | 332 to 410 uA | 440 to 589 uA | 287 to 342 uA | 300 uA intended |
| vctrl step after a lost reference | from lock at V_hi | 71.0 mV | 94.4 mV | 62.9 mV | |
| Duty cycle at clk_out | 3 sigma of 12 mismatch samples | 48.7 to 50.7 % (range) | 48.8 to 51.8 % (range) | 48.8 to 50.3 % (range) | 45 to 55 % |
| Duty monitor error | 3 sigma of 8 samples | -0.60 % | -0.59 % | -0.54 % | -1 to 1 % |
| Power, closed loop | monitors idle | 12.07 mW | 11.63 mW | 13.04 mW | at most 40 mW |

Block power at tt from the block testbenches (schematic) is 5.85 mW for the VCO (vco bench,
development run vco3), 3.90 mW for the buffer, 1.41 mW for the pump, 0.18 mW for the PFD and
0.13 mW for the bias (development run v2). The ILFD's 0.36 mW and the 0.08 mW of the divide-by-4
and the reference divider come from earlier development runs of the ilfd and dividers benches on
the same netlists, which CI does not run. The idle divide-by-32 draws 6.9 nW (dividers bench, same
earlier run), and the idle duty monitor draws 10 nA or less (development run d7_idle_ss of the
monitor, ss).
