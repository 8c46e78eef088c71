# VCO: control node heavier than the 0.5 pF of the loop plan

The control node measures 638 fF at band 7 and 824 fF at band 0 (tt, 1 MHz, vctrl at 0.47 vdd, repository bench, schematic, run sim11 of the vco run folder), against the 0.5 pF that the loop filter takes for C3. The top varactor level, whose gates sit at vdd, stays inverted over most of the window, so its whole gate capacitance hangs on vctrl while it tunes only the upper part. Raising the blocking capacitors from 5 to 8 times the varactor maximum took about 13 % off (runs sim9 and sim10). This is still open, and the loop should be checked with the measured value.

With the varactors a tenth smaller, the control node now measures 587 to 765 fF at tt, 599 to 790 fF at ss and 578 to 743 fF at ff over the bands (vco bench, schematic, runs vcofintt, vcofinss and vcofinff). It is still heavier than 0.5 pF.
