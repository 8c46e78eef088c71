# ILFD's own bench: a false slip on the tank sweep

The first ss run of the ILFD's own bench stopped on a slip of the ILFD against the tank at 9.88 ns, just after the sweep of band 4 from V_lo to V_hi began, although band 4 (3040.0 to 3137.8 MHz) lay well inside the lock range of its code (2898.1 to 3273.2 MHz) (development run ilfd_ss1, extracted layout). The slip test took its reference phase at 6 ns and counted a slip at 0.1 of the ILFD's cycle. A locked ILFD's phase against its input moves with the detuning, and over that band it moved by 0.10 of a cycle, as read from the run's own edges, while the count of tank cycles never left five per ILFD cycle.

The bench now takes the reference phase at the start of the sweep (8 ns) and counts a slip once the phase has moved 0.3 of the ILFD's cycle, 1.5 tank cycles. A true slip keeps the phase running, so it still passes that at once, while the detuning can move it by a quarter of a cycle at most over the whole lock range.
