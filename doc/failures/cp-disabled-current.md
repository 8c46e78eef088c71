# Pump drew current when disabled

With en = 0 the pump first drew 240 uA, and with force = 0 the idle force amplifier drew 47 uA. The pull-ups that turn an amplifier's output device off also drove current backwards through the lvt pMOS input pair into the pair's mirror. An nMOS switch in series with the output side of each pMOS pair now opens with the enable.

That left 25.6 uA with en low and vcp at 0.8 V once the pump ran from hogard_bias, which the earlier bench had replaced with an ideal current. The disabled bias lets its ladder taps rise to vdd, so vhi2 sat at vdd and turned the upper clamp comparator's pair on with its tail off. The comparator's output pull-down (gate enb) then drew the lvt mirror's current through the pair: 11.6 uA through the diode side and 14.3 uA through the output side at tt (operating point, run r10 in development folder pump, schematic). The output is now held high through a pMOS with the enable, which leaves the pair without a path to ground, and the pump draws 6.3 nA from its supply and 0.06 nA from vcp (run r10b). The pump bench prints the figure as off_current_ua: 0.010, 0.154 and 0.002 uA at tt, ss and ff (runs final_pump_tt, final_pump_ss and final_pump_ff in development folder pump, schematic).
