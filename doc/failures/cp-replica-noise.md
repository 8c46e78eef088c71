# Pump noise from the replica servo

With the servo that follows a 1 MOhm, 2 pF copy of dump, the idle pump's output noise at ss, icp_code 9 and 0.652 V was 1.36e-21 A²/Hz at 1 MHz, or 2.02 ps through the ss model's loop at that code (.noise at the idle point, run nz_base_ss_c9 in development folder pump2, schematic, integrated as the model does). The quarter-size replica made about 1.6 ps of it. The servo holds the source at four times the replica's current, and the Miller capacitor from the replica's node to the shared gate closes a local loop that does the same up to about 10 MHz, so the replica's noise reached vcp four times larger at every frequency in the loop's band (servo loop gain run slg_base_ss, unity at 2.5 MHz). A slower servo does not remove it. Without that local loop, vpb is held only by a capacitor, and the servo amplifier's output noise (about 2e-24 A²/Hz) on a 10 pF node, seen through the source's 3 mS, comes by estimate to about 5e-19 A²/Hz at 100 kHz, far above the 1e-22 A²/Hz that the plan's 0.6 ps allows. This was estimated, not simulated.

The replica is now full size, so its noise passes once, and the Miller capacitor is 2.4 pF, which keeps the servo's loop stable with its fourfold gain (unity at 0.63 MHz, run slg_e1_ss). The idle pump's share fell to 1.30 ps in the same estimate (run nz_cp6_ss_c9). The sinks' cascode gate line now carries 3 pF against the pmos bias noise on it, whose share was not measured on its own. The model bench at ss now gives 1.23 ps from the pump and 0.34 ps from the bias, 1.28 ps together, with 1.327 ps in all (run final_model_ss in the same folder, model estimate from .noise and the impulse sensitivity function, calibration at icp_code 9 and 10). The full replica costs 0.75 of the pump current, and the pump draws 1.97 mW at tt in the pump bench (run final_pump_tt) against the plan's 2 mW.

What remains is the thermal noise of the sinks and the source themselves. Without any replica noise, the main up sink and source alone give 0.84 ps at ss code 9 (device list of run nz_base_ss_c9), and the full replica adds as much again. The sinks run 3.75 uA a unit of 7/2.5 um in weak inversion with about 0.2 V across them, and the source sits 0.3 V from vdd with its cascode, so neither has room for degeneration at the ends of the window. The plan's 0.6 ps for the pump and bias is therefore out of reach with this pump. It would need sinks and a source with several times less transconductance for their current, which means more headroom than V_lo and V_hi leave.
