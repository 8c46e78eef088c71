# Extracted ILFD: seven times the schematic's simulation time

Magic writes every finger of a fingered MOS as its own device and every straight body of a drawn resistor as its own resistor, so the extracted ILFD held 253 MOS and 88 resistor bodies where the schematic has 50 MOS and 12 resistors. The ilfd bench's map and lock-range deck took 682 s of analysis at tt on that netlist against 88.6 s on the schematic (development runs hx.sim.ilfd and the CI run of commit 9556fb4). With the fingers merged it still took 305 s (run hm.sim.ilfd). A 40 ns free-running run of the ILFD alone then showed the cause: the 10 MOhm filter, drawn as 56 bodies in series, cost 8.5 s against 1.85 s with it as one body and 1.66 s for the schematic.

`make pex` now passes Magic's netlist through tools/merge_devices.py, which joins parallel fingers (same model, gate, bulk, length and finger width, drain and source the same pair of nets) into one device with w, nf and the junction areas and perimeters summed, and joins resistor bodies in series into one body of the summed length where nothing but capacitors touches the node between them. Each such node's capacitors move to the nearer end of the chain. The merged netlist gave the same free-running frequencies as Magic's own within 0.01 % at every code at tt (600.66 against 600.70 MHz at code 0, runs hm.sim.ilfd and hx.sim.ilfd), and signoff judges it as the cell's extracted netlist, which it matches against the schematic. The 40 ns run takes 2.07 s on it.
