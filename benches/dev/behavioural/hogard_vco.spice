* Behavioural VCO: quadrature oscillator with a linear tuning law

* f = 3.2 GHz + 150 MHz/V * (vctrl - 0.85 V), band code ignored. The amplitude term holds x^2 + y^2 at 1.
.subckt hogard_vco vdd vss vctrl band0 band1 band2 ib_vco coil_p coil_n coil_ct
.param fcentre=3.2e9 kvco=150e6 vcentre=0.85
bx vss x i = 1e-12*(-2*pi*(fcentre + kvco*(v(vctrl,vss) - vcentre))*v(y,vss) + 2e9*(1 - v(x,vss)**2 - v(y,vss)**2)*v(x,vss))
by vss y i = 1e-12*(2*pi*(fcentre + kvco*(v(vctrl,vss) - vcentre))*v(x,vss) + 2e9*(1 - v(x,vss)**2 - v(y,vss)**2)*v(y,vss))
cx x vss 1p
* start the oscillation with a charge kick
ikick vss x pulse(0 10m 0 10p 10p 80p 1)
cy y vss 1p
bp drive_p vss v = 0.5*v(x,vss)
bn drive_n vss v = -0.5*v(x,vss)
rp drive_p coil_p 100
rn drive_n coil_n 100
rct coil_ct vss 1
* load the tail bias as the VCO input would
rtail ib_vco vdd 10k
.ends hogard_vco
