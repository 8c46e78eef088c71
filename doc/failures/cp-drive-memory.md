# Pump steering drives lengthened long pulses

The steering drives made each switch pair break before make with slow rising edges: a two-high lvt pMOS stack at L = 0.35 um on one gate of each pair and a 1.5 um pMOS on the other. A gate that rose during the shortest pulse had not reached vdd when it fell again, so its fall crossed the switch's threshold sooner than after a long pulse. With the PFD's own memory removed, the effective width at the switches still grew 1.11 times as fast as the skew at tt (run e10 in development folder pump, schematic). A version with a cross-coupled NOR pair was no better, since its series pMOS pull-ups were as slow (run e11).

Each pair is now driven by a cross-coupled NAND pair with inverter outputs (8/4 um), so a switch closes only once its partner has opened. The charge is set by the two opening edges, and those take the same path on the up and the dn side, which keeps the static offset near -10 ps. The drives were widened once more after ss showed 1.065 (run lss, then lss2 with 1.017 at ss V_hi).
