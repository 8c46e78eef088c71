HOGARD design review
====================

The plan was reviewed before design work by reviewers who had no part in it and were given
only the requirements and the plan. Each finding below has a concrete failing case. The fix
is in the design, and the last column names the run that covers the line today, or the part
that will cover it once built. No limit of the specification was eased by any fix.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Phase margin fell to 44 to 47 degrees at ss (1.71 V, 125 C, resistors and capacitors
       high, 156 MHz) with the first filter. The second pole moved in, res_high_po rose 21 %
       with its temperature coefficient, the gain calibration resolved only 20 % and the
       ILFD's tracking pole was left out of the loop gain.
     - blocker
     - The pump's unit current is a fraction of vdd across a res_high_po resistor matched to
       R2, so Icp times R2 holds. Filter with C1 0.6 pF, R2 9.5 kOhm, C2 38 pF and R3 2 kOhm.
       K is calibrated within 18 %, and the model carries the ILFD pole.
     - Now: the bias testbench prints icp_r2_ratio at tt, ss and ff (a project row holds it
       within 3 % of its design value). Later: the model rows bandwidth and phase_margin, and
       model_agreement, once the model is built.
   * - DR2
     - With a fixed varactor, band spans left 80 to 150 MHz at ss and ff (the span grows as f
       cubed) and the overlap fell to 0.25 at ss.
     - blocker
     - The band code switches varactor segments as well as capacitors, spans are held to 105
       to 120 MHz at tt, and centres sit at most 0.58 of the narrower span apart.
     - The vco bench rows cover_low, cover_high, band_span and band_overlap at tt, ss and ff.
   * - DR3
     - The ILFD code taken as the middle of the locking window can sit 0.9 step off centre,
       and the short ratio test passes pulled codes.
     - blocker
     - The coarse sweep finds the window, the two or three middle codes get the exact-ratio
       test at V_lo' and V_hi', and the code that holds both is kept.
     - Now: the ilfd testbench prints the lock range and the code step. Later: the vco rows
       ilfd_margin_low and ilfd_margin_high at the calibrated code, and the logic cases.
   * - DR4
     - The always-on pMOS source of an nMOS steering pump leaks its mismatch to the sink all
       period, 192 ps of static offset at 3 %.
     - major
     - A replica servo holds the idle match within 0.5 % over the window at every corner.
     - The pump testbench prints static_offset_ps at V_lo, V_mid and V_hi at every corner (a
       project row holds 32 ps), and the loop bench prints static_phase_ps.
   * - DR5
     - On loss of reference the watchdog held the pump after 16 feedback cycles, by which time
       vctrl had dropped 0.3 V and the ILFD could unlock.
     - major
     - The PFD holds the pump itself on the third feedback edge without a reference edge,
       counting the edge that met the last reference edge, so dn runs for one period.
     - The pump testbench stops the reference in lock at V_hi and the project row hold_step
       holds the vctrl step to 100 mV (71, 94 and 63 mV at tt, ss and ff). The pfd testbench
       prints the edge count. Later: the logic's loss-of-reference case.
   * - DR6
     - The logic that reports a lost reference is clocked by that reference, so lock, irq and
       APB accesses hang while it is missing.
     - major
     - ref_lost is kept in the clk_fb domain until acknowledged, lock and irq are gated by it
       without a clock, and APB runs on pclk.
     - Later: the logic's loss-of-reference cases (not built yet, listed as pending).
   * - DR7
     - A majority vote over chopped decisions cancels no comparator offset in a noiseless run,
       and the planned testbench fed ideal edges.
     - major
     - Two binary searches, one in each chopper state, averaged. The dcm testbench drives the
       monitor through two kit inverters into 30 fF and compares with the duty measured at
       the pin.
     - The dcm row dcm_error with 8 mismatch samples at tt, ss and ff. The drive from the VCO
       and buffer with bench-only bias offsets is not built yet and is listed as pending.
   * - DR8
     - The CPU budget did not add up, and the long benches re-measured every block.
     - major
     - Every bench measures only what its rows need and prints its CPU time.
     - Every bench prints cpu_s. The measured figures are in the table below.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Acquisition released at an arbitrary phase can drive vctrl to the rail. The VCO then
       passes the top of the ILFD's lock range, the ILFD falls back towards its free-running
       frequency, the feedback stays slow and the PFD keeps pumping up, so the loop latches.
     - major
     - Two comparators in the pump stop the up current above V_hi' and the down current
       below V_lo' while the loop is closed, so vctrl never leaves the range that calibration
       tested. The loop model clips the pump at V_lo' and V_hi' and lets the ILFD slip outside
       its lock range.
     - The clamp bench's rows clamp_high and clamp_low at tt, ss and ff. The model bench's
       row release_unlocked (acquisition from V_mid at 8 feedback phases at each of 156, 160
       and 164 MHz), and its lock time, which runs the logic's cold start at 8 initial
       feedback phases at each reference and fails on any start that does not lock.
   * - R2
     - The frequency self-test accepted 160 plus or minus 2 counts of clk_mon over 256
       reference cycles, which passes a VCO-to-reference ratio of 20.2 (32 MHz off).
     - major
     - The self-test counts over 16384 reference cycles and accepts 10240 plus or minus 1,
       which fits the 16-bit FREQ register and rejects 20.02.
     - The logic bench's cases bist_ratio_19, bist_ratio_21, bist_ratio_20_02 (each sets
       freq_fail) and bist_ratio_20 (does not).
   * - R3
     - The register table gave consecutive addresses 0x0 to 0x5 to 16-bit registers on a
       byte-addressed APB port, so a host on a 32-bit bus could not reach STATUS, CAL, FREQ
       or GAIN.
     - major
     - paddr is a byte address and the registers sit at 0x00, 0x04, 0x08, 0x0C, 0x10 and
       0x14. An access elsewhere reads 0 and changes nothing.
     - The logic bench's case registers, which writes and reads every register at its byte
       address and an unused address.

