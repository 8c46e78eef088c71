# VCO: tuning points after the first one read wrong

A bench deck that ran several transients from one ngspice control block, changing vctrl with alter between them, got the right frequency only for the first point. Every later transient started from a corrupt initial state (tank node near -1.7 V and tail node near -0.8 V at time zero), so the curve came out flat and about 120 MHz low (schematic, runs try2 and try3 of the vco run folder). A reset before each point cures it (run try4), and benches/vco.py now issues one before every transient.
