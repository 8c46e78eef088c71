# dcm: comparator kickback reached the filter through the source followers

Source followers first lifted the halved average and the tap to the StrongARM's common mode. Each evaluation pulled both follower outputs down by 330 mV, the pMOS followers cut off, and 40 mV reached the filter node through their gate capacitance (development run dcm/t1.sp, schematic). The average then sat 11 mV low. A resistively loaded pMOS preamplifier replaced the followers. The kick now reaches the filter as a 5 mV transient that has recovered well before the next decision (development run dcm/t2.sp).
