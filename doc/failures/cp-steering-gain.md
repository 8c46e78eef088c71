# Pump charge per pulse depends on the vcp level

Near lock the charge per unit of edge offset is 227, 339 and 649 uA at V_lo, V_mid and V_hi (tt, schematic, signoff sim of the pump bench), where 300 uA is intended, so the loop gain K moves by a factor of almost three over the window. The 28 um output and dump switches are driven so that both switches of a pair are briefly open at every transition. At V_hi a switch conducts only when its gate passes about 1.45 V, the gaps grow, and the sink nodes collapse during them. Overlapping drives were worse, because the overlap shorted vcp to the dump node and lost 30 to 60 % of every net pulse. This is still open. A cascode between each sink array and its switches, with smaller switches and a faster gate drive, is the next step.
