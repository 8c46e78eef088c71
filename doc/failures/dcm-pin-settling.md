# dcm: the offset pins had not settled after 11 ns at ss

The pin run first lasted 11 ns and read each pin over 8.5 to 11 ns. At ss, six of eight mismatch samples stopped the bench, because the duty of the 45 % or the 55 % pin moved by 0.052 to 0.058 % between the two windows against the 0.05 % that the bench accepts (development runs dcm/n_ss2 to dcm/n_ss8, schematic). The bench-only offset current shifts each buffer's self-biased gate, and the gate settles through its 20 kOhm bias resistor and the coupling capacitor after the tank's swing has built up. The pin run now lasts 16 ns and reads 13.5 to 16 ns, where the two windows of those samples agree within 0.005 % (development runs dcm/pp_ss2, dcm/pp_ss3 and dcm/pp_ss8). Over the 8-sample runs they agree within 0.005 % at tt, 0.019 % at ss and 0.016 % at ff (development runs dcm/final_tt, dcm/final2_ss and dcm/final2_ff, schematic). The longer run costs about 2 CPU seconds.
