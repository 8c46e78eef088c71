# ILFD: lock range at ss below 11 % at zero rate

Read at zero rate, the drawn ILFD's lock range at 0.35 V and ss is 10.91 % of the input, from 3046.07 to 3397.67 MHz at code 6 (extracted layout, ilfd bench, development run bench_ss3 of the ilfd3 run folder). Held drives bracket it at 10.89 to 10.96 % (runs held_ss2 and held_ss3, note on the chirped lock edges), so it misses the 11 % floor by 0.04 to 0.11 % of the input, some 1.3 to 3.5 MHz at the tank. At tt and ff it reads 13.52 and 15.21 % (runs bench_tt2 and bench_ff1). The 11.57 % of the CI run of commit 7b278bc was read on a 0.5 MHz/ns chirp, which overstates the range by about 0.66 % of the input at ss.

More injection does not widen the range, because at 0.35 V the injector already swings the whole tail current. The range grew only from 12.2 to 12.4 % when the swing went from 0.35 to 0.6 V (schematic, run c8_ss of the ilfd run folder), a 36 um injector gave 10.78 % against 11.06 % for 27 um, and a 0.81 pF coupling capacitor 11.07 % (first drawing, runs exp_inj36_ss and exp_cc20_ss). These and the figures below were read at 0.5 MHz/ns, so each stands about 0.66 % above its zero-rate value, while the differences between them hold.

What did widen it is less capacitance where the injection enters and on the ring. The second drawing cut the ring nodes from 17 to 20 fF of wiring to 8.8 to 10.1 fF and the tail net from 21 to 11.3 fF, and the range went from 11.06 to 11.54 % (runs hm2.sim.ilfd and exp_v2d48_ss, extracted layout). A smaller output buffer (3 um and 1.5 um behind 38 fF in place of 6 um and 3 um behind 76 fF) gave 0.24 % more on the schematic (run slow_ss_smallbuf), and a slower mirror (56 diode units in place of 48) 0.14 % more, but it moved code 8 at tt from 693.0 to 612.8 MHz (runs exp_v2d48_ss, exp_v2d56_ss and exp_v2d56_tt). The wider injector's loss suggests that its own drain capacitance on the tail net costs range as well.

The circuit has not been changed yet. The options, in the order of their expected gain, are a narrower injector (18 um in two fingers), which takes a third of its drain capacitance off the tail net, a tail net drawn shorter than its present 11.3 fF of wiring, and a lighter load of the output buffer's coupling capacitor on ring1. Together they must add at least 0.11 % of the input at ss, and about 0.2 % for a margin. None of them was run, so the row stays unmet until one is drawn, extracted and read with the two-rate bench at tt, ss and ff.
