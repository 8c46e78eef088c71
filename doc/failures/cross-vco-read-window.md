# VCO: tuning points read while the swing still falls at cold corners with high passives

At the crossing corners ss_cold (ss, 1.71 V, -40 °C, passives high) and ff_passive_high (ff, 1.89 V, -40 °C, passives high) the vco bench stopped at band 0, point 3, because its two late windows (2.6 to 3.6 ns and 3.6 to 4.6 ns after the start-up kick) differed by 1.26 and 1.25 MHz (`make crossings`, vco bench, schematic). The tank's swing was still falling there, from 548 to 529 mV at ss_cold and from 495 to 472 mV at ff_passive_high, and the frequency followed it. Both corners run the VCO on 62 to 67 µA of ib_vco, against 98 to 107 µA at tt, ss and ff, for the reason given for the ILFD's reference current, so the kick leaves the tank above its own swing for longer.

The oscillator itself works there. Development decks that ran band 7 for 20 ns at the lowest and highest tuning points read 3233 to 3350 MHz at ff_passive_high and 3327 to 3482 MHz at ss_cold, with 582 to 693 mV of swing, and from 6 ns on each point moved at most 1.0 MHz between 2 ns windows 4 ns apart (development decks band7 of the cross run folder, schematic). Band 0 read 2840 to 2951 MHz and 2906 to 3050 MHz in the failed runs, so band 0 starts below 3120 MHz and band 7 ends above 3280 MHz at both corners. The bands in between were not run. The bench's short read was not changed, and no row of the frequency plan was measured at these corners. This stays open in signoff/pending as crossing_vco_read.
