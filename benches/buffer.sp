HOGARD output buffer duty into 30 fF
.include spice/hogard_buffer.spice

.param amp=0.25
.param fvco=3.2G

* supply
Vbuf vdd 0 {vdd}

* tank drive
* A differential sinusoid through 100 Ohm per node, about the tank impedance, stands in for coil_p
* and coil_n. The drive is 0.25 V peak, because a small swing gives the slowest zero crossing and so
* the widest duty spread. The HOGARD datasheet (Electrical characteristics) gives 309 mV at V_lo at ss
* without mismatch, and mismatch of the bias and the VCO moves the swing by a further -50 to +30 mV
* at slow transistors, 1.71 V and -40 C.
Vtank_p drive_p 0 sin(0 {amp} {fvco})
Vtank_n drive_n 0 sin(0 {-amp} {fvco})
Rtank_p drive_p tank_p 100
Rtank_n drive_n tank_n 100
Cother_p tank_p 0 40f $ ILFD input and wire, estimate
Cother_n tank_n 0 40f $ div32 input and wire, estimate

* buffer with sensed inputs
Vsense_p tank_p buffer_p 0
Vsense_n tank_n buffer_n 0
Xbuffer vdd 0 buffer_p buffer_n clk_out hogard_buffer
Cpin clk_out 0 35f $ ADC clock pin 30 fF and idle duty monitor input 5 fF, estimate

.options method=trap

.control
set num_threads=1
tran 2p 14.5n 0 2p
set wr_singlescale
set wr_vecnames
wrdata buffer.txt v(clk_out) i(vbuf) v(buffer_p) v(buffer_n) i(vsense_p) i(vsense_n)
rusage time
.endc
.end
