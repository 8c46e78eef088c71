# dcm: one 3.2 GHz run of the whole search was far too slow

The first bench ran the three monitors through both searches in one transient with a 6.25 ps step. Ten nanoseconds took 37 CPU seconds (2440 timepoints at 12 ms each), so the 376 ns run would have taken about 23 minutes (development run dcm/b1, schematic). The bench now makes two runs. A 6 ns run at 3.2 GHz measures each pin and the ripple, and the search run holds each pin at its measured mean with a 250 ps step. The divider and filter are linear, so the mean at the comparator is unchanged, and the ripple that the search run drops is printed. One bench run now takes 80 to 150 CPU seconds.

The bench that drives the pins from the VCO and three buffers keeps this split. Its pin run lasts 16 ns at 6.25 ps steps and takes about 7 CPU seconds, because each pin carries the enabled monitor's input (its 51 kOhm first section, then 449 kOhm) instead of the monitor. With the three real monitors the same run took 23.8 s of analysis for 11 ns against about 4 s with the stand-ins (development runs dcm/v1 and dcm/m2_ss3), and the stand-ins moved no pin's duty or mean less duty by more than 0.003 % (development runs dcm/v1 and dcm/vb2, schematic). The run no longer prints the 3.2 GHz ripple that the search run drops, which was 0.029 % of vdd at the first pole and 0.003 % at the comparator at tt (development run dcm/vb2, schematic). The search run follows the logic's timing over 1.2 us in about 11,000 iterations. A bench run took 29.6 to 47.6 CPU seconds at tt on a machine loaded 4 to 5 on 8 cores (development run dcm/final_tt). The spread is the load's, because the search of sample 6 took 31.7 s when run again alone (development run dcm/o_tt6a) against 39.1 s of analysis within the 8-sample run.
