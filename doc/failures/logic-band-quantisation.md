# Band choice flipped with the phase of the count

With 0.3 us reference outages during calibration, the logic chose band 2 and ILFD code 8, where the run without an outage chose band 3 and code 7 (logic bench, reference-loss-while-calibrating case, development run build/dev/logic/run). The outage was handled correctly, and the band window that ended just before it was valid. The cause was the count itself. One clk_mon count over 128 clk_half cycles is 20 MHz, band 3 at V_mid sits 18 MHz above 3.2 GHz and band 2 37 MHz below, and the count of band 3 (160.9) read 160 or 161 depending on where the window fell. A reading of 161 made band 3 look as far as band 2, and the tie went to the slower band.

The band window now sums the monitor count of every cycle, the first half with a minus sign, which gives 1024 times the count rate per cycle over 64 cycles, one unit for about 2.5 MHz, with the sampling error of each cycle averaged. The window also became half as long, so the band search takes about 3 us less. The case now keeps band 3 and code 7 for every outage.
