# ILFD bench: code edges stopped the map on a time step too small

The new ilfd bench steps the code pins through all 16 codes in one transient. With 50 ps edges and a 20 ps largest step, the run stopped at 90 ns, the change from code 3 to code 4, on a time step too small, on the new netlist and on the first design alike (schematic, development runs map_ss and map_ss_old of the ilfd run folder). The same deck ran with 200 ps edges at a 20 ps step, and with 50 ps edges at a 6.25 ps step (runs map_ss_e2 and map_ss_625, the latter at 38.6 CPU seconds for the map alone). The bench's code edges now take 200 ps, which the logic's outputs do as well.
