# ILFD: lock range at ss below 11 % at zero rate

Read at zero rate, the second drawing's lock range at 0.35 V and ss was 10.91 % of the input, from 3046.07 to 3397.67 MHz at code 6 (extracted layout, ilfd bench, development run bench_ss3 of the ilfd3 run folder). Held drives bracket it at 10.89 to 10.96 % (runs held_ss2 and held_ss3, note on the chirped lock edges), so it missed the 11 % floor by 0.04 to 0.11 % of the input, some 1.3 to 3.5 MHz at the tank. At tt and ff it read 13.52 and 15.21 % (runs bench_tt2 and bench_ff1). The 11.57 % of the CI run of commit 7b278bc was read on a 0.5 MHz/ns chirp, which overstates the range by about 0.66 % of the input at ss.

More injection does not widen the range, because at 0.35 V the injector already swings the whole tail current. The range grew only from 12.2 to 12.4 % when the swing went from 0.35 to 0.6 V (schematic, run c8_ss of the ilfd run folder), a 36 um injector gave 10.78 % against 11.06 % for 27 um, and a 0.81 pF coupling capacitor 11.07 % (first drawing, runs exp_inj36_ss and exp_cc20_ss). These and the figures of this paragraph and the next were read at 0.5 MHz/ns, so each stands about 0.66 % above its zero-rate value, while the differences between them hold.

What did widen it is less capacitance where the injection enters and on the ring. The second drawing cut the ring nodes from 17 to 20 fF of wiring to 8.8 to 10.1 fF and the tail net from 21 to 11.3 fF, and the range went from 11.06 to 11.54 % (runs hm2.sim.ilfd and exp_v2d48_ss, extracted layout). A smaller output buffer (3 um and 1.5 um behind 38 fF in place of 6 um and 3 um behind 76 fF) gave 0.24 % more on the schematic (run slow_ss_smallbuf), and a slower mirror (56 diode units in place of 48) 0.14 % more, but it moved code 8 at tt from 693.0 to 612.8 MHz (runs exp_v2d48_ss, exp_v2d56_ss and exp_v2d56_tt). The wider injector's loss pointed to its own drain capacitance on tail.

## Fix

The injector is now 18 um in two fingers of 9 um. Its drains are one strip between two source strips, so tail carries 2.61 um2 of its junction in place of 5.22 um2, and Magic's wiring on tail fell from 11.29 to 9.54 fF. The first buffer inverter is now 2 um and 1 um behind a 23 fF coupling capacitor (3.2 um square), which takes about 3 fF off ring1. Both were drawn, extracted and run through the ilfd bench at ss, each once (development runs of the ilfd4 run folder, extracted layout, zero rate).

| Variant | Change | Lock range at ss | Code 8 at ss | Code 8 at tt | Run |
|---|---|---|---|---|---|
| second drawing | none | 10.91 % | 612.27 MHz | 640.15 MHz | ilfd3 bench_ss3, bench_tt2 |
| inj18 | injector 18 um, 2 fingers | 11.36 % | 607.39 MHz | not run (about 635 MHz from the ss ratio) | inj18/bench_ss |
| inj18buf | inj18 and the smaller first buffer stage | 11.41 % | 611.30 MHz | 642.73 MHz | inj18buf/bench_ss, ilfd4_inj18buf_tt |

The narrower injector gave 0.45 % of the input and the lighter ring1 another 0.05 %. The injector's gate-source voltage is about 30 mV higher, which lowers the sinks' headroom (note on the tail stack headroom at ss) and took 0.8 % off code 8 at ss, and the lighter ring1 gave it back, so the DAC needs no re-centring. Variant inj18buf was kept, for its range and because it leaves code 8 at tt nearest 640 MHz. It passed DRC and LVS (signoff run of the ilfd4 configuration, drc and lvs only) and went into the drawing. The ilfd bench then read it at tt, ss and ff, and the drawn ILFD's own bench gave its margins (signoff sim runs ilfd4_inj18buf_CORNER and ilfd4_inj18buf_cell_CORNER).

| Figure | tt | ss | ff |
|---|---|---|---|
| lock range at 0.35 V (zero rate) | 14.21 % | 11.41 % | 15.09 % |
| lock edges | 2991.9 to 3449.6 MHz | 3044.6 to 3413.0 MHz | 2907.3 to 3381.9 MHz |
| code 8 | 642.73 MHz | 611.30 MHz | 670.86 MHz |
| code 0 (top output) | 777.19 MHz | 728.54 MHz | 820.24 MHz |
| largest code step | 3.56 % | 3.37 % | 3.83 % |
| tracking pole | 45.6 MHz | 36.4 MHz | 46.1 MHz |
| power | 1.669 mW | 1.529 mW | 1.811 mW |
| input capacitance | 33.1 fF | 34.2 fF | 32.2 fF |
| ILFD margin (own bench) | 155.7 MHz | 133.1 MHz | 153.1 MHz |

The input capacitance fell by about 9 fF with the smaller injector gate, which raised the VCO band ends by 2.6 to 3.9 MHz at tt in the drawn ILFD's own bench (from 2962.1 to 2964.7 MHz at the bottom of band 0 and from 3455.1 to 3459.0 MHz at the top of band 7, run ilfd4_inj18buf_cell_tt against fin2_ilfdcfg_tt). At ff the range fell by 0.12 % of the input and the tracking pole from 48.8 to 46.1 MHz (run bench_ff1 of the ilfd3 run folder before). The jitter estimate, the vco bench and the loop benches were not run on this drawing.
