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
of this project checks the finding today, and "pending" that the covering
run exists but the finding's row is not met.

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
       logic bench case offset_30ps, 3.6 ps left after the servo on the tt fits; model fits of
       the flop offset per trim at every corner, taken against the pump's
       measured zero. Pending: at ff_cold the trim spans -27.5 to 25.3 ps
       (bbpd_range_ff, failure note 1.22).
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
     - logic bench cases band_preset_plus_2pct and beyond_band_15; model bench
       cold starts at N = 8 and 16 with F = 0 (400.0 and 800.0 MHz) at every
       corner.
   * - R5
     - Icp x R spreads 1.79 to 1 over corners with a code table, wider than
       the 1.67 to 1 bandwidth window.
     - Blocks bandwidth, peaking
     - Square-law nfet_01v8 current source and a charge-pump code calibrated
       at every start-up.
     - model bench bandwidth and peaking after calibration at N = 8, 12 and 16
       with Kvco at the lock vctrl, at every corner, with cp_code and
       cp_margin_pct. Pending: 2.78 MHz at ss_hot and 2.56 dB at ff_cold.
   * - R6
     - With nfet_01v8 for both ramp devices the ramp time goes as T^0.81,
       5.95 ns at ss_hot.
     - Blocks dtc_full_scale
     - nfet_01v8 square-law device, pfet_01v8 threshold device, DAC span
       referred to a matched Vgs.
     - dtc bench at every corner; bias bench at -40, 27 and 125 C. The DAC
       span is still referred to vdd (pending dtc_vgs_reference); the full
       scale holds 2.6 to 5.4 ns by centring at 3.88 ns (5.18 ns at ss,
       1.71 V, -40 C, bias bench on the schematic, failure note 3.13).
   * - R7
     - 0.3 LSB of nonlinearity at 5.4 ns full scale is 6.3 ps, -34 dBc alone.
     - Risks spur
     - 3-bit slope trim up to 4 times and a budget in ps.
     - model bench spur sweep at N = 8, 12 and 15, with N = 15, F = 1/64, from
       the fitted INL at each trim in use, and the spur_mismatch samples.
   * - R8
     - One code is 1.7 % of the gain at 800 MHz, so the gain hunts 5 to 13 %,
       and code 256 wraps to 0.
     - Risks lms_settling, spur
     - 16-bit gain with geared steps, code saturated at 255.
     - tests/test_accumulator.py (the NumPy accumulator bit-exact against the
       RTL, top gain with r = 0); logic bench case top_gain_saturation.
   * - R9
     - At F = 1/65536 the residue wraps every 1.31 ms, so the LMS learns
       nothing in 200 us.
     - Blocks lms_settling
     - Gain learnt at another fraction and scaled (changed again in section 3).
     - model bench cold starts at F = 65535/65536 and 655/65536 at every
       corner; logic bench cases cold_near_integer and cold_n15_top.
   * - R10
     - The block fits run about 24 times in one CI run.
     - Risks the CI time
     - A 5-minute budget per corner for the model bench.
     - the model bench prints the time of each fit. The fits take about 18 min
       a corner, over the budget (pending).

2. Second review of the plan
============================

A second reading of the plan and the specification gave six cases. Cases S4
and S6 concern circuits and are simulated on the schematic at every corner.
Cases S1, S2, S3 and S5 concern the logic, whose rules are in the
datasheet's section 4, and the logic bench checks them. The results are in
the following table.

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
     - logic bench cold starts, which check that the output never runs above
       the programmed frequency beyond the near-integer rule while ready is
       low.
   * - S2
     - At 792 MHz against 800 MHz the window count error never reaches two,
       so loss of lock is never seen although a cycle slips every 2 us.
     - Risks lock rows
     - Carry the count difference from window to window (section 3, C2).
     - logic bench case loss_of_lock (1 % error, the lock flag falls 199 cycles
       later).
   * - S3
     - A 128-code square wave clips at gain 220 and F = 1/4, and the delayed
       correction cannot null.
     - Blocks bandwidth
     - Single-cycle 128-code steps with a sign that stays inside 0 to 255
       (section 3, C3).
     - gs_bwcal steps the top code bit, so the code stays inside 0 to 255; the
       calibrated pump codes of every cold start, and the model bench's
       bandwidth rows.
   * - S4
     - A band chosen at -40 C and 1.89 V loses about 5 % of reach at 125 C
       and 1.71 V, so vctrl rails.
     - Risks lock in service
     - Band tuning sized for drift, and a drift bench (section 3, C4).
     - drift bench (drift_margin_pct, drift_worst_direction), band chosen at
       the preset level. Pending: -2.33 % at tt and -3.10 % at ff_cold.
   * - S5
     - Gain fixed after start-up at F = 1/100 drifts 5.5 % from -40 to
       125 C, a -25 dBc spur.
     - Blocks spur
     - LMS kept running (section 3, C5).
     - logic bench cases gain_drift_quarter and gain_drift_near_integer (5.5 %
       step, recovered to 0.05 %).
   * - S6
     - No bench checks the eight phases, and only ph0 carries the divider
       load.
     - Risks the phase outputs
     - gs_mmdload on ph1 to ph7 and a phases bench with a 5 degree limit.
     - phases bench at every corner (phase_error_deg, phase_order_ok) and
       the planted fault ring_tap_sides.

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

