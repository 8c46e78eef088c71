# ILFD: bias and mirror noise set the ring's speed

The jitter estimate at ss (model, on the schematic, development run noise_ss2 with the plan's starting loop and a 23 MHz ILFD pole) gave 10.11 ps from hogard_bias and 2.69 ps from the ILFD's own devices. The ring's frequency follows its tail current, so every device that set that current added its flicker noise in full: the beta multiplier, the reference diode, the DAC units and the unfiltered 1:1 nMOS mirror (w=40 l=1.5) under the injector. Splitting the ring noise by device in that run put 1.49 and 1.45 ps on the two nMOS mirror devices alone.

The reference is now filtered where nothing moves with the ring or the code. The 20 uA from hogard_bias sets the gate of a degenerated low-Vt pMOS reference, and a 10 MOhm res_xhigh_po with a 34 pF low-Vt pMOS capacitor (pole near 500 Hz) feeds the gate of a copy that carries twice the tail current into a degenerated nMOS mirror. The sink is that mirror's output, 24 base units and 15 switched units of 7.5 uA with 0.27 V of degeneration at ss, and a branch that is off is steered to vdd rather than cut. The ring carries about 230 uA at code 8, three times the first design, and the ILFD draws 1.56 mW at tt. At ss the ring with its bias now gives 0.487 ps with a 23 MHz pole and 0.301 ps with the 37.6 MHz tracking pole that the ilfd bench measures at ss, of which 0.018 ps is hogard_bias (model, schematic, development run fin2_ss8 of the ilfd run folder, code 8, ring at 638.9 MHz, poles from signoff sim run ilfddev.ilfd_final3). At tt it gives 0.234 ps with its 46.9 MHz pole and at ff 0.271 ps with 45.6 MHz (runs fin2_tt8 and fin2_ff8). The largest remaining parts at ss are the ring's nMOS devices (0.152 ps), the degeneration resistors of the base units (0.133 ps) and the base units themselves (0.095 ps). A degeneration of 0.22 V in place of 0.27 V, which left the sink more headroom at code 0, raised the ss figure from 0.283 to 0.330 ps at code 7 with a 39 MHz pole (runs c7_ss7 and final2_ss7), so it was not kept. A larger output buffer of 6 um and 3 um gave 0.259 ps at ss with a 39.0 MHz pole (run final_ss8) but its load on ring1 cost 0.24 % of the input in lock range at ss, as the lock range note says.
