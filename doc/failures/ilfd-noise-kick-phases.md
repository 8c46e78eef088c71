# ILFD: ring kicks at two phases gave a false ring noise

One run of the jitter estimate's ILFD part gave 52 ps for the ring with its bias at ss, against 0.48 ps on a netlist that differed only in its buffer and divide-by-4 (model, schematic, development runs c7_ss8 and c6_ss8 of the ilfd run folder). That ring ran at 623.2 MHz, 2.7 % below the 640 MHz that the estimate takes as nominal from the reference. The estimate spaces its 20 charge kicks by 4.618 nominal periods and alternates their sign, so at that period the kicks fell every 4.497 cycles, near the same two phases of the ring's cycle, and the Fourier fit of the impulse sensitivity function through those points came out 60 times too large without failing its rank check. At code 7, where the ring ran at 640.0 MHz, the same netlist gave 0.48 ps (run c7_ss7). Every other figure in the ILFD notes comes from a code whose ring runs within 3.5 % of 640 MHz, where the kicks spread over the cycle. The fix belongs to model/noise.py, which should space the kicks by the ring's measured period or fail when the kick phases do not spread over the cycle.
