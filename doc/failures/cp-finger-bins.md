# Pump devices with narrow fingers picked the wrong model bin

A tail of w = 6 um with nf = 3 stopped the simulation with a negative Pclm. The continuous models choose the bin by the total width but evaluate it at the width of one finger, so a finger narrower than 7 um lands outside the bin that was chosen. Every fingered device in the pump now has fingers of at least 7 um, where one bin covers the finger and the total, and small devices use a single finger.
