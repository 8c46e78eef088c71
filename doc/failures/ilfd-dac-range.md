# ILFD bias DAC range below the 60 % aim

The bias DAC moves the free-running frequency over 41 to 46 % of its code 8 value at tt, ss and ff, short of the roughly 60 % that was aimed for. A linear current DAC of 24 base units and 15 switched units cannot give more while keeping every step under 5 %, because its slowest step is one unit in 24. The aim assumed a corner spread of 25 to 30 %. With the current-biased ring the spread of the free-running frequency at a fixed code is under 3 % between tt, ss and ff, so the range covers a change of about 20 % in the reference current as well. At the crossing corners hogard_bias lets its 20 uA move from 12.5 to 34.6 uA, which no linear 4-bit DAC with steps under 5 % can cover, so the fix lies in the reference (note on the ILFD's reference at the crossing corners).
