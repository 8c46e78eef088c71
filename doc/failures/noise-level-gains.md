# Jitter estimate: the VCO's floating bias nodes read three times low

The frequency gain of a slow level on a varactor's gate node was first taken from the charge that reaches the tank when a unit charge is put on that node alone. It gave -14 MHz/V for each var_top node, while a transient with 1 µA into both nodes moved their level 23 mV and the frequency -2.18 MHz, which is -47 MHz/V each (schematic, development runs k2 and push2 at ss). The charge put on one floating node had been let to move the level of vctrl and of the other floating nodes, whose levels their own resistors hold at the noise frequencies.

The estimate now puts a unit charge on each slow node in turn, reads every slow node's level, and solves for the charges that move one level with the others held. The gains then agree with transients at ss: -47.7 MHz/V against -47 for var_top, -218.5 against -224 MHz/V for gate_mid, and 149.2 against 148 MHz/V for vctrl with the varactor segment that follows it (development runs k2, push and push2). The tail's pushing, read from the same cycle, is -5.2 MHz/mA against -5.6 MHz/mA in a transient (run push).
