# ILFD: slow edge at the first buffer inverter

The jitter estimate put 0.58 ps of timing noise on each rising edge at buf, the first buffer inverter, at ss (model, schematic, development run noise_ss2). Its 1 um and 0.5 um devices took the ring's swing through a 14 fF coupling capacitor and switched slowly. The coupling capacitor is now 38 fF and the first inverter 3 um and 1.5 um with a 47 kOhm self-bias, which gives 206 fs at ss (run fin2_ss8 of the ilfd run folder), and the second inverter is 6 um and 3 um for the larger clock load of the divide-by-4. A first inverter of 6 um and 3 um behind 76 fF gave 138 fs (run final_ss8), but its load on ring1 narrowed the lock range at ss by 0.24 % of the input (runs slow_ss and slow_ss_smallbuf), so the smaller one was kept. With the divide-by-4's retiming repaired as well, the ILFD buffer and divide-by-4 part of the estimate is 0.080 ps at ss, 0.070 ps at tt and 0.077 ps at ff (runs fin2_ss8, fin2_tt8 and fin2_ff8).

To widen the lock range at ss again, the first inverter was cut to 2 um and 1 um behind 23 fF, which gave 0.05 % of the input on the extracted layout (note on the ILFD's lock range at ss). The jitter estimate was not run on it. Scaling the 206 fs by the square root of the drive puts about 250 fs on each edge at buf at ss, and the buffer and divide-by-4 part near 0.1 ps, which is an estimate from that scaling until the model bench reads it.