The review found the faults in the following table. Their fixes are rules
of the logic modules (datasheet, section 4), and the logic bench and the
model bench check them.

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
     - logic bench case cold_near_integer; model bench lms_settling over the
       cold starts, with N = 8, F = 4097/65536 at the boundary.
   * - F2
     - With wrap-only updates at F = 1/64, 200 us holds 156 updates, so a
       start 42 codes off (ff_cold) needs 196 us.
     - Risks lms_settling
     - As F1.
     - as F1.
   * - F3
     - The wrap-only update settles where the post-wrap error equals the
       sampling-flop offset, and 10 ps of offset uses the spur budget.
     - Risks spur
     - Subtract the running mean of the sign before each update.
     - logic bench case offset_30ps; model bench lms_settling.
   * - F4
     - A gain of 250 calibrated hot grows to 264 cold and clips, and a trim
       step while running rescales every code by 1.22.
     - Minor
     - Trim chosen so the gain lies in 169 to 241 and frozen after ready, a
       flag outside 160 to 254, and the LMS idle in integer mode.
     - logic bench case gain_outside_trim.
   * - F5
     - If the reference clock tree is slower than the DTC's minimum delay,
       the window-end count depends on that cycle's code. At N = 11,
       F = 65/128 the difference toggles every window for 34 % of starts
       and lock is never declared.
     - Risks lock_time
     - Sample the Gray-coded fb count on the falling edge of ref_clk.
     - logic bench case falling_edge_count (N = 11, F = 65/128, DTC delay
       longer than the clock tree) and the planted fault lock_sample_rising.
   * - F6
     - With steps 8 cycles apart the tails of earlier steps bias the reading
       and the loop gain ends 28 % off.
     - Risks bandwidth
     - At least 64 cycles between steps and a binary search on the
       charge-pump code.
     - the pump codes found by every cold start; model bench bandwidth and
       peaking.
   * - F7
     - Sizing bands for a drift ratio of 1.15 to 1.3 needs 1.51 to 1.92 to 1
       per band, which raises Kvco/f 2.3 to 3.6 times and the charge-pump
       and filter jitter to 11 ps.
     - Risks jitter, bandwidth
     - Keep bands at 20 to 30 % tuning and re-run the band step, with ready
       dropped, when vctrl nears a rail. Bench both drift directions.
     - drift bench, both directions. The band re-run is not built (pending).
   * - F8
     - ready has no falling condition, and the DTC bypass in integer mode
       moves refd by about 2.9 ns, still 17 ps off after 64 cycles.
     - Minor
     - Clear ready on a restart, a write of N or F and a failure flag, and
       count 128 cycles after the bypass.
     - logic bench cases rewrite_restart and cold_n12_integer_mode.
   * - F9
     - Scaling the gain by a ratio of VCO periods needs a 21-bit divide, too
       slow for one 20 ns cycle at the slow corner.
     - Minor
     - A sequential divider, or g x (1 + delta/M) from a ten-entry table.
     - logic bench cold starts near an integer, through the sequential divider
       of gs_lms.

C6 and C7 were found sound. C2 is sound for loss of lock once the count is
sampled as in F5.

4. Review of the first loop
===========================

