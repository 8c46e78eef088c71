# Device bypass reads the VCO low

With `.options bypass=1`, the tuning run of band 3 at tt read 3135.1, 3244.4 and 3272.4 MHz at V_lo, V_hi and V_hi', against 3137.6, 3253.4 and 3276.2 MHz for the same deck without bypass (schematic, development runs tuneA and bypass_off in the model run folder, 30 ns a level). The bypassed devices are those whose terminal voltages change less than the tolerance between steps, which in an LC oscillator includes the slowly moving bias and varactor nodes, so their charge lags and the frequency reads up to 9 MHz low. It also made the late-window drift look larger than it is. The model bench's decks now run without bypass (KLU only, which reads the same as the default solver within 0.05 MHz, runs tuneA and tuneB). The vco bench still sets bypass=1.
