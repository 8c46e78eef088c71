# Reference step stayed inside the calibrated band

With the logic bench's parameters measured at tt on the extracted ILFD (model bench, development run fin3_model_tt), the reference-step case failed its own precondition (logic bench, development run fin_logic). The case started at 160 MHz and stepped to 164 MHz. At 160 MHz the logic calibrated band 4, which reaches 3303.6 MHz at V_hi' in that file, so 3280 MHz lay inside the band and the step could not unlock the loop. On the earlier schematic parameters (run modeldev_tt3) the same start took band 3, which stops at 3260.9 MHz.

The case now takes its start and stepped references from the parameter file, both on a 0.5 MHz grid from 156 to 164 MHz. Each reference must lie at least 7.5 MHz at the VCO from halfway between two bands at V_mid (three units of the band window's count), so that the logic picks the model's nearest band. The step must take 20 times the reference at least 15 MHz beyond the start band's frequency at V_hi' for a step up, or at V_lo' for a step down. The start nearest 160 MHz is used, and a wider margin breaks a tie. After the first lock the case checks this margin again against the band that the logic actually chose. A file that allows no such step fails the case with the best margin that it found. The checks after the step are unchanged.

On the extracted parameters the case starts at 160.5 MHz in band 4, which reaches 3139.8 MHz at V_lo', and steps down to 156 MHz (3120 MHz). Lock falls 0.77 us after the step with lol and irq set and ref_lost clear. The loop is released once with the same codes, calibrates again 11.55 us after the step and locks in band 2 after 43.43 us (development run build/dev/logic3/r4). On the schematic parameters it still steps from 160 to 164 MHz out of band 3 and locks in band 5 after 41.32 us (build/dev/logic3/r5). A test file with every band's span tripled fails the case as it should (build/dev/logic3/r3).
