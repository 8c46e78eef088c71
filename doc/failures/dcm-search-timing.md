# dcm: the comparator's earlier edges in a slot move the kept decision

The logic holds each tap for eight clk_half cycles, clocks the comparator in cycles 1, 3, 5 and 7, and keeps the decision of cycle 5. A search run that clocked the comparator only for the kept edge needed 6291 iterations against 11306 for all four edges (development runs dcm/s9 and dcm/s5, schematic), but it did not keep the same taps. On two samples at ss, single searches moved by up to 5 taps, the offset before chopping changed by up to 19 mV, and one reading moved by 0.5 % (development runs dcm/f_ss1 and dcm/f_ss8 against samples 1 and 8 of the run at ss in dcm/sig_ss1, schematic).

The comparator's offset before chopping depends on the recent history of its preamplifier and filter, which the evaluations before the kept one set. The bench therefore clocks the comparator on every edge that the logic does. The earlier bench used two edges a tap at 80 MHz and kept the second, which read the 45 % input of one ss sample 0.25 % lower than the logic's timing does (development runs dcm/m_ss3 and dcm/s5, schematic).
