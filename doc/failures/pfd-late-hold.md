# PFD held the pump one fb period late

The missing-reference counter is cleared while the up flip-flop is high. The fb rise that pairs with the last reference edge lands inside that clear, so the counter needed three more fb rises and dn ran for two periods before the hold. A clear pulse on each reference edge with a delayed counter clock was tried first (runs d/pfd v1 to v5 in development folder pump2, schematic). A 110 ps pulse could not reset a set stage against its keepers, and a 210 ps pulse needed the counter clock 530 ps behind fb, which cost about 30 uW.

The first stage now counts the fb fall instead, and the clear is unchanged. The fall after the clear stands in for the paired rise, so hold rises on the third fb edge, 2.08 fb periods after the last reference edge at tt, 2.12 at ss and 2.06 at ff (schematic, runs d/pfd_tt, d/pfd_ss and d/pfd_ff). To trip the hold, the fb must fall and then rise twice between two reference edges, which needs the fb at about 1.5 times the reference with a 50 % duty cycle. The fb at 0.7, 1.3 and 1.4 times the reference never raised hold at ss and ff, nor at tt before the keeper change below.

The second stage now toggles every period, which cost 19 uW. The keepers of the first two stages are therefore 1 um long instead of 2 um, except the nMOS that holds each y node low, which the y pull-up must still overpower. The PFD draws 180 uW in its testbench at tt (168 uW before), and the reset pulse is 200, 200 and 232 ps at tt, ss and ff (schematic, run signoff_pfd_tt and runs d/pfd in development folder pump2).
