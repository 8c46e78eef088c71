# ILFD: the reference filter needs a fast start

The 10 MOhm and 34 pF filter on the ILFD's reference has a time constant of about 0.34 ms, so after hogard_bias is enabled the ring's current would take milliseconds to settle, longer than the 50 us allowed for lock. A switch now bypasses the filter while a timer runs, charged from a copy of the reference so that it starts with the bias. With a 1 pF timer and a 1 um switch the bypass ended about 4 us after enable, while ib_ilfd was still settling, and left the filtered node 67 mV off (schematic, reference part alone, development run c8_startup_tt). With a 7 pF timer and a 4 um switch the bypass ends about 12 us after enable at ss and the filtered node is 0.07 mV from ib_ilfd (run final_startup_ss).

The timer is reset by an inverter that sees ib_ilfd rise with the bias off. Its first sizes tripped near 1.34 V, which ib_ilfd did not reach in a 1 us off time, so the next start ended the bypass at once and left the node 133 mV off (run final_startup_ss). The inverter now trips at 1.01 to 1.04 V over tt, ss and ff (DC sweeps, run trip), above ib_ilfd's 0.64 to 0.91 V while the bias runs, and the same 1 us off time resets the timer and the node settles within 0.01 mV (run final_startup_ss2). Each bench and the jitter estimate start from the operating point, where the timer is charged and the filter is in place.
