# ILFD bench: the chirped lock edges read the range high

The ilfd bench finds each lock edge with a chirp that ramps slowly through it, and a chirp finds the edge late, because the ring's phase turns slowly near it. On the schematic at ss and 0.35 V the low edge moved from 3018.3 to 3025.3 MHz and the high edge from 3409.7 to 3403.5 MHz when the slow ramp went from 1 to 0.5 MHz/ns (signoff sim run ilfddev.ilfd_final2 and development run slow_ss of the ilfd run folder). The bench then ramped at 0.5 MHz/ns and read 11.57 % at ss on the extracted layout (CI run of commit 7b278bc), which left the range at zero rate unmeasured.

On the extracted layout at ss (code 6, 20 uA, 0.35 V), chirps from the bench's own switch point read the high edge at 3407.93, 3404.17 and 3401.78 MHz and the low edge at 3035.18, 3039.40 and 3041.80 MHz at 0.5, 0.25 and 0.125 MHz/ns (CI run and development run edges_ss1 of the ilfd3 run folder). Each halving of the rate moves the reading by a step 0.64 (high) and 0.57 (low) times the one before, close to the 2/3 power law of a slow passage through a saddle-node. Held drives then placed the edges themselves (runs held_ss2 and held_ss3): the drive ramped at 8, 0.25 and 0.05 MHz/ns to a frequency and held it for 400 ns, while the output's phase against the input divided by 5 was read in 50 ns windows. The ring held a constant phase at 3397.4, 3396.0, 3046.5 MHz and slipped steadily, by 0.7 to 1.3 rad in every window, at 3398.4, 3399.0, 3045.3 and 3043.5 MHz. The lock range at zero rate is therefore 10.89 to 10.96 % of the input at ss, below the 11 % floor, and the chirped 11.57 % was a pass that was not one. That shortfall has its own note (the ILFD's lock range at ss).

The bench now runs a second chirp through each edge at 0.125 MHz/ns, started 25 MHz short of the 0.5 MHz/ns reading, and takes the edge at zero rate as 0.658 of the step between the two readings beyond the slower one, which is what the 2/3 power law gives. It fails if the slower chirp slips on its fast part, holds lock to 10 MHz past the first reading, or reads the edge more than 1 MHz beyond it. On the extracted layout it reads 13.52, 10.91 and 15.21 % at tt, ss and ff, with the ss edges at 3397.67 and 3046.07 MHz, inside the held brackets (development runs bench_tt2, bench_ss3 and bench_ff1, the first two with the slower chirp reaching 2.5 MHz past the first reading, which their slips came nowhere near). Its CPU time went from 106.4, 72.7 and 131.9 s to 124.9, 91.9 and 147.1 s at tt, ss and ff (runs fin_ilfd_x_tt, fin_ilfd_x_ss and fin_ilfd_x_ff3 before). At the crossing corner ff_passive_high the two chirps disagreed at the low edge (note on the ILFD's reference at the crossing corners).
