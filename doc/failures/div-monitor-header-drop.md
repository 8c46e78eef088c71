# Monitor divider power switch too weak

The first hogard_div32 drew its switched rail through a 4 um pMOS header. In the ss operating point the rail sat at 1.64 V instead of 1.71 V with 68 uA flowing (schematic, run 3 of the div run folder), which would have cost the first TSPC stage speed at the corner where it has the least. The header is now 16 um in four fingers with about 0.3 pF of nMOS decoupling on the rail, which should bring the drop to a few tens of mV at ss (estimated, not simulated on its own). The header stays because it is the simplest way to leave no floating dynamic node powered while mon_en is low.
