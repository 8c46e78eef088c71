# The loop's preset ran the open-loop VCO above its target

The loop bench's transistor runs hold vcp at the preset that the tuning law gives for 20 times the reference. Their open-loop VCO ran at 3202.39 MHz against 3200 MHz at tt and 3124.5 MHz against 3120 MHz at ff, which the check read as -47.2 and -92.8 ps of open-loop drift over its ten cycles (schematics throughout, the ILFD's included, development runs b_loop_tt and b_loop_ff of the cpu run folder). Every other figure here is from the schematics with the extracted ILFD. The tuning deck itself, run 150 ns from the operating point at the same vctrl, gives 3202.24 MHz for band 4 at 0.685 V at tt and 3123.68 MHz for band 0 at 0.759 V at ff (probe runs pll_ref_tt and pll_ref_ff), so the transistor runs were right and the law was off. Three causes were found, all in the law.

The first was the stepped tuning run, which read V_mid 2.85 MHz low at tt and 3.40 MHz low at ff (note on the stepped tuning runs). With each level read from its own operating point, the preset landed at 3200.00 MHz at tt but at 3121.02 MHz at ff (development runs pll_dev_loop_tt and pll_dev_loop_ff). The second was the law's shape. A cubic fitted to the five taps missed the curve that 13 levels of band 4 at tt and band 0 at ff trace, read the same way, by up to 1.25 and 3.2 MHz inside the control window, and its slope by up to 7 and 17 % (probe runs pll_dense_tt and pll_dense_ff). At ff the law lay 1.1 MHz below the level run at the preset. The varactors' three gate levels put a ripple of some 15 % into the slope, which five points cannot follow. A cubic spline through the taps and a point at 0.36 and 0.58 of vdd misses those 13 levels by at most 0.13 and 0.26 MHz and their slopes by 2 %. The third was the ILFD code. The tuning runs used code 8 for every band, while the loop keeps the code nearest each band's V_mid. Code 10 pulls band 0 at ff 0.40 MHz up against code 8, and code 6 pulls band 4 at tt 0.45 MHz down (probe runs pll_code_ff and pll_code_tt).

The law is now the spline through seven points, each band is tuned with the ILFD code that it keeps, and the settling run's phase model takes the law as a quintic fitted to the spline from 0.1 V below to 0.55 V above the preset. With all three, the open-loop VCO ran at 3199.68 MHz against 3200 MHz at tt and 3279.87 MHz against 3280 MHz at ss, with 5.6 and 1.9 ps of open-loop drift (runs pll_loop_tt2 and pll_loop_ss), and at 3119.42 MHz against 3120 MHz at ff with 10.8 ps (development run pll_dev2_loop_ff, on the ILFD's layout of that time). What remains is the level runs' own start-up tail: they read the VCO about 0.4 MHz above the value that the transistor runs see between 16 and 80 ns (probe run pll_code_ff: 3121.11 MHz at 8 ns, 3120.67 MHz over 16 to 80 ns).

The Kvco that the model takes at its lock points moved with the law. At ff band 0 at 156 MHz it read 149.5 MHz/V against 173.4 MHz/V from the cubic, where the 13 levels give 148 MHz/V, and the model's bandwidth there fell from 3.43 to 2.98 MHz (development runs pll_dev_loop_ff and pll_dev2_loop_ff).
