# Duty monitor: crossing runs stopped by the bench's band table, and reading high when hot at low supply

The dcm bench picked the VCO band and the buffers' bench-only offset currents from tables keyed by process (tt, ss, ff), and the coil's Q from the process too. At the crossing corners ss_cold, ss_passive_low and ff_passive_high that band put the tank at 3323.6, 3388.0 and 2933.1 MHz, outside 3120 to 3280 MHz, and the bench stopped in all eight samples (`make crossings`, dcm bench, schematic). At ff_hot_low one sample stopped the same way (3118.6 MHz), and the pins of the others sat at 45.1 to 46.2 % instead of 45 %. The crossing corners move ib_vco from 62 to 173 µA and run the coil at Q 10 or 12 by temperature, so neither the band nor the offsets follow from the process.

Both tables are now keyed by the corner's name, with an entry for each of the seven corners that the bench runs at, and a corner without an entry stops the bench. The coil's Q now comes from the corner. The crossing entries were taken from pin runs of the bench's own pin deck without mismatch (development runs pins/sc4b to sc4d, pins/fph5 and fph6, pins/fhl3 and fhl3b, and pins/spl2 and spl2b of the cross2 run folder, schematic). Two runs at each corner set the offsets from the measured slope of duty against current, and the last run of each put the tank and pins here.

| Corner | Band | Tank (MHz) | Pins (%) |
|---|---|---|---|
| ss_cold | 4 | 3205.5 | 45.01, 49.98, 55.02 |
| ff_hot_low | 3 | 3209.6 | 44.99, 50.02, 54.96 |
| ss_passive_low | 2 | 3195.3 | 44.93, 50.00, 55.05 |
| ff_passive_high | 6 | 3204.9 | 45.05, 49.96, 54.91 |

The pin's duty moves 3.7 % per µA of offset at ss_cold against 0.73 to 1.05 % at the other crossings, so there mismatch moves the pins by about a percent (46.2, 48.4 and 53.8 % in sample 1). One mismatch sample at each crossing corner, run through the bench outside `make crossings` with the monitor mended as described in the note on the preamplifier's well, ran the tank at 3192.3 to 3210.2 MHz and read a worst error of +0.46 % at ss_cold, +0.32 % at ff_hot_low, +0.32 % at ss_passive_low and +0.23 % at ff_passive_high (development runs bench/ss_cold_s1, bench/ff_hot_low_s1, bench/ss_passive_low_s1 and bench/ff_passive_high_s1, schematic). At ss_cold the pin's mean less its duty is +0.04 to +0.10 %, where the ladder is shifted for about -0.3 %, so the readings there sit about 0.3 % high. Six more samples at ss_cold show that fixed offsets cannot hold the pins there under mismatch (development runs bench/ss_cold_s2 to s7, schematic). Sample 2 put its pins at 39.6, 51.6 and 59.0 %, so the 45 % search clipped at tap 0, and sample 4 stopped because its 45 % pin did not toggle at a tank swing of 230 mV. The six samples that ran read a worst error of +0.23 to +0.63 %, the largest where the pin lay below the ladder. A bench that trims each sample's offsets from a first pin run, by the slope it measures, would hold the pins, at the cost of a second pin run. It has not been built. The full eight samples at each crossing corner have not been run through `make crossings` with these changes, so doc/crossings.md still shows the runs made before them.
