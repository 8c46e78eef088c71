# ILFD bench: the chirped lock edges read the range high

The ilfd bench finds each lock edge with a chirp that ramps slowly through it, and a chirp finds the edge late, because the ring's phase turns slowly near it. At ss and 0.35 V the low edge moved from 3018.3 to 3025.3 MHz and the high edge from 3409.7 to 3403.5 MHz when the slow ramp went from 1 to 0.5 MHz/ns, which took the range from 12.18 % to 11.77 % of the input (schematic, signoff sim run ilfddev.ilfd_final2 and development run slow_ss of the ilfd run folder). The bench now ramps at 0.5 MHz/ns. Since the lag grows less than in proportion to the rate, the range at zero rate would lie some 0.4 to 1 % of the input below the 0.5 MHz/ns figure, by a linear and a square-root extrapolation of these two rates. That range was not measured.

To widen the range, the output buffer's first inverter went back from 6 um and 3 um behind 76 fF to 3 um and 1.5 um behind 38 fF, which gave 12.01 % (run slow_ss_smallbuf), and the injector's coupling capacitor grew from 0.35 to 0.52 pF, which gave 12.14 % with the ring trimmed back to 640 MHz (run slow_ss_sbc16, and 12.14 % in run ilfddev.ilfd_final3). Against the 11 % of the frequency plan this leaves a margin that is about as large as the chirp's remaining error, and the range did not grow with the injection (12.4 % at 0.6 V against 12.2 % at 0.35 V at 1 MHz/ns on an earlier netlist, run c8_ss), so the injector's tail current swings fully at the weakest tank already.
