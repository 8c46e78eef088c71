# PFD reset pulse spread over the corners

A reset loop built only of gates could not hold the reset pulse inside 150 to 250 ps at every corner. A fan-out-of-three inverter measured 49 ps at tt, 63 ps at ss and 38 ps at ff (schematic, development run pump/e1), a ratio of 1.66 between ss and ff against the 1.67 that the window allows. Each output stage now charges its node through a res_high_po resistor, so the rising edge of up and dn is delayed by an RC term that spreads more over the corners than the gates do, and the overlap is the loop delay minus that term. The reset pulse is 198, 198 and 231 ps at tt, ss and ff (schematic, pfd bench, development run pump/p3).
