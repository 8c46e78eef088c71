# Gate bars met over a shared source with their npc too close

When two ring slices were first drawn sharing a source strip (run 4 of the second layout pass), the poly bars of their gates ended on either side of that strip, 0.29 um apart. Each bar carries its own npc 0.02 um beyond the poly, which left 0.25 um between the two npc shapes, and the kit's KLayout deck wants 0.27 um or a merged shape (npc.2, four errors, one on each pMOS and nMOS pair). The script now draws one npc rectangle across the gap wherever a slice starts on its neighbour's last strip, so that the two shapes merge. Run 5 is clean in both decks.
