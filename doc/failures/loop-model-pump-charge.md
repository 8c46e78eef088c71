# The model trailed the transistor loop because its pump charge was read low

After the 1 ns reference phase step at tt (band 4, 160 MHz, pump code 8), the settling run's feedback came back to 674 ps after 4 reference cycles and to 269 ps after 8, where the time-domain model gave 770 and 458 ps, so the largest difference was 19.6 % of the step against the 20 % allowed (schematic, development runs loop_tt4 and loop_tt5). A rerun of that settling run with a meter at the pump output (development run diag1) showed C2's plate within 10 % of the model's, but vctrl peaking at 1.00 V where the model's peaked at 0.92 V, so the model's pump put too little charge into the proportional path. The current of 5 to 12 uA that the meter read between pulses was the pump's own output capacitance discharging as vcp relaxed, not a pump current.

The model bench read the pump's charge gain through a meter into the real filter with feedback edges alternately 20 ps late and 20 ps early. Each pulse leaves part of its charge on the pump's own output capacitance (about 0.42 pF of the 1.4 pF at vcp), which never passes the meter and swings back with the next pulse, so the deck read 0.65 to 0.71 of the DC current. The model also carries that capacitance in C1, so the missing charge was lost from its pump. With vcp held at the level by a source through the meter, the same deck read 314.4 to 315.3 uA at code 6 and 342.6 to 342.8 uA at code 8 from V_lo to V_hi against DC currents of 314.2 and 342.3 uA, and the same within 1 % with 1 ns skews (development probe qh at tt). Run offline against loop_tt5's settling wave with that charge gain, the model agreed within 1.33 % of the step. The charge deck in model/blocks.py now holds vcp at each level, which raises the model's loop gain by about 45 % at every corner and moves the model bench's bandwidth and phase margin with it. A held vcp also leaves out the charge that the steering switches share with the dump node while vcp jumps, which the pump bench reads as a deficit at V_lo with vcp moving (cp-dump-sharing.md), so the model's charge gain near V_lo may be high by that deficit. With the charge deck holding vcp, the loop bench's model agrees with the settling run within 4.64, 4.03 and 2.89 % of the step at tt, ss and ff (schematic, development runs final_tt, final_ss and final_ff, on the pump and PFD of commit dc38255), and within 6.14 % with the whole transistor loop at tt (development run whole, on the pump and PFD before that commit).

The ILFD's tracking pole was not the cause. The ilfd bench prints 37.6 to 46.9 MHz because its row defines the pole from the lock range as sqrt(fL^2 - df^2), while the model measures the ring's group delay on a slow chirp over each band (230 to 250 MHz at tt, see model-ilfd-delay.md). Either pole lies far above the loop's 3 to 4 MHz crossover.
