# Whole transistor loop takes one and a half to three CPU hours

The plan gave the loop bench 30 CPU minutes a corner. With every block on transistors (about 700 MOS devices and the kit's resistor and capacitor subcircuits), the transient is held at its 6.25 ps maximum step. A first measurement took about 27 ms a time step, 3.6 Newton iterations each (tt, schematic, development run of 6 ns), and a run of `make lock` took 11692 CPU-s. With KLU, the whole form's 2 us transient at tt made 323,873 time points in 4761 CPU-s, 14.7 ms a point, and the whole bench took 5023 CPU-s (schematic, development run whole, on a machine shared with up to five other ngspice runs). Relaxing reltol to 3e-3 saved 5 % and trtol saved nothing, because the step is set by the maximum step and not by truncation error. This does not fit CI's two hours beside the other benches. The loop bench in CI therefore uses the specification's two-run form (a settling run with the oscillator and dividers as a phase model of the measured tuning curve, then ten reference cycles on transistors alone), and `make lock` runs the whole transistor loop. The idle duty monitor costs about a fifth of each time step (4 ns of the open-loop transistor run took 14.8 CPU-s with it and 11.8 CPU-s with its 1 fF pin load in its place, sparse solver, development runs dcmcost), and the PFD and pump together about a third, so leaner versions of those blocks are the way back to a whole-loop run in CI.