The first closed loop was reviewed by reading its netlists and benches and
by a clean CI run. The findings and their coverage are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ib_cp reached 99 % 22 us after en at tt, against the 2 us of
       start-up step 1.
     - Blocks lock_time
     - 4 um threshold replica, buffered gate line filtered at 30 kHz after
       a self-timed start window, boosted core-current copy during the kick.
     - startup bench at every corner at -40, 27 and 125 C: 0.53 to 0.90 us
       from en and from every node at 0 V (bias_startup, bias_zero_start,
       bias_ramp_start). The model's plant takes the start-up fitted at
       each corner.
   * - L2
     - The preset charged C1 through about 5 kohm and R1, so C1 was within
       1 % only after 6.5 us while the band count started near 2.2 us.
     - Risks lock_time
     - A servo in gs_cp drives vctrl until a sixteenth copy of the R1-C1
       branch reaches mid-supply.
     - preset bench at every corner from 0 V and from both rails: 0.43 to
       0.76 us to 1 % (preset_settle, preset_kick, preset_leakage).
   * - L3
     - The DAC was centred on 50 uA while the loop used 33 uA at tt, and
       ss_hot needed 0.49 of nominal, below the DAC floor.
     - Blocks bandwidth
     - DAC re-centred on 41.6 uA at code 24.
     - model bench cp_code and cp_margin_pct at every corner and N: the
       least margin is 23 % (ss_hot, code 5) with the pump's measured charge
       per pulse pair and TARGET at 13 (failure note 1.21).
   * - L4
     - 2.2 to 2.4 times tuning per band, against 20 to 30 %, and curves of
       three points.
     - Risks jitter, bandwidth
     - Nine points or more per band in use, and the model decides.
     - model bench fits nine vctrl points in the bands in use; its jitter
       (3.5 to 6.2 ps, an estimate) and bandwidth (2.1 to 2.3 MHz) rows are
       met at every corner, while the gain per band stays against F7
       (pending ring_gain).
   * - L5
     - The drift bench chose the band at 0.85 V, not at the preset.
     - Risks drift_reach
     - Band chosen at the preset level of each extreme, worst direction
       printed.
     - drift bench at every corner (drift_margin_pct,
       drift_worst_direction). Pending: the margin is negative at tt and
       ff_cold.
   * - L6
     - The behavioural loop can't be the fallback run, and the transistor
       loop took 31 min at tt.
     - Risks lock_corners
     - The specification's two runs: a settling run with the oscillator
       and divider behavioural and fitted at the corner, and ten cycles on
       transistors alone started in lock; the corners take their presets
       from the model's cold start.
     - loop bench (settling run, 60 cycles, 16 to 21 min a corner
       standalone) and loop_tran bench (ten transistor cycles, 15 to 19
       min), at every corner in the configuration.
   * - L7
     - DTC full scale 5.69 ns at slow and cold, and INL 4 to 9 ps.
     - Blocks dtc_full_scale
     - Carried by the DTC layout work.
     - bias bench (5.18 ns at ss and -40 C after the re-centring, met);
       model fits of INL and DNL every 8 codes and at both sides of the upper
       carries at every trim in use. The INL's cause is found, the
       comparator conducting when the DAC step arrives, but not mended
       before the drawing (pending dtc_inl, failure notes 3.14 and 3.15).
   * - L8
     - skew.sp fed the pump from an ideal sink, align() returned an
       unchecked delay, the dtc bench never ran trims 4 to 7, the power
       bench ran at 793 MHz, and the packages were not pinned.
     - Minor
     - Each mended.
     - skew bench fed from gs_bias; loop bench checks its initial error;
       dtc bench prints range_trim4_ns to range_trim7_ns; power bench at
       799.6 MHz; pins in pyproject.toml.

5. Review of the revised plan
============================

The plan as revised after the first loop was reviewed by reading only. The
findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Nine ring points per band and INL every 8 codes cost 75 min a
       corner at the old rates.
     - Blocks the CI budget
     - Fits only in the bands and trims in use, timed first.
     - the model bench's fit times. The fits take about 18 min a corner,
       over the budget (pending model_time).
   * - P2
     - CI could not fit in 45 min.
     - Blocks the stage
     - Deck benches trimmed, configurations side by side.
     - the CI log. The whole run is over 60 min (pending ci_time).
   * - P3
     - gs_ctrl from reset can't close the loop in a 33-cycle transistor
       run.
     - Blocks lock_corners
     - Reset state from parameters, set to the calibrated fractional state.
     - logic bench case calibrated_reset. The transistor run through it is
       not finished (pending).
   * - P4
     - The 400, 600 and 800 MHz cases were all integer.
     - Risks spur, jitter
     - Spur at N = 8, 12 and 15 with N = 15, F = 1/64, jitter at fractional
       settings near each frequency, N = 16 with F other than 0 refused.
     - model bench case lists; logic bench register case for the refused
       write.
   * - P5
     - The preset's frequency error eats the step-agreement margin.
     - Risks step_agreement
     - The model starts from the transistor run's own state.
     - tests/test_step.py (a 1.5 times error in Icp x Kvco fails with a
       0.3 % preset error present).