Findings of the review of the first loop
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4
     - The VCO's varactor levels sat behind 41 to 45 kOhm and 2 pF, so band 3 at 0.45 V (tt)
       still rose 0.13 MHz a nanosecond at 150 ns, while the benches read 7 to 13 ns after
       start-up.
     - blocker
     - Low-Vt followers drive the varactor levels, the fixed capacitors get their own channel
       node, and the varactor gate resistors are 10 kOhm, so a tuning point settles within
       1 MHz in a few nanoseconds. Every bench that reads a frequency reads two late windows
       and fails when they differ by more than 1 MHz.
     - The vco bench at tt, ss and ff, whose every tuning point passes the two-window test.
       ``make vco-settling`` runs 300 ns at three bands: within 0.81 and 0.48 MHz of the end
       at tt and ss, and 1.19 MHz at ff, which stays listed as vco_settle_ff (schematic,
       development runs vcosettt, vcosetss and vcosetff).
   * - R5
     - The pump's charge gain near lock was 440 to 589 uA at ss against 300 uA, the
       calibration assumed a nominal 15 uA step, and the VCO's control node was 636 to 861 fF,
       not 0.5 pF, so the phase margin fell to 34 to 45 degrees at ss.
     - blocker
     - The PFD's pulse memory, the pump's steering drives, its servo's charge and its output
       conductance were corrected at their causes. The filter was chosen for the measured
       control node (C1 0.2 pF, R2 9.5 kOhm, C2 55 pF, R3 1 kOhm). The pump bench drives the
       pump from hogard_bias into the real filter and control node.
     - The model bench's rows bandwidth and phase_margin at tt, ss and ff, over every band
       that holds part of the output range and the pump code that calibration chooses there.
       The pump bench's row charge_gain, which still fails at V_lo (listed).
   * - R6
     - With vcp held and no loop, the VCO drifted about 98 ps of feedback phase over the 10
       reference cycles of the transistor check, which nearly cancelled its 100 ps lead, so
       the check passed with no loop gain.
     - major
     - The check runs the same window open loop and closed loop from the same operating
       point. The correction (closed-loop change of the edge offset less the open-loop
       change) must be at least half of the model's prediction and larger than the open-loop
       drift.
     - The loop bench at tt, ss and ff prints check_correction_ps, check_predicted_ps and
       check_drift_ps, and fails when either test fails.
   * - R7
     - The settling run's phase model used a fixed 730 fF control node, no ILFD pole, no
       divider delay, an unsettled tuning law and 160 MHz only.
     - major
     - The loop bench fits the phase model at its corner from that corner's runs (settled
       tuning law, control node against vctrl, ILFD tracking pole, divider delay and the
       varactors' lag), and runs it at the lock point where the model predicts the least
       phase margin.
     - The loop bench's row model_agreement at tt, ss and ff.
   * - R8
     - CI took 59 minutes on eight cores, and a later machine may have two.
     - major
     - The vco bench reads each tuning point in 4.6 ns, the loop bench measures only its lock
       points, and long sweeps are make targets outside CI.
     - The sum of cpu_s and the wall time of the final CI run are in the README.
   * - R9
     - The coil held Q at 11.8, while it spans 10 to 12.
     - major
     - hogard_coil takes Q as a parameter. ss runs Q 10, the weakest tank, and tt and ff run
       Q 12, which leaves less margin on cover_low, band_overlap and the divide-by-32.
     - The vco bench at tt, ss and ff (start-up, swing and the frequency rows) at the corner's
       Q, and the comparison runs at Q 10 and 12 in the coil's failure note.
   * - R10
     - The pump drew 25.6 uA with en low, the ilfd and dividers benches fed no row, and the
       dcm bench drove the monitor from two inverters.
     - minor
     - The pump's disabled current was traced and mended. The ilfd and dividers benches feed
       project rows. The dcm bench drives the monitor from the VCO and buffer with
       bench-only bias offsets that set 45, 50 and 55 % at the pin.
     - The rows pump_off_current, ilfd_lock_range, ilfd_code_step, ilfd_tracking_pole,
       ilfd_free_running, ilfd_power, ilfd_top_output, div4_top, divider_power and dcm_error.
   * - R11
     - ``make lock`` ended in an error after the whole loop had locked, because the loop
       bench printed no agreement_pct in its whole form.
     - minor
     - The whole form prints agreement_pct against the model, and ``make lock`` writes the
       lock plot.
     - ``make lock`` at tt, whose figures the datasheet gives.
   * - R12
     - At ss, 1.71 V and -40 °C the tank swings 246 to 321 mV, and the buffer's duty under
       mismatch fell below 45 %.
     - major
     - Low-Vt first two stages, no inner cross-coupled pairs.
     - Row duty_tank, driven by the tank there.

