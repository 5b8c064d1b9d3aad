.. ============================================================================
.. design_review.rst          Design review findings and their coverage
.. ============================================================================

=============================
gazestrobe design review
=============================

1. Plan review
==============

The plan was reviewed before design by reading and hand calculation. The
findings, the fixes taken into the plan and the test or run that covers each
are listed in the following table. "Not covered yet" means that no test or run
of this project checks the finding today.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pump locks at zero net charge, but the sampling flop switches at its
       setup time plus skew, tens of ps at ss_hot. Without noise the sign never
       changes, so a lock rule built on sign changes never fires and the LMS
       stalls 3.2 % off at 800 MHz for 20 ps.
     - Blocks lock rows
     - 4-bit clock delay trim in gs_bbpd set by an offset servo. Lock from
       counts alone.
     - skew bench at every corner (cp_zero_ps, bbpd_zero_ps, zero_diff_ps);
       the noiseless transistor loop. The logic-bench case is not covered yet.
   * - R2
     - A 320 to 1000 MHz ring at tt tops out near 690 to 770 MHz at ss_hot and
       starts near 456 to 490 MHz at ff_cold.
     - Blocks range rows
     - 270 MHz or less and 1200 MHz or more at tt.
     - ring bench at tt, ss_hot and ff_cold (f_low_mhz, f_high_mhz).
   * - R3
     - A binary-weighted bank over 3.1 to 1 gives a 14.2 % first step and a
       4.8 % last one, so bands 0 and 1 overlap by 1.6 % with 16 % tuning.
     - Blocks band_overlap
     - Thermometer-decoded bank of 15 graded capacitors per node.
     - ring bench, overlap of every adjacent pair at every corner.
   * - R4
     - A 32-cycle count resolves 3.1 %, so a target 2 % below band b+1 keeps
       band b a third of the time and the sequence restarts forever.
     - Risks lock_time
     - Nearer-of-two step on 64-cycle counts, failure flag at band 0 or 15.
     - Not covered yet (model and band search not built).
   * - R5
     - Icp x R spreads 1.79 to 1 over corners with a code table, wider than
       the 1.67 to 1 bandwidth window.
     - Blocks bandwidth, peaking
     - Square-law nfet_01v8 current source and a charge-pump code calibrated
       at every start-up.
     - bias bench (.op at -40, 27 and 125 C). The model rows are not built yet.
   * - R6
     - With nfet_01v8 for both ramp devices the ramp time goes as T^0.81,
       5.95 ns at ss_hot.
     - Blocks dtc_full_scale
     - nfet_01v8 square-law device, pfet_01v8 threshold device, DAC span
       referred to a matched Vgs.
     - dtc bench at every corner; bias bench at -40, 27 and 125 C, whose
       slow cold point (5.69 ns) misses, since the DAC span is still referred
       to vdd. Pending.
   * - R7
     - 0.3 LSB of nonlinearity at 5.4 ns full scale is 6.3 ps, -34 dBc alone.
     - Risks spur
     - 3-bit slope trim up to 4 times and a budget in ps.
     - Not covered yet (model not built).
   * - R8
     - One code is 1.7 % of the gain at 800 MHz, so the gain hunts 5 to 13 %,
       and code 256 wraps to 0.
     - Risks lms_settling, spur
     - 16-bit gain with geared steps, code saturated at 255.
     - Saturation is in the accumulator RTL; its logic test is not built yet.
   * - R9
     - At F = 1/65536 the residue wraps every 1.31 ms, so the LMS learns
       nothing in 200 us.
     - Blocks lms_settling
     - Gain learnt at another fraction and scaled (changed again in section 3).
     - Not covered yet (model not built).
   * - R10
     - The block fits run about 24 times in one CI run.
     - Risks the CI time
     - A 5-minute budget per corner for the model bench.
     - Bench times in the sign-off report.

2. Second review of the plan
============================

A second reading of the plan and the specification gave six cases. Cases S4
and S6 concern circuits and were simulated on the schematic at every corner.
Cases S1, S2, S3 and S5 concern logic that is not built yet, so their rules
are written into the logic's description (datasheet, section 4) and they
stay on the pending list. The results are in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Integer mode at N = 16: calibration at N + 1/2 runs the output at
       825 MHz for up to 200 us with the lock flag high, beyond a ring that
       only guarantees 800 MHz.
     - Blocks range at 800 MHz
     - Calibrate near-integer settings at a fraction inside the programmed
       range, and a ready flag for the PHY (section 3, C1).
     - Not built yet (gs_seq, gs_lms); listed as pending.
   * - S2
     - At 792 MHz against 800 MHz the window count error never reaches two,
       so loss of lock is never seen although a cycle slips every 2 us.
     - Risks lock rows
     - Carry the count difference from window to window (section 3, C2).
     - Not built yet (gs_lock_det); listed as pending.
   * - S3
     - A 128-code square wave clips at gain 220 and F = 1/4, and the delayed
       correction cannot null.
     - Blocks bandwidth
     - Single-cycle 128-code steps with a sign that stays inside 0 to 255
       (section 3, C3).
     - Not built yet (gs_bwcal); listed as pending.
   * - S4
     - A band chosen at -40 C and 1.89 V loses about 5 % of reach at 125 C
       and 1.71 V, so vctrl rails.
     - Risks lock in service
     - Band tuning sized for drift, and a drift bench (section 3, C4).
     - drift bench (drift_margin_pct).
   * - S5
     - Gain fixed after start-up at F = 1/100 drifts 5.5 % from -40 to
       125 C, a -25 dBc spur.
     - Blocks spur
     - LMS kept running (section 3, C5).
     - Not built yet (gs_lms); listed as pending.
   * - S6
     - No bench checks the eight phases, and only ph0 carries the divider
       load.
     - Risks the phase outputs
     - gs_mmdload on ph1 to ph7 and a phases bench with a 5 degree limit.
     - phases bench at every corner (phase_error_deg, phase_order_ok).