6. Review of the repairs
========================

The changes made while repairing the first loop (the filter preset servo on
a copy of the R1-C1 branch, the bias start-up, the re-centred pump DAC, the
loop-gain calibration by a top-bit flip against a 9-code target, the LMS and
offset-servo rules, the register and sequence rules, and the transistor loop
of 34 cycles) were reviewed by one fresh reviewer with the specification,
the plan and a summary of the changes, by reading and hand calculation
only. The reviewer's per-cycle model fitted C2 from the tt figures rather
than from the netlist. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6
     - With the zero at 318 kHz and C1/C2 near 9 to 15, peaking stays at or
       below 2 dB at ff_cold only above 2.2 to 2.4 MHz of bandwidth, and
       reads 2.2 dB at 2.0 MHz.
     - Blocks peaking
     - Lower the zero (C1 near 207 to 276 pF), and budget the slower
       settling in steps 4 and 5.
     - Model bench peaking 1.37, 1.08 and 1.80 dB at tt, ss_hot and
       ff_cold, with C1 165 pF, the zero at 265 kHz and C2 6.5 pF. Mended
       below the proposed C1, which would break the preset row.
   * - P7
     - At ss_hot and N = 16 even pump code 0 (22.2 uA) gives about
       2.59 MHz, and 2.5 MHz needs 21.2 uA.
     - Blocks bandwidth
     - Move the DAC to about 12 to 60 uA at tt, and judge the calibration
       several cycles after each step against a matching target.
     - DAC 13.3 to 62.7 uA at tt (skew bench), calibration judged four
       cycles after each step, model bandwidth 1.83 to 2.31 MHz and pump
       margin 40.1 % or more at every corner. Mended.
   * - P8
     - With the residue running, flipping the top code bit adds +128 or
       -128 codes depending on the code, so at F = 1/4 or 1/2 the mean step
       is zero and the search ends at an arbitrary pump code.
     - Blocks bandwidth if step 7 runs fractional
     - Hold the residue during step 7 and step the code between 64 and
       192.
     - gs_bwcal takes the direction of each step from the code that it
       flips (read in the RTL), which is the reviewer's last fix.
       Logic-bench case bwcal_fractions runs step 7 at F = 0, 1/4 and 1/2
       and holds the calibrated Icp x Kvco / N within 10 %: 5.8 % apart on
       the hand-made nominal set, 2.5 % on the tt fits and 17.9 % on the
       ss_hot fits scaled to the new filter and DAC (pending
       bwcal_near_integer).
   * - P9
     - The ring term of 28.2 ps at ss_hot implies about -77 dBc/Hz at
       1 MHz, far above what the ring's own devices give at its power, and
       the bias's ring output is not filtered.
     - Blocks jitter
     - Break the ring term down by source (devices, bias, vctrl) and check
       the estimator against a ring of known L(f).
     - Model bench jitter_ring_devices_ps and jitter_ring_bias_ps at every
       corner (0.85 and 2.07 ps at tt, 1.54 and 2.48 ps at ss_hot, 0.80 and
       2.35 ps at ff_cold), with jitter_filter_ps and jitter_pump_ps for the
       noise on vctrl, and the known-answer tests of the noise model. A
       schematic ring run at tt with a known white current at a2p gave
       -93.2 dBc/Hz at 1 MHz against the estimator's -92.6 dBc/Hz, and at
       ss_hot -89.3 against -87.6 with a settling drift of 0.2 %. Mended:
       the estimator read its own sense resistors (failure note 7.9).
       gs_bias has no ring output (C7), so the ring's bias is its tail.
   * - P10
     - In the reviewer's model a 1 ns step settles to 10 ps only after
       about 73 cycles, so 34 cycles can't show settling and a 20-cycle
       hold.
     - Risks lock rows
     - A longer run, or the specification's two-run form.
     - The two-run form. The loop bench's settling run holds 60 cycles and
       carries its step on in the model for 300 cycles, printing
       model_settle_cycles: 102, 106 and 68 at tt, ss_hot and ff_cold
       (loop bench, clean-clone sign-off run). The decay beyond 60 cycles
       rests on the model and its step comparison with the settling run
       (step_agreement), met at every corner with 14.8, 9.1 and 10.2 %
       (failure note 1.20); pending row review_p10_settling.
   * - P11
     - At F = 65535/65536 a carry comes in almost every cycle, so an update
       rule keyed to carries runs every cycle, and a 4.3 % gain drift gives
       a -27 dBc spur.
     - Risks spur
     - Define the residue jump as a change of more than one half.
     - Logic-bench cases jump_updates_top and jump_updates_bottom count one
       LMS update in a whole residue period of tracking at N = 12 with
       F = 65535/65536 and 1/65536 on the tt fits, at the residue jump,
       against 65535 and 1 carries. A gs_lms that takes every carry as a
       jump fails the first with 65535 updates.
   * - P12
     - If writes of N count as restarts, four quick writes set lock_fail,
       and if the count clears only at reset, four losses of lock over days
       do.
     - Minor
     - Count only restarts from loss of lock, clear the count at ready and
       on a write of N.
     - gs_seq clears the count after 2^14 cycles (328 us) of held lock and
       on a write that restarts the sequence, not at ready, since a loop
       that lost lock soon after each ready would otherwise never set
       lock_fail. Logic-bench cases restart_writes, spaced_losses (losses
       16896 cycles after each lock) and close_losses (8192 cycles). The
       former rule fails close_losses.

