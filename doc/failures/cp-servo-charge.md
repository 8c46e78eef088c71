# Replica servo added charge in proportion to the pulses

The charge per cycle of a net up or dn pulse rose by about a fifth over the first cycles of a lock run at tt, V_hi, and fell slightly when the servo's output was held (runs e9A against e8 in development folder pump, schematic: 267 uA of lock gain with vpb held against 324 uA with the servo working, 291 uA DC current). A net pulse moves vcp by the drop across R2. The servo's reference, a 100 ns copy of vcp, follows, and the replica must then slew its node by the same step through the 0.6 pF Miller capacitor. The quarter-size replica supplies that current, and the source repeats it four times into vcp, which is a negative output conductance of about 4 times 0.6 pF over 100 ns, or 24 uS. The same 100 kOhm copy also loaded vcp with 10 uS whenever vcp moved faster than the copy (run e11).

The servo's reference is now a 2 us copy taken from dump, so nothing resistive hangs on vcp, and the excess current falls to about 1 uS. The replica's pMOS source now has a cascode like the main one, which let the servo ring with a period near 50 ns at ss (run lss5). Its input pairs are therefore degenerated with 100 kOhm and run from single tail units, so the servo settles in microseconds. The replica takes its cascode gates through 200 kOhm and 1 pF, because the main cascodes' overlap carries every step of vcp onto the shared gate lines. With the servo held by a 10 nF capacitor the lock gain at ss V_hi came within 1 % of the DC current (run lss7), where the ringing servo had added 7 % (run lss5).
