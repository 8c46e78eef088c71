# Duty monitor: crossing runs stopped by the bench's band table, and reading high when hot at low supply

The dcm bench picks the VCO band and the buffers' bench-only offset currents from tables keyed by process (tt, ss, ff). At the crossing corners ss_cold, ss_passive_low and ff_passive_high that band put the tank at 3323.6, 3388.0 and 2933.1 MHz, outside 3120 to 3280 MHz, and the bench stopped in all eight samples (`make crossings`, dcm bench, schematic). No monitor figure exists at those corners. The tables need an entry for each corner that the bench runs at.

At ff_hot_low (ff, 1.71 V, 125 °C) one sample stopped the same way (3118.6 MHz), and the other seven read an error of +0.64, +0.85, +0.96, +1.17, +1.28, +1.46 and +1.69 % (samples 7, 5, 6, 2, 4, 8 and 3), where tt, ss and ff stay within -0.60 % at three sigma. The error is worst at the 45 % input. In sample 3 both chopped searches flipped at taps 15 and 14 while the pin's mean sat at 45.40 % of vdd, so a shift of about 1.85 % of vdd is common to both chopper states and is not a comparator offset that chopping removes; at 56 % the same sample read within 0.18 %. The cause is not traced yet, and the monitor is not changed. Both stand in signoff/pending, as dcm_bench_corners and crossing_dcm_error.
