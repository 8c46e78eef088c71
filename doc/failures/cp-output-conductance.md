# Pump output conductance took charge through R2

A net pulse raises vcp by its average current times R2 within a few nanoseconds, and any output conductance of the idle pump then returns part of that charge. With R2 at 9.5 kOhm, 1 uS of conductance costs 1 % of charge gain, and 1.15 % at ss where the resistor is 21 % higher. The servo cancels the conductance at DC only. With the servo's reference held, the unsaturated pMOS source and the sinks behind their short lvt cascodes gave 3.0 to 5.2 uS from V_hi down to V_lo at tt (DC sweep d1C in development folder pump, schematic).

The source now has an lvt cascode (384 um at L = 1 um) biased 0.3 V below vdd from a diode over a resistor, the sink cascodes are 84 um at L = 0.5 um, and the sinks' drains sit near 0.2 V so that the cascodes keep their room at V_lo. The idle conductance is 0.9 uS at V_hi, 1.2 uS at V_mid and 2.1 uS at V_lo at tt, and 2.8, 1.3 and 6.0 uS at ss (DC sweeps d1C and d1Css with the reference held). At ss the source's cascode loses its room above 1.2 V and the sink's cascode below 0.45 V, so the window's ends keep a few microsiemens. The remaining loss at V_lo is described in the note on charge sharing at the switch node.
