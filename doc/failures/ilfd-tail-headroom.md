# ILFD ring swing left the tail transistor in triode

The first rings (0.3 um devices, then 0.15 um devices with 33 fF of MIM load per node) needed 1.2 to 1.5 V across them to reach their frequency, so the shared tail node sat at 0.3 to 0.5 V. The injector then ran in triode at the faster codes, the frequency grew only as the 0.6 power of the DAC current, and at ss it barely moved over the upper half of the codes (672 to 698 MHz from code 8 to 15, schematic, run 10 of the ilfd run folder). The ring is now self-loaded with 0.15 um devices, which reaches 640 MHz with about 1 V across it and leaves the tail near 0.75 V. The frequency is now almost proportional to the DAC current, and the free-running frequency at code 8 moves by less than 3 % between tt, ss and ff with the 20 uA reference held fixed.
