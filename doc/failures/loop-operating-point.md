# Whole-synthesizer transient could not find its own operating point

A `.tran` of the whole synthesizer failed its operating point in gmin and source stepping and fell back on the transient operating point, which left the ILFD ring and the pump servo in states they never reach in operation. A separate `op` run converges by source stepping at most band codes, and its node voltages are written with `wrnodev` and start the transient with `uic`. The tank is started by a 100 ps current kick at the coil pin, because an `.ic` on the tank nodes broke the operating point. Where source stepping also fails (band 3 at tt, for example) ngspice falls back on its transient operating point, and the bench accepts that start because every figure is taken after at least 7 ns of settling. Note also that `.options bypass=1` corrupted the operating point (the pump enable settled at 0.78 V and the VCO did not start), so no loop deck uses it.

The transistor check's operating point at band 4, tt, with vcp held at 0.6677 V fell back on the transient operating point and had not finished after the 900 s limit, where the same deck held at 0.6695 V had converged in 2 s (development runs pll_dev2_loop_tt and pll_dev_loop_tt). Gmin and source stepping failed from every start tried, so the failure lies in the operating point's own conditioning. Node sets for the oscillator's nodes from the tuning deck's own operating point at the preset brought that deck through the transient operating point in 16 CPU-s (probe run pll_seed_tt), but the same seeds at 0.6484 V still ran past 900 s (run pll_loop_tt). A shunt of 1 TOhm from every node to ground (ngspice's rshunt) on the operating point alone let every deck tried finish within 20 CPU-s: the 0.6484 V deck converged by gmin stepping in 4 s, and the 0.6677 V and 0.6695 V decks through the transient operating point in 14 to 20 s, which left the divider and PFD in other logic states than the converged point (probe runs in build/dev/pll/optest2). The check now seeds the oscillator's nodes and adds the shunt for its operating point, and the transient runs without it.
