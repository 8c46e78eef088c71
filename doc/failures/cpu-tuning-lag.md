# Stepped tuning runs read the VCO before its control path has settled

The model and loop benches read each band's tuning law from one transient that steps vcp through V_lo', V_lo, V_mid, V_hi and V_hi' behind the real filter and holds each level 14 ns. A cheaper form was tried in which each level runs from its own operating point for 12 ns after a 20 mA kick of the tank. There every level read within 0.3 MHz of its 12 ns value from two 1 ns windows ending at 6 ns, so five such runs of about 6 ns would simulate some 30 ns against the stepped run's 72 ns. The five 12 ns runs took 47 CPU seconds against 54 s for the stepped run. Read from two 2 ns windows ending at 12 ns, they give band 3 at tt 3083.2, 3111.6, 3170.6, 3228.9 and 3247.1 MHz, where the stepped run reads 3083.2, 3110.2, 3167.3, 3225.6 and 3246.1 MHz (schematic, development runs oplev_tt_b3 of the cpu run folder and b_model_tt). The first level, which both start from an operating point, agrees. Every level after a step reads 1.0 to 3.3 MHz low in the stepped run, because the varactor gates' slow tail (see the note on the VCO's bias settling) still carries part of the step 14 ns after it, while the two late windows move by only 0.1 to 0.4 MHz. The probe that reads band 3 at V_mid from its own operating point gives 3170.7 MHz, which agrees with the new form.

The cut was not made, because it moves the tuning laws by up to 3.3 MHz and with them the presets, the gain counts and every figure that rests on them. The bias is probably also the cause of the open-loop VCO running above its preset in the loop bench's transistor runs, 3202.39 MHz against 3200 MHz at tt and 3124.5 MHz against 3120 MHz at ff, which the check reports as -47.2 and -92.8 ps of open-loop drift over its ten cycles (development runs b_loop_tt and b_loop_ff). The loop's settling run needs the stepped run of its own band in any case, since its phase model fits the lag to it.
