* Behavioural bias: ideal taps and currents
.subckt hogard_bias vdd vss en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2
.param rtap=20k
bsel code vss v = floor((v(vsel0)+2*v(vsel1)+4*v(vsel2))/v(vdd) + 0.5)
btap tap vss v = v(vdd)*((v(code) < 0.5)*0.13 + (abs(v(code)-1) < 0.5)*0.25 + (abs(v(code)-3) < 0.5)*0.69 + (abs(v(code)-4) < 0.5)*0.81 + ((abs(v(code)-2) < 0.5) + (v(code) > 4.5))*0.47)
rtap tap vtap {rtap}
blo2 vlo2 vss v = 0.13*v(vdd)
bhi2 vhi2 vss v = 0.81*v(vdd)
ivco ib_vco vss 100u
iilfd ib_ilfd vss 20u
icp vdd ib_cp 60u
.ends hogard_bias
