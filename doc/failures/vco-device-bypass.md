# VCO: the slow frequency drift was the bench's device bypass

A long run of band 3 at 0.45 V, tt, with the first loop's VCO read 3140.3, 3145.5, 3155.4 and 3162.1 MHz at 7 to 13, 40 to 50, 100 to 110 and 140 to 150 ns, and the AC-coupled varactor gates kept falling, var_top_p from 1.80 V to 1.64 V (schematic, development run r4_repro of the vco run folder). The vco bench ran with `bypass=1`, so ngspice skipped every device whose terminal voltages had barely moved and reused its old charges. Over each cycle the varactors then lost charge onto their gates. The same deck without bypass, which is ngspice's default and what the loop bench uses, read 3139.5 MHz at 10 ns and 3138.6 MHz at 55 ns with the gates steady within 1 mV, and so did a run with a 2 ps step (runs probe/nobyp, probe/default and probe/fine). Bypass also moved an ILFD lock edge, code 7 at 492 mV and 2 MHz/ns, from 3083.4 to 3102.7 MHz (runs steptest/s625 and steptest/byp). Every deck of the vco bench now runs without bypass. What remained of the drift is in the note on the VCO's bias settling.
