# ILFD lock window moved with injection amplitude

With the injector gate biased from the DAC through the large resistor, the tank swing was rectified by the injector and raised the average ring current. At code 8 the lock window centre sat 4 %, 12 % and 17 % above five times the free-running frequency at 0.2, 0.35 and 0.6 V peak (schematic, run 9 of the ilfd run folder), so the code that locked depended on the tank amplitude. A bypassed source resistor only brought this to 8 to 15 % (run 14). The injector then stood on a long-channel current sink (w=40 l=1.5) with a 1 pF bypass on its source, and its gate was lifted above the sink bias by a res_high_po level shift, so the average current no longer followed the injection. The window centre came within 2 % of five times the free-running frequency at both 0.35 and 0.6 V (run 16 and the final bench runs 34 to 36). The second bias design keeps this arrangement with the degenerated sink DAC under the injector and a 1.9 pF bypass, and at 0.35 V the window centre at code 8 at tt is 3227 MHz against five times 644.2 MHz (schematic, ilfd bench, signoff sim run ilfddev.ilfd_final3).
