# Buffer duty pulled by its single-ended tail

The second version of hogard_buffer had weak cross-coupled pairs (0.4x) after the second and third stages, a double-length second stage, and then two single-ended stages to the pin with a dummy inverter on the n path. At tt with a 0.35 V tank drive it gave 54.5 % duty at clk_out (schematic, nominal run). The pairs did not hold the paths together: second_p and second_n were both high for only 42 % of the cycle, and each single-ended stage after the last pair added 1 to 3 % of its own rise and fall skew. The fix was to carry both paths to full size, drive a twin node loaded with a 35 fF MIM copy of the pin load, and put a 0.4x cross-coupled pair on clk_out and its twin, with half-size pairs after stages two and three. No single-ended stage follows the last pair. The same drive then gave 49.5 % at tt and 49.6 % mean over 12 mismatch samples (schematic).
