# dcm: the preamplifier ran in triode at the low taps

With 350 kOhm loads on a 200 kOhm tail, the preamplifier outputs sat near 0.79 V while the pair's common source sat at 0.81 to 0.94 V, so the pair had only 0.09 V across it at the 45 % input and ran in triode. Its gain was 1.9 at the 45 % tap, 3.8 at 50 % and 5.5 at 55 % in a DC sweep (development run dcm2/d1_op.sp, schematic), and about 1.2 during the search on tt sample 5 (run d2_s5.sp). Chopping cancels a static offset whatever the gain, but at this gain the comparator's trajectory-dependent errors were no longer small against a tap. The 8-sample run at tt read the 45 % input up to 0.77 % low, with offsets of 20 to 34 mV before chopping, and row dcm_error missed at -1.47 % (mean -0.25 %, sigma 0.41 %, development run dcm2/s1_tt.out, schematic).

The loads are now 220 kOhm, so the outputs sit near 0.5 V. The pair keeps at least 0.16 V across it at the 40 % tap at ss, and the gain is 3.3 to 5.8 over the ladder at tt, ss and ff (runs d3_tt.sp, d3b_ss.sp and d3b_ff.sp in development folder dcm2). An nMOS StrongARM does not regenerate within the 6.25 ns evaluation from a 0.5 V input, even with lvt inputs (run d4_s5a.sp), so the comparator now has a pMOS input pair and tail, nMOS resets, and a hold latch built from NOR gates.

With these changes, row dcm_error holds at every corner (8 samples each, schematic, runs final_tt, final_ss and final_ff in development folder dcm2):

| Corner | Mean | Sigma | Mean and three sigma |
|---|---|---|---|
| tt | -0.20 % | 0.13 % | -0.60 % |
| ss | -0.06 % | 0.18 % | -0.59 % |
| ff | -0.23 % | 0.10 % | -0.54 % |

Most of the mean comes from the drive waveform itself. The mean voltage of the bench's clk_out divided by vdd reads 0.09 to 0.17 % below the duty measured at the half-supply crossing over the three corners, and an ideal averaging monitor will show this offset too.
