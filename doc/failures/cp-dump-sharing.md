# Charge gain low at V_lo

At icp_code 4 the lock gain at V_lo stays 11 % below the DC current at tt, 20 % at ss and 8 % at ff, where V_mid and V_hi come within 1.2 to 4.4 % (runs final_pump_tt, final_pump_ss and final_pump_ff in development folder pump, schematic, cycles 4 to 7). The loss grows with the code. At icp_code 0 it is 8, 16 and 7 % at tt, ss and ff, and at icp_code 15 it is 20, 37 and 14 %, where V_mid and V_hi at icp_code 15 also fall 3 to 5 % low at tt and ff and 9.5 % at ss (runs codes_tt, codes_ss and codes_ff, same folder). Below V_hi the steering switches conduct in triode, so the node between each sink's cascode and its two switches (suc, sdc) sits at the level of whichever of vcp and dump it is connected to. Every switching edge therefore moves that node's charge between vcp and dump in proportion to their difference, twice a cycle for each sink, which acts as a conductance of 2 C f between them: 16 to 19 uS with 50 to 60 fF on the node. The dump follower holds dump at vcp only at frequencies well below its own 10 ns or so, so after each step of vcp the difference decays slowly and the net pulse's charge is cut. With 14 um switches the loss at tt V_lo was 8 % (run l1), with 7 um switches 3 % (run l_va), and with dump tied to vcp by an ideal source it turned into a 5 % gain (run l_vab), so a second, positive effect of similar size is hidden under it. The sink's output conductance at V_lo, 2 uS at tt and 6 uS at ss, adds 2 to 7 %.

The follower now reads vcp itself, rather than a 100 ns copy, with three times its former tail current, and each switch is a single 7 um finger. Tripling the tail did not shorten the follower's lag (runs e19lo and e20lo), so its speed is set elsewhere in its loop. A gain within 3 % at V_lo needs either saturated switches, whose gates swing only to about 1 V from a regulated rail, or a follower several times faster. A version with saturated switches and cascodes switched from a 1 V rail was built and dropped, because its rail and its pull-ups could not settle within a pulse (runs e16 and e18). The calibration therefore cannot take the charge gain from the nominal current step at the bottom of the window.
