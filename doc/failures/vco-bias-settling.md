# VCO: the varactor bias settled over hundreds of nanoseconds

With device bypass off, the first loop's VCO still moved after start-up and after a control step. Band 3 at 0.45 V, tt, fell 0.9 MHz between 10 and 37 ns and kept falling, and a step of the control from 0.45 to 0.85 V through 2 kOhm left a tail of 2.1 MHz that took some 60 ns to come within 1 MHz and 200 ns to end (schematic, development runs probe/nobyp and step/orig_tt_b3 of the vco run folder). The varactor levels gate_mid and gate_low sat behind 41 and 45 kOhm with 2 pF, and the varactor gates hung on them through 20 kOhm, so their common mode settled in about 225 ns. The fixed pMOS capacitors had their channel on gate_mid and pulled it down 9 mV as the swing built up.

Each level is now driven by a low-Vt pMOS follower with 20 uA from the tail mirror and 1 pF on its output, the fixed pMOS capacitors have their own channel node on a low-Vt pMOS diode from vdd, and the varactor gate resistors are 10 kOhm. Standard-Vt followers, whose gate-source voltage is 1.16 V, could not reach the levels (run step/v2a), and a follower without its capacitor rectified 85 mV of second harmonic on gate_mid (run step/v3a). With the fixed capacitors still on gate_mid, gate_mid kept moving for some 30 ns after start-up (run step/v4b). The lower gate resistors cost about 3 % of swing (runs step/v4a and step/v4b), and the followers' gate-source voltage falls about 80 mV at 125 C, which sets the levels 0.03 vdd lower at ss.

After the start-up window of the vco bench's tuning points (2.6 ns), the frequency of bands 0, 3 and 7 at V_lo stays within 0.81 MHz of its value at 300 ns at tt and within 0.48 MHz at ss, but at ff bands 3 and 7 fall 1.17 and 1.19 MHz over the first 50 ns (runs vcosettt, vcosetss and vcosetff, the settling runs of the vco bench on the ILFD netlist of that time, schematic). At ff the tuning points therefore read up to 1.2 MHz high, and the 1 MHz aim is not met there. The same control step at tt comes within 1 MHz of its end 30 ns after the step, with 2.5 MHz left after 10 ns, and in 28 and 30 ns at ss and ff. This tail, some 4 % of the step with a time constant near 20 ns, is the varactor gates' own 10 kOhm into some 2 pF, and it stays in the control path that the loop model must carry. A start from the operating point at V_mid, stepped at once to V_lo, reads 3.2, 2.7 and 3.4 MHz above a start from V_lo's own operating point between 7 and 14 ns at tt, ss and ff.