The reviewer found sound the filter split (both branches have a time
constant of 498 ns, and a mismatch weighs 1/16), the bias start-up within
step 1 together with the preset, the pump's up/down match, the slope trim's
gain range at every corner, the offset-servo rules, the shadow F register,
and the d_cosim workaround.

7. Review of the corners
========================

The control logic, model, loop benches and clean-clone CI run of the corners
landing (64 min on 8 cores, SIGNOFF OPEN) were reviewed by reading the
netlists, the RTL, the loop decks and their lock transient, and by one fresh
reviewer with the specification, the plan and the project only. The
findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At N = 12, F = 1/65536 a write of N, a loss of lock or an en toggle
       during step 7's divide left gs_seq's scaling flag set, so the next
       SCALE waited for ever with ready low and no flag.
     - Serious, logic
     - scaling cleared on disable, restart and failure; SCALE times out 64
       cycles after its divide starts (39 needed) and counts as a failure.
     - Logic-bench cases scale_rewrite, scale_loss_of_lock and
       scale_enable_toggle (each reaches ready again, 121 to 138 us) and
       scale_timeout (done held low, four 65-cycle time-outs, then
       lock_fail), all four failing on the former RTL. Mended.
   * - C2
     - The settling run stopped at 60 cycles and passed 100 ps peak to peak
       with no bound on the mean, so it read locked at tt with the error
       near +100 ps and still falling.
     - Serious, lock rows
     - The run goes on in 5-cycle steps, capped at 130 cycles, until 20
       cycles hold at most 20 ps peak to peak, a mean within 20 ps of the
       model's static error, a trend under 10 ps and equal counts.
       settled_cycle is printed beside model_settle_cycles.
     - Loop bench at every corner; tests/test_settle.py (a decaying 100 ps
       tail of either sign, the 98 ps pattern of an 8 % DTC gain error at
       F = 1/4 and the same error in the model are refused). At 33 ps
       steps tt and ff_cold settle at cycles 80 and 68 (the model at 77
       and 72), and ss_hot ends the 130-cycle cap with 21.75 ps peak to
       peak (loop bench, clean-clone CI run of 8cc363d; failure notes
       1.31 to 1.33). lock_typical is met; lock_corners is pending at
       ss_hot.
   * - C3
     - A fit cache shared runs between the model bench, the loop benches
       and a planted fault, keyed without the kit's model files.
     - Serious, rule
     - Cache removed; every bench runs its own fit decks.
     - The clean-clone CI run, with no build/fitcache. Mended.
   * - C4
     - The settling run's oscillator is the model's own ring fit, so a
       1.5 times Kvco error leaves step_error_pct unchanged.
     - Serious, step_agreement
     - The model, started from the ten transistor cycles' own state, is
       compared with their error moves, vctrl steps and final error.
     - Row step_agreement_transistors (loop_tran.step_error_pct), with
       the reset cycle of failure note 1.30 16.76, 14.71 and 15.27 % at tt,
       ss_hot and ff_cold with the core extracted (clean-clone CI run of
       8cc363d);
       tests/test_step.py (a ring gain 1.5 times high or low fails from
       three start errors, the unchanged model passes).
   * - C5
     - The loop benches ran their cold starts with each corner's computed
       loop-gain target, not the register's reset value of 13.
     - Minor
     - One target, gs_regs' reset value, read from the RTL; a cold start
       asked for another fails. The harness had dropped the target, so
       every cold start had already run at 13.
     - The loop benches print bwcal_target = 13; tests in
       tests/test_settle.py. Mended.
   * - C6
     - 64 min on 8 cores at 438 core-minutes with the cache, and more to
       come without it.
     - Serious, landing
     - The settling run goes on in pipe mode only until it settles. The
       DTC runs start from one operating point. The DTC table is every 4
       codes and both sides of every upper carry. The every-code table is
       make dtc-table.
     - The README's table of core-minutes from the clean-clone CI run of
       8cc363d: 46 min on 8 cores and 291 core-minutes with the every-16
       table; the README gives the run with every 4 codes. Every-code and
       every-4-code tables agree within 0.1 dB on all 18 spur cases at tt
       (-42.51 and -42.52 dBc, schematic core). The model and loop benches
       are still over the plan's own times (pending model_time,
       loop_time).
   * - C7
     - No bench printed the ring's power, so the ring's figure of merit
       behind the jitter estimate was unknown.
     - Minor
     - The model bench measures gs_ring's supply current at each jitter
       case and prints its power and figure of merit at 1 and 10 MHz.
     - Model bench (ring_fom_1mhz_db, ring_fom_10mhz_db); at tt -154.4 to
       -153.8 and -159.5 to -158.9 dBc/Hz at 5.6 to 6.4 mW, above the
       thermal bound of about -165 dBc/Hz (clean-clone CI run of 523d435).
       Datasheet section 6.3.
   * - C8
     - model/ imported benches/ and tb/, and held the 1,400-line fit
       script.
     - Minor, structure
     - The fits and the model and loop bench scripts moved to benches/;
       model/ imports neither benches/ nor tb/.
     - Read at the next review.
   * - C9
     - At ss_hot the ten transistor cycles left 432 ps of a 529 ps error
       where the model left 62 ps, because the ring drifted about +2 MHz
       from its start kick.
     - Serious, measured
     - The open band steps' floating MIM plates are pumped by the ring's
       swing through the off switches and settle over microseconds. The
       ring fit holds band 15 for 200 periods from the kick, prints the
       frequency against time, reads the bands from 15 down and keeps each
       band's settled state, from which the curve runs and the ten cycles
       start.
     - The ring fit's ring_start_mhz table (689.7 MHz 200 ns after the
       kick against 686.4 MHz at 2 ns, band 15 at ss_hot). On the schematic
       core the ten cycles at ss_hot then left 13 ps of 453 ps, where the
       model left -44 ps, and step_error_pct read 13.4 %. On the extracted
       core, with the reset cycle of failure note 1.30, the ten cycles at
       ss_hot left 0.8 ps of 601.8 ps where the model left -51.8 ps, and
       step_error_pct read 14.71 % (loop_tran bench run).

