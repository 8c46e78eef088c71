# Band search began before the oscillator ran

The first cold start at 160 MHz locked in band 4 with vctrl at 0.237 V, just above V_lo', and read STATUS.locked low soon after (logic bench, model, development run build/dev/logic/run, first normal_start run). The start step waited 160 clk_half cycles (2.0 us), which is exactly the model's start time of the bias and VCO, so the first window of the band search at band 4 counted an oscillator that had only begun to run. Its count fell below the target and band 4 was taken as too slow.

The start now waits 184 cycles (2.3 us at 80 MHz, 2.24 us at 82 MHz). A counter of the cycles since en rose also makes a start written during start-up wait the full time, instead of the 0.4 us tap settle that a restart of a running loop uses. With both, the normal start picks band 3 at 160 MHz and every case of the bench passes.
