# Pump bench read the lock gain with its own errors

The first pump bench integrated the pump's charge over reference cycles 3 to 7 with a 25 ps time step and the default truncation tolerance. The up and dn widths then scattered by about 4 ps from cycle to cycle, and the widths themselves sat 10 ps off those of a 10 ps step (runs x2 and x3 in development folder pump, schematic), which is ±2.5 % of the charge of a 40 ps skew over four cycles. The bench also took its pump current from an ideal 60 uA source, loaded vcp with a 0.5 pF capacitor in place of the VCO, and its two skews both left the feedback late, so the gain came from an extrapolation to the lock point.

The bench now runs the pump from hogard_bias, loads it with hogard_filter and a powered hogard_vco in the band that holds 20 times the reference, with its tank held still by a 1 Ohm bench resistor, and puts the feedback 20 ps either side of the reference. The lock runs use a truncation tolerance of 1, which holds the widths to 0.1 ps (run x4), and read cycles 4 to 7. The charge per cycle still rises by 1 to 3 % a cycle there at V_lo, because the follower and the R2 drop settle over tens of nanoseconds, so a later window reads a gain closer to the DC current: at tt, V_lo read -12.3 % over cycles 4 to 7 (a development run of the pump bench) and -7.7 % over cycles 6 to 10 (run x9, an earlier pump). The VCO's control node is its powered node at the DC point of its band, which is what the vco bench measures as vctrl_cap_ff; a tank left to oscillate would present the average over the swing, which this bench does not model.
