# Whole-synthesizer operating point failed behind a 1 mOhm hold switch

The bench-only switch that holds vcp was given an on-resistance of 1 mOhm, so that the pump's pulses in an open-loop run would not move vcp. The operating point of the whole synthesizer at tt (band 2, ILFD code 9, pump code 6) then failed gmin and source stepping, fell back on its transient operating point and gave no result within the 900 s limit (schematic, development run loop_tt1). The same deck with a 1 Ohm switch converged by dynamic gmin stepping in 4.5 s, and with vcp held directly by a source it needed source stepping and 11.5 s. The switch is back at 1 Ohm. The pump's pulses into it move vcp by about 0.1 mV in an open-loop run whose reference is not on the feedback edges, which shifts the VCO by about 15 kHz, and by much less once the reference is placed on the feedback edges.
