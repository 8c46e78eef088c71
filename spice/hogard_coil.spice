* HOGARD tank coil model

.subckt hogard_coil coil_p coil_n coil_ct vss q=12

* Set the loop's series resistance for a Q of q at 3.2 GHz with the substrate branches in parallel.
* The admittance of the loop and branches gives a quadratic in that resistance.
.param reactance = {2*3.14159265*3.2e9*2*0.667e-9*1.5}
.param oxide = {1/(2*3.14159265*3.2e9*80e-15)}
.param branch = {2*(300*300 + oxide*oxide)}
.param quad = {(q*300 + oxide)/branch}
.param rhalf = {(sqrt(q*q - 4*quad*(quad*reactance*reactance - reactance)) - q)/(4*quad)}

* halves, wound so that differential current adds flux: 2 * 0.667 nH * (1 + 0.5) = 2 nH
Lhalf_p coil_p mid_p 0.667n
Rhalf_p mid_p coil_ct {rhalf} $ 1.38 Ohm at Q 12, 1.70 Ohm at Q 10
Lhalf_n mid_n coil_n 0.667n
Rhalf_n coil_ct mid_n {rhalf}
Kcoil Lhalf_p Lhalf_n 0.5

* oxide and substrate under each end
Coxide_p coil_p sub_p 80f
Rsub_p sub_p vss 300
Coxide_n coil_n sub_n 80f
Rsub_n sub_n vss 300

.ends hogard_coil