8. Review of the drawn DTC
==========================

The landing that drew the DTC core was reviewed by reading its netlists,
RTL, layout script and layout picture, by fresh reviewers with the
specification, the plan and the project, and by computations from the
fitted DTC tables and the settling run's phase error of its clean-clone CI
run. The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Near an integer the gain calibrated at M - 1/8, where the residue
       takes eight values, and settled 2.43 and 2.79 % below the
       least-squares slope over codes 0 to g at tt and ss_hot (-33.2 and
       -32.6 dBc). In tracking the jump's sign drove the gain to the chord
       over codes 0 to g, 0.5 to 1.1 % above that slope.
     - Serious, spur
     - Calibration at M - 1/8 + 1/4096, whose residue visits every code
       every 512 cycles; each update weighted by the residue's distance
       from one half; the flop trim dithered over eight steps in the fine
       run. In tracking the jump's cycle and the three after it are read
       with the trim dithered over sixteen steps, the first 512 reads are
       learned with the gain held, and each later read steps the gain by
       its value less the learned average. The cold starts run with the
       fitted jitter, and the spur and lms_settle_us are read at the gain
       that gs_lms's NumPy form holds after 192 wraps around the cold
       start's plant, each wrap with its four reads. The fine run takes
       4096 cycles on the trim it ends on (failure notes 6.11 to 6.19 and
       7.25).
     - Model bench spur_gain_error_pct: +0.133 % at tt (-39.99 dBc),
       +0.231 % at ss_hot (-35.25 dBc) and +0.249 % at ff_cold
       (-41.17 dBc), with lms_settle_us 39.1, 45.5 and 76.3 us (clean-clone
       CI run of 782193e), so the spur row and the
       rule's 0.5 % are met at the three corners. The cold start's low bias
       on a bow came from a fine run that ended before it converged
       (failure notes 6.18 and 6.19), and the windowed tracking took one
       read a wrap and never learned (failure note 7.25). Logic-bench cases
       on the bowed fits with the fitted jitter: bowed_cold_1 to 3 (N = 12,
       F = 1/65536, within 0.5 % of the slope) pass at -0.29, -0.24 and
       -0.30 %, and so does bowed_step_up_1 (F = 128/65536, held within
       0.5 % for 50 wraps, then back within 0.5 % of a slope 1.5 % steeper
       after 27 wraps and held there). The other step cases are listed
       misses: tracking returns to the new slope less the cold start's own
       offset at that fraction, and wanders about 0.3 % about it (logic
       bench run of c91ea3a). numpy_agrees_down and numpy_agrees_up agree
       bit for bit at every cycle over 200 wraps at F = 1/64 and 1 - 1/64.
   * - D2
     - A mismatch sample took its gain as the least-squares slope of its
       own table and bounded the closed loop, so it read -45.3 to
       -48.4 dBc where the nominal run read -33.2 dBc.
     - Serious, honest verification
     - A sample fits every block that its cold start needs (fit_sample),
       runs the same RTL cold start with the fitted jitter on its own
       plant, and reads each spur case at the gain that tracking holds,
       through its own closed loop.
     - spur_mismatch from the model bench's samples at tt, each through its
       own cold start and tracking: -40.14, -39.65, -39.06, -40.70 and
       -40.14 dBc, with tracked gains +0.299, +0.115, +0.251, -0.197 and
       +0.474 % from their own slopes, in 7.4 to 9.0 min a sample
       (clean-clone CI run of 782193e). tests/test_bench.py checks that a
       sample asks fit_sample for its spur cases and runs their cold
       starts.
   * - D3
     - At ss_hot the settling run ended its 130-cycle cap with 21.75 ps
       peak to peak over its last 20 cycles, while its error averaged over
       four cycles spanned 4.9 ps with a mean 14.8 ps from the model's
       static error and a trend of -7.8 ps. The decision measured the DTC's
       steady four-cycle pattern, and the model's DTC, run a code at a time
       from the operating point, under-stated that pattern (14.6 against
       8.3 ps).
     - Serious, lock_corners
     - Settling judged on the error averaged over the fractional period,
       with a second window that holds, up to 150 cycles. The per-phase
       pattern over both windows, keyed to the residue, compared with the
       model's (pattern_agreement). The model's DTC corrected per code from
       a 16-cycle run of the DTC alone in the loop's code order.
     - tests/test_pattern.py (a settled loop with a 20 ps four-cycle
       pattern holds, a decaying 100 ps tail does not, an 8 % gain error
       settles and reads 98 ps of pattern, a pattern shifted by one phase
       fails and a constant 15 ps offset passes), tests/test_periodic_dtc.py
       and tests/test_loop_measure.py. In the clean-clone CI run of 782193e
       the loop bench held from cycles 79, 94 and 71 at tt, ss_hot and
       ff_cold (model 78, 85 and 64), with pattern_difference_ps 3.85, 2.62
       and 2.29 ps and step_error_pct 8.72, 6.57 and 9.88 %, so
       lock_corners, step_agreement and pattern_agreement are met at the
       three corners.
       The settling deck runs at 22 ps steps on the fast process, where
       the 33 ps grid made the DTC's delay alternate by about 6.5 ps from
       cycle to cycle (failure notes 1.34 to 1.39).
   * - D4
     - The extraction roughly triples the DTC's bow (INL 14.2 to 15.6 ps
       at trim 0 against 1.8 to 5.0 ps on the schematic, 24.3 ps peak to
       peak over the codes in use at ss_hot), which holds the spur at
       ss_hot near -37 to -42 dBc even at the least-squares gain.
     - Serious, spur margin
     - Runs saving nt, vcas, s, cmp and r at codes 0 to 255 at four
       corners to confirm the cause, then a mend in the circuit.
     - Not covered yet (pending dtc_inl). The drawn core by function
       (D5) lowered the INL at trim 0 on the extraction to 5.3 to 8.6 ps,
       but the bow's cause is not yet mended in the circuit.
   * - D5
     - The DTC core's layout script reads the netlist, packs devices in
       rows and routes by channel, and bit 4 of the DAC sits on one row.
     - Serious, rule and parasitics
     - A short script that places by hand by function with fixed wires,
       and a two-dimensional common-centroid DAC.
     - layout/gs_dtc_core.py places the core by hand by function with
       fixed wires, bit 4 split across the centre rows of a two-dimensional
       common centroid. The DTC core's configuration passed DRC, LVS,
       extraction and dtc_trimmed_range (its run of c321038). cmp carries
       18.5 fF of wiring, but r 40.7 fF against about 15 fF, and the script
       is 853 lines rather than a few hundred (pending dtc_core_wiring).
   * - D6
     - The ring's open bank plates float, so the ring drifts 0.2 to 0.4 %
       after it starts and after every band change.
     - Minor, model
     - Each open plate tied to its node by a minimum pfet on the step's
       enable.
     - ring_step bench rows ring_band_step_hold and ring_start_hold at
       tt, ss_hot and ff_cold, 0.0009 % or less (failure note 2.8).

