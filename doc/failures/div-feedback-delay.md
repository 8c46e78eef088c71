# Ripple delay to clk_fb

With two ripple TSPC stages, the rising edge of clk_fb came 338 ps after the clk edge at tt, six gate delays (schematic, run 5 of the div run folder). A two-inverter driver from quarter gained only 8 ps (run 10). hogard_div4 now resamples quarter with a TSPC flip-flop clocked by clk, so clk_fb rises one flip-flop delay after clk, one ILFD period later than the ripple output. The delay is 150 ps at tt (run 11), 190 ps at ss and 121 ps at ff with a 910 MHz clock (runs 12 and 13), for 3 uW more at tt. The flip-flop doubles the clock load of the divider to about 7 fF of gate. After the timing-noise repair of its retiming stack the delay is 100 ps at tt, 125 ps at ss and 80 ps at ff with a 640 MHz clock (schematic, dividers bench, signoff sim run ilfddev.div2 of the ilfd work).
