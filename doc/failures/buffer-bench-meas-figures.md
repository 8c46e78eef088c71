# Buffer bench printed its intermediate measures as figures

The first buffer bench measured each edge with ngspice `meas` in a loop. In control mode every `meas` prints its result as `name = value`, and that output cannot be redirected, so signoff took some hundred intermediate times and currents as figures. The bench now finds the crossings, edge times, supply charge and input capacitance with vector arithmetic on pairs of adjacent time points, and prints only the figures it means. When edges are missing or their counts disagree it prints an error line with the cycle count and swing, and no duty figure.
