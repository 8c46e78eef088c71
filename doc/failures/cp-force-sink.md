# Force buffer sank too little current

The force buffer sank only 16 to 24 uA net with vcp held 0.4 V above its tap, so a step from V_hi' to V_lo' took about 4.5 us at ss. Its fixed sink (w = 20, L = 0.5) took its gate from the pump's diode at L = 2.5, and at that gate voltage the shorter device carried 20.6 uA at tt, not the 150 uA that its comment gave (DC sweep f1_base_tt in development folder pump2, schematic). The pump's source and its idle sink still cancel while forced, so they took no part. A larger sink alone was not enough. The vtap side of each input pair drove fg directly, which held fg below about 1 V at V_lo' (the pmos pair's tail) and above about 0.6 V at V_hi' (the nmos pair's tail). With a standard pmos output the buffer could then barely source at V_hi', and with an lvt one it could not turn off at V_lo' (sweeps f1_sink2 to f1_sink5). The Miller capacitor's switch was also a single nMOS, which opened once fg sat above 1 V, and the buffer rang at V_mid (loop gain run lg_a_tt).

The sink is now 64 units of the pump's 3.75 uA unit, switched on its vcp side, which is about twice the largest R2 current at every corner. The output device is an lvt pmos, the vtap side of the pmos pair is folded through two mirrors as long as the direct one so that fg swings from rail to rail, and the Miller switch is a transmission gate of lvt devices. A gate of standard devices left the capacitor nearly open at ss_cold, where both halves sit near threshold with fg around 0.9 V, and the buffer oscillated at V_lo' (loop gain run lg_fin_ss_cold, phase margin below zero). The loop's phase margin at V_lo', V_lo, V_mid and V_hi' is now 63 to 75 degrees at ss_cold and 45 to 73 degrees at ff_hot_low (runs lg_c12_ss_cold and lg_c13_ff_hot_low), and was 58 to 70 degrees at ss and ff before the switch became lvt (runs lg_c_ss and lg_c_ff).

In the clamp bench, with the real filter and the VCO's control node, vctrl comes within 10 mV of V_lo' 100, 88 and 64 ns after a step from V_hi', and within 10 mV of V_mid 41, 57 and 30 ns after a step from V_lo', at tt, ss and ff (runs final_clamp_tt, final_clamp_ss and final_clamp_ff, schematic). The sink draws its current only while forced, about 0.43 mW at tt.

The force holds vcp only. The plate of C2 follows through R2 with a time constant of about 0.5 us at tt and 0.65 us at ss, and 400 ns after the step it is still 596, 688 and 480 mV above V_lo', and 294, 339 and 236 mV below V_mid, at tt, ss and ff (c2_down_mv and c2_up_mv in the same runs). When the force is released, vcp moves to the plate, so a release 32 clk_half cycles after the tap changes to V_mid starts the loop about 0.3 V from V_mid. The plate needs about 2.5 us to come within 10 mV of its tap.
