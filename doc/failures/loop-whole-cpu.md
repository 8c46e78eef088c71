# Whole transistor loop takes about three CPU hours

The plan gave the loop bench 30 CPU minutes a corner. With every block on transistors (about 700 MOS devices and the kit's resistor and capacitor subcircuits), the transient is held at its 6.25 ps maximum step and takes about 27 ms a time step, 3.6 Newton iterations each (tt, schematic, development run of 6 ns). A 2 us run is 320,000 steps, about 2.4 hours, and the presets and the open-loop phase runs add about 20 minutes. Relaxing reltol to 3e-3 saved 5 % and trtol saved nothing, because the step is set by the maximum step and not by truncation error. This does not fit CI's two hours beside the other benches. The loop bench in CI therefore uses the specification's two-run form (a settling run with the oscillator and dividers as a phase model of the measured tuning curve, then ten reference cycles on transistors alone), and `make lock` runs the whole transistor loop. The idle duty monitor and the PFD and pump together take about a third of the time each, so leaner versions of those blocks are the way back to a whole-loop run in CI.
