* Behavioural divide-by-32, idle
.subckt hogard_div32 vdd vss mon_en tank clk_mon
rlow clk_mon vss 1k
.ends hogard_div32