3. Review of the changed plan
=============================

The fixes for the second review changed the plan. The changes were reviewed
by working concrete cases through them with only the specification and the
changed plan at hand. The changes are the following.

- C1: near-integer settings are calibrated at a nearby fraction inside the
  programmed range, the gain is scaled by the ratio of VCO periods, and a
  ready flag tells the PHY that the programmed mode has settled.
- C2: while locked, the count difference is carried from window to window,
  and loss of lock is a carried difference of two.
- C3: the loop-gain calibration uses single-cycle steps of 128 codes.
- C4: band tuning is sized for supply and temperature drift, with a drift
  bench.
- C5: the DTC gain LMS keeps running after start-up.
- C6: gs_mmdload on ph1 to ph7 and a phases bench.
- C7: gs_bias has no ring output.

The review found the faults in the following table. The fixes are taken into
the plan as rules of the logic modules that are not built yet (datasheet
section 4), and each case stays on the pending list until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Calibrating at F = 1/64 puts the residue's 781 kHz fundamental inside
       the loop, where the error transfer turns the sign correlation round.
       A linear phase-domain sketch drifts from 210 to 218 codes at 2 MHz and
       to 376 codes at 2.5 MHz.
     - Blocks lms_settling, spur
     - Near-integer threshold at 1/16, calibration at M - 1/8 (or M + 1/8
       where that leaves the range), with a strict boundary.
     - Not built yet; pending.
   * - F2
     - With wrap-only updates at F = 1/64, 200 us holds 156 updates, so a
       start 42 codes off (ff_cold) needs 196 us.
     - Risks lms_settling
     - As F1.
     - Not built yet; pending.
   * - F3
     - The wrap-only update settles where the post-wrap error equals the
       sampling-flop offset, and 10 ps of offset uses the spur budget.
     - Risks spur
     - Subtract the running mean of the sign before each update.
     - Not built yet; pending.
   * - F4
     - A gain of 250 calibrated hot grows to 264 cold and clips, and a trim
       step while running rescales every code by 1.22.
     - Minor
     - Trim chosen so the gain lies in 169 to 241 and frozen after ready, a
       flag outside 160 to 254, and the LMS idle in integer mode.
     - Not built yet; pending.
   * - F5
     - If the reference clock tree is slower than the DTC's minimum delay,
       the window-end count depends on that cycle's code. At N = 11,
       F = 65/128 the difference toggles every window for 34 % of starts
       and lock is never declared.
     - Risks lock_time
     - Sample the Gray-coded fb count on the falling edge of ref_clk.
     - Not built yet; pending.
   * - F6
     - With steps 8 cycles apart the tails of earlier steps bias the reading
       and the loop gain ends 28 % off.
     - Risks bandwidth
     - At least 64 cycles between steps and a binary search on the
       charge-pump code.
     - Not built yet; pending.
   * - F7
     - Sizing bands for a drift ratio of 1.15 to 1.3 needs 1.51 to 1.92 to 1
       per band, which raises Kvco/f 2.3 to 3.6 times and the charge-pump
       and filter jitter to 11 ps.
     - Risks jitter, bandwidth
     - Keep bands at 20 to 30 % tuning and re-run the band step, with ready
       dropped, when vctrl nears a rail. Bench both drift directions.
     - drift bench prints the margin; the band re-run is not built yet.
   * - F8
     - ready has no falling condition, and the DTC bypass in integer mode
       moves refd by about 2.9 ns, still 17 ps off after 64 cycles.
     - Minor
     - Clear ready on a restart, a write of N or F and a failure flag, and
       count 128 cycles after the bypass.
     - Not built yet; pending.
   * - F9
     - Scaling the gain by a ratio of VCO periods needs a 21-bit divide, too
       slow for one 20 ns cycle at the slow corner.
     - Minor
     - A sequential divider, or g x (1 + delta/M) from a ten-entry table.
     - Not built yet; pending.

C6 and C7 were found sound. C2 is sound for loss of lock once the count is
sampled as in F5.
