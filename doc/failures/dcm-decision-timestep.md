# dcm: wrong decisions from a preamplifier in triode and a coarse timestep

With 160 kOhm loads the preamplifier outputs sat within 0.2 V of its source node, so the pair ran in triode with a gain near 1. With 250 ps steps the simulator also stepped over the latch regeneration, and a 9 mV difference at the preamplifier output was decided the wrong way (development run dcm/b3, schematic). The loads were lowered so that the pair stays saturated, and the search run now forces 20 ps steps for 0.4 ns after every comparator edge whose decision is held. A run with 10 ps steps for 1 ns gave the same taps (runs development run dcm/b4 and b5).
