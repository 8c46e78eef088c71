# Settling run's feedback edges moved with the time step

The first settling run of the fitted phase model drove clk_fb from a behavioural source with a 30 ps edge through a kit inverter pair. At tt, 300 ns of it placed the feedback edges up to 24 ps peak to peak away from the phase model's own edge times at a 50 ps maximum step, and the responses at 50 and 200 ps maximum steps differed by up to 100 ps (schematic, development runs of the probe bench in build/signoff/loopdev.sim.probe). ngspice's truncation-error control does not catch an edge that falls between two time steps, neither on the behavioural source nor on the inverters after it, so the PFD saw each feedback edge at whichever step followed it. A comb of breakpoints around the reference edges over the last 40 cycles made the lock window itself move from -29 to -5 ps of static phase, and the lock error read 15 ps (development run loop_tt1), while tightening the truncation error everywhere (trtol 1, reltol 3e-4) cost 4 to 5 times the CPU.

The phase model's clk_fb is now a linear ramp of 400 ps, longer than the 300 ps largest step, so the ramp's samples lie on the line and its crossing falls within 0.04 ps of the phase model's edge at any step. It drives the PFD directly. The PFD answers such a slow edge later than the reference divider's own edge (64 ps at tt in development run loop_tt2, which settled at -57 ps of static phase for that reason), so the bench measures that delay in the open-loop run, moves the ramps early by it, and reports each feedback edge where its ramp stands for it. The remaining difference from a run at tight tolerances is 5 to 9 ps during the step response, from the PFD's and pump's own switching at the coarser steps.
