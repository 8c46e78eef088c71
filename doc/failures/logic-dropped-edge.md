# A dropped reference edge reported a loss of lock only at some count phases

With the loop model's parameters measured at tt, the loss-of-lock case failed: one reference edge was dropped in lock and STATUS.lol never rose (logic bench, development run build/dev/logic2/r1). A trace showed that the loop rides over the missing edge without a slip. The next feedback edge came 340 ps late and the error was under 5 ps after 150 ns, with vctrl dipping to 0.24 V for one period (build/dev/logic2/dbg/out_dropped). clk_half still loses a cycle, so the lock window that holds the gap counts 260 ILFD cycles for its 32 cycles, a step of 4, exactly as a cycle slip would. The detector carried a count offset of -1 from the moment lock was declared, and the step summed to 3, inside its in-lock tolerance of 3. The case passed on the earlier hand-built parameter set, where the same step needed an offset of 0 or +1 to reach 4 or 5 and raise lol.

The logic can't tell a missing reference edge from a slip of one feedback cycle, because both move its count by one reference period, and the output has then run 20 VCO cycles ahead of the reference edges that arrived. That is what lol reports, so the alarm is correct, and the case keeps its expectation (lol and irq without ref_lost, reacquisition from V_mid, codes kept). A disturbance that stays within the tolerance still raises nothing. The detector's running sum now restarts from 0 when lock is declared, and its in-lock tolerance is 2, so a step of 4 from an offset of -1 to +1 is always reported. The restart is needed because the sum otherwise keeps the phase that acquisition began from. With the tolerance at 2 alone, every normal start at 164 MHz and four of eight release phases at 156 MHz settled at an offset of -2, one count from a false alarm (development run build/dev/logic2/r13). With the restart, the 24 normal starts over eight release phases settle at 0 or -1 and the dropped-edge case at -1 (build/dev/logic2/r16 and r17). The -1 comes from the bench's sampling, because clk_half rises 200 ps after the reference edge and fb_state changes about 13 ps later with the tt parameters, so the reading moves by one as the last few picoseconds of phase settle. A new case steps the reference from 160 to 164 MHz, beyond the top of band 3 at V_hi' (3260.9 MHz), which really unlocks the loop. Lock falls after 0.74 us with lol and irq set, the loop is released once with the same codes, and the logic calibrates again and locks in band 5, 41.3 us after the step (build/dev/logic2/r16).
