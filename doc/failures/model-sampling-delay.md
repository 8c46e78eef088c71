# The sampled loop shows no half-period delay

The plan and the review of the first loop costed the PFD's sampling as a delay of half a reference period. The exact sampled loop gain, in which each cycle's charge enters the filter as an impulse at its edges and the next feedback edge reads the phase, gave 61.42 degrees on the plan's values (C3 0.5 pF, 300 uA, 150 MHz/V, 23 MHz ILFD pole, no other delay), against 61.41 degrees for the continuous loop gain without that delay and 57.1 degrees with it (model, a development check of model/gain.py). The charge of a narrow pulse is centred on the edge that it measures, so only aliasing remains, and it is small a decade and a half below the reference. The time-domain model, which pumps real pulses of the pulse width, follows the sampled loop's step response within 3 % of a 10 ps reference step (test in tests/test_model_gain.py). The model bench prints the sampled figures as the rows and logs the half-period form beside them, about 4 to 6 degrees lower.
