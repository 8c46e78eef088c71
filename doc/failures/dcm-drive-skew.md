# dcm: the bench drive missed 45 % at ss

The kit inverters that stand in for the VCO and buffer turned the 45 % pulse into 39 to 41 % at the pin at ss, below the 40 % end of the ladder, so the searches clipped at tap 0 (8-sample run at ss, recorded in development folder dcm/runs.log and results.txt, schematic). The bench now takes the pulse high time from a table per corner, measured on the drive alone (runs development run dcm/char_ss.sp and char_ff.sp). The pins then land within 0.1 % of 45, 50 and 55 % at ss and ff, and within 0.7 % at tt under mismatch.
