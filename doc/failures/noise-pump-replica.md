# Pump: the replica servo passes four times its replica's noise

The pump's output current noise at ss is 1.1e-21 A²/Hz at 1 MHz with the pump idle, which gives 1.96 ps of jitter through N·2π/Icp within the loop bandwidth (model, development run noise_ss2, 300 µA and the plan's starting loop). The quarter-size replica branch makes most of it: its sink (xrs0, xrs3) and source (xrp) account for 1.75 ps, while the main sink xsu0 adds 0.66 ps and the main source xps 0.41 ps.

The servo holds the replica's drain at the slow copy of vcp by moving the gate that it shares with the main source, so within the servo's bandwidth, which reaches above 10 MHz, every current fluctuation of the replica reappears four times larger in the main source. The pump's budget in the plan is 0.6 ps with the bias. The fix belongs to hogard_cp: a servo bandwidth far below the loop's, since the servo only has to follow slow mismatch, or a replica of the source's full size. It has not been made.

The replica is now full size. The note on the pump's replica noise gives the fix and the figures that followed it.
