# Met3 came too close to the bypass capacitor

In trial t5 of the layout run folder the bias riser ended 1.0 um under the capm of Xbypass. The kit's KLayout deck (capm.2b_a) and Magic (capm.11, "MiM cap spacing to unrelated metal3 < 1.34um") both want 1.34 um between a capm and met3 of another net. The same trial had overlapping via1 and via2 fields (via.1a_b, via.2) where the via field along the ring's vdd rail ran into the via stack of the vdd riser. The bypass capacitor now starts 2.8 um above the top channel, and the rail's via field stops 0.2 um short of the riser's stack. Trial t6 is clean in both decks. The second layout pass met the same rule again (run 3 of its run folder), when ring1's met2-to-met4 stack was moved next to the ring and Xcouplebuf was placed 1.0 um beyond it. Xcouplebuf's capm now starts 1.6 um beyond the stack's metal again, and run 5 is clean.
