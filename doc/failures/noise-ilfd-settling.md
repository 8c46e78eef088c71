# ILFD: the free-running ring settles over about 50 ns

Started from its operating point at ss, the free-running ring at code 8 ran at 728 MHz between 10 and 18 ns and reached 733 MHz only after about 50 ns (schematic, development run i1). The estimate's kick run of the ring first waited 15 ns and failed its own check that two late windows agree. It now waits 60 ns, about 6 CPU seconds more, and checks that two windows of six cycles agree within 0.5 MHz before the first kick. The slow node has not been traced. The loop bench reads the ring's free-running frequency between 10 and 30 ns, where the same ring still moved about 3 MHz in run i1.
