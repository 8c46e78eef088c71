# VCO: no start-up with the first coil model

The first coil netlist coupled its two halves with the wrong sense, so a differential current cancelled flux instead of adding it. The differential inductance came out near 0.67 nH rather than 2 nH, the tank rang near 5 GHz, and its parallel resistance fell below what the cross-coupled pair can cancel, so the oscillator never started (schematic, run try1 of the vco run folder). The second half is now wound from the centre tap outward (Lhalf_n runs from mid_n to coil_n). An AC run of hogard_coil alone gives 2.05 nH and a Q of 11.8 at 3.2 GHz (schematic, run fine2).
