# dcm: one 3.2 GHz run of the whole search was far too slow

The first bench ran the three monitors through both searches in one transient with a 6.25 ps step. Ten nanoseconds took 37 CPU seconds (2440 timepoints at 12 ms each), so the 376 ns run would have taken about 23 minutes (development run dcm/b1, schematic). The bench now makes two runs. A 6 ns run at 3.2 GHz measures each pin and the ripple, and the search run holds each pin at its measured mean with a 250 ps step. The divider and filter are linear, so the mean at the comparator is unchanged, and the ripple that the search run drops is printed. One bench run now takes 80 to 150 CPU seconds.
