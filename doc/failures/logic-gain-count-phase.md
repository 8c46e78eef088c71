# Pump code moved by one when an outage shifted the gain count

With the loop model's parameters measured at tt, the reference-loss-while-calibrating case failed: with 0.05 us and 10 us outages the gain count read 131 and the pump code 6, where the run without an outage read 130 and code 7 (logic bench, development run build/dev/logic2/r1). The outages were handled correctly, and both results were valid counts of the same loop. Each gain window reads the floor or the ceiling of its true ILFD count, depending on the ILFD's phase when it opens, and an outage moves that phase. The model's own count over the same windows was 130.34 without an outage and 130.37 to 130.48 with one, so any reading from 129 to 131 is correct, and the rule's threshold lies at 131. Six outage-free starts with seeds 0 to 5 read 129 or 130 (build/dev/logic2/dbg/out_seeds).

The case asked for equal pump codes, which the count's quantisation can't promise. It now records the model's true count difference over the two windows that the logic completes, and a result matches the run without an outage when the band and ILFD code are equal, the gain count lies within 2 of the true difference of that run, and the pump code is the rule's code for the count read. The run without an outage must meet the same bound, which checks the recording itself. The case passes with every outage (build/dev/logic2/r5). An outage during the count at V_lo' was not run. That count still falls while vctrl moves down from V_hi', so a window restarted later would read a larger true difference.
