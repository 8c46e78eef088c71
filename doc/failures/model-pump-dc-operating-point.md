# The model bench read the pump's DC currents from false operating points

The model bench at ff stopped with "the pump's up current is not positive and rising with its code" in the CI run of commit ea06584. The deck ran one operating point for each of the 16 pump codes. With that commit's hogard_bias and hogard_cp at ff, every one of them failed gmin and source stepping and fell back on ngspice's transient op, which left codes in states the pump never settles in: code 1 read 237.3 uA against 281.5 uA at code 0, code 6 read 337.1 uA against 370.0 uA at code 5, and code 11 read 479.3 uA against 522.1 uA at code 10 (schematic, development run dc_old). Stepped through the same codes in one transient, each code held until its current settled, the same cells gave 285.2 to 548.5 uA in steps of 17.1 to 17.8 uA (development run dc_sweep), so the pump was monotonic and the deck was wrong. Today's cells also fell back on the transient op at most codes at ff and gave steps of 12.8 to 20.9 uA from the separate operating points (development probe dc).

The deck now steps the codes in one transient with up held on, holds each code 1 us (the first 2 us), and fails when a code's current moves more than 0.2 uA between two late windows. The run ends idle at the admittance code, and its node voltages start the operating points of the admittance and force buffer deck as node sets. At ff on today's cells no operating point falls back, and the currents run from 285.4 to 548.8 uA in steps of 17.2 to 17.8 uA (development probe dc2).
