* Behavioural charge pump: ideal current, forcing through 1 kOhm
.subckt hogard_cp vdd vss en up upb dn dnb icp0 icp1 icp2 icp3 force vtap vlo2 vhi2 ib_cp vcp
bpump vss vcp i = 15e-6*(16 + floor((v(icp0)+2*v(icp1)+4*v(icp2)+8*v(icp3))/v(vdd) + 0.5))*(v(up) - v(dn))/v(vdd)*(v(force) < 0.9)
bforce vss vcp i = (v(vtap) - v(vcp))/1e3*(v(force) > 0.9)
* load the unit current as the pump input would
runit ib_cp vss 10k
.ends hogard_cp
