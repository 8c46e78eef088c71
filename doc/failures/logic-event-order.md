# A start written with manual mode began a calibration

Writing CTRL with start, manual and force set in one access started an automatic calibration instead of holding the manual codes (logic bench, register and self-test cases, development run build/dev/logic/run). The start request crossed to clk_half through a two-flop synchroniser, but the settings went through a synchroniser and a filter that waits for two equal samples, so the start arrived two cycles before the manual bit it was written with.

The settings and the requests now cross together as one snapshot with a request and acknowledge handshake, so the sequencer sees the start in the cycle after the settings it came with. When this handshake was first written, the start and duty self-test requests were connected in swapped order. The register case caught it, because the duty self-test case passed while a start ran the self-test. That case and the frequency self-test case now also check that their register reads 0 before the request.
