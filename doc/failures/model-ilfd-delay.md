# The ILFD's tracking is a delay, not Adler's pole

The plan took the ILFD's tracking pole as sqrt(fL^2 - df^2) from its lock range, 23 MHz or more. A slow chirp over each band shows the ring's lag behind the tank's fifth growing by 0.6 to 1.0 ns of group delay (a pole of 150 to 300 MHz) at tt, ss and ff, and the same within 3 % at 0.2 V and at 0.47 V of tank swing (schematic, development runs ilfd4 and ilfd5, and the ILFD lines of runs full_tt2, full_ss and full_ff in the model run folder). The injection drives the ring's tail hard enough that the ring follows the tank through its own stage delays, and the lock range is much wider than Adler's pole would imply (2703 to 3755 MHz at code 8, tt, run full_tt2). The model bench therefore measures the pole where the loop needs it, from the lag's slope over each band at its ILFD code, and reads the lock range for the time-domain model from two chirps to the first slip.