Budgets changed after the build
-------------------------------

The blocks were built to the plan, and a few of the plan's own budgets were then missed by a
margin that the specification's limits absorb. Each change below moves a budget of the plan
and no limit of the specification, and changes no block's architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Case
     - Severity
     - Change
     - Covered by
   * - B1
     - The routed hogard_ctrl draws an estimated 1.48 mW in lock and 5.38 mW with every
       clock running, against the plan's 1 mW (flow bench, routed layout with extracted
       wires, default data activity, note on the logic's power).
     - minor
     - The logic's budget becomes 1.5 mW in lock and 5.4 mW during the 45 us of calibration.
       With the loop's 14.2 mW at tt the synthesizer draws under 16 mW in lock, against the
       specification's 40 mW.
     - The flow bench's power_mw and power_lock_mw, and the loop bench's row power.
   * - B2
     - The PFD draws 224 uW at tt against the plan's 0.2 mW (schematic, pfd bench), because
       its output stage drives the pump's larger steering gates (notes on the PFD's output
       drive and the pump's steering gain).
     - minor
     - The PFD's budget becomes 0.25 mW.
     - The pfd bench's power_uw and the loop bench's row power.
   * - B3
     - The tank swings 308 to 351 mV at V_lo in bands 0 to 3 at ss with the coil's Q of 10,
       against the 0.35 V that the frequency plan sets at ss (schematic, vco bench).
     - minor
     - The 0.35 V floor applies to the bands that calibration can choose at the corner. At
       ss these are bands 4 to 7, which swing 370 to 422 mV, while bands 0 to 3 end below
       3.12 GHz there. The ILFD margins are read at each band's own weakest swing, and the
       ILFD's lock range at 0.35 V.
     - The vco bench's ilfd_margin_low and ilfd_margin_high, and the ilfd bench's row
       ilfd_lock_range.
   * - B4
     - After the vco bench's start-up window, bands 3 and 7 at V_lo fall 1.17 and 1.19 MHz
       over the next 50 ns at ff, against the 1 MHz to which a tuning point is read. The
       tail is the varactor gates' own 10 kOhm into some 2 pF (note on the VCO's bias
       settling).
     - minor
     - The vco bench's tuning points at ff may read up to 1.2 MHz high, which the datasheet
       states. Its rows keep 44 MHz or more of margin at ff. The loop model carries the
       tail as the varactors' lag, and the model bench reads each tuning level from its own
       operating point.
     - ``make vco-settling`` at tt, ss and ff.

Measured CPU time
-----------------

Each bench prints its own cpu_s. The figures below are from the CI run of commit 8b4859d on this
machine, which ran four benches at a time on eight cores. The plan's budgets of 900, 600 and 200
CPU-s a corner for the loop, model and pump benches hold at every corner. The whole run took
150.4 CPU-minutes against the 200 allowed.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
     - Note
   * - loop
     - 642
     - 676
     - 773
     - Two-run form: block runs at the lock points, settling run, and the open and closed
       transistor runs. The whole transistor loop at tt is ``make lock``, outside CI (2503 CPU-s).
   * - model
     - 308
     - 501
     - 334
     - Block runs, the logic's 24 cold starts, and at ss the jitter estimate. The filter fault
       runs it again at each corner.
   * - tank_duty
     - 
     - 797
     - 
     - At ss with -40 °C only. Sum of 12 mismatch samples, each with its own lock search.
   * - vco
     - 337
     - 268
     - 294
     - Eight tuning curves, the ILFD map, chirped lock edges at the kept codes and the
       divide-by-32 chirp.
   * - flow
     - 477
     - 
     - 
     - Runs once, with no transistor corner, on two cores.
   * - ilfd (signoff/ilfd.toml)
     - 238
     - 176
     - 190
     - Band ends, the ILFD's calibration, lock edges and the tank sweep.
   * - dcm
     - 153
     - 131
     - 184
     - Sum of 8 mismatch samples.
   * - pump
     - 103
     - 92
     - 150
     -
   * - ilfd
     - 129
     - 97
     - 135
     - Two chirp rates at each lock edge.
   * - logic
     - 58
     - 
     - 
     - Runs once, with no transistor corner.
   * - clamp
     - 38
     - 32
     - 50
     -
   * - pfd
     - 33
     - 37
     - 32
     -
   * - dividers
     - 33
     - 29
     - 31
     -
   * - buffer
     - 14
     - 14
     - 14
     - Sum of 12 mismatch samples.
   * - bias
     - 3
     - 4
     - 4
     -
