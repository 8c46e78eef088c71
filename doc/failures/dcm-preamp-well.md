# dcm: the preamplifier pair ran in triode when fast and hot at low supply

At the crossing corner ff_hot_low (ff, 1.71 V, 125 °C, passives low) seven mismatch samples of the dcm bench read +0.64 to +1.69 % against the row's ±1 %, worst at the 45 % input, and their searches showed offsets before chopping of up to 49 mV (`make crossings`, dcm bench, schematic). The error did not cancel in the two chopper states, so it was not a static offset. A DC sweep of the pin around five taps gave the cause (development runs orig_* and hsa_orig_* of the corners folder in the cross2 run folder, schematic, no mismatch). The preamplifier's lvt pMOS pair had its well on its own source, so its common source sat only one low threshold above the input. At ff and 125 °C the threshold is lowest, and at 1.71 V the loads still held the outputs near 0.58 V. The pair then had 0.05 V across it at the 40 % tap, and the preamplifier's gain was 0.36 at the 40 % tap, 0.59 at 45 % and 1.0 at 50 %, against 3.2 to 6.2 at every other corner. At that gain the comparator's own offset and its memory of earlier decisions are no longer small against a tap, and chopping does not remove them.

The pair's well is now on vdd. The body effect lifts the common source by the most where the source sits lowest, so it adds headroom at ff_hot_low and costs little where the threshold is already high. The loads were left at 220 kOhm. Lower loads alone (180, 160 and 140 kOhm) did not lift the gain at ff_hot_low above 2.1 at the 40 % tap and cost a quarter of the gain at tt (development runs load180, load160 and load140). With the well on vdd the pair keeps at least 0.18 V across it, and the gain over the taps is as below (development runs hsa_body_* and hsa_orig_*, schematic, no mismatch).

| Corner | Gain at 40 %, before | Gain at 40 to 60 %, after |
|---|---|---|
| tt | 5.07 | 4.84 to 5.28 |
| ss | 3.23 | 4.49 to 4.81 |
| ff | 5.81 | 5.56 to 6.10 |
| ss_cold | 5.31 | 4.35 to 5.08 |
| ff_hot_low | 0.36 | 3.54 to 4.57 |
| ss_passive_low | 3.54 | 4.29 to 4.64 |
| ff_passive_high | 5.90 | 5.74 to 6.22 |

The search runs of the seven ff_hot_low samples, run again on their own pins with only the monitor changed, read a worst error of -0.15 to +0.46 % (mean +0.18 %, sigma 0.18 %, so -0.37 to +0.73 % at three sigma), against +0.64 to +1.69 % before (development runs search/body_s2 to body_s8 of the cross2 run folder, schematic). Those pins still came from the bench's earlier band and offsets at that corner, so they sat at 45.1 to 46.2 %, 50.6 to 51.4 % and 55.4 to 56.3 %. At tt, ss and ff the dcm bench (8 samples each) reads the row at +0.61, +0.87 and +0.56 % at three sigma (runs final_dcm_tt, final_dcm_ss and final_dcm_ff of the cross2 run folder, schematic), against +0.54, +0.84 and +0.71 % in 8-sample runs of the same bench made just before the change (development runs dcm/tt, dcm/ss and dcm/ff, schematic). Of the 144 searches, 11 flipped one tap away from before and none further.
