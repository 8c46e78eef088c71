# Hold step above 100 mV at V_hi

With the reference stopped in lock at V_hi, vctrl ended 109 mV (tt), 122 mV (ss) and 106 mV (ff) lower once the hold had settled (schematic, pump bench), against 100 mV. The PFD's counter skipped the fb edge that came with the last reference edge, so the hold came on the fourth fb edge and dn stayed on for two fb periods. The counter now holds the pump on the third fb edge (see the note on the PFD's late hold), so dn is on for one period. With that and the pump's cascodes, the step is 71.0, 94.4 and 62.9 mV at tt, ss and ff (schematic, runs signoff_pump_tt5, signoff_pump_ss and signoff_pump_ff in development folder pump2). The ss figure has only 6 mV of margin.

Much of the figure is not charge lost in the hold. The bench locks at zero skew rather than at the static offset, so a few uA flow into C2 before the stop, and vctrl sits above C2 by the drop across R2. In the hold run alone before the cascodes were added (run d/hold in development folder pump2, schematic), C2 moved 38 mV at tt and 33 mV at ss, and the R2 drop before the stop made up about 52 and 62 mV of the 92 and 100 mV steps. After the hold, the servo's 100 ns copy of vcp lags the collapsed vcp, and the pump sinks up to 30 uA for about 20 ns, which adds to the charge that dn removed.
