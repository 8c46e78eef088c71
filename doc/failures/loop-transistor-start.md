# Transistor run was not in lock when its reference moved

The short run on transistors was first started from its own operating point with the reference placed on the feedback edges of a separate open-loop run. The ILFD and the dividers then locked in another state, and the start-up currents of the pump and the VCO's control node moved vctrl, so at the first moved reference edge the feedback was 274 ps early at tt and the run made 199 VCO cycles in 10 reference cycles (schematic, development run v3). The run now starts from the open-loop run's operating point and holds vcp through a bench switch until 1 ns before the first moved reference edge, so the feedback meets the reference edges that were placed on it.
