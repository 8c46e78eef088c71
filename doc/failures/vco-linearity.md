# VCO: tuning slope drifted across the window

After the band plan was redone, the larger tank swing smeared each varactor level over a wider range of vctrl, and the slope over 0.2 V steps varied by 10 to 14 % from its average over the window (schematic, run try7 of the vco run folder). The gate-bias levels were moved to 0.5, 0.65 and 1.0 of vdd, and the band segments were built almost entirely from the middle level, so that the mix of levels follows the swing, which grows from band 0 to band 7. Over 0.1 V steps the slope now stays within 6.4 to 7.3 % of its average at tt and ss (repository bench, schematic, run sim11). At ff band 0 reaches 11.5 %, and a 0.05 V sweep at tt shows up to 9.5 % at the window edges (run fine2), so the +-8 % target is still missed there. The top level is already biased at vdd, and its transition would need to sit about 0.2 V higher to flatten the top of the window.

The levels later moved to 0.55 and 0.70 of vdd, and every varactor and its blocking capacitor shrank by a tenth to hold the spans. The local slope over 0.088 vdd steps now stays within 7.5 % of its average at tt, 6.4 % at ss and 6.8 % at ff (vco bench, schematic, runs vcofintt, vcofinss and vcofinff of the vco run folder). At ff with the coil at Q 10 instead of 12 it reached 15.3 % against 7.1 % (runs vcoq10ff and vcoff, on the ILFD netlist of that time), because the smaller swing smears the varactors less.
