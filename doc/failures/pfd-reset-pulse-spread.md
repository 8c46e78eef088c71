# PFD reset pulse spread over the corners

A reset loop built only of gates could not hold the reset pulse inside 150 to 250 ps at every corner. A fan-out-of-three inverter measured 49 ps at tt, 63 ps at ss and 38 ps at ff (schematic, development run pump/e1), a ratio of 1.66 between ss and ff against the 1.67 that the window allows. The first fix charged each output's node through a res_high_po resistor, so the overlap was the loop delay less an RC term that spread more over the corners than the gates did. That held 198 to 231 ps at tt, ss and ff, where the passives move with the transistors, but at the crossings the two terms moved apart: the pulse was 336 ps with ss transistors and low passives and 94 ps with ff transistors and high passives (crossing runs of the pfd bench on commit ea06584).

The rise of each output now passes through nine inverters, about as many gate delays as the reset loop, and the loop carries an RC of a 9 kOhm res_high_po strip and a 1.5 um² lvt gate held in inversion, squared by an inverter. The gate delays then nearly cancel, and the pulse rests on the resistor and the oxide, whose spread from ss to ff is about 1.44 against the gates' 1.66, with no gate delay set against the resistor. The pulse is 191, 219 and 165 ps at tt, ss and ff (runs final_pfd_tt, final_pfd_ss and final_pfd_ff in development folder pump2, schematic), and 185, 197, 177 and 200 ps at ss_cold, ff_hot_low, ss_passive_low and ff_passive_high (runs cross_pfd_ss_cold, cross_pfd_ff_hot_low, cross_pfd_ss_passive_low and cross_pfd_ff_passive_high, the same folder). The width difference follows the skew 1.009, 1.017 and 1.006 times at tt, ss and ff, and the PFD draws 224 uW in its bench at tt, against 215 uW before.
