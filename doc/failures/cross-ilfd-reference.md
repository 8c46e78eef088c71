# ILFD: out of reach of the bands at the crossing corners

At all four crossing corners the vco bench stops at its ILFD calibration on the extracted ILFD (`python3 tools/crossings.py --bench vco`, recorded in the crossing corners document). Fed by hogard_bias, the ring free-runs far from the 640 MHz that the bands need:

| Corner | ib_ilfd (uA) | Code 0 (MHz) | Code 7 (MHz) | Code 15 (MHz) | Where the bench stopped |
|---|---|---|---|---|---|
| ss_cold | 13.4 | 493.2 | 414.6 | 319.6 | code 0 does not lock up to band 6's 3404.0 MHz (5 f_free 2465.8 MHz) |
| ff_hot_low | 31.5 | 1093.2 | 941.2 | 749.5 | code 15 does not lock down to band 0's 3037.6 MHz (5 f_free 3747.5 MHz) |
| ss_passive_low | 34.6 | 979.4 | 846.0 | 675.4 | code 15 does not lock down to band 0's 3055.7 MHz (5 f_free 3377.1 MHz) |
| ff_passive_high | 12.5 | 541 | 454 | 348 | code 15 too slow to read in the map |

The ff_passive_high frequencies were read from that run's own map waveforms, since the bench stopped at code 15 with three output edges in its 10 ns window.

The cause is the reference that hogard_bias gives the DAC. Its beta multiplier sets ib_ilfd to 12.5 to 34.6 uA over the crossings (bias bench at the crossings, schematic), against 19.7 to 21.3 uA at tt, ss and ff. A constant-gm current rises with temperature as the mobility falls and falls as the square of the resistor. The sign-off corners pair heat with high resistors and cold with low ones, so there the two cancel, but at the crossings they add. With a fixed 20 uA the drawn ring reaches 3.2 GHz at every crossing (`python3 tools/crossings.py --bench ilfd`, extracted layout):

| Corner | Code 0 (MHz) | Code 8 (MHz) | Code 15 (MHz) | Code nearest 3.2 GHz | Lock range at zero rate |
|---|---|---|---|---|---|
| ss_cold | 697.8 | 572.5 | 456.5 | 4 | 11.83 % |
| ff_hot_low | 853.5 | 711.0 | 578.4 | 12 | 11.02 % |
| ss_passive_low | 732.3 | 615.5 | 502.4 | 6 | 12.50 % |
| ff_passive_high | 813.7 | 666.5 | 532.9 | 9 | not read |

The ilfd bench still exits non-zero at three crossings. Code 8 misses the 608 to 672 MHz of ilfd_free_running at ss_cold (572.5 MHz) and ff_hot_low (711.0 MHz), a row that signs off at tt alone. At ff_passive_high the bench stopped at the low lock edge, where the 0.5 MHz/ns chirp slipped at 3032.26 MHz but the 0.125 MHz/ns chirp held lock down to 3029.93 MHz, the end of its ramp in that run. A slower chirp should slip first, so one of the two readings is not a plain slip. Its cause was not traced, since the run limit of this pass was spent. The high edge read 3466.99 MHz at zero rate. The runs at ss_cold, ff_hot_low and ss_passive_low started the slower chirp at the 5 % switch point, and the run at ff_passive_high 25 MHz short of the first reading, as the bench now does (note on the chirped lock edges).

Between each corner's two runs the ring's speed follows the reference as its power 0.86 to 0.90 at the cold crossings and 0.53 to 0.57 at the hot ones. For 640 MHz to lie at least 20 MHz inside the span of the codes at every crossing, the reference must stay between 18.8 uA (ss_cold, where code 0 falls to 660 MHz) and 22.6 uA (ff_hot_low, where code 15 rises to 620 MHz), that is 20.7 uA within 9 %. A wider DAC is no way out. Covering the beta multiplier's spread would take a span of about 2.0 to 1 in frequency (code 0 at 1.22 times its ff_passive_high speed, code 15 at 0.92 times its ss_passive_low speed), against 1.5 to 1 now, while a linear 4-bit DAC whose steps stay under 5 % spans at most about 1.7 to 1.

The fix is an ILFD reference that holds 20.7 uA within 9 % over process, supply, temperature and the resistor corner. A bandgap voltage over a kit resistor would move with the resistor alone by about 11 % each way (R2 of the bias bench runs from 8.49 to 10.63 kOhm over the crossings), so it needs a trim or a resistor of narrower spread. No such reference is designed yet, and the vco, model and loop benches must run again at every corner once it is. The item stays open in signoff/pending as crossing_ilfd_reference.
