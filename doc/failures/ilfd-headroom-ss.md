# ILFD: tail stack headroom at ss

At ss the 1.71 V supply holds the ring (about 1.0 V at 640 MHz), the injector, the sink units and their degeneration. With a standard-Vt injector of 18 um and the level shift of the first new design, the injector sat in triode at ss, and the estimate put 0.166 ps on the injector and 0.096 ps on its gate resistor at a 23 MHz pole (model, schematic, development run c1_ss8 of the ilfd run folder). A 27 um low-Vt injector keeps it saturated, and those two parts fell to 0.039 ps and less at a 39 MHz pole (run final_ss8).

The injector was later narrowed to 18 um in two fingers, still low-Vt, to take capacitance off tail (note on the ILFD's lock range at ss). With the ring running free at ss, its drain-source voltage stays at least 77 mV above its saturation voltage at code 0 and 101 mV at code 6, where the 27 um device kept 67 and 92 mV (extracted layout, 60 ns transients read from 30 ns, run headroom of the ilfd4 run folder). Its source node sits about 30 mV lower, at 0.370 V in place of 0.400 V at code 0, which is the sinks' loss.

The sink units are left near the edge of saturation at code 0 at ss, where the ring carries its largest current and the injector source sits lowest. The ring then follows the injector's source node as it settles, and code 0 moved 0.95 MHz between two windows from 17 to 30 ns after the start (schematic, run map_ss_e2). A larger level shift with a 0.22 V degeneration gave the sink more room and brought this to 0.44 MHz (run map_ss_r8), but the lower degeneration raised the ring's noise at ss from 0.283 to 0.330 ps at code 7 with a 39 MHz pole (runs c7_ss7 and final2_ss7). The 0.27 V degeneration and the smaller shift were kept, and the ilfd bench holds code 0 for 40 ns, where its two windows and those of every other code differ by 0.32 MHz or less at ss (signoff sim run ilfddev.ilfd_final3).
