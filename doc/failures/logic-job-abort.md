# A restart took the result of the measurement it interrupted

In the register case, a start written while a calibration ran left the sequencer counting for 1.6 us before the manual start took effect (logic bench, development debug run of the register case). The measurement unit ignored a new job while it was busy, so the sequencer's restart waited for the band window already running and took its result as its own.

A restart or a power-down now aborts the measurement unit. A ratio test that was abandoned may still finish in the clk_mon domain, so a new ratio test first waits, within the ratio timeout, until the last request has come back.
