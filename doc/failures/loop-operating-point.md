# Whole-synthesizer transient could not find its own operating point

A `.tran` of the whole synthesizer failed its operating point in gmin and source stepping and fell back on the transient operating point, which left the ILFD ring and the pump servo in states they never reach in operation. A separate `op` run converges by source stepping at most band codes, and its node voltages are written with `wrnodev` and start the transient with `uic`. The tank is started by a 100 ps current kick at the coil pin, because an `.ic` on the tank nodes broke the operating point. Where source stepping also fails (band 3 at tt, for example) ngspice falls back on its transient operating point, and the bench accepts that start because every figure is taken after at least 7 ns of settling. Note also that `.options bypass=1` corrupted the operating point (the pump enable settled at 0.78 V and the VCO did not start), so no loop deck uses it.
