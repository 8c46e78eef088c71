# ILFD: slow settling of the free-running ring

The free-running ring at code 8 at ss ran at 728 MHz between 10 and 18 ns and reached 733 MHz only after about 50 ns (schematic, development run i1 of the jitter estimate). Tracing the first design's internal nodes from the same start (schematic, development run settle_ss8_base of the ilfd run folder) showed the injector gate 20 mV above its bias at 5 ns and decaying with a time constant near 10 ns, which is the 120 kOhm gate resistor with the 76 fF coupling capacitor. The kick of the ring nodes at the start moves the tail, and the injector's gate capacitance couples it onto the gate, so the injector source and the tail current followed the gate for some 50 ns.

The gate resistor is now 3.7 kOhm with a 0.52 pF coupling capacitor, whose corner near 80 MHz still passes the tank. The larger mirror of the new bias (about 5 pF of gates) is also kicked by the start, because the sink units' drains are pulled to 0 V by the kicked ring, and it recovers through the mirror diode in a few ns. The ring at code 8 at ss with hogard_bias read 633.1 MHz from 15 to 20 ns, 634.4 MHz from 20 to 25 ns and 634.6 MHz after that (schematic, run final_settle_ss8, on the netlist before the last trim of the buffer and the coupling capacitor). The ilfd bench reads each code from two windows of three cycles in the last 14.5 ns of its segment and fails when they differ by more than 1 MHz. The largest difference was 0.30 MHz at tt, 0.32 MHz at ss and 0.40 MHz at ff (signoff sim run ilfddev.ilfd_final3). The loop model's own map of the ILFD (model/blocks.py, its late windows within 1 MHz) passed at ss on the new netlist (run modelmap_ss).
