# dcm: wrong decisions from a preamplifier in triode and a coarse timestep

With 160 kOhm loads the preamplifier outputs sat within 0.2 V of its source node, so the pair ran in triode with a gain near 1. With 250 ps steps the simulator also stepped over the latch regeneration, and a 9 mV difference at the preamplifier output was decided the wrong way (development run dcm/b3, schematic). The loads were lowered so that the pair stays saturated, and the search run now forces 20 ps steps for 0.4 ns after every comparator edge whose decision is held. A run with 10 ps steps for 1 ns gave the same taps (runs development run dcm/b4 and b5).

The search run that follows the logic's timing steps at most 6.25 ns and forces 50 ps steps for 0.4 ns after each kept decision. It kept the same decisions as runs with 250 ps steps and 20 ps for 0.4 ns on samples 1 and 8 at ss, sample 8 at tt and the nominal ff corner (development runs dcm/f_ss1b, dcm/f_ss8 with 2 ns steps, dcm/final_tt and dcm/w_ff against dcm/r_ss1, dcm/r_ss8, dcm/r_tt8 and dcm/r_ff, schematic), at 45 % of the iterations. A reltol of 3e-3 saved another 13 % of the iterations, but it flipped the last decision of the first search at the 45 % input of tt sample 8 and moved that reading by 0.25 % (development runs dcm/o_tt8b and dcm/r_tt8), so reltol stays at its default. KLU kept that decision (development run dcm/k_tt8) and halves the matrix time, so the search run uses it.
