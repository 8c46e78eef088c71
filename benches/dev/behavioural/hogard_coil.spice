* Behavioural coil: none, the behavioural VCO drives the tank nodes itself
.subckt hogard_coil coil_p coil_n coil_ct vss
rct coil_ct vss 1
.ends hogard_coil
