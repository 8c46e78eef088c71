# Bias: compliance sweep too slow as a DC sweep

The first bench found each output's compliance with a .dc sweep after the transient. The transient copy of the block has its supply at 0 V in DC, which left nodes with no defined voltage, so every sweep point needed gmin stepping and the bench took 130 CPU seconds at tt (development run 1, schematic). The sweep is now a 0.4 V/us ramp on a second copy of the block inside the same transient, and the bench takes 8 to 11 CPU seconds a corner.
