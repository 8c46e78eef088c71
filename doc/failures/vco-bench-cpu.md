# VCO bench: 25 to 31 CPU minutes a corner

The first loop's vco bench took 1495 to 1834 CPU seconds a corner. Most of it went into the ILFD's lock edges. Every chirp held 20 ns and then swept at 1 MHz/ns from the band's end to 9 % beyond 5 f_free, which is some 200 ns for each of up to eight edges, and it swept again twice as far when no slip came. The free-running map held each of 16 codes for 25 ns, and the divide-by-32 swept to 2.5 times the top of band 7 at 20 MHz/ns.

The bench now reads each tuning point for 5 ns from its own operating point after a 20 mA kick, maps the ring at three codes and fits the rest, holds each chirp at 5 f_free and sweeps fast to near the expected edge and at 2 MHz/ns through it, and sweeps the divide-by-32 at 45 MHz/ns to 2.4 times the top of band 7, further only where it still divides. A relative tolerance of 3e-3 gave the same frequencies and lock edges within 0.05 MHz (development runs opt/base, opt/rel3, rate/low_r2q and steptest/s625 of the vco run folder) and saves a quarter of the time. The bench now takes 395.0, 329.1 and 368.1 CPU seconds at tt, ss and ff (runs vcofintt, vcofinss and vcofinff of the vco run folder). What it costs is in the note on the chirp rate: the slow ramp is twice as fast as before, so the printed lock edges overstate the lock range a little more.
