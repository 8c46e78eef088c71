# Buffer: duty spread at a small tank swing

At slow transistors, 1.71 V and -40 C (resistors and capacitors high) hogard_bias gives the VCO about 67 uA against about 100 uA at tt, ss and ff (bias bench at ss_cold in the crossing-corner document, schematic), and the tank swings least. Driven by the VCO's own tank at the lock point of a 156 MHz reference (band 3, 3120 MHz), with the bias, coil, ILFD, dividers and idle duty monitor as the top level wires them, the old hogard_buffer gave 45.81 to 52.19 % at the pin over 12 mismatch samples of every device, at tank swings of 246 to 321 mV. The mean and three sigma, 43.39 to 53.56 %, missed the 45 % floor (row duty_tank, signoff sim run lead_tank_before, schematic). Without mismatch the tank swung 280 mV there and the pin read 48.25 % (run lead_tank_nominal). The same lock search at 3200 and 3280 MHz gave 293 and 355 mV, so the bottom of the output range is where the tank swings least (runs lead_tank_3200 and lead_tank_3280).

With the buffer bench's sinusoid at 0.25 V peak, 12 mismatch samples gave 40.9 to 59.6 %, a sigma of 5.46 % and a mean and three sigma of 32.4 to 65.2 %, against 48.2 % without mismatch (signoff sim run buf_sscold_025, schematic). At 0.20 V peak the old buffer gave no clock at all, with clk_out held at ground in the nominal run and in all 12 samples (development run buffer/runs/original_c20, the bench deck run in ngspice with the kit's start-up file, schematic).

The project's benches passed because the buffer bench drove a fixed 0.35 V peak, which its comment took for the smallest tank swing at ss, while the datasheet gave 309 mV at V_lo at ss. It put mismatch on the buffer alone, and its duty row runs at tt, ss and ff only. The row duty_tank now drives the buffer from the tank at this corner, and the buffer bench drives 0.25 V peak.

## Cause

The first stage is biased at its own trip point through its feedback resistor, but the second stage is DC-coupled and trips at its own point. At this corner the standard-Vt first stage has little overdrive at its trip point and a gain of about 2.7 at 3.2 GHz, so at 0.25 V peak its output swings only 0.14 to 1.36 V. The trip difference between the first two stages then sets the duty. A half-size cross-coupled pair on the second-stage outputs made it worse. The edges there are slow, so the pair acts as a latch that flips on whichever path crosses first, and it amplifies the difference between the paths instead of averaging it.

The table gives the duty change for 10 mV in series with one gate of the p path, which drives clk_out, at 0.25 V peak without mismatch (development runs buffer/runs/sens_orig and buffer/runs/sens_G1, schematic). The n path reaches clk_out through the output pair. Its first two stages gave 1.3 to 1.6 %/10 mV in the old buffer and give 0.26 %/10 mV or less in the new one (development runs buffer/runs/sens_orig_n and buffer/runs/sens_final_n).

| Device | Old buffer (%/10 mV) | New buffer (%/10 mV) |
|---|---|---|
| Xp_first_p | +1.53 | +0.40 |
| Xn_first_p | +1.47 | +0.19 |
| Xp_second_p | -1.77 | -0.33 |
| Xn_second_p | -1.48 | -0.35 |
| Xp_third_p | +0.53 | +0.32 |
| Xn_third_p | +0.36 | +0.15 |
| Xp_latch2_p, Xn_latch2_p | -0.46, -0.38 | removed |
| Xp_driver_p | -0.28 | -0.25 |

Removing the second-stage pair alone cut the sigma at 0.25 V to 1.19 %, but at 0.20 V three of 12 samples lost whole clk_out cycles and the rest spread with a sigma of 9.6 % (development runs buffer/runs/base_nolatch2_sscold25 and base_nolatch2_sscold20, schematic). The offsets at the first stage's output still pushed the later stages off centre. AC-coupling the second stage with its own feedback resistor (40 fF, 20 or 60 kOhm) was tried first. With the pair kept, the pair held its state for nanoseconds at a time, the sigma at 0.25 V was 6.45 % at 20 kOhm, and at 60 kOhm only one of 12 samples gave whole cycles. Without the pair the sigma was 1.87 to 1.97 % at 0.25 V, because the coupling and the resistor cut the second stage's swing and moved the trip difference to the third stage, and no sample gave whole cycles at 0.20 V (development runs buffer/runs/A_c4.5_r20, A_c4.5_r60, B_c4.5_r20, B_c4.5_r60 and ex_b1_c20, schematic).

## Fix

