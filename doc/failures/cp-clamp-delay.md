# Upper clamp let vctrl past V_hi'

With up held on at icp_code 15 the upper clamp settles into a relaxation near V_hi': vcp crosses vhi2, the comparator stops up, vcp falls back through R2 into C2, and up returns. Once the pump ran from hogard_bias with the new steering drives, vctrl peaked 141 mV above vhi2 at tt (clamp bench, run cl1 in development folder pump, schematic), against the 100 mV limit. Up ran on for about 1 ns after each crossing: 350 ps in the comparator, whose 15 uA tail slewed its output slowly, and 550 ps in the minimum-size kill logic that drives the steering NAND (run cl2).

The comparator's tail is now 45 uA, the kill NAND and its inverter are four times wider, and the vcp input device is twice the width of the vhi2 device, so up stops about 30 mV below vhi2. The clamp bench now starts each run near its clamp and reads 40 to 120 ns, which keeps it within its CPU budget. The peak is then 90, 87 and 78 mV above vhi2 at tt, ss and ff, and the lower clamp's dip 67, 36 and 75 mV below vlo2 (runs cq2_tt and cq2_ss, the signoff-assembled clamp deck run directly, and final_clamp2_ff, a signoff sim run, in development folder pump, schematic). The peaks fall slowly over a run as C2 settles, so a later window reads a few millivolts less.
