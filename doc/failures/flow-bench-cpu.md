# Flow bench over its CPU budget

The first complete run of the flow bench (development run build/dev/flow/run2) took 1000 CPU-s against the plan's 10 CPU-minutes. Detailed routing took 731 CPU-s of it, pin access 148 CPU-s each in global and detailed routing, and the router started from 1748 violations (mostly met1 shorts and spacing at the cells' pins) and needed six more iterations.

The clock gates became the kit's integrated cell (note on the clock gates), every cell gets one site of padding on each side in both placements, the core utilisation went from 40 to 30 % and the placement density from 0.60 to 0.45. The router then starts from 1308 violations and is clean after four iterations, and pin access takes about 60 CPU-s in each step. Development run build/dev/flow/run7 took 456 CPU-s in all (293 s in detailed routing, 80 s in global routing) and 276 s of wall time on two cores. In development run build/dev/flow/run3, at 35 % utilisation, one met2 spacing violation between the dcm_en pin and a VSS strap at the block's edge took 23 extra router iterations, about 100 CPU-s, before it cleared.
