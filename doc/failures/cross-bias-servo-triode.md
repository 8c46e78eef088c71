# Bias: servo input pair in triode when hot at low supply

At the crossing corner ff_hot_low (ff, 1.71 V, 125 °C, resistors low) the bias bench read icp_r2_ratio = 0.3017 against its floor of 0.3072 (`make crossings`, bias bench, schematic). The resistor node sat 20 mV below V_lo. A development deck at that corner showed both lvt input devices of the servo in triode, with 0.22 and 0.26 V across them against a saturation voltage of 0.35 V. The hot lvt threshold (0.19 V) puts the common source only about 0.57 V above V_lo, while pass_gate (0.73 V) and the mirror diode (0.77 V) stay high, so the pair lost its gain and the loop settled on a large error. At ss_passive_low the same pair was 13 mV short of saturation and read 0.3096.

The pair's wells now sit on vdd, whose body effect lifts the common source. The nMOS load went from W/L = 4/4 to 8/2 to lower the mirror voltage, and the pass and output devices went to 2 um fingers (10 um and 38 um in all) to raise their Vsg and so lower pass_gate. Every servo device now keeps at least 92 mV beyond saturation at all seven corners (development deck servo_variants, schematic). The bench reads 0.3162 at tt, 0.3179 at ss and 0.3153 at ff (development run bias_mend1, schematic), and 0.3141 to 0.3171 at the four crossing corners (`make crossings`, bias bench, schematic).
