# PFD pulses lengthened with their own width

Near lock the difference between the up and dn widths at the PFD outputs grew 1.25 times as fast as the edge skew at the inputs at tt (run e2 in development folder pump, schematic, pump bench conditions at V_hi). Both outputs rose through the RC node (ua, da) and fell once the reset had cleared y and discharged that node. The earlier pulse's RC node had charged further by the time of the reset, so it took longer to fall to the NAND's threshold, and the longer pulse of a pair ended later than the shorter one. At the pump this added to the charge per unit of skew that the design review found.

The outputs now fall from x, which has been high since the arming and falls two stages after the reset, through a three-input NAND with x at the top of its stack. The RC edge is squared by two inverters before the NAND, and the NAND and the output inverter are sized so that the later pulse has reached its rail before the reset comes. The reset loop carries two long-channel inverters in place of the delay that left the fall path. The width difference now follows the skew 1.0065, 1.0135 and 1.005 times at tt, ss and ff, with reset pulses of 199, 227 and 177 ps (pfd bench, pulse_slope and reset_pulse_ps, schematic, development runs of the pfd bench in folder pump). The PFD draws 215 uW in its bench at tt, against the 182 uW before, because of the larger output stages.
