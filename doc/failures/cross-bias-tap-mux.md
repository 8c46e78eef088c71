# Bias: tap multiplexer too slow at slow and cold

At the crossing corner ss_cold (ss, 1.71 V, -40 °C) the bias bench read vtap at 0.527 of vdd for select code 5, where V_mid is 0.470 (`make crossings`, bias bench, schematic). The decode was right. A development deck that held code 4 and then switched to code 5 showed vtap still 120 mV above V_mid after 60 ns and 5 mV above after 200 ns. Code 5 reaches V_mid through three transmission gates, and at mid-rail with 1.71 V both halves of a minimum switch (W = 0.42 um) sit near their threshold at this corner. Code 2, which the logic uses, read 0.4677 for the same reason, 2.3 mV of vdd short.

Every switch of the multiplexer is now 1 um wide. In the same deck vtap was within 0.6 mV of V_mid 60 ns after the switch at ss_cold, and the bench reads 0.4702 for code 5 at ss_cold (`make crossings`, bias bench, schematic) and 0.4700 at tt, ss and ff (development run bias_mend1, schematic).
