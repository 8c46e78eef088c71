# Bias: servo input pair without tail headroom

The first servo amplifier used a regular pfet_01v8 input pair (W = 4 um, L = 1 um) on the 0.45 V V_lo tap. The regular pMOS threshold in this kit is close to 1 V at these lengths, so the pair's common source sat at 1.60 V and the tail transistor had only 0.2 V across it at tt (development run 1, schematic), with less at ss. The pair is now pfet_01v8_lvt (W = 8 um, L = 2 um) with its wells on the common source. The tail node sits at 1.14 V at tt and 1.06 V at ss (development runs 5 and 6, schematic), which leaves the tail in saturation.
