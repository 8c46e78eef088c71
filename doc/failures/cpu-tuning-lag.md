# Stepped tuning runs read the VCO before its control path had settled

The model and loop benches read each band's tuning law from one transient that stepped vcp through V_lo', V_lo, V_mid, V_hi and V_hi' behind the real filter and held each level 14 ns. Every level after a step read low, because the varactor gates' slow tail (see the note on the VCO's bias settling) still carried part of the step. Against a 150 ns run of the tuning deck from the same operating point, read over its last 10 ns, band 4 at tt read 0.85 MHz low at V_lo, 2.85 MHz low at V_mid and 0.77 MHz low at V_hi', and band 0 at ff read 1.27, 3.40 and 0.52 MHz low there (schematic VCO with the extracted ILFD, stepped runs of development runs fin_model_tt and fin_loop_ff, 150 ns runs of the probe runs pll_ref_tt and pll_ref_ff).

Each level now runs from its own operating point, with vcp held behind the filter and the tank kicked with 20 mA for 100 ps. It is read from two adjacent 1 ns windows ending at 8 ns, which must agree within 0.3 MHz, and a level that misses runs again for 16 ns, then 32 ns. At 8 ns the two windows of all ten levels of the two probe runs agreed within 0.21 MHz, while at 7 ns three missed. At ss, V_lo' of band 5 needed the 16 ns run (probe run pll_short_ss). The runs keep a start-up tail of their own, about 0.5 MHz that decays over some 50 ns, so they read slightly high against the 150 ns runs, as the table shows.

| Corner, band | vctrl | 150 ns run | Each level from its operating point, 8 ns | Stepped run |
|---|---|---|---|---|
| tt, band 4 | 0.234 V (V_lo') | 3139.00 MHz | 3139.30 MHz (+0.30) | 3139.45 MHz (+0.45) |
| tt, band 4 | 0.450 V (V_lo) | 3167.43 MHz | 3167.88 MHz (+0.46) | 3166.58 MHz (-0.85) |
| tt, band 4 | 0.685 V | 3202.24 MHz | 3202.55 MHz (+0.31) | |
| tt, band 4 | 0.846 V (V_mid) | 3226.79 MHz | 3226.87 MHz (+0.08) | 3223.94 MHz (-2.85) |
| tt, band 4 | 1.458 V (V_hi') | 3304.00 MHz | 3304.08 MHz (+0.08) | 3303.23 MHz (-0.77) |
| ff, band 0 | 0.246 V (V_lo') | 3045.61 MHz | 3045.78 MHz (+0.17) | 3045.92 MHz (+0.31) |
| ff, band 0 | 0.473 V (V_lo) | 3077.48 MHz | 3078.11 MHz (+0.63) | 3076.21 MHz (-1.27) |
| ff, band 0 | 0.759 V | 3123.68 MHz | 3124.16 MHz (+0.48) | |
| ff, band 0 | 0.888 V (V_mid) | 3143.40 MHz | 3143.91 MHz (+0.51) | 3140.00 MHz (-3.40) |
| ff, band 0 | 1.531 V (V_hi') | 3231.17 MHz | 3231.41 MHz (+0.24) | 3230.65 MHz (-0.52) |

The level runs and the stepped runs are figures of the same decks on the ILFD netlist in the tree at the time of each run. The law now also takes two points inside the control window (see the note on the loop's preset), so a band runs seven levels of 8 ns, 56 ns in all, against the stepped run's 72 ns for five, and the saving is mostly spent. Five levels of band 4 at tt took 20.9 CPU-s (probe run pll_short_tt). The model bench at tt took 326 CPU-s against 337 CPU-s for the bench of commit fa4c391 run beside it on the same netlists (runs pll_model_tt and pll_origmodel_tt). Band 3 was tuned twice in that run, because its first ILFD code was guessed from its neighbours' step rather than from the V_mid reading that starts the band search, which the bench now uses. At ss, 6 of the 28 levels of the model bench needed the 16 ns run (run pll_model_ss).

The loop bench still runs one stepped run, of the band whose lock point it checks. Its settling run's phase model carries the part of the tuning that follows vctrl through a lag, and only a step shows that lag, so it is fitted to the frequency after each step, each level read against its own end so that the law's value does not enter. With the law from the level runs the fit gave 6.5 % of the tuning through a 22.9 ns lag at tt, within 0.20 MHz rms, where the stepped law had given 4.5 % through 9.6 ns within 0.45 MHz rms (runs pll_loop_tt and fin_loop_tt). The lag is now near the 20 ns that the varactor gates' 10 kOhm into some 2 pF sets.
