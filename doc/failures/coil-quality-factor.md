# Coil: Q 10 at ss leaves the tank below its planned swing

hogard_coil now takes its Q at 3.2 GHz as a parameter (q, 12 when not given) and sets the series resistance of its two halves from it, with the inductance and the substrate branches unchanged. An AC run of the coil alone gives a Q of 10.00 and 12.00 and 2.05 nH (schematic, development run coilq/q3 of the vco run folder). hogard.corners.coil_q gives the Q that each corner runs.

At ss with Q 10 the tank swings 309 mV at band 0 and V_lo, against the 0.35 V that the frequency plan sets at ss (vco bench at ss, run vcofinss). The first loop's coil had Q 11.8, and at Q 10 the tank's parallel resistance at band 0 falls by about 15 %. The swing was not restored, because the tail current would have to grow by some 13 % against the 6 mW budget at tt, where the VCO already draws 5.98 mW (run vcofintt). The rows that depend on the swing still hold at ss: the ILFD margins, which are measured at the weakest swing, are 111 MHz or more.

tt and ff run Q 12. At both corners the runs at Q 10 and Q 12 were compared (runs vcott, vcoq10tt, vcoff and vcoq10ff, on the ILFD netlist of that time). Q 12 leaves less margin on the row with the least of it, cover_low (154 and 39 MHz at Q 12 against 168 and 56 MHz at Q 10 at tt and ff), on band_overlap and on the divide-by-32, and it drives the off band switches' drains to 2.34 V against their 0 V gates at ff (band 7 at V_hi, run headroom/ffq12), against 2.27 V at Q 10. Q 10 leaves less margin on band_span at ff (137.5 against 133.8 MHz, limit 150) and on the ILFD margins (96.4 against 98.9 MHz at ff), and its smaller swing smears the varactors less, so the slope deviation at ff rises to 15.3 % from 7.1 %. The tail pMOS keeps at least 0.99 V across it at ff either way.
