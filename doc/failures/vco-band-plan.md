# VCO: first band plan failed the top overlap and the ss swing

The first design switched varactor segments hard enough to hold every band span near 140 MHz at tt, but its binary capacitor array gives equal capacitance steps, so the frequency steps grew with f cubed from 57 MHz at band 0 to 79 MHz at band 7 (schematic, run try5 of the vco run folder). With flat spans the top pair overlapped by only 0.43 at tt and 0.34 at ss, and the tank nodes swung 0.305 V at band 0 at ss, below the 0.35 V target (run try6ss). The spans were cut to about 115 MHz and the bit capacitors trimmed to 90, 175 and 370 fF, so that band centres sit at most 0.53 of a span apart. The coil series resistance was set for a Q of 11.8 and the tail ratio raised to 32, which brings the ss swing to 389 mV (repository bench, schematic, run sim11). The steps still grow with frequency, so the tt cover is 2967 to 3458 MHz rather than the 2930 to 3500 MHz of the plan, which leaves 35 to 41 MHz of margin to the cover rows at ss and ff. This shortfall against the plan is still open.

With the bias changes of the note on the VCO's bias settling and the levels at 0.55 and 0.70 of vdd, the bands cover 2965.7 to 3460.3 MHz at tt, 2840.1 to 3318.9 MHz at ss (Q 10) and 3080.4 to 3588.0 MHz at ff, which leaves 38.9 MHz at ss and 39.6 MHz at ff to the cover rows (vco bench, schematic, runs vcofintt, vcofinss and vcofinff of the vco run folder).
