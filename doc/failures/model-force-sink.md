# Gain counts read low behind the force buffer

The calibration counts the ILFD at V_lo' right after the edge test there, which follows the one at V_hi'. In the time-domain model with the measured pump, the count difference came out 131 against 135.1 on the settled tuning law at tt (band 3, 160 MHz) and 106 against 117.1 at ss (band 6, 160 MHz), so calibration chose one to two pump codes above the rule's value (model bench runs modeldev_tt2 and modeldev_ss2, and the logic's own normal start in the same runs). The force buffer sources 0.76 to 1.09 mA but sinks only 16 to 24 uA net at tt, ss and ff with vcp held 0.4 V above its tap, because the pump's pMOS source stays on while forced (vpb at 0.63 V, tt). vcp then sits about 0.2 V above C2, which falls at 0.26 V per us at ss, and a step from V_hi' to V_lo' takes about 4.5 us against the 2 us before the count starts. The edge test at V_lo' runs at the same raised level.

This is not mended here. A stronger sink in the force buffer, or a settle of about 5 us at V_lo' before its test and count, would remove it. Meanwhile the model bench takes each lock point's pump code from the model's own calibration steps (model/calibration.py, gain_counts), so the bandwidth and phase margin rows carry the codes that calibration reaches.

The pMOS source was later found not to be the cause. The buffer's own sink carried 20.6 uA at the gate voltage it was given, and the force buffer was mended in the pump (see the note on the force buffer's sink).
