# dcm: a series switch at clk_out moved the average

The first monitor connected the averaging divider to clk_out through a transmission gate. At tt the switch node averaged 0.878 V while the pin averaged 0.900 V, a 2.4 % error (development run dcm/t3.sp, schematic). The switch node charges through the nMOS on falling edges and through the pMOS on rising edges, so any difference between the two resistances times the node capacitance shifts the average by that time over the period. The fix keeps the first 51 kOhm section of the divider on clk_out and switches the divider at its foot instead, which gave 0.16 % in the same run, matched by the ladder foot. The idle load on clk_out is now 0.96 fF in parallel with 51 kOhm rather than an open switch.
