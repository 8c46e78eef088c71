# The ILFD's free-running map failed its settling test on KLU at ff

The model bench's block runs were moved to the KLU solver, which cut the pump's charge run by about a quarter with the same figures (development runs pc2_base and pc2_klu of the cpu run folder, run side by side). On KLU the ILFD's free-running map at ff stopped the bench with "ILFD code 10 moved +1.08 MHz between two late windows", against the 1 MHz that the map allows at the ILFD output (schematic, development run a_model_ff_klumap). With the default solver the same deck had read code 10 at 625.16 and 624.23 MHz in its two late windows, 0.93 MHz apart, and code 5 0.69 MHz apart (development run b_model_ff). On KLU the windows read 624.18 and 625.26 MHz. The ring's frequency still moves by about 1 MHz from one window of four output cycles to the next after 28 cycles, and round-off alone decides on which side of the limit it lands.

The map stays on the default solver, and the bench reads it as before. The margin of 0.07 MHz at ff is small, and a change of the ILFD's netlist can push the map over its limit on either solver. Longer runs for the map, or windows of more cycles, would make the test robust, at some cost in CPU time.
