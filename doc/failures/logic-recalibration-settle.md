# Recalibration chose a band while vctrl was still falling

In the reference-step case, the calibration that follows a failed reacquisition locked at 164 MHz in band 4, where a cold start at 164 MHz and the model's nearest band at V_mid both give band 5 (logic bench, development run build/dev/logic2/r5). The failed reacquisition leaves vctrl at V_hi' (1.457 V in the model). The band search started 0.4 us after vctrl was forced to V_mid, but the force buffer sinks only about 19 uA into C2 at tt, so vctrl falls about 0.35 V a microsecond and needs about 1.7 us to reach V_mid. The first band windows therefore counted a VCO that was still fast.

The first band window after a restart of a running loop, or of a recalibration, now waits 256 clk_half cycles (3.2 us at 80 MHz), which covers the fall from V_hi' to V_mid at the 0.26 V a microsecond that the model bench found behind the force buffer at ss (run modeldev_ss2). Manual starts keep the 0.4 us wait. The case now checks the band against the model's nearest band and passes with band 5 (build/dev/logic2/r6 with a wait of 184 cycles, r16 with 256). The same slow sink leaves vctrl near 1.1 V, not V_mid, when the loop is released after the gain count, and keeps the edge test at V_lo' from reaching V_lo'. Both are left as they are here.
