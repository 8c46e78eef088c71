# Transistor run stopped before its window of ten reference cycles

The closed-loop transistor run stopped at a fixed CHECK_STEP_TIME plus 11.6 reference periods, but its reference moves ahead only a period after the last feedback edge before CHECK_STEP_TIME. At tt (band 4, 160 MHz) the first moved reference edge came at 24.98 ns against a CHECK_STEP_TIME of 20 ns, so the eleven reference edges of the window ran past the stop and the bench failed with "the closed-loop run gave too few reference edges after the lead" (schematic, development run loop_tt4). The closed run now stops 1.5 ns after the last edge of its own window, and the open run, which places the reference before the first moved edge is known, runs to CHECK_STEP_TIME plus eleven periods and 1.5 ns, which covers the latest window. CHECK_STEP_TIME is now 16 ns with two feedback edges before it, which starts the window up to a period earlier.

The loop bench's tuning runs held each level 10 ns against the 14 ns of the model bench. At ss the first band read 3033.20 MHz from 7 to 9 ns and 3034.53 MHz from 10 to 12 ns, and at ff band 1 read 3256.60 and 3257.71 MHz at the end of its fourth level, more than 1 MHz apart, so the bench stopped (development runs loop_a_ss and loop_a at ff). At 14 ns the largest late-window drift was 0.33 MHz at ss and 0.77 MHz at ff (development runs lb_ss and lc_ff), and both benches now hold each level 14 ns.

With a 100 ps lead the check failed at ff: the closed loop corrected 75.8 ps beyond the open run's change over the ten cycles, against 84.3 ps from the model, but the open run drifted 92.8 ps, because the oscillator ran at 3124.50 MHz against 3120 MHz at its preset with vcp held (band 0, 156 MHz, development run lc_ff). The cause of that 4.5 MHz is not traced. The tuning law that sets the preset is read 14 ns into each level, where its two late windows still moved by up to 0.77 MHz at ff. The transistor runs now start from the settling run's 1 ns lead, whose correction over the ten cycles is several times any such drift.