The nMOS of the first two stages are now nfet_01v8_lvt. With the lower threshold the inverters have more overdrive at their trip points at the cold slow corner. At 0.25 V peak the first stage's output now swings 0.05 to 1.40 V, and the second and third stages' outputs cross mid-swing at 26 and 29 V/ns against 16 and 19 V/ns before (development runs buffer/runs/final_probe and probe_base, schematic). The kit gives the low-Vt nMOS 1.6 times the threshold mismatch of the standard device, which the gain more than repays. The cross-coupled pairs after the second and third stages are removed, and only the pair on clk_out and its twin remains. The second stage grew from 1.5/3.75 um to 2/5 um and the third from 3/7.5 um to 4/10 um, and the driver pMOS from 18 to 20 um, to keep the edges into the 35 fF at or below those of the old buffer. The buffer bench now drives 0.25 V peak.

## Results

Driven by the tank at 3120 MHz at slow transistors, 1.71 V and -40 C, the new buffer gives 49.27 to 50.92 % over 12 samples at tank swings of 253 to 355 mV, and a mean and three sigma of 48.67 to 51.45 % (row duty_tank, signoff sim run lead_tank_after1, schematic). The CI run of commit 8b4859d gave the same figures.

With the buffer bench's sinusoid, the duty at clk_out, mean and three sigma of 12 mismatch samples (signoff sim runs buffer_before_tt, buffer_before_ss, buffer_before_ff and buf_sscold_025 before, buffer_after, buffer_after_sscold, buffer_after_ffhotlow and buffer_after_ffcold after, and development run buffer/runs/original_c20 for the old buffer at 0.20 V, schematic):

| Corner | Drive | Old buffer | New buffer |
|---|---|---|---|
| tt | 0.25 V | 47.79 to 51.45 % | 50.11 to 51.00 % |
| ss | 0.25 V | 47.09 to 53.09 % | 49.94 to 51.27 % |
| ff | 0.25 V | 47.95 to 50.82 % | 50.02 to 50.71 % |
| ss, -40 C | 0.25 V | 32.42 to 65.19 % | 48.58 to 50.39 % |
| ss, -40 C | 0.20 V | no clock | 47.26 to 49.75 % |
| ff, 1.71 V, 125 C | 0.25 V | not run | 50.24 to 51.13 % |

The ff corner is already at -40 C, so the run at ff with temp -40 repeats the ff row. Over 48 samples at ss, -40 C the new buffer gives 48.27 to 50.87 % at 0.25 V and 46.37 to 50.74 % at 0.20 V, and at 0.15 V its mean falls to 39.7 % (development runs buffer/runs/final_c_0.25, final_c_0.20 and final_c_0.15, schematic), so it needs a tank swing of about 0.2 V at that corner.

Edges into 35 fF (10 to 90 %), power and input capacitance at 0.25 V, over the same samples:

| Corner | Rise (ps) | Fall (ps) | Power (mW) | Input capacitance (fF) |
|---|---|---|---|---|
| tt, old | 46.9 to 47.7 | 38.1 to 38.7 | 3.94 to 3.97 | 15.0 to 15.2 |
| tt, new | 44.3 to 45.5 | 34.9 to 36.3 | 3.72 to 3.76 | 15.5 to 15.7 |
| ss, old | 58.4 to 59.3 | 51.9 to 53.1 | 3.61 to 3.64 | 15.0 to 15.2 |
| ss, new | 53.6 to 54.9 | 49.4 to 51.5 | 3.41 to 3.43 | 15.2 to 15.4 |
| ff, old | 37.2 to 37.7 | 29.9 to 30.3 | 4.43 to 4.46 | 15.8 to 15.9 |
| ff, new | 36.0 to 37.0 | 26.6 to 27.5 | 4.30 to 4.35 | 15.9 to 16.0 |
| ss, -40 C, old | 57.5 to 61.2 | 41.1 to 45.6 | 3.06 to 3.11 | 11.8 to 11.9 |
| ss, -40 C, new | 54.6 to 58.5 | 37.8 to 39.7 | 2.94 to 2.97 | 12.1 to 12.3 |

The dcm bench's offset currents at tt, ss and ff were set again for the new buffer, and its pins read within 0.01 % of 45, 50 and 55 % without mismatch (signoff sim runs buffer_dcm_tt, buffer_dcm_ss and buffer_dcm_ff, schematic). Row dcm_error holds at -0.42 to +0.60 % at tt, -0.65 to +0.34 % at ss and -0.10 to +0.52 % at ff over 8 samples (signoff sim run buffer_dcm_rows, schematic). The offsets of the crossing corners were not set again.

The bias current that sets the tank swing at this corner is unchanged. Its drift over temperature and the resistor corner is the same drift that the pending entry crossing_ilfd_reference names for the ILFD. The crossing-corner document's buffer and dcm runs were made before this change and were not run again.
