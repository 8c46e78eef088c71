# Drawn ILFD: free-running frequency and lock range on the extracted netlist

The first drawing's extraction ran the ring at 494.1 MHz at code 8 and tt, 0.77 of the schematic's 644.8 MHz, and code 15 no longer gave seven edges in its window (ilfd bench, development run hm.sim.ilfd, extracted layout). A calibration code near 3.2 GHz then existed only at the fast end of the DAC, and at ss none would have held the top bands.

The first attempt raised the DAC's unit current from 7.5 to 10 uA (48 diode units on the same 480 uA copy) and shortened every unit resistor to 0.75 of its length, so the degeneration kept its 0.24 V drop and the sinks their headroom at ss. Code 8 came to 623.6 MHz at tt, but the lock range at 0.35 V fell to 11.06 % at ss against the 11 % floor (runs hm2tt and hm2.sim.ilfd). Two attempts at more injection did not help at ss: a 36 um injector gave 10.78 % (run exp_inj36_ss), and a 0.81 pF coupling capacitor 11.07 % (run exp_cc20_ss). The injection current enters the ring through the net tail, whose 21 fF of wiring shunted it at 3.2 GHz, and each ring node's 17 to 20 fF of wiring made the ring need more current for its speed, so less of that current was injection.

The second drawing cut the ring nodes to 8.8 to 10.1 fF and tail to 11.3 fF (the note on the ring's wire load). With it, code 8 ran at 693.0, 650.0 and 612.8 MHz at tt with 48, 52 and 56 diode units, and the lock range at ss was 11.54, 11.62 and 11.68 % (runs exp_v2d48, exp_v2d52 and exp_v2d56, extracted layout). The DAC now has 53 diode units of 9.06 uA, with the unit resistors at 0.83 of their first lengths. Code 8 runs at 640.2 MHz at tt, and the lock range is 14.16 % at tt and 11.57 % at ss, with the tracking pole at 45.4 and 37.0 MHz and 1.67 mW at tt (runs fin_ilfd_x_tt and fin_ilfd_x_ss, extracted layout). The schematic of the same netlist runs code 8 at 750.0 MHz at tt (run fin_ilfd_s_tt), so the drawn ring keeps 0.85 of its schematic's speed.
