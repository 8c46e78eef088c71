# dcm: preamplifier channel charge biased the first decision at 55 %

With an lvt pair of 4 by 0.7 um at 5.5 uA per side, the 8-sample run at tt read 0.26 to 1.84 % high at the 55 % input, and row dcm_error missed at 2.86 % (mean plus three sigma, development runs dcm/mc_tt, schematic). Most samples returned tap 32 from both chopped searches. The first trial moves the tap from 0 to 32, the pair swings from one side to balance, and the channel charge that the filter-side device gains (several fC) lands on the slow filter node just before the decision. The 45 and 50 % inputs stayed within 0.41 %. The pair is now 8 by 0.5 um at about 2 uA per side in weak inversion, which keeps that charge near 1 fC. On the mismatch of tt sample 6 the three errors became -0.04, -0.16 and +0.01 %, with offsets of 7 to 9 mV before chopping (development run dcm/s6/final.sp). A shorter 8 by 0.35 um pair had removed the bias too, but its offsets reached 50 mV and clipped a search at tap 0. The 8-sample runs that followed showed that the 350 kOhm loads then put the pair in triode at the low taps. That is covered in the note on the preamplifier at the low taps, and with its fix the 55 % input stays within 0.29 % at tt, ss and ff (runs final_tt, final_ss and final_ff in development folder dcm2, schematic).
