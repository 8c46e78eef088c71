* HOGARD tank coil model

.subckt hogard_coil coil_p coil_n coil_ct vss

* halves, wound so that differential current adds flux: 2 * 0.667 nH * (1 + 0.5) = 2 nH
Lhalf_p coil_p mid_p 0.667n
Rhalf_p mid_p coil_ct 1.4 $ with the substrate branches, Q about 11.8 at 3.2 GHz
Lhalf_n mid_n coil_n 0.667n
Rhalf_n coil_ct mid_n 1.4
Kcoil Lhalf_p Lhalf_n 0.5

* oxide and substrate under each end
Coxide_p coil_p sub_p 80f
Rsub_p sub_p vss 300
Coxide_n coil_n sub_n 80f
Rsub_n sub_n vss 300

.ends hogard_coil
