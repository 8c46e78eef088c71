# dcm: the buffer's clock averages below its duty

Once the bench drove the monitors from the VCO and hogard_buffer, the mean of each pin divided by vdd read below its duty at half supply by 0.25 to 0.30 % at tt, 0.28 to 0.48 % at ss and 0.26 to 0.30 % at ff over 8 mismatch samples (development runs dcm/final_tt, dcm/final2_ss and dcm/final2_ff, schematic). The kit-inverter drive of the earlier bench read only 0.09 to 0.17 % below. An averaging monitor reads the mean, so its error followed the pin. Eight samples at ss read a worst error of -0.55 % on average with a sigma of 0.16 %, so the mean less three sigma came to -1.03 % against the limit of -1 % (development runs dcm/m_ss1 to dcm/m_ss8, schematic). Those runs still used the bench's earlier 25 ns search slots, and they were run directly in ngspice without the start-up file that signoff gives ngspice, which moves the ff figures most.

The buffer's edges approach the rails slowly. At tt its rise takes 50 ps and its fall 41 ps (10 to 90 %), and the area that the tails lose near the rails outweighs the overshoot (sample 1 of dcm/final_tt). The offset belongs to the waveform that the ADC receives and moves by 0.08 % or less between samples at one input, so the monitor is designed for it. The whole ladder now sits 0.15 % of vdd low, which is 0.3 % of duty, the mean of the three corners at nominal (development runs dcm/nv2_tt, dcm/nv2_ss and dcm/nv3_ff). The top and bottom sections were lengthened and shortened by 0.6 units, which moved tap 0 from 0.20031 to 0.19882 of vdd with an unchanged step (operating point, development runs dcm/x2/ladder.sp and ladder2.sp).

With the shift, row dcm_error holds at every corner, 8 samples each, schematic:

| Corner | Mean | Sigma | Mean less and plus three sigma | Run |
|---|---|---|---|---|
| tt | +0.11 % | 0.14 % | -0.32 to +0.54 % | dcm/final_tt |
| ss | +0.10 % | 0.25 % | -0.64 to +0.84 % | dcm/final2_ss |
| ff | +0.09 % | 0.19 % | -0.48 to +0.66 % | dcm/final2_ff |

The ss and ff runs used reltol 3e-3 in the search run, which the bench no longer does (see the note on the decision timestep), so they must be run again with the bench as it stands.
