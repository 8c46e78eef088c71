# Pump idle match limited by the replica switch

The idle mismatch between the pMOS source and the sink stayed near -0.5 uA (0.17 %) and grew toward V_hi, although the servo held the replica node within 4 mV of vcp. The replica's output switch (w = 1.5 um) sat in another model bin than the main switch (w = 6 um), so the sink drains differed by tens of mV where the switches act as followers. The main switches are now four 7 um lvt fingers and the replica switch is one such finger. The idle mismatch is 0.21 uA or less at code 4 and 0.87 uA or less at code 15 over the window at tt, ss and ff (schematic, development run pump/c1).
