# Loop filter pole too near the crossover

With the first filter (C1 0.6 pF, C2 38 pF, R3 2 kOhm) the sampled loop gain had 58.1, 49.2 and 61.7 degrees of phase margin at worst at tt, ss and ff (model, from block measurements on the schematic, development runs full_tt2, full_ss and full_ff in the model run folder). The vcp node carries more than C1. The pump's own output adds 0.33 to 0.64 pF, and the VCO's control node, 0.6 to 1.0 pF near lock against the 0.5 pF of the plan, hangs on it through R3, whose pole is far above the crossover. With R2 this put the second pole near 7 MHz at ss, where the pump's charge gain of 1.31 to 1.58 times its DC current had raised the crossover to 4.2 to 4.7 MHz.

C1 is now 0.2 pF, C2 55 pF and R3 1 kOhm (two of the former 2 kOhm strips). R2 stays at 9.5 kOhm, so the bias's servo strips and icp_r2_ratio are unchanged. The worst margin is now 65.1, 56.1 and 69.2 degrees at tt, ss and ff, with the crossover at 3.40 to 3.95, 4.28 to 5.24 and 2.56 to 3.10 MHz (model bench runs modeldev_tt2, modeldev_ss2 and modeldev_ff2). On the development runs above, with the rule's pump codes, the same filter gives 62.8 degrees or more once the pump's charge gain equals its DC current (model, development script explore2), so it holds whichever way the pump's gain is mended. With the plan's half-period sampling delay in a continuous loop gain, which the sampled loop does not show (see the model's note on sampling), the worst ss figure reads 50.5 degrees.
