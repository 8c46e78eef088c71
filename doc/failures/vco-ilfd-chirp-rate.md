# VCO bench: chirped ILFD lock edges move with the chirp rate

A chirped drive finds the ILFD's lock edge late, because near the edge the ring's phase passes its turning point slowly. With code 7 driven at 492 mV at tt, the low edge read 3106.1, 3097.4, 3083.4 and 3064.5 MHz at 0.5, 1, 2 and 4 MHz/ns, and the high edge 3615.1, 3620.2 and 3632.9 MHz at 1, 2 and 4 MHz/ns (schematic, development runs rate/low_r05, low_r1, low_r2q, low_r4, high_h1b, high_h2 and high_h4 of the vco run folder). Extrapolated to zero rate the edges lie near 3121 and 3612 MHz, so the first loop's 1 MHz/ns chirps overstated the lock range by about 23 MHz at the low edge and 3 MHz at the high edge, and the 2 MHz/ns ramps of the present bench overstate it by about 37 and 9 MHz. These figures come from one code at one corner, on the ILFD netlist of that time.

The bench now holds the drive at 5 f_free, ramps at 20 MHz/ns to some 30 MHz short of the expected edge and at 2 MHz/ns through it. The first code's edges are found by a 10 MHz/ns chirp first, and the next codes' edges are expected at the same offset from their 5 f_free. The printed ILFD margins are those of the 2 MHz/ns ramp and are not corrected. The smallest printed margin is 111.4 MHz (ss, high edge, run vcofinss), so the rows hold with the overstatement allowed for, but the figures are optimistic by that much.
