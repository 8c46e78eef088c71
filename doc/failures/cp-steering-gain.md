# Pump charge per pulse depends on the vcp level

Near lock the charge per unit of edge offset was 227, 339 and 649 uA at V_lo, V_mid and V_hi (tt, schematic, pump bench), where 300 uA is intended, so the loop gain K moved by a factor of almost three over the window. At V_hi a 28 um steering switch conducted only once its gate passed about 1.45 V, so the gaps between the two switches of a pair grew, the large sink nodes collapsed in them, and the charge grew faster than the PFD pulse.

Each sink array now feeds its switches through an lvt cascode (28 um, gate at vcn), and the replica has a one-finger copy. vcn comes from two 5.6 uA pMOS units into an lvt diode at the cascodes' current density over 22 kOhm, with 1 pF on the node, so su and sd sit near 0.3 V and the DC pump current stays within 1 % from 0.4 to 1.3 V at tt (run d/dc in development folder pump2, schematic, before the switches were halved). Because the sink current no longer follows the switch node, the switches are halved to two 7 um fingers, and the steering gates are about 0.65 of their old size, which keeps the PFD's load down.

| Corner | Lock gain at V_lo, V_mid, V_hi (uA) | Static offset (ps) | Spur (dBc) |
|---|---|---|---|
| tt | 332, 388, 410 | -11.9, -10.3, -12.7 | -62.1 |
| ss | 440, 589, 554 | -17.0, -21.8, -23.4 | -57.8 |
| ff | 287, 302, 342 | -15.6, -12.1, -16.1 | -63.0 |

These are from runs signoff_pump_tt5, signoff_pump_ss and signoff_pump_ff in development folder pump2 (schematic). The spread over the window is 1.23 at tt, against 2.9 before. With the steering gates left at full size (run signoff_pump_tt4), the gain was 306, 345 and 362 uA, but the PFD then drew 204 uW in the pump bench. The gain still sits above 300 uA, by up to 37 % at tt and 96 % at ss, so the calibration of K remains open.

These lock gains came from the first pump bench, whose time step scattered the pulse widths by about 4 ps and whose skews both left the feedback late (see the note on the pump bench's lock gain). Most of the excess came from four causes traced later, each in its own note: the PFD's pulses and the pump's steering drives both lengthened the longer pulse of a pair, the replica servo answered the R2 drop of every net pulse with source current, and the 100 kOhm copy of vcp loaded the output. With those removed the lock gain at icp_code 4 follows the DC current within 1.2 to 4.4 % at V_mid and V_hi at tt, ss and ff, and stays 8 to 20 % low at V_lo, as the note on the charge gain at V_lo describes (runs final_pump_tt, final_pump_ss and final_pump_ff in development folder pump, schematic). The calibration must therefore measure the charge gain itself rather than take it from the nominal current step.

A third attempt ran the steering switches in saturation, so that the node under them keeps its level whichever output they connect. Their drivers ran from a rail one switch vgs above 0.3 V, set by a diode-connected copy of a switch at its code-4 current density over a res_high_po strip, and the replica's switch sat on the same rail. With the sink cascodes kept under the switches, the lock gain at code 4 came to -5.6 % at V_lo and +12.6 % at V_hi at tt (run lk_cp5_tt_c4 in development folder pump2, schematic). With the cascodes removed, the sinks' drains (about 130 fF) sat directly under the switches, and the gain read +7.9 % and +22.6 % (run lk_cp4_tt_c4). The rail sags at each gate edge and the drivers overshoot it by up to 0.2 V, so the node under the switches still moves in every pulse. A cascode above each switch, one for each output, read -17.9 % and -15.3 % with a static offset of -65 ps, because each cascode's source swings as its path turns on and off (run lk_cp2_tt_c4). None of the three was kept.

Two findings bound the next attempt. Halving the sink cascodes, which halves the capacitance of the node under the switches, left the gain at V_lo unchanged (-14.5 % against -14.7 %, runs lk_cp8_tt_c4 and lk_cp7_tt_c4), and the charge difference between the two skews at V_lo is 28 % short inside the pulse window, of which 10 % comes back after it (run lw_cp7_tt_25). Charge sharing at that node is therefore not the whole loss at V_lo. The pump bench's gain also scatters by about 5 % from one reference cycle to the next (runs final_pump_tt and lk_cpfin_oldpfd_tt_c4), which is as large as the differences between some of these variants. The released pump reads -16.9, -16.3 and -9.9 % at V_lo at tt, ss and ff at code 4, and -9.6 and -6.9 % at V_mid and V_hi at tt, +2.2 and +0.2 % at ss, and -5.9 and -1.4 % at ff (runs final_pump_tt, final_pump_ss and final_pump_ff, schematic). The first pass read 1.2 to 4.4 % at V_mid and V_hi. With the earlier PFD the same pump read -0.4 % at V_hi at tt (run lk_cpfin_oldpfd_tt_c4), so part of the change at tt may come with the new PFD's reset pulse, although the scatter from cycle to cycle is of the same size. The row stays unmet.
