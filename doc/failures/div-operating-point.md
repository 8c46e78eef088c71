# No operating point with several monitor dividers

A development deck with three copies of hogard_div32 at ss found no operating point, and gmin and source stepping both failed. The transient that followed crawled (4 ns in 21 minutes) and was stopped (schematic, run 2 of the div run folder). The self-biased input stage holds every TSPC clock near mid-rail at DC, so the dynamic stages have no well-defined state. The divider benches now ramp every supply from zero in 1 ns and run the transient with uic, which skips the operating point. No change to the cells was needed.
