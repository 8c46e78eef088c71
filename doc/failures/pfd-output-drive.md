# PFD outputs too weak for the pump

With the pump attached, up and dn reached only 1.3 to 1.5 V in a 200 ps pulse. The output NOR had two standard pMOS in series, and the kit's standard pMOS threshold is about 1.1 V, so the pulse rose too slowly into the pump's gates and the pump ignored part of each pulse. The output is now a NAND with hold followed by an inverter with a 6 um pMOS, which gives full-swing pulses.
