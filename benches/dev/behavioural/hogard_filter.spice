* Behavioural loop filter: ideal R and C of the plan's values
.subckt hogard_filter vcp vctrl vss
c1 vcp vss 0.6p
r2 vcp mid 9.5k
c2 mid vss 38p
r3 vcp vctrl 2k
c3 vctrl vss 0.5p
.ends hogard_filter
