# VCO: tuning points read while the swing still falls at cold corners with high passives

At the crossing corners ss_cold (ss, 1.71 V, -40 °C, passives high) and ff_passive_high (ff, 1.89 V, -40 °C, passives high) the vco bench stopped at band 0, point 3, because its two late windows (2.6 to 3.6 ns and 3.6 to 4.6 ns after the start-up kick) differed by 1.26 and 1.25 MHz (`make crossings`, vco bench, schematic). The tank's swing was still falling there, and the frequency followed it. Both corners run the VCO on 62 to 67 µA of ib_vco, against 98 to 107 µA at tt, ss and ff, for the reason given for the ILFD's reference current, so the kick leaves the tank above its own swing for longer. The test was right to fail.

The bench now runs a point whose windows disagree again from its own operating point for 10.6 ns, then for 20.6 ns, and it stops after that. Only the points that failed are run again, in one deck a band, and the two windows are still 1 ns each and must still agree within 1 MHz. A point that settles in 4.6 ns is read exactly as before. Band 0 at ss_cold, run directly in ngspice with this change, read point 3 at 2994.51 MHz at 9.6 to 10.6 ns, 1.6 MHz below its 4.6 ns window (development run vco_b0 of the cross2 run folder, schematic).

In the crossing runs every point settled within 10.6 ns, and none needed 20.6 ns. At ss_cold 25 of the 48 points ran again, and the bands span 2905.8 to 3483.3 MHz with 251 to 333 mV of swing. At ff_passive_high 20 points ran again, and the bands span 2839.5 to 3350.5 MHz with 224 to 291 mV of swing (`python3 tools/crossings.py --bench vco --corner ss_cold --corner ff_passive_high`, runs vco.ss_cold and vco.ff_passive_high of build/crossings, schematic). The tuning runs took 385 and 367 s of wall time there. Both runs went on to the ILFD and stopped there, as the note on the ILFD's reference current explains. At ss_cold the ring ran too slowly to read at code 15 (three rising edges in the last 10 ns, which the bench now names in its message), and at ff_passive_high five times the fastest code lay at 2716.8 MHz, below every band, so the bench found no high lock edge for code 0. No row of the frequency plan is measured at these corners, because the bench prints its rows only at the end.

At tt, ss and ff no point ran again, the bench printed the same figures as the runs made before the change, and it took 396.5, 377.7 and 421.8 CPU seconds on a machine loaded 5 to 7 on 8 cores (runs final_vco_tt, final_vco_ss and final_vco_ff of the cross2 run folder, compared with mended_vco of the cross run folder, which stopped early at ff, schematic).
