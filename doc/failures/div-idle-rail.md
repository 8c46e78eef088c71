# Idle divide-by-32 left its rail floating

In the first whole-synthesizer runs the idle divide-by-32 was switched off by a pMOS header alone. Its rail then floated on leakage, the tank drove every internal node through the 20 fF input capacitor, and the simulator took time steps far below 1/50 of a VCO period to follow those high-impedance nodes. An nMOS now grounds the rail whenever mon_en is low, so the idle divider sits at a defined 0 V and draws no current (6.9 nW idle at tt, schematic, dividers bench).
