# Upper clamp let vctrl past V_hi'

With up held on at icp_code 15 the upper clamp settles into a relaxation near V_hi': vcp crosses vhi2, the comparator stops up, vcp falls back through R2 into C2, and up returns. Once the pump ran from hogard_bias with the new steering drives, vctrl peaked 141 mV above vhi2 at tt (clamp bench, run cl1 in development folder pump, schematic), against the 100 mV limit. Up ran on for about 1 ns after each crossing: 350 ps in the comparator, whose 15 uA tail slewed its output slowly, and 550 ps in the minimum-size kill logic that drives the steering NAND (run cl2).

The comparator's tail is now 45 uA, the kill NAND and its inverter are four times wider, and the vcp input device is twice the width of the vhi2 device, so up stops about 30 mV below vhi2. The clamp bench now starts each run near its clamp and reads 40 to 120 ns, which keeps it within its CPU budget. The peak is then 90, 87 and 78 mV above vhi2 at tt, ss and ff, and the lower clamp's dip 67, 36 and 75 mV below vlo2 (runs cq2_tt and cq2_ss, the signoff-assembled clamp deck run directly, and final_clamp2_ff, a signoff sim run, in development folder pump, schematic). The peaks fall slowly over a run as C2 settles, so a later window reads a few millivolts less.

At the corners where the specification's ranges cross, the upper clamp's peak was 104.5 mV at ss_cold and 114.1 mV at ss_passive_low (crossing runs of the clamp bench on commit ea06584). There the comparator's output began to move only once vcp had passed vhi2, and up then ran on for about 0.8 ns while vcp rose 0.2 V a nanosecond (run cw_a_ss_passive_low in development folder pump2, schematic). The vcp input device is now four times the width of the vhi2 device, so that the comparator has turned by the time vcp reaches vhi2. The hot corners now stop about 0.1 V below vhi2, which still leaves vctrl free to about 0.1 V above V_hi. The peak is now 30, -106 and 48 mV at tt, ss and ff (runs final_clamp_tt, final_clamp_ss and final_clamp_ff in development folder pump2), and 89, -106, -112 and 23 mV at ss_cold, ff_hot_low, ss_passive_low and ff_passive_high (runs cross_clamp_ss_cold, cross_clamp_ff_hot_low, cross_clamp_ss_passive_low and cross_clamp_ff_passive_high, the same folder, schematic). The lower clamp's dip is 64, 24 and 62 mV at tt, ss and ff and 46, -8, 51 and 64 mV at the four crossings.
