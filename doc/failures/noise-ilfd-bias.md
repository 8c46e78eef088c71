# ILFD: the bias current's noise moves the ring's free-running frequency

The jitter estimate at ss (model, development run noise_ss2, on the schematic netlists, with an operating point set in the deck and the plan's starting loop with a 23 MHz ILFD pole) gives 10.68 ps against the 1.5 ps limit. Of this, 10.11 ps is noise of hogard_bias that reaches the ILFD ring through its DAC, and 2.69 ps is the ring's own devices. The free-running ring (594 MHz at code 12) has -70.9 dBc/Hz at 1 MHz from the bias alone and -83.7 dBc/Hz from its own devices. Its frequency follows its tail current closely: taking 2 µA from the tail moved it 7.2 MHz per µA in a transient (schematic, development run ringpush at code 12, 653 MHz without the signoff runner's compatibility setting), where the impulse sensitivity function of that ring predicted 7.0 MHz per µA (run d1). The lock turns that frequency noise into phase noise at the ILFD output of S_f / f_p² below the tracking pole f_p, and the loop multiplies it by 5 within its bandwidth.

The cause is that the ring's speed is set by a bias current that carries the beta multiplier's flicker noise unfiltered, on a ring that runs from about 80 µA. With a 35 MHz pole the estimate is still 7.23 ps, and a first-order filter at 30 kHz on that current would leave 1.96 ps of the bias part (same run). The fix belongs to hogard_bias and hogard_ilfd: a quieter reference for the ring's DAC, stronger injection for a higher pole, and more ring current. It has not been made, so the jitter row stays open.
