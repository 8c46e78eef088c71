# ILFD: out of reach of the bands where the passives cross the temperature

At the crossing corners ff_hot_low (ff, 1.71 V, 125 °C, resistors low) and ss_passive_low (ss, 1.71 V, 125 °C, resistors low) the vco bench stopped at its ILFD calibration, with "no low lock edge on the slow ramp" at code 15 (`make crossings`, vco bench, schematic). The ring free-ran at 757 to 1110 MHz over its codes at ff_hot_low and at 683 to 1002 MHz at ss_passive_low, so five times its slowest code (3783 and 3414 MHz) lies above every band. At tt, ss and ff the same bench maps 516 to 812 MHz.

The cause is the reference current that hogard_bias gives the ILFD's DAC. Its beta multiplier sets ib_ilfd to 13.4 µA at ss_cold, 31.5 µA at ff_hot_low, 34.6 µA at ss_passive_low and 12.5 µA at ff_passive_high (`make crossings`, bias bench, schematic), where the DAC was planned on 20 µA and gets 19.7 to 21.3 µA at tt, ss and ff. A constant-gm current rises with temperature as the mobility falls, and falls as the square of the resistor. The sign-off corners pair heat with high resistors and cold with low ones, so there the two cancel. Across the crossings the current moves from 0.62 to 1.73 times its design value, while the DAC's 16 codes cover about 1.5 to 1 in frequency. The ILFD bench, which feeds the ring a fixed 20 µA, finds a code near 3.2 GHz at every crossing (codes 4, 12, 7 and 10).

A development deck fed the ring fixed reference currents of 12 to 32 µA at every corner and read codes 0 and 15 (deck sweep of the cross run folder, schematic). At 20 µA the codes span 705 to 857 MHz at code 0 and 498 to 577 MHz at code 15 over the seven corners, so a fixed 20 µA would serve everywhere. For 640 MHz to lie at least 20 MHz inside the span of the codes at every corner, the reference must stay within about 18.5 µA (ss_cold, code 0) and 22 µA (ff_hot_low, code 15). A copy of the pump's servo current, which follows vdd over R2, would give 16.0 µA at ss and 17.2 µA at ss_cold (scaled from ib_cp in the bias bench runs), so it is not a fix on its own either. A 4-bit DAC whose steps stay under 5 % can span at most 2.08 to 1 in frequency, against about 2.5 to 1 that the present reference would need by an estimate from these currents. At ss_cold and ff_passive_high, where the vco bench stopped earlier for another reason, the deck puts code 0 below 583 MHz and near 545 MHz at their reference currents, so the ILFD would not reach 640 MHz there either.

This is not mended. A fix needs an ILFD reference that moves far less with temperature and the resistor corner, probably together with a wider, geometric DAC, and then a new run of the vco, model and loop benches at every corner, which did not fit this round. It stays open in signoff/pending as crossing_ilfd_reference.
