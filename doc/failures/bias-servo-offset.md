# Bias: systematic offset of the pump-current servo

In development run 4 (tt, schematic) the resistor node sat 6.1 mV below the V_lo tap, so the pump unit current came out 1.4 % low. The amplifier's output (pass_gate, 0.61 V) and its mirror diode (0.76 V) differed by 0.15 V, and the short input pair (L = 1 um) and load (L = 2 um) turned that drain difference into offset. The pair was lengthened to L = 2 um, the nMOS load to L = 4 um, and the pass and output devices were widened to 4 um fingers, which raises pass_gate toward the mirror voltage. The offset is now -1.5 mV at tt and -1.4 mV at ss and ff (development runs 5 to 7, schematic), and ib_cp*R2/vdd holds within 0.25 % over the corners.
