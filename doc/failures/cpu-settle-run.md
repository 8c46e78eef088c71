# The loop bench's settling run could not be made cheaper

The settling run takes 190 to 330 CPU seconds of the loop bench (development runs b_loop_tt, b_loop_ss and b_loop_ff of the cpu run folder). A relative tolerance of 3e-3 cut its Newton iterations by 35 % and its rejected time points from 1159 to 363 over the first 300 ns at tt, but it moved the feedback edges after the 1 ns reference step by up to 313 ps (at 77 ns) against the same deck at the default tolerance, so it is not used (schematic, development runs base300 and rel300). The likely cause, which was not traced, is that the phase model's nodes hold phases of many cycles, where a relative tolerance allows a large absolute error.

The run cannot be shortened either. Its lock error and static phase are read over the last 32 reference cycles before 2 us, and they still move there. Read over windows that end at 1.4, 1.8 and 2.0 us, the static phase is -10.20, -0.68 and 2.34 ps at tt and -24.73, -12.55 and -8.37 ps at ff, and the lock error is 10.27, 3.54 and 2.69 ps at tt (schematic, the same runs). At ss the two readings settle by 1.2 us to within 1.3 ps.