9. Review of the revised gain calibration
=========================================

The revised near-integer calibration, the tracking rule after ready and the
extra registers that the logic's place and route asked for were given to a
fresh reviewer with the specification and the changed plan alone. The
reviewer worked the cases by hand and with short NumPy scripts on an
assumed bow, jitter and loop, not on the project's fits. The findings and
their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With a 16-bit gain of 8 fraction bits the residue-weighted steps of
       2^-8 and 2^-12 are below one LSB, so they round to zero or truncate
       into a steady drift.
     - Serious as read
     - None needed. gs_lms accumulates the gain in 32 bits with 24
       fraction bits and passes the top 16 to gs_accum, which the changed
       plan did not state.
     - numpy_agrees_down and numpy_agrees_up (bit for bit over 200 wraps);
       lms_settling at three corners (model bench).
   * - V2
     - The dither of -8 to +7 trims in tracking fits the 4-bit sampling
       flop trim only with the servo at 8. A flop offset of 3.5 ps already
       clips it, and a 30 ps offset puts the servo near an end of its
       range. gs_lms clamps the dithered trim, so the dither is one-sided
       there (0.05 to 0.13 % of gain in the reviewer's model).
     - Serious
     - A dither range that shrinks near the ends, or a dither delay of its
       own in gs_bbpd.
     - Not covered yet (pending review_lms_dither_range).
   * - V3
     - The 9-bit LFSR's successive values are correlated, and jumps at a
       fixed spacing see only part of its sequence during the 128 jumps of
       learning. At F = 1/64 the learned average then differs with the
       phase of ready, up to 0.56 % near 800 MHz in the reviewer's model.
     - Serious
     - A balanced dither for the jump reads, every trim used equally in
       each set of jumps, with learning over whole sets.
     - Not covered yet (pending review_lms_learning_phase). The model bench
       reads the spur at one phase of ready.
   * - V4
     - The split accumulator may pair a sign with the residue of the cycle
       before. The gradient would then reverse between F = 0.211 and
       0.789, and the gain would run away at F = 1/4 and 1/2.
     - Serious if present
     - Count the cycles from the accumulator to the code and to the LMS's
       residue tap.
     - Logic bench cold starts at F = 1/4 and 1/2 (cold_n12_quarter and
       the bwcal_fractions case) converge; model bench lms_settle_us at
       three corners.
   * - V5
     - The learned average's divisor and the tracking step are not stated.
       A divisor of 128 in place of 512 would drive each read to four
       times its calibrated value.
     - Minor
     - gs_lms sums 512 reads and shifts the sum by 9 bits, and steps the
       gain by 1/16 code times each read less the average.
     - numpy_agrees_down and numpy_agrees_up.
   * - V6
     - Away from an integer the tracking update runs without the dither,
       so it settles where the signs balance, 0.09 to 0.28 % from the
       least-squares slope in the reviewer's model.
     - Minor
     - Keep the dither in all tracking.
     - Not covered yet (pending review_lms_track_dither).
