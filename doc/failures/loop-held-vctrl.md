# VCO ran fast after a hold on its own control node was released

The transistor run first held vctrl, the VCO's own control node, through the bench switch until 1 ns before the first moved reference edge. After the release the VCO ran about 1 % fast at ss, 202 VCO cycles in 10 reference cycles, while vctrl rose only 55 mV (schematic, development run quick_hold), and the bench failed its count. With the hold on the pump output (vcp) instead, as the pump's forcing switches do in calibration, the same run made exactly 200 cycles and corrected the 100 ps lead to -46 ps (development run quick2). The tuning curves read within 0.1 % either way (band 3 at V_mid, tt: 3197.6 MHz with vctrl held, 3199.4 MHz with vcp held), so the cause of the 1 % is not traced yet and is listed as pending. Every run of the loop bench now holds vcp.
