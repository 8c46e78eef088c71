# Divide-by-32 chirp ended below the ff limit

The first div32_max bench swept the tank from 3.2 to 8 GHz. At ff the divider never missed an edge, so div32_fmax_mhz came out as 7988.6, which is the end of the sweep and not a limit (schematic, run 9 of the div run folder). The sweep now runs from 3.2 to 11 GHz in the same 300 ns. The figure is still taken at the last correct output edge, so it reads low by at most one output period of chirp. The div32_max deck is no longer kept, because the vco bench measures the divide-by-32's top frequency with its own chirp and the dividers bench now chirps the divide-by-4.
