.. ============================================================================
.. failures.rst          Design failures met, with cause and fix
.. ============================================================================

==========================
gazestrobe design failures
==========================

Each note gives what failed, its cause and the fix. Unless a note says
otherwise, the runs were schematic benches at the typical corner.

1. Loop benches
===============

1.1 Behavioural loop stalled at a reference edge
   ngspice stopped with "Timestep too small" at a reference edge. Once the
   loop was locked, the ideal oscillator and divider put digital events on
   the exact time of the reference source's breakpoint. The reference now
   starts 0.3 ps off the 1 ns grid.

1.2 Time reversal reports from d_cosim
   Icarus reports a time reversal when ngspice rejects a time step after
   Icarus has moved on, and a deck bench treats that line as an error. The
   loop benches run as command benches, count the reversals, print the
   largest, and fail above 25 ps, since a reversal delays a digital input by
   the rejected step and does nothing else.

1.3 Start-up edges read as phase errors
   The first transient gave a refd edge at time zero, and the alignment run
   paired it with the wrong fb edge, so the initial phase error read -8.8 ns
   instead of 1 ns. The runs now read edges only after the reference source's
   first falling edge.

1.4 Filter capacitor left at zero volts
   With only vctrl preset, C1 started at 0 V and pulled vctrl from 0.85 V to
   0.25 V through R1, and the behavioural loop slipped cycles for 3 us. Both
   filter nodes are now preset.

1.5 Transistor loop too slow on the first netlist
   The whole-core deck (2050 MOSFETs) ran 10 ns in 50 s, which puts a 1.1 us
   settling run near 100 minutes. KLU and a charge tolerance of 0.1 fC cut
   that to 20 s, and the divider load replicas on ph1 to ph7 were reduced to
   the devices whose gates sit on the clock, which removed 320 switching
   devices.

1.6 Accumulator never left the unknown state
   The first transistor loop run held the accumulator's reset high from time
   zero, so its flops stayed unknown and the divider ran at ratio 8. The bench
   now pulses the reset low for 0.5 ns.

1.7 Ring held at its metastable point
   The first whole-core deck had no start-up kick, and the operating point
   needed dynamic gmin stepping to settle the balanced ring. The deck now
   holds the first stage apart during the operating point, as the ring bench
   does.

1.8 Transistor loop over its CI time
   Two 35 ns alignment runs and a 1.1 us run outran the 40-minute time-out
   of a whole CI run. The run now starts from a fixed reference delay whose
   1 ns initial error it measures and checks, and ends after 34 reference
   cycles at 1/50 of the VCO period. It still takes 35 to 40 minutes at tt
   (27,400 steps), with a quarter of the time points rejected. Looser
   abstol, vntol, trtol and itl4 left those counts almost unchanged.
   The cause was the XSPICE bridges: with any XSPICE device in the circuit
   ngspice lowers trtol from 7 to 1 for the whole circuit and says so in the
   log, so the trtol option had no effect. The deck now sets the control
   variable xtrtol to 7. On the first 60 ns of the typical deck this removed
   every rejected step and cut the transient time from 208 to 128 s (runs of
   60 ns under the same load). Newton still takes 5.4 iterations a step, the
   same with abstol 1 nA or reltol 2e-3, which points to the limiting of
   large voltage steps on the rail-to-rail edges.

1.9 Alignment returned an unchecked delay
   align() returned its last delay after its last try without checking it.
   It was removed, and a missing edge, an unequal refd count or an initial
   error more than 0.25 ns from 1 ns now fails the run.

1.10 Start-up refd edge counted in the behavioural loop
   The uic start gives refd an edge after the source's first fall, so the
   edges are now counted from the first reference rise.

1.11 Transistor loop hung in the co-simulation
   With gs_ctrl's 37 outputs in one vector, ngspice spun in the Icarus shim
   and the run never advanced. A 37-bit counter did the same, while 32 bits
   ran. The gs_ctrl wrapper sends two vectors of 24 and 13 bits.

1.12 Core pins at 0 V at the operating point
   d_cosim's outputs read 0 during the operating point, so en, band and the
   trims were low at time zero and the bias would have started during the
   run. The gs_ctrl wrapper inverts the bits that are 1 at reset, and the
   deck turns them back with kit inverters.

1.13 DTC frozen by device bypass
   The option bypass=1 cut the device load time by 15 %, but in the loop
   deck the DTC then gave refd a fixed 0.46 ns after ref whatever its code,
   and from the seventh cycle no refd at all. The same 140 ns deck without
   bypass gives refd 3.5 ns after ref as before. Device bypass skips a
   device whose terminal voltages move less than the tolerance, and the
   slow ramp into the comparator is such a case. It is left off.

1.14 Start kick in the loop from the model's cold start
   At tt the run from the cold-start presets (pump code 24 on the repaired
   DAC, C1 165 pF) was not locked after 34 cycles: 341 ps peak to peak over
   the last 20, against 0.89 ns measured at the first refd edge. The
   divider starts with the reset ratio 8 on its pins, so its second fb edge
   reaches the PFD at 9.6 ns while the first refd edge comes at 24.1 ns.
   The pump runs down for about 14 ns, vctrl falls by 50 mV, the ring runs
   5.6 % slow in the first cycle, and the error jumps by 1.1 ns in one
   cycle, which the model, started from the measured 0.89 ns, does not see
   (step error 119.6 %). Probe runs of 40 to 80 ns showed two more causes:
   with the reference low, the operating point can leave the PFD's fb half
   set, or armed with fb high, so the pump runs down from time zero; and the
   first fb edge moves with the corner (22.7 ns after the kick at tt with
   the PFD idle, and 16.8 ns at ff_cold and 23.9 ns at ss_hot in probes with
   the reference rising at 14 ns). A start from the step before the
   accumulator's first (ratio 13 and code g x F on the pins), both PFD halves
   idle at the operating point, and the first reference edge placed from a
   45 ns probe run of the same deck with the reference held low, locked at
   tt: 50.8 ps peak to peak from a measured 1.01 ns, step error 8.4 %, in a
   hand run on the loop bench's typical fits. That branch did not land. The
   loop bench now takes the specification's two runs (note 1.19); the ten
   transistor cycles start both PFD halves idle, launch gs_ctrl's first
   ratio and code with an early reference fall at 1.2 ns, before the
   divider's first reload, and place the first rise from a 30 ns probe of
   the same deck, so no RTL change is needed for the start.

1.15 First reference edge placed by a count fitted at tt
   The first reference edge is placed 13.94 VCO periods after the ring's
   kick, a count read from one typical run. At ss_hot the first refd edge
   then came 7.7 ns from its fb edge, and the run stopped on its
   initial-error check. The probe run of note 1.14 replaces the count.

1.16 Transistor deck slow at ff_cold
   In the clean-clone sign-off run the loop deck took 30 minutes at tt and
   ss_hot but was still running at ff_cold after 54 minutes, and was stopped
   there so that the run could end. A 45 ns probe of the same deck took
   9.4 minutes at ff_cold against 2.2 at tt. Cause: the eight gs_buf outputs
   had no load in the loop deck, where the phases and power benches give
   each 100 fF. Unloaded, their edges drew 13 Newton iterations a time point
   at ff_cold against 5 at tt (4 ns runs with blocks taken out in turn; only
   taking out the buffers removed the excess). With the 100 fF loads the
   same 4 ns took 1173 iterations against 2703, and ten cycles ran in
   15 minutes at ff_cold and 10 at tt, where the unloaded run was still
   going after 40 minutes.

1.17 Divider in Icarus took VCO edges late
   The settling run's first divider was a Verilog counter in the d_cosim
   image with gs_ctrl. ngspice takes back a rejected time step in its own
   event queue but not in Icarus, so at 100 ps steps a VCO edge reached the
   counter up to 83 ps late and fb moved with it. The divider is now an
   XSPICE d_state table, which ngspice takes back with the step; d_cosim
   then carries only inputs that the logic samples with nanoseconds of
   margin.

1.18 Trapezoidal ringing set the PFD
   At 200 ps steps the settling run's PFD outputs rang by 50 to 80 mV from
   step to step under the trapezoidal rule, and UP latched at 320.7 and
   326.1 ns with no refd or fb edge; the 18 ns pulse pulled vctrl down by
   60 mV and the loop slipped cycles. Gear integration at 200 ps damped it
   but left a 4-cycle pattern of about 100 ps peak to peak. Steps of 66 ps
   with the trapezoidal rule stay within 40 ps of 33 ps steps mid-settling
   and 6 ps in lock, and take 10.6 s a reference cycle at tt.

1.19 Transistor settling run over 30 minutes a corner
   34 transistor cycles took 30 minutes at tt, and settling to 10 ps takes
   about 90 cycles in the model. Two runs now serve in its place, as the
   specification allows: loop, 60 cycles with the oscillator as a d_osc on
   the ring's fitted curve and the divider as a d_state table with the
   divider bench's delay, every other block on transistors and gs_ctrl in
   d_cosim; and loop_tran, ten cycles on transistors alone started at the
   model's lock vctrl, which must count the accumulator's ratios and pull a
   0.5 ns start error the right way.

1.20 Step agreement at ss_hot
   The model's step differed from the settling run's by 26.1 % at ss_hot
   against 15.4 % at tt and 14.7 % at ff_cold. Attempts that did not find
   it: a full transistor run (26.2 %), the reference's first fall at 6.4 ns
   (25.9 %) and at 1.2 ns (26.1 %), the filter fit with the servo's copy of
   the R1-C1 branch (27.1 to 27.9 %), and model steps with one loop
   parameter scaled at a time, no nearer than 21.7 %. The gain LMS and the
   d_osc table's chords were ruled out.

   Cause. The two runs settled to different static phases. With the tail's
   offset taken out the comparison read 9.0, 10.1 and 6.7 %, and the
   settling run's tail lay about 45 ps (tt, ff_cold) and 85 ps (ss_hot)
   later than the model's. The model's pump was its static current times
   the skew, with its zero at the mismatch's few picoseconds. Hand runs of
   gs_pfd and gs_cp put the zero of the charge per pulse pair 20 to 22 ps
   after refd with kit buf_2 drivers on both inputs, 56 and 77 ps with fb
   from an ideal 50 ps edge as the settling run's bridge gave it, and 44
   and 56 ps with refd through gs_dtc's and2_2 and fb through gs_mmd's
   dfxtp_4 (tt and ss_hot). Near the zero the charge also grows 1.33 times
   as fast as the static current, at pump codes 8 to 40 and both corners.

   Fix. The fits now read the charge per pulse pair at 13 skews, with refd
   through an and2_2 and fb through a buf_4, each with its pin and route
   loads, and the skew taken at the detector inputs. The plant adds the
   charge beyond its current law when the PFD resets, and the linear
   loop's gain is the static current times the slope at the zero. The
   settling run drives fb through the same buf_4 after its bridge. The
   buf_4 puts the zero 6 ps (tt) and 9 ps (ss_hot) before the dfxtp_4's in
   hand runs, which stays as the stand-in's own error.

1.21 Loop bandwidth above its window with the measured pump
   With the charge per pulse pair in the model, the calibrated loops read
   3.0 to 3.2 MHz at tt and ss_hot (model bench) against 1.5 to 2.5 MHz.
   gs_bwcal judges 128-code steps, most of whose charge is far from the
   pump's zero, where the extra slope is absent, so the old target of 16
   codes left the small-signal gain 1.33 times too high. The corners'
   targets for a 2 MHz loop now read 12.50, 12.27 and 12.38 codes (tt,
   ss_hot, ff_cold). A target of 12 gave 1.65 to 1.93 MHz, with the
   settling run at ff_cold still 101 ps peak to peak over its last 20
   cycles and the ss_hot pump code at 3, 15 % above the DAC's floor. At 13
   the worst cases read 2.23 to 2.30 MHz and the least pump margin 23 %
   (model bench), so TARGET's reset value is 13.

1.22 Sampling-flop trim off centre
   With refd and fb from the core's own stages, the flop's offset from the
   pump's zero ran from -20.6 to 53.7 ps over its trim at tt (model fits),
   and the logic bench left 9.4 ps of a 30 ps offset at trim 0. Four units
   were always on in the clock path. One is now, and the offset runs from
   -38.1 to 45.8 ps at tt and -49.4 to 77.5 ps at ss_hot. At ff_cold a step
   is 3.5 ps, so the trim spans -27.5 to 25.3 ps and cannot take out 30 ps
   either way (model fits).

1.23 Settling run judged on a falling tail
   The fixed 60-cycle run with 100 ps and 5 mV over its last 20 cycles read
   locked at tt at 94.8 ps peak to peak with a mean of 153 ps and the error
   still falling, and it would pass the 98 ps pattern of an 8 % DTC gain
   error at F = 1/4. The run now goes on in 5-cycle steps (ngspice in pipe
   mode, stop and resume) until 20 cycles hold at most 20 ps peak to peak,
   a mean within 20 ps of the model's static error, a trend under 10 ps and
   equal counts, capped at 150 cycles.

1.24 Loss of lock at cycle 64 of the settling run
   Once longer than 64 cycles, the settling run lost lock at cycle 64 at tt
   and ss_hot and the sequence restarted. gs_lock_det, reset into tracking
   with a window start of 0, judged its first window on fb edges counted
   from reset, including those before the first reference edge. A reset
   into tracking now takes its first window's start count and judges from
   the second window.

1.25 Settling run not settled at tt
   On the new criterion ff_cold settled at cycle 90 (model 66), but tt ran
   to its cap unsettled. From cycle 93 every window meets the mean and
   trend figures, and peak to peak reads 26.7 ps at best. The error holds a
   four-cycle pattern of about 15 ps, and every 20 cycles one cycle steps by
   15 to 25 ps, which the model with its fixed DTC gain does not show. The
   gain LMS and the carry of the gain's fraction bits are suspects, not yet
   tested (loop bench runs before the cap was lowered to 150).
   In the clean-clone CI run of 523d435 the tt run still drifts at its
   130-cycle cap, from about 65 ps to 40 ps over the last 40 cycles against
   the model's static 37.2 ps (trend -16.0 ps). Grouped by their place in
   the four-cycle code sequence of F = 1/4, those 40 errors average 43.6,
   61.1, 58.1 and 46.6 ps, a spread of 17.5 ps, while the loop bench's own
   DTC fit at trim 4 gives INL of 0, -3.8, 2.0 and 3.0 ps at codes 0, 64,
   128 and 192, a spread of 6.9 ps. The static INL alone therefore does not
   explain the pattern (read from that run's phase_error.txt and
   params.json). The cause is the deck's time step (note 1.31).

1.26 Settling deck speed
   The deck takes 351 points a cycle, 2400 of 2807 at its 66 ps step limit,
   3.75 Newton iterations a point, with device evaluation 76 % of the time
   and gs_dtc 854 of the 1362 transistors (8-cycle tt probe). Trapezoidal
   steps of 200 ps or 1 ns rang and the loop ran away. Gear at 200 ps
   placed the first refd edge 180 ps early. Steps set by the truncation
   error at the default charge tolerance were closer to a 20 ps reference
   but no cheaper. Gear at 400 ps with trtol 7 took a sixth fewer
   iterations and kept within 18 ps over 8 cycles, but left 50 to 80 ps
   patterns at tt and about 110 ps at ss_hot once refd and fb were close,
   and was withdrawn. The deck kept 66 ps trapezoidal steps, at 10 to
   15 s a cycle under load, which set the transistor DTC's delay wrong by
   up to 41 ps (note 1.31), and now steps at 33 ps. Device bypass, tried
   again on the extracted core at 33 ps, cut a 12-cycle probe from 136 to
   94 s but again left refd at a fixed delay and then without edges (note
   1.13). Of the deck's 1315 transistors the drawn DTC core's extraction
   holds 592, one for each finger.

1.27 Ten transistor cycles against the model
   The comparison of the model with the ten transistor cycles read 44.7 %
   at ss_hot while the first refd edge came 47 ps early from the DTC's
   start state, and 16.8 % at tt with vctrl read at single instants on the
   ring's 0.1 mV ripple. The model now places its first refd edge at the
   run's measured delay, and vctrl is the mean over the 4 ns before each
   reference edge. The settled start moved the first fb edge to 7 to
   9.5 ns, so the ring's start frequency is read from 0.5 ns over at least
   two periods.

1.28 Ten transistor cycles without room for the first code at ss_hot
   With the ring started from its settled state, the divider's first fb
   edge at ss_hot comes at 7.25 ns, so a first refd edge 0.5 ns after it
   needs the reference to rise at 3.06 ns, 1.86 ns after the first code's
   launch at 1.2 ns. The bench refuses a first code with less than 2 ns to
   settle. With the launch moved to 0.9 ns the DTC had 2.2 ns of preset and
   gave an early refd edge 1.6 ns after the reference (11 refd edges for 10
   cycles), so the launch stays at 1.2 ns, and the ten cycles at ss_hot are
   not measured. A start that gives the DTC a full preset before the first
   rise is not built. The reset cycle of note 1.30 gives it.

1.29 Behavioural loop bench stopped after the settling criterion
   The settled criterion of the settling run (note 1.23) gave the shared
   report a static error and took the reference start from the settling
   deck, but the behavioural loop bench still called it with its title and
   reference delay in the former places, and stopped on a type error, so
   behavioural_lock had no value in the clean-clone CI run. The report now
   takes the start again, and the behavioural bench passes a static error
   of zero, since its PFD resets up and dn together and its pump is an
   ideal current. A pytest runs the bench's own call on a synthetic record.
   It locks at cycle 136 of 300 with 17 ps peak to peak and a mean of
   -13.7 ps (loop_beh at tt).

1.30 Reset cycle before the ten transistor cycles
   Pairing the first measured refd edge with the divider's second fb edge
   would leave the first fb edge unpaired, and the detector then holds DN
   until the next refd edge. In a probe with the reference held low that
   one edge moved the next fb edge by 250 ps at ss_hot. The run now opens
   with a reset cycle. The reference starts low, so the DTC rests preset at
   gs_ctrl's reset code from the operating point, and its first rise brings
   refd onto the first fb edge (49, 21 and -2.5 ps off at ss_hot, tt and
   ff_cold). Its fall, 1.5 ns after that edge, launches the first ratio and
   code, the divider counts the reset ratio 8, and the first measured refd
   edge comes 0.5 ns after the second fb edge. The DTC is then preset for
   7.4 to 7.9 ns. With the reset ratio held, the first fb edge at ss_hot
   came at 13.79 ns instead of 7.25 ns, most likely from the ratio at the
   divider's inputs, which was not simulated apart. The ten cycles read
   14.71, 16.76 and 15.27 % at ss_hot, tt and ff_cold with counts and
   corrections right, and at ss_hot they took a 601.8 ps start error to
   0.8 ps where the model left -51.8 ps (loop_tran bench runs on the
   extracted DTC core before the clean-clone CI run of 700487d).

1.31 DTC delay set by the settling deck's step
   The tt settling run's four-cycle pattern and its 15 to 25 ps step every
   20 cycles (note 1.25) come from the deck's 66 ps trapezoidal step, not
   from the design. Replaying gs_ctrl in Icarus against the run's signs held
   the gain within 0.02 % and the lock detector locked, with a 64-cycle
   window, and the steps did not follow the code dither. Each step was a
   refd edge 12 to 20 ps early, where the time points after the reference
   edge fell on another grid, and for one code refd less ref took levels up
   to 20 ps apart, 31 to 47 ps longer than the DTC fit. On the DTC alone the
   codes 240, 180, 120 and 60 run back to back gave the fit's delays within
   0.1 ps at 10 ps steps, so the DTC has no cycle memory, but read up to
   41 ps long and 16 ps apart at 66 ps. At 33 ps steps the tt run settles
   at cycle 80 against the model's 77, with 18.2 ps peak to peak, a mean of
   52.7 ps against the static 37.2 ps, a trend of -6.7 ps and a step
   agreement of 9.45 %. At 22 ps it settles at cycle 80 too (16.9 ps,
   52.4 ps, -7.8 ps). A cycle costs 1.6 times as much at 33 ps (loop bench
   runs lock_step33 and lock_step22 at tt). The deck now steps at 33 ps.
   tt and ff_cold settle at cycles 80 and 68 (model 77 and 72) and ss_hot
   does not (note 1.32).

1.32 Settling run at ss_hot not settled by its cap
   At 33 ps steps the ss_hot run ends its 130 cycles with 21.75 ps peak to
   peak over the last 20, a mean 14.5 ps above the model's static 48.6 ps
   and a trend of -7.8 ps, so only the spread fails. The error overshoots
   to about 170 ps at cycle 27 and decays by 0.3 to 0.4 ps a cycle, as the
   model's does within about 10 ps, and a four-cycle pattern of the codes
   of F = 1/4 rides on it. With the decay removed the last 20 cycles still
   span 19.9 ps, where the model's span 8.3 ps, so a higher cap alone
   would leave the run at its limit. lock_corners stays pending (loop bench
   runs l33_tt, l33_ss_hot and l33_ff_cold, 20, 26 and 21 min with three
   runs on the machine). Note 1.33 gives the cause.

1.33 DTC delays in periodic running differ from the DTC fit
   Most of the ss_hot pattern of note 1.32 comes from the DTC's state from
   cycle to cycle, which the DTC fit does not see. The fit runs each code
   once from the operating point. On the extracted DTC alone at ss_hot,
   with the F = 1/4 codes 233, 175, 117 and 58 run back to back at a 20 ns
   reference and 10 ps steps, the delays read +3.5, +2.3, -1.3 and -5.3 ps
   against the fit's runs, so the running DTC is 0.7 % steeper (7.067
   against 7.016 ps a code) and wants a gain of 231.0 codes a period where
   the preset is 233.0. After a cycle the threshold node nt starts 8 mV and
   the cascode bias vcas 3 mV below their operating points, and both
   recover over several nanoseconds; the code before moves a delay by only
   about 1 ps. The step adds less: 33 ps steps read the four codes 4.8 to
   7.2 ps long, 2.4 ps apart, and 22 ps steps 1.2 to 2.4 ps long, 1.2 ps
   apart (DTC probe decks with time points at the VCO's edges). The
   settling run's four-cycle means less the model's span 11.1 ps at 33 ps,
   where these two causes predict 11.2 ps of the same shape. At 22 ps the
   ss_hot run settles at cycle 96 with 19.11 ps peak to peak, a mean of
   66.2 ps against the static 48.6 ps and a trend of -2.8 ps (loop bench run
   l22_ss, 35 min), which passes by 0.9 ps, so the step stays at 33 ps. The
   mend is a stiffer nt and vcas in the DTC, or a DTC fit in periodic
   running; neither is built yet.

1.34 Settled decision refused a settled loop for the DTC's pattern
   The ss_hot run of note 1.32 ended its cap unsettled on 21.75 ps peak to
   peak, although its error averaged over four cycles (the fractional
   period at F = 1/4) spanned 4.9 ps over the same cycles, with a mean
   14.8 ps above the model's static error and a trend of -7.8 ps. The
   decision measured the DTC's steady four-cycle pattern, which is a spur,
   rather than settling. The decision now judges the error averaged over
   the fractional period, and a window that holds must be followed by a
   second one that holds as well, up to a cap of 150 cycles. The pattern is
   judged apart against the model's (pattern_agreement, note 1.35). tt,
   ss_hot and ff_cold now hold from cycles 78, 92 and 67 (model 79, 82 and
   66), with 8.92, 8.02 and 9.10 ps peak to peak on the averaged error and
   29.17, 23.11 and 26.58 ps on the raw one, means of 54.16, 68.68 and
   38.19 ps against the model's static 37.28, 48.77 and 24.54 ps, and
   trends of -9.67, -7.70 and -9.20 ps; their second windows read 5.97,
   5.75 and 2.95 ps with trends of -8.41, -5.25 and 0.47 ps (loop bench runs
   a1_tt, a1_ss_hot and a1_ff_cold, step_error_pct 9.45, 8.07 and 10.50 %).

1.35 DTC fit against the DTC in periodic running
   The DTC fit runs each code once from the operating point, which the
   loop never does (note 1.33). The loop bench now runs the DTC alone for
   16 reference cycles of 20 ns, 12 in the loop's own code order from the
   preset gain and 4 with the last period's codes reversed, each code
   driven through gs_core's buf_2 stages at the reference fall, at the
   fit's 10 ps steps. Each code's mean delay over the last 8 cycles of the
   loop's order less the model's table is the model's correction of that
   code, and codes between take it by straight lines. The read's two
   periods agreed within 0.02 ps for every code. The corrections read
   +2.14, +2.42, +0.28 and -3.80 ps at codes 240, 179, 119 and 60 (tt),
   +3.51, +2.49, -1.16 and -5.84 ps at codes 233, 175, 116 and 59 (ss_hot),
   and +4.00, +2.85, +1.96 and +0.28 ps at codes 211, 158, 105 and 53
   (ff_cold), where the tables run every 32 codes. The code before moves a
   delay by at most 0.9 ps (code 233 at ss_hot reads 4.60449 ns after code
   58 and 4.60530 ns after code 175). The run takes 5.0 to 6.6 min a corner
   with three loop benches and other runs on the machine. With the
   correction the per-phase patterns of run and model over the two
   settled windows differ by 3.58, 1.71 and 6.94 ps peak to peak at tt,
   ss_hot and ff_cold, against 5 ps (loop bench runs a1_tt, a1_ss_hot and
   a1_ff_cold). ff_cold misses (note 1.36).

1.36 Pattern at ff_cold set by the settling deck's step
   At ff_cold the run's per-phase errors less the model's read 4.07, 9.30,
   5.60 and 11.01 ps at residues 0, 1/4, 1/2 and 3/4, 6.94 ps peak to
   peak. The run's codes, now recorded at gs_core's pins, differ from the
   model's in 14 of the 40 pattern cycles, since gs_lms moves the gain while
   the model's step run holds the preset, but by residue they move the
   delay by only 0, 0.79, -0.78 and 0 ps. The run's own refd delays less
   the corrected table at each cycle's code read 12.82, 7.07, 13.43 and
   6.40 ps by residue, so in the settling deck the DTC's delay alternates by
   about 6.5 ps from cycle to cycle, and the run's pattern against the
   model's mirrors it. The same reads 8.96, 6.34, 9.60 and 5.82 ps at tt
   and 6.61, 6.42, 5.49 and 5.86 ps at ss_hot. Reading each crossing from a
   cubic through four points moves these by under 0.7 ps, so the simulated
   delay itself follows the deck's 33 ps step grid, as on the DTC alone in
   note 1.33. The DTC alone in periodic running at 10 ps steps shows no
   such alternation (loop bench runs a2_tt, a2_ss_hot and a2_ff_cold, which
   repeat every figure of the a1 runs).

1.37 Settling deck at 22 ps steps
   With the settling deck's step at 22 ps and the code unchanged
   otherwise, tt and ff_cold hold from cycles 80 and 68 (model 79 and 66)
   and their patterns differ from the model's by 2.49 and 2.21 ps, against
   3.58 and 6.94 ps at 33 ps. The run's codes against the model's still
   move the delay by under 1.3 ps by residue. The settling run takes 1.49
   times the time points (113146 against 76170 at tt), 1444 and 1311 s
   beside one other loop bench, and its second window 216 and 220 s. The
   ss_hot run at 22 ps was stopped for lack of time, so the deck stays at
   33 ps and pattern_agreement stays pending at ff_cold (loop bench runs
   a3_tt and a3_ff_cold).

1.38 Loop runs against the model after the accumulator's added cycle
   Once gs_accum copied its gain at the falling edge and split its
   addition across the half cycles (note 6.10), the loop bench's settling
   run no longer held within 150 cycles at tt and ss_hot, and its codes
   differed from the model's in all 40 pattern cycles (clean-clone CI run
   of da39deb). step_error_pct read 89.38 and 88.62 % and
   pattern_difference_ps 17.47 and 14.84 ps, against 9.45 and 8.07 % and
   3.58 and 1.71 ps on the RTL before. The run's own pattern stayed at
   13.22 ps peak to peak at ss_hot, so the DTC still cancels the
   fractional error. The cause was the reset release. The settling run
   releases gs_ctrl's reset in the reference's high phase, so no rising
   edge formed the split sum before the first falling edge, and that edge
   launched residue 0 a second time at ratio 8, the sum's reset value. The
   divider then ran four VCO periods short in the first cycle, and every
   later code came a cycle behind the model's. The logic bench and the
   accumulator's own test release reset in the low phase and did not show
   it. gs_accum now adds the fraction to the cleared accumulator directly
   until a rising edge has formed the sum, and tests/test_accumulator.py
   releases reset in both phases.

1.39 Loop after the reset release mend
   With the mend of note 1.38 the settling run held from cycles 83, 92
   and 69 at tt, ss_hot and ff_cold (model 78, 82 and 66), step_error_pct
   read 9.58, 8.13 and 10.37 % and pattern_difference_ps 3.82, 4.35 and
   11.18 ps (loop bench runs of f1df9d3). At ff_cold the run's per-phase
   pattern read 16.40 ps peak to peak against the model's 7.59 ps, the
   alternation of note 1.36, so the settling deck now takes 22 ps steps on
   the fast process, as in note 1.37, and 33 ps elsewhere. With that, and
   the fine run and harness changes of notes 6.18 and 6.19, the runs held
   from cycles 86, 92 and 69 (model 79, 80 and 67), step_error_pct read
   9.55, 8.13 and 10.01 % and pattern_difference_ps 4.99, 4.35 and 2.21 ps
   (loop bench runs of 39bc127). At tt the pattern sits at its 5 ps limit,
   since the settling run's 33 ps grid moves its per-phase mean by a few
   picoseconds (note 1.37 read 2.49 ps there at 22 ps). The bench took
   31.2, 33.0 and 36.5 min with about six other runs on 8 cores, the
   ff_cold settling run 1591 s at 22 ps.

2. Oscillator and buffers
=========================

2.1 Pull-ups too slow
   pfets at 0.3 um reached only 877 MHz in band 15 at tt. The pfets are now
   at 0.15 um, with the nfets kept at 0.3 um against flicker noise.

2.2 Too little tuning for supply and temperature drift
   A wide floor device gave 1.6 times tuning per band, and a band chosen hot
   at low supply missed its target by 9 % cold at high supply. The floor
   device is now 1.95 um against 10.5 um for vctrl, about 2.3 times tuning.

2.3 f_low too close to the limit at ff_cold
   A band step ratio of 1.064 left f_low at 394.6 MHz at ff_cold. The ratio
   is now 1.068 (371.8 MHz).

2.4 Slow buffer edges
   An 8/4 um output stage rose in 158 ps into 100 fF. The buffer now has a
   16/7 um output stage behind a 3/1.5 um input stage (92 ps).

2.5 Ring bench too slow
   The 100 fF loads of the buffers cut ngspice's time steps, so a corner took
   14 minutes. The bench raises the charge tolerance (checked against a
   default run within 0.3 %), measures two periods and sizes each run from
   the band before.
   Sized from the band before, its steps fell to about 49.5 a cycle where
   the ring ran up to 0.9 % faster than estimated. They are now 1/51 of the
   estimate, which keeps 50 a cycle 2 % fast. The ring rows moved by under
   0.1 % (ring bench runs r51_tt, r51_ss_hot and r51_ff_cold against the
   clean-clone CI run of 523d435). The drift bench already steps at 1/55.

2.6 Drift margin overstated
   The drift bench chose bands at 0.85 V instead of the preset level, about
   vdd/2, where the search runs. At the preset the margin is -2.33 % at tt
   and -3.10 % at ff_cold, not +2.73 % and +4.84 %. The band re-run near a
   rail is not built, so the row is pending.

2.7 Ring drifting after its start kick
   At ss_hot the ten transistor cycles left 432 ps of a 529 ps error where
   the model left 62 ps. The open band steps' floating MIM plates start at
   0 V and are pumped by the ring's swing through the off switches' drain
   junctions and channels, so they settle over microseconds (plate minimum
   -0.55 V at 2 ns, -0.31 V at 250 ns, -0.25 V at 1 us) and the ring speeds
   up by 0.6 % over 1 us in band 13 (ring-only probe decks). About +2 MHz of
   that drift fell inside the ten cycles, and the fits read their curves
   0.5 % low. The ring fit now holds band 15 for 200 periods from the kick,
   prints the frequency against time, reads the bands from 15 down
   (closing a step settles at once) and keeps each band's state, from which
   the curve runs and the ten cycles start. The ten cycles at ss_hot then
   left 13 ps of 453 ps. A bias on the open plates is not built.

2.8 Ring drifting after a band change
   The open band steps' plates still floated after note 2.7, so a step
   opened by a band change started with its plate at 0 V and the ring sped
   up for microseconds. After a step from band 0 to band 8 at tt the ring
   rose from 640.91 MHz 160 ns after the step to 641.37 MHz at 1.4 us
   (0.071 %, ring_step bench on the old ring, read by its post from the
   run's table), and the fit's start table rose from 989.99 MHz at 2 ns to
   993.15 MHz at 120 ns (loop_tran run at tt). Each open plate is now tied
   to its node by a minimum pfet_01v8 on the step's own enable, which
   shorts the open capacitor, so the plate follows the node and no
   junction is forward biased. A weak hold to a fixed level was not used,
   since the plate would swing 0.85 V either side of it and a single
   device would conduct far more on one side, pushing the plate past a
   rail. The ring_step bench
   reads 0.0002, 0.0009 and 0.0001 % from 160 ns to 1.5 us after the step
   at tt, ss_hot and ff_cold, and 0 to 0.0005 % from 10 to 120 ns after a
   supply start in band 15 (ring_step runs of df8e9d0 and b14d45e). The fit's start table holds within
   0.002 % from 2 to 120 ns at tt, so its band-15 hold is cut from 200 to
   40 periods (ring preset fit 56.0 s to 38.9 s, fits 166 s to 155 s,
   loop_tran runs at tt). The pfets load each node by about 1.3 fF a step
   while open, so band 15 is 5.2 to 5.5 % slower and band 0 0.7 to 0.8 %
   slower (ring bench at vctrl 0.85 V), and the bands step by 6.3 % rather
   than 6.7 % at tt. Every ring row is still met (range_high 1006.5 MHz at
   ss_hot, range_low 368.9 MHz at ff_cold).

3. DTC and bias
===============

3.1 Bias exponent misread
   The bias exponent first read 0.19, because the bench's narrow load diodes
   held the outputs in triode when hot. Wide load diodes give the true
   exponent of 0.5.

3.2 No model for a 21 um output device
   The nfet_01v8 bins end at L = 20 um. The device is now 20 um long with a
   re-tuned width.

3.3 Cycle-to-cycle memory of 2 to 5 ps
   A 2 um mirror gate line was kicked by the comparator output, and each
   reset started from a code-dependent level. The mirrors are now 1 um long
   and the ramp node is discharged for 1 ns at every reset.

3.4 Ramp slope sagged at low ramp voltage
   The steering switch had its gate at vdd, which left the current sinks no
   headroom. A cascode gate at about 1.1 V from an lvt diode stack fixed it.

3.5 INL of 27 ps at trim 0
   A slow reset gate was still on while the DAC plates moved, so part of the
   step leaked away depending on the code. The reset gate is now an o21ai_4
   driven from ref, with the plates two gates later.

3.6 Non-monotonic at trim 7
   The start level sagged under the ramp current, so code 0 crossed the
   threshold before the plates settled. A wider start-level diode and a
   comparator sink that follows the trim fixed it.

3.7 Bias start-up of 22 us
   From en, ib_cp reached 99 % after 22 us at tt. The 14,400 um2 threshold
   replica had a 2.4 us gate time constant at 1 uA, and R2 charged 2.5 pF of
   output gates with a 1.5 us time constant. The replica is now 4 um long
   (0.13 us), a unity-gain buffer drives the gate line, and a boosted copy of
   the core current charges the replica during the start-up kick. The
   outputs settle in 0.53 to 0.90 us (startup bench, three corners, -40, 27
   and 125 C).

3.8 Start boost sensed by a long replica ran away
   A boost that ran until a copy of the 20 um replica matched a core-current
   copy left node a 100 to 400 mV high. As node a slewed, the copy's drain
   took microamps of gate charge, which read as a missing current. The
   shorter replica replaced it.

3.9 Gate-line noise of the faster bias
   The fast nodes passed 1.07 mV rms from 10 kHz to 25 MHz, against 0.30 mV
   before (.noise at tt). A 2 Mohm filter at 30 kHz, bypassed during a
   self-timed start window, brings it to 0.24 mV.

3.10 Bypass too weak at mid-rail
   A single pfet with its body at vdd barely conducted near 1 V at ss and
   -40 C, so the currents crept through the filter. A pfet_01v8_lvt and
   nfet_01v8_lvt pair passes it.

3.11 Trap ringing in the start-up bench
   The sense-source currents alternated by 2.6 uA from point to point under
   trap, so the start-up bench integrates with Gear.

3.12 DTC bench stopped at 20 ps steps
   The 112 ns run ended with "Timestep too small" at 20 ps steps. 10 ps
   steps match a 5 ps run within 0.1 ps.
   The bias bench keeps 20 ps steps. Run at 10 ps, its full scales at
   -40, 27 and 125 C came within 1 ps of the 20 ps figures at every corner
   (5.1605 against 5.161 ns at ss, -40 C) and the ramp exponent within
   0.001 (bias bench runs b10_tt, b10_ss_hot and b10_ff_cold against the
   clean-clone CI run of 523d435).

3.13 Full scale above 5.4 ns at slow and cold
   Full scale read 5.61 ns at ss, 1.71 V, -40 C (bias bench). The DAC
   plates swing rail to rail, so the span goes as C x vdd / I, with I
   rising about as T^0.3 to T^0.5, and over the corners and -40 to 125 C
   it spreads 1.74 to 1 inside the window's 2.08 to 1, but was centred at
   4.19 ns. The coupling capacitor xcs is now 6.7 um square instead of
   7 um, which centres it at 3.88 ns: 5.18 ns at ss, -40 C and 2.99 ns at
   ff, 125 C (bias bench). The span still follows vdd. A span referred to
   a matched Vgs was not built: plates driven from a Vgs-derived level must
   deliver up to 1.4 pC in a few hundred ps and settle to about 0.05 %
   before the trip, or a droop that follows the code becomes INL.

3.14 INL from a comparator already conducting
   The bow of 4 to 14 ps at trims 2 to 5 (-8.4 ps at tt and -14.3 ps at
   ss_hot, trim 5, code 64) comes from the comparator, not the ramp. In
   probe decks r crossed fixed levels linearly within 0.3 ps, and driving
   the comparator's gate from r through an ideal follower, so that r no
   longer carries the gate, left the INL unchanged. The preset lies only
   about 0.2 V above the trip, so the comparator pfet conducts when the
   array step arrives, and the step's kick on cmp and on the sink gate line
   nt has not decayed by the trip of the low codes. A large start margin
   takes the bow under 0.3 ps at tt. Not repaired yet (note 3.15).

3.15 Start margin by a wide replica gave cycle memory
   A start-level replica widened with the slope trim (up to 1400 um of
   sections), an lvt half to the reset switch, a five-finger comparator
   pfet and a cascode under the comparator sinks brought the bow to 0.4 to
   1.1 ps from the operating point at every corner. Codes run back to back
   in the DTC bench read up to 13 ps off, and the code-0 delay moved 64 ps
   from the first cycle to the second. The sections' gates load the start
   line with about 5 pF on a 140 um diode at trim 0, the likely slow node.
   Since the loop runs codes back to back, the change was not kept. A
   repair must be checked with chained codes as well as from the operating
   point.

3.16 Reset switch cut off the start level at ss
   The nfet reset switch with its gate at 1.71 V left r 44 mV under vb at
   ss_hot, and 140 mV under a raised vb of 0.99 V.

3.17 Start margin from an lvt start-level diode
   Two attempts on dtc_inl, on the schematic core with codes 0, 16, 32 to
   255 and repeats run back to back at trim 5 (hand probe decks, one
   transient, a code every 20 ns cycle). The core as it stands reads a bow
   of -7.6 ps at tt and -13.1 ps at ss_hot, both at code 64, with no cycle
   memory above 0.03 ps. An nfet that clamps cmp to vss until ref_c rises,
   about 1 ns into the high phase, doubled the bow to -16.4 ps at tt, since
   its release comes close to the low codes' trip. The start-level diode
   xpb as a pfet_01v8_lvt raises the start level and takes the bow to
   +0.34 ps at tt and -4.15 ps at ss_hot, again with no cycle memory, at a
   code-0 delay 0.92 ns (tt) and 0.44 ns (ss_hot) longer. It is not in the
   design yet: ss_hot is still over the 1 ps budget, and the longer delay
   at trim 0 at ss, 1.71 V and -40 C, where full scale is already 5.16 ns,
   has not been run against the 10 ns high phase. The tt runs of the
   present core and the clamp ran without signoff's start-up file, the
   others with it.

3.18 Lvt start-level diode past the high phase at trim 0
   The lvt start-level diode of note 3.17 was run at trims 0 and 5 at every
   corner, with the same chained probe decks on the schematic core. The bow
   is +0.88, -1.18 and +0.94 ps at trim 0 and +0.33, -4.20 and +0.61 ps at
   trim 5 (tt, ss_hot, ff_cold), with no cycle memory above 0.18 ps. The
   diode no longer sets the start level. Its gate rises to 1.41 V at tt,
   and r stops at the reset switch's follower level, 0.37 V above the trip
   instead of 0.19 V, which the slow ramp of trim 0 pays for most. Code 255
   at trim 0 then fires 8.43 ns after ref at tt and 8.45 ns at ff_cold, and
   at ss, 1.71 V and -40 C it takes 11.88 ns, past the 10 ns high phase,
   against 8.19 ns for the present core. The change was not kept. A start
   margin must keep r off the reset switch's follower level (note 3.16) or
   shorten the trim-0 delays.

3.19 Full scale past 5.4 ns after the redraw
   The DTC core drawn by function lengthened the full scale on the
   extraction by about 5 % (4.067 against 3.863 ns at trim 0, tt), and the
   bias bench read 5.430 ns at ss, 1.71 V, -40 C against the
   specification's 5.4 ns (clean-clone CI run of 782193e). The full scale was
   centred at 3.88 ns for the layout placed by rows. It is to be centred
   again on the new extraction, for example by the ramp capacitor, with
   the bow's mend (pending dtc_full_scale_cold).

4. Detectors and charge pump
============================

4.1 Pump current 113 uA at code 24
   The down-mirror diode was sized for 5 uA while the DAC delivers 10 uA
   there. It was resized to 1/4.9 of the down source.

4.2 No model for pfet_01v8_lvt at 0.15 um
   Its minimum length is 0.35 um, which the lvt switches now use.

4.3 Sampling-flop trim steps uneven
   NMOS switches could not pass the high level on a falling node, and later
   the switch channel charge kicked the trim lines. The capacitors now sit
   on a rising node and are switched at their ground side, in 3.3 fF units.

4.4 Pump zero at +44 ps
   PMOS gate feedthrough and 30 ps of spread between the four switch-gate
   edges. Half-size dummies, equal gate loads and a cross-coupled pair on
   each complementary pair bring the zero to +23 to +25 ps.

4.5 Non-monotonic DAC at code 15 to 16
   0.5 um PMOS devices carry up to 2.8 times the current per width of wide
   ones. Every PMOS mirror is now built from the same 0.5/2 finger.

4.6 Filter preset slower than the band search
   The pass gate to a 5 kohm divider charged C1 through R1 too, a time
   constant near 1.4 us, so C1 was within 1 % only after 6.5 us. A source on
   vctrl alone is still held to R1 C1, 0.5 us. A servo in the pump now drives
   vctrl until a sixteenth copy of the R1-C1 branch, kept inside gs_cp,
   reaches mid-supply. Both nodes settle within 1 % in 0.43 to 0.76 us
   (preset bench, from 0 V and from both rails).

4.7 Pump DAC floor above the loop's need
   The loop needs about 28 uA at ss_hot, under the old DAC floor there. A
   7.75 um ndac diode centres code 24 on 41.6 uA at tt and leaves 27 % and
   24 % margin by hand calculation of the linear loop.

4.8 Replica amplifier lost vctrl at 1.3 V and ss_hot
   Fed from gs_bias, up and down differed by 2.0 %, because the regular pfet
   loads sat under the nmos pair's source. lvt loads bring the mismatch to
   0.08 % (skew bench).

4.9 Skew bench steps
   20 ps steps moved the pump zero by about 10 ps and 10 ps steps by about
   2 ps, while 5 ps steps agreed with 2 ps within 0.4 ps. The edge runs keep
   5 ps, and the current runs step at 1 ns.
   A run of the whole bench at 2.5 ps read every edge figure within 1 ps
   of the 5 ps figures of the clean-clone CI run of 523d435 at every corner
   (zero_diff_trimmed_ps -0.55, 1.90 and 0.79 ps against -1.52, 1.85 and
   1.60 ps at tt, ss_hot and ff_cold; skew bench runs s25_tt, s25_ss_hot
   and s25_ff_cold), so the bench keeps 5 ps.

4.10 Filter zero too high for ff_cold
   With the zero at 318 kHz, peaking stayed under 2 dB at ff_cold only above
   2.45 MHz of bandwidth (linear model on the CI fits). A 207 pF C1 met
   peaking, but the preset then settled in 1.15 us at ss_hot, since the
   servo drives vctrl only to a rail and C1 then charges through R1. A servo
   tail of 80 uA still left 1.15 us and raised the release kick. C1 is now
   165 pF and C2 6.5 pF, and the preset settles in 0.70, 0.93 and 0.53 us at
   tt, ss_hot and ff_cold (preset bench).

4.11 Pump DAC floor above the loop's need at ss_hot
   The DAC spanned 21 to 75 uA at tt and the calibration ended at code 2 at
   ss_hot. Sixteen base fingers and an 8.4 um diode give 13.3 to 62.7 uA at
   tt (skew bench).

5. Divider
==========

5.1 False edge in the TSPC flip-flops
   Ratio 13 divided by 12, because an input falling while ck was high shared
   the charge of the input stack onto the internal node. The clock pMOS now
   sits next to that node.

5.2 fb load underestimated
   The core puts 30 fF of wiring on fb, which the first 10 fF estimate left
   out. The bench now loads fb with 40 fF and fb is retimed by a dfxtp_4.

5.3 Divider bench miscounted with looser steps
   With KLU and 50 steps a cycle the divider bench read 15 and 16 periods
   for ratios 8 and 17 at one change of ratio. Its own step control reads no
   error and was kept.

6. Logic
========

6.1 Running LMS drifted near an integer fraction
   At F = 1/100 the gain LMS, run every cycle against the residue, drifted
   2.1 % off after a cold start and 4.3 % after a 5.5 % gain step. The
   residue's 500 kHz fundamental lies inside the loop, where the error
   transfer turns the sign correlation round. While tracking near an
   integer, the gain now updates only in the cycle after a residue jump
   (logic bench).

6.2 LMS stalled below the true gain
   The offset servo ran on the skewed error of the reset gain and left the
   flop's switch point outside the calibrated error's span, so the
   mean-removed LMS stopped 2.6 % low until tracking pulled it in, 205.8 us
   at N = 8, F = 4097/65536. While the gain LMS runs, a 128-cycle window of
   almost one sign value now steps the flop trim once towards balance
   (36.8 us, model bench on the tt fits).

6.3 Loop-gain target too large
   A 32-code target drove the pump code to 63 and the bandwidth to 5.4 MHz.
   C2 delays the proportional kick, so a 2 MHz loop corrects only about 9
   codes of a 128-code step in the first cycle. The target is now 9 codes,
   from the model's first-cycle correction.

6.4 Clock-tree case stopped on the fitted parameters
   falling_edge_count read trim 3's DTC delay straight from the parameter
   file and left no result on the tt fits, which hold trims 2, 4 and 5 only.
   It now reads the plant's table, which fills in trim 3 between the fitted
   trims (logic bench).

6.5 Restart count cleared at ready
   The count behind lock_fail cleared when ready rose, so four losses of lock
   8192 cycles after each lock never set lock_fail. The count now clears
   after 2^14 cycles of held lock and on a write that restarts the sequence
   (logic bench).

6.6 Loop-gain target served one corner only
   Read one cycle after a step, the correction depends on R1 C2 against the
   20 ns period, and the corners' 2 MHz targets spread by a factor of 1.5.
   Read four cycles after the step they agree within 2 %, so the target is
   now 16 codes. At 64 cycles apart the F = 0 start read a single residue
   and ended 28 % off at ff_cold, so steps are now 65 cycles apart.

6.7 Logic bench on fits from before the loop-gain repair
   The logic bench's corner fits in tests/cases were copied from a sign-off
   run before the pump DAC and filter were repaired (C1 fitted at 130 pF
   and C2 at 9.3 pF, the DAC from 21 uA), and the pump codes and loop-gain
   cases ran on that plant. They were copied again from model bench runs
   on the repaired circuits (C1 fitted at 156 pF at tt, the DAC from
   13 uA).

6.8 Sequencer hung in the near-integer scaling
   At N = 12, F = 1/65536 a write of N, a loss of lock or an en toggle
   during step 7's 37-cycle divide restarted the sequence, and the
   sequencer then sat in SCALE with ready low and no flag. The restart
   cleared gs_lms's scale_done, but gs_seq's scaling flag stayed set,
   since only reset and the normal end of SCALE cleared it, so the next
   SCALE neither started a divide nor saw one end. Every exit from the
   sequence (disable, restart, failure) now clears scaling, and SCALE times
   out 64 reference cycles after its divide starts, against the 39 that
   the divide and its handshake take. A time-out restarts the sequence and
   counts towards lock_fail (logic bench cases scale_rewrite,
   scale_loss_of_lock, scale_enable_toggle and scale_timeout, which all
   failed on the former RTL).

6.9 Accumulator's gain path over half a cycle at the slow corner
   The first run of the stock OpenROAD flow (hand run in build/flow,
   stopped after clock tree synthesis) read -15.69 ns of setup slack at
   ss, 100 C, 1.60 V. The gain moves at rising edges, and its product with
   the complement of the residue, the shaping addition, the saturation and
   the step's addition ran 24.6 ns to the code's falling edge, 10 ns away.
   gs_accum now takes the gain into a register of its own at each falling
   edge, so a new gain reaches the code one reference cycle later, and the
   product has a whole cycle.

6.10 Accumulator's addition and the fb count over half a cycle
   With the gain taken at the falling edge, the second hand run read
   -3.71 ns after global routing on two other half-cycle paths. F went from
   rising-edge registers through the 16-bit addition to the falling-edge
   accumulator and ratio (-2.63 ns), and the fb count went from the
   falling-edge synchroniser through its Gray decoding and the band
   search's and lock detector's arithmetic to rising-edge registers
   (-3.71 ns). The decoded count is now held at the rising edge, one cycle
   later at both ends of every window. The addition moved whole to the
   rising edge missed by 1.20 ns in a third run, since synthesis builds it
   as a ripple of majority gates (0.68 ns a bit at the slow corner), so its
   two bytes are now added at the rising edge and the low byte's carry
   enters the high byte in the half cycle after. A new N or F starts one
   cycle later.

6.11 Near-integer gain calibrated on eight codes
   At M - 1/8 the residue takes eight values, so the LMS saw only the
   codes g/8 apart and settled where the signs balanced on them, 2.43 and
   2.79 % below the least-squares slope over codes 0 to g at tt and ss_hot
   (clean-clone CI run of ce0b26d). The calibration fraction is now
   M - 1/8 + 1/4096, whose eight values move by 128 a turn and visit every
   code every 512 cycles. On the bowed fits (tests/cases/params_bowed.json,
   N = 12, F = 1/65536, fitted jitter, seed 1) that alone left the gain
   0.59 % below the slope, and weighting each update by the residue's
   distance from one half 0.57 %, since the bow's error after the best line
   spans several times the jitter and the sign LMS still balanced signs.
   Dithering the flop trim over -4 to +3 steps in the fine run took it to
   0.28 % (hand runs of the harness's cold start).

6.12 Tracking near an integer drifted to the chord
   The jump's sign has its null where the DTC's delay over codes 0 to g
   spans one VCO period, the chord, which lies 0.5 to 1.1 % above the
   least-squares slope on the drawn core's tables. The NumPy form of the
   rule, run around the wraps of the cold start's plant on the bowed fits,
   moved the gain from 0.59 % below the slope to 0.30 % above it in 64
   wraps at F = 1/65536 (still rising) and to 1.06 % above at
   F = 65535/65536. Tracking now learns the average of the jump's value
   over the first jumps after ready, with the gain held, and then steps the
   gain by each value less that average.

6.13 Jump reads one-sided at a downward jump
   With the trim dithered over eight steps and no servo in tracking, the
   dithered sign read almost always zero in lock, and a downward jump added
   23 ps to the error, so every read at such a jump was zero, the learned
   average equalled every later read, and the gain never moved after a
   1.5 % slope step at F = 1/1024 (NumPy form on the bowed fits). The dither in tracking spans sixteen
   steps, and a servo steps the trim whenever 128 cycles hold more than
   80 or fewer than 48 ones.

6.14 Tracking slow and wandering on one read a jump
   With one read a jump, 128 jumps learned and 1/8 code a read, the gain
   wandered up to 0.5 % about the slope, and after a -1.5 % slope step it
   took 180 wraps to come within 0.5 % at F = 1/1024 and was still 0.6 %
   off after 270 wraps at F = 1 - 1/1024. The jump's cycle and the three
   after it are now read, 512 reads are learned and a read moves 1/16
   code. The NumPy form then came back within 0.5 % 40 to 110 wraps after
   a 1.5 % step either way and held within 0.35 % (bowed fits, seed 5).

6.15 Cold start 0.2 to 0.5 % below the slope on the bowed fits
   With the trim dithered over -4 to +3 steps about the servo's value in
   the fine run, six seeds of the cold start at N = 12, F = 1/65536 on the
   bowed fits end 0.20 to 0.54 % below the least-squares slope (mean
   0.35 %), with the servo's trim at 2 or 3, so the dither's window is
   clipped at 0. Three attempts did not help (same six seeds, hand runs of
   the harness's cold start): a window of -8 to +7 steps, 0.13 to 0.68 %
   low; the whole trim range in every cycle, 0.42 to 0.86 % low; a fine
   step of 1/256 code in place of 1/64, 0.30 to 0.88 % low. A linear
   estimate of the LMS's null, through the loop's closed-loop response
   with the dithered flop and 1.5 ps of jitter, sits 0.07 % low and stays
   within 0.1 % for a threshold 30 ps off centre, so neither the loop's
   linear response nor the dither's window explains it. Suspects not yet
   checked are the pump's up and down mismatch acting on the error pattern
   and the flop's switch-point table between trims. The -4 to +3 window is
   kept, and bowed_cold_2 is a listed miss.

6.16 Bowed step cases on the merged RTL
   The bowed step cases of seed 3 passed on gs_lms before the accumulator
   took its gain at the falling edge and split its addition across the
   half cycles (notes 6.9 and 6.10). On the merged RTL the logic bench
   read the held gain at -0.71 to -0.06 % of the slope on the fixed table,
   and after the 1.5 % steps it ended -0.62 % (up) and -0.67 % (down) off,
   outside the 0.5 % (logic bench run of the merged RTL at tt). The one
   cycle more from the gain to the code moves the jump reads against the
   loop's answer. bowed_step_up_3 and bowed_step_down_3 are listed misses,
   under the same open cause as note 6.15.

6.17 Planted lock-detector fault on the new count register
   The planted fault that samples the fb count on the rising edge no
   longer applied once gs_lock_det held its decoded count on the rising
   edge (note 6.10). The patch now moves the synchroniser's first flop to
   the rising edge, which is the same slip on the new file.

6.18 Fine run ended before the gain had converged
   The cause of note 6.15 is the length of the fine run. Its 1024 cycles at
   1/64 code ended while the gain still rose by about 0.05 codes a
   microsecond towards the slope, so the cold start always stopped on its
   way up from the reset gain (gain traces of the harness's cold start at
   N = 12, F = 1/65536 on the bowed fits, seeds 1 to 6, -0.29 to -0.62 %).
   Harness runs on altered copies of the bowed fits ruled out the other
   suspects, each with three seeds: no pump mismatch (-0.31 to -0.62 %),
   4 ps of DTC jitter (-0.34 to -0.41 %), flop offsets shifted by -20 ps so
   that the dither is not clipped (-0.33 to -0.45 %), and twice the trim
   step about a centred trim (-0.18 to -0.54 %). On a straight table the
   same start ends +0.05 to +0.14 %. The fine run now takes 4096 cycles a
   trim, and the six seeds end -0.24 to -0.30 %. A fine step of 1/16 code
   in place of 1/64 spread them to -0.23 to -0.41 %, so the step is kept.
   The rest of the offset is the loop's own. With the plant alone at three
   fixed gains, the phase error's covariance with the residue vanishes
   0.11 % below the slope, against 0.025 % for the DTC's error on its own.
   Ready now comes up to 225 us after reset release (logic bench run at
   tt), and rewrite_restart waits 14,000 cycles for it.

6.19 Cold starts unready after a trim step
   With 4096 fine cycles on every trim, the four cold starts at ff_cold
   whose gain left the window after the first fine run (N = 8, 12 and 15 at
   F = 65535/65536, N = 16 at F = 0) were not ready at the end of the
   harness's 300 us, and lock_time read 300 us (model bench run of 63612a1
   at ff_cold). The fine run now steps the trim after 1024 cycles when the
   gain lies outside the window, as before, and only the last trim's run
   takes the whole 4096. Those starts are ready 252, 256 and 266 us after
   reset release at N = 8, 12 and 16 (harness runs on that run's fits), and
   the harness runs 350 us.

7. Phase-domain model and fits
==============================

7.1 Divider reload in the plant
   The plant reloaded the ratio at the VCO edge, but gs_mmd registers it
   three VCO periods before fb, so an edge just after the reference edge
   took the old ratio and the step run jumped by 1.5 ns. The plant now
   takes the ratio as the divider does.

7.2 Flop switch point read too early
   Runs of 0.9 ns ended before sign rose at ss_hot and trim 15, so the
   bisection ran to its edge. The runs now allow 2 ns over +-250 ps.

7.3 Ring periods scattered by 1.5 % at ss_hot
   The edges of ph0 are faster than one step at 50 steps a cycle, so
   straight-line crossings moved by a step. The ring is timed on a1p minus
   a1n with cubic crossings.

7.4 False DTC DNL at ff_cold
   20 ps steps put 0.7 LSB on the carries. 10 ps steps give 0.08 LSB.

7.5 Slow operating point at ff_cold
   The detector latches on refd took about 2000 gmin iterations per run.
   refd now drives copies of their input gates, and the delays agree with
   the full load within 0.05 ps.

7.6 DTC INL from single-bit levels
   Adding the bits' start levels gave +10.7 ps at code 128 where direct runs
   give -4.1 ps, so the DTC is fitted by direct runs per code.

7.7 Pump noise read from the sense resistor
   The pump noise fit read 1.75e-20 A^2/Hz, the thermal noise of its own
   1 ohm sense resistor. Read through a noiseless current-controlled source
   with both legs on, it is 4.6e-22 A^2/Hz at tt, and the model scales it by
   the pump's conducting time (about 1.7 % of the period).

7.8 DTC codes read off one ramp
   Reading every DTC code's delay off the ramp of code 255 missed full runs
   by 0.7 to 1.2 LSB at tt, so each code still runs to its refd edge.

7.9 Ring noise read from the sense resistors
   The model gave 28.2 ps of ring jitter at ss_hot and 13.8 ps at tt, from
   a free-running L(f) of -85.1 dBc/Hz at 1 MHz and 600 MHz at ss_hot. The
   ring cell's noise was read through 1 ohm sense resistors, whose 4kT/R of
   1.7e-20 A^2/Hz was about 180 times the cell's white noise, as in note
   7.7. The cell is now read through a noiseless 1 V/A source, device by
   device at 16 points of the cycle, and the fit stops if the devices do not
   add up to the cell's total. The tail devices feed both outputs and add
   coherently. L(1 MHz) now reads -104.8 dBc/Hz at ss_hot and -107.1 dBc/Hz
   at tt, and the ring term 2.92 ps at ss_hot and 2.24 ps at tt (model
   bench), mostly flicker of the tail's always-on floor device.

7.10 Mismatch sample without its DTC trim
   A sample's run fitted only the trims chosen at nominal, so sample 4 had
   no trim for its 400 MHz gain. The fits now follow gs_lms's slope-trim
   walk on the fitted full scales and fit every trim a calibration rests
   on, which is trims 2 to 6 for sample 4.

7.11 DTC codes chained in one transient
   With 3 ns of reset between codes, later codes read 47 to 98 ps short. At
   the loop's 10 ns high and 10 ns low they read 1.4 to 2.3 ps short of runs
   from the operating point, the same whatever code came before. Each code
   still runs from the operating point.

7.12 DTC step control
   Steps of 20 ps spread single codes by 1.6 ps, and step control with
   trtol 0.5 by 1.7 ps, where 10 ps spreads them by 0.04 ps. Against 5 ps
   steps the 10 ps runs read 0.65 ps long at tt and 0.51 ps at ss_hot, the
   same for every code within 0.04 and 0.013 ps, so the INL barely moves.
   The error arises at the comparator, not on the ramp. A coarser step on
   the ramp with breakpoint windows at the start edge and the comparator
   was tried (25 and 40 ps steps): ngspice shortens the step after every
   breakpoint, so the windows cost more points than the cap they replace,
   and the delays moved by 0.3 to 13 ps. The runs now stop at 0.6 of the
   supply on refd instead of 0.95, which gives the same delays with 7 %
   fewer points.

7.13 Shorter ring holds
   Holds of 2.6 periods at the preset level and 2.0 on the curves left fewer
   than two settled edges at tt, so the holds stay at 3.2 and 2.8.

7.14 DTC table of every 16 codes
   A table of every 16 codes with the carries would cut the DTC fit by
   44 %. Read off the same runs, it moved the worst spur at tt by 0.1 dB
   (-42.92 to -43.06 dBc) but at ff_cold by 3 dB (-39.06 to -36.12 dBc on
   the older fits, N = 15, F = 1/65536), where the near-integer sweep
   crosses every code. The table stays at every 8 codes. The loop benches
   fit every 32 codes at their one trim, since they read the DTC's delay and
   gain, not its INL.

7.15 No cheaper DTC run
   The every-4-code table doubles the DTC fit (21.0 against 10.5 min at
   tt, model bench), and no per-code run was found that is both cheaper
   and within about 0.3 ps of the 10 ps runs. Each run costs about 275
   Newton iterations for its operating point and first steps plus 2.9 a
   point, and 390 of the deck's 648 transistors are the plate drivers'
   kit cells. Against 5 ps steps, 20 ps steps read +1.7 to +3.0 ps and
   40 ps +10.7 to +18.2 ps, Gear-2 read worse, trtol 0.3 at 20 ps read +0.5
   to +1.2 ps for 1.3 times fewer iterations, and fine steps forced over
   the preset and the last 0.6 ns before refd read +0.06 to +0.33 ps for
   about 20 % fewer iterations. This ngspice cannot store an operating
   point for the next run. The every-code table's worst spur at tt is
   -42.51 dBc against -42.52 dBc on every 4 codes (all 18 cases within
   0.1 dB), and every 8 codes read -41.32 dBc, so CI keeps every 4 codes
   for the nominal fits. A mismatch sample keeps every 8 codes, whose
   spur errs high, to hold CI's time.

7.16 Pump charge per pulse at 20 ps steps
   At 20 ps steps the pump's zero moved from 37.2 to 16.0 ps at tt, with
   about 0.9 fC more net charge in every pulse, so the pump-pulse runs stay
   at 10 ps.

7.17 CI past its limit with every 8 codes on the extracted core
   On the extracted DTC core a DTC run took about 9.5 to 11 s under load,
   1.5 times the schematic's, and in a first CI run the three model benches
   were still in their every-8-code tables after 46 minutes, on course for
   over 120 minutes with the planted filter fault's three model runs to
   follow. That run was stopped. CI now takes every 16 codes and both
   sides of the upper carries, which moved the worst spur at tt by 0.1 dB
   and the near-integer spur at ff_cold by 3 dB against every 8 codes on
   earlier fits (note 7.14), and the settling run's cap is 130 cycles.

7.18 Shorter reference high phases in the DTC bench
   Holding ref high only about 2 ns past the slowest firing would cut
   about 14 % of the dtc bench's transient, but a code reads later after a
   shorter high phase: +1.1, +0.8 and +0.4 ps after 6, 7 and 8 ns at tt.
   full_scale_ns moved from 3.86271 to 3.86381 ns at tt and from 3.89966
   to 3.90199 ns at ss_hot, inl_ps from 7.528 to 7.102 ps at tt (dtc bench
   runs on the extracted core), so the high phases stay at 10 ns.

7.19 Pump-pulse operating points by failed gmin stepping
   At tt and ff_cold each of the 13 pump-pulse runs first ran dynamic gmin
   stepping to failure, about 13 s a run, before true gmin stepping found
   the point. The runs are alike at time zero, so one op run now finds it
   and its node voltages start every run as nodesets. The pump zero read
   37.168535 ps against 37.168536 ps at tt and 24.525850 ps at ff_cold
   before and after, and 13 runs took 68 s against about 360 s under the
   same load at tt (fits run by hand on the CI run's netlists; ss_hot, where
   gmin stepping did not fail, was not run by hand). Source stepping
   instead put gs_bbpd's sign latch in the other state at ff_cold. The
   ring, skew, drift, dtc, mmd and phases benches also fall back to gmin
   stepping, mostly at ff_cold; their cost is not measured.

7.20 DTC runs from one operating point
   At tt a DTC run spends about 3 % of its Newton iterations on its
   operating point and the rest on 10 ps steps up to the refd edge, about
   three a step, so its cost follows the code's delay. At ff_cold direct
   Newton fails and dynamic gmin stepping takes 459 to 543 iterations, a
   quarter to a third of the run. Every run now starts from nodesets of the
   code-0 operating point, found once a deck, the reference rises at 50 ps
   instead of 200 ps, and each run saves only the three nodes it writes.
   Together these cut a code-0 run's instructions by 0.0 % at tt, 0.2 % at
   ss_hot and 23.6 % at ff_cold, with every delay within 3e-5 ps (hand runs
   under valgrind on the decks of a model bench run at tt, trims 1 to 5 at
   tt and trim 4 at the other corners). The DTC fit is 84 % of the model
   bench at tt with its five samples (1842 of 2187 s), 101 runs at the
   nominal fit. Codes chained in one transient read 14.5 to 22.8 ps long
   after a 10 ns low phase and 1.4 to 1.5 ps short after 30 ns, at 1700 and
   2900 steps a code against about 450 (note 7.11), and device bypass moved
   the delays by 1.6 to 9.2 ps (note 1.13).

7.21 DTC table of every 16 codes hid the near-integer spur at tt
   On the extracted core with every 4 codes and both sides of every carry
   of the three upper bits (72 codes), the worst spur at tt is -33.18 dBc
   at N = 12, F = 1/65536, against -38.39 dBc on every 16 codes, and
   lms_settling 152.1 against 96.3 us. At ss_hot the worst spur is
   -32.61 against -32.68 dBc and at ff_cold -43.55 against -44.05 dBc. The
   DTC runs that both tables share read the same delays, and every fit
   outside the DTC was identical, so the change is the table's alone: the
   near-integer residue sweeps every code, and 16 codes apart the table
   smoothed the extracted core's bow. The CI table is now every 4 codes,
   which takes the model bench from about 13 to about 25 min a corner and a
   mismatch sample from 4 to 7 min to about 10.5 min (model bench runs
   t4_tt, t4_ss_hot, t4_ff_cold and t4_sample, three at once, against the
   clean-clone CI run of 8cc363d).

7.22 DTC tables at trims that no calibration used
   The fits walked the slope trims on the end codes' slope and ran the
   whole table at every first trim, so on the extracted core at tt they
   tabled trims 1 to 5 (360 runs with every 4 codes), while the RTL's cold
   starts rested every spur case on trims 2, 4 and 5. gs_lms steps the trim
   on its calibrated gain, which lands near the least-squares slope over
   the codes in use, and the bow puts that slope up to 1.1 % from the end
   codes' (ss_hot, trim 4, N = 12, F = 1/65536: 244.0 codes on the end
   codes, 241.3 least squares). The walk now takes its first round on the
   end codes alone, steps where they lie more than 3 % outside 169 to 241,
   and otherwise tables the trim and steps on its least-squares gain. The
   fits also follow the walks of the model bench's 18 spur settings. At
   the least-squares gain the near-integer settings at tt step down one
   trim from their first (242.9, 246.9 and 244.7 codes at trims 2, 4 and
   5), so tt tables trims 1 to 5 and ss_hot trims 2 to 5 (every-code runs
   everycode_tt and everycode_ss_hot, walk read off their tables). With one
   trim tabled and the others borrowing its bow, the spur cases within
   10 dB of the worst moved by up to 2.96 to 7.99 dB at tt and 6.31 to
   14.16 dB at ss_hot, whichever trim was tabled, so every resting trim
   keeps its own table (note 7.23 gives the method). A gain
   within 0.5 % of a window edge, such as 240.9 codes at ss_hot, trim 2,
   N = 8, F = 4097/65536, may rest on the next trim in the RTL, which then
   borrows the bow of the nearest table.

7.23 DTC table chosen at the least-squares gain
   Every code of the trims in use was run at tt and ss_hot (model bench
   runs everycode_tt and everycode_ss_hot, two at once on a machine loaded
   about 7 of 8 cores, 1280 and 1028 DTC runs in 5655 and 4576 s, about
   4.4 s a run). Each table choice was read off these runs and put through
   the model's spur functions at each case's calibrated loop, at the
   least-squares gain over codes 0 to g of its own table and 0.5 % either
   side. The figure is the largest difference from the every-code table
   over the cases within 10 dB of the worst, at the three gains.

   ============================================  =====  ========  ========
   Table                                         Codes  tt (dB)   ss_hot
   ============================================  =====  ========  ========
   every 4, both sides of the upper carries         72      0.10      0.04
   every 8                                          33      0.16      0.15
   every 16, both sides of the upper carries        24      0.60      0.45
   every 16                                         17      0.71      0.47
   every 16, every 8 below 32                       19      0.47      0.23
   every 16, every 4 below 16                       20      0.42      0.16
   every 32, every 4 below 32                       16      0.91      0.63
   ============================================  =====  ========  ========

   The every-code table reads the worst spur at -45.41, -49.42 and
   -41.38 dBc at tt (0.5 % low, least squares, 0.5 % high) and -37.70,
   -36.82 and -35.25 dBc at ss_hot, all three at N = 15, F = 65535/65536
   there. Every 16 codes with every 4 below 16 reads these within 0.34 dB,
   so it is the table now. The bow is steepest below code 16 (INL down to
   -6.9 ps at tt and -21.5 ps at ss_hot), and no carry of the upper bits
   showed more than 0.10 LSB of DNL. With five trims
   of 20 codes the DTC fit at tt took 101 runs in 434 s and the model bench
   13.1 min (run t16_tt, on the same loaded machine), where the
   every-4-code table took 25.2 min in the clean-clone CI run of 0b6dcaa.
   The fits outside the DTC took 231 s, the cold starts 98 s and the ring
   supply run 20 s. At ss_hot four tables took 81 runs in 236 s and the
   bench 9.0 min, at ff_cold four tables (trims 1 to 4, trim 5 passed on
   its end codes) 83 runs in 263 s and the bench 10.6 min (runs t16_ss_hot
   and t16_ff_cold).

   At the calibrated gains of the every-code run's own cold starts, which
   today's gs_lms leaves up to 2.8 % below the least-squares slope, the new
   table reads the worst spur at -33.12 against -33.18 dBc at tt and
   -29.80 against -29.93 dBc at ss_hot. The sign-off figure of run t16_tt
   is -38.40 dBc at N = 15, F = 1/65536 all the same, since its cold start
   calibrated N = 12, F = 1/65536 on trim 3 (197.77 codes), where the
   every-code run's stayed on trim 4 at 238.32 codes, just inside the
   window. Near the window's edge the biased gain decides the trim, and
   the spur at that gain lies on the steep side of its notch, so the
   spur row moves by several dB between runs until the gain lands on the
   least-squares slope.

7.24 Tracked gain 0.57 % below the slope at ss_hot
   With the near-integer calibration of notes 6.11 to 6.14, the cold starts
   run with the fitted jitter and the spur read at the gain that tracking
   holds after 192 wraps, the worst spur is -44.35, -37.74 and -41.49 dBc
   at tt, ss_hot and ff_cold (N = 12, F = 1/64; N = 15, F = 65535/65536;
   N = 12, F = 1/64), where the gain sits +0.353, -0.567 and +0.442 % from
   the least-squares slope over the codes in use (hand runs of the model
   bench with the every-4-code DTC table on the extracted core, against
   -33.18 and -32.61 dBc at tt and ss_hot in the clean-clone CI run of
   0b6dcaa). At ss_hot the gain is the cold start's, since tracking held
   it unchanged over the windows around 64 wraps after learning, so the
   0.57 % is the cold start's low bias of note 6.15. The spur row is met
   at the three corners; the 0.5 % of the near-integer rule is not
   (pending lms_slope).

7.25 Model bench time
   Three quarters of a model bench run at tt is its fits (hand run
   base_tt of f1df9d3, 575 of 790 s). The DTC took 309 s for 101 runs of
   about 3 s in four rounds, with tables at trims 1 to 5, and each of the
   five trims carries spur cases in the cold starts. Codes up to 245 were
   in use at trims 2, 4 and 5, and only codes 224 and 240 of trims 1 and
   3 were never used. The ring took 124 s (81 s the preset run with its
   200-period hold), the pump-pulse and flop runs 69 s, the pump legs
   40 s (each of their 55 DC points falls back to gmin stepping), the
   noise 18 s and the divider 12 s. The 24 cold starts took 92 s and
   tracking 106 s. A mismatch sample fits every block, since its cold
   start needs them all, with tables at trims 2, 4 and 5 (61 DTC runs in
   187 s), and then runs the cold starts and tracking of its 18 spur
   cases: 456 s of fits, 79 s of cold starts and 112 s of tracking, 648 s
   in all.

   Six cases of every run (F = 1/65536 and 65535/65536 at N = 8, 12 and
   15) make 94 % of the tracking's plant cycles, 192 windows of 1032
   cycles each. The deep copy of the plant for each window also copied
   the ring's tables, which took about a third of that time. The window
   copies now share the fitted tables, which no cycle writes. The plant
   reads the ring once a step rather than once for every trial crossing,
   and the DTC fit finds its operating point once for all its rounds.
   Every printed figure and every fitted parameter is unchanged to the
   last digit at tt, at ss_hot and in sample 1 (spur -42.64, -37.55 and
   -41.65 dBc). The bench took the times below in pairs of runs, the old
   code beside the new on a machine loaded about 8 of 8 cores (hand runs
   base2 and new1 at tt and ss_hot, base_s1 and new_s1 of sample 1 at tt
   on signoff's mismatch netlist).

   ============  ==========  ==========  ==========  ==========
   Run           Fits (s)    Cold (s)    Track (s)   Total (s)
   ============  ==========  ==========  ==========  ==========
   tt, old            769         103         134        1029
   tt, new            777          99          97         997
   ss_hot, old        569          96         119         800
   ss_hot, new        587          98          95         797
   sample, old        437         123         170         732
   sample, new        444         121         142         709
   ============  ==========  ==========  ==========  ==========

   Tracking is 16 to 28 % cheaper, and the whole bench 0.4 to 3 %, which is
   within the spread that the load puts on the fits. The pump legs' DC
   points kept their gmin stepping with nodesets, with itl2 of 100 and 200,
   with noopiter, with KLU and with 1 kohm pins, and the last two moved the
   currents. Saving only the written nodes did not speed the ring runs. The
   plan's 12 min a corner and 5 min a sample are not reached without
   cutting runs whose results the rows use.

   The windowed tracking never learns. Each window ends at its wrap, so it
   takes one of the jump's four reads, and 192 windows give 192 of the 512
   reads that learning needs. At these six cases tracking therefore holds
   the cold start's gain, as it did in every window at tt and in sample 1,
   and at ss_hot in note 7.24. With the three reads after the wrap run as
   well, the tracked gains moved by up to 0.34 codes and these cases' spurs
   by -3.0 to +0.2 dB, none of them the worst case of its run (tt and
   sample 1, by hand from the runs' saved plants). A wrap now counts once
   the three reads after its jump are in, so each window takes all four,
   and tests/test_lms.py checks that a window reads four times.

8. Benches and build
====================

8.1 Power bench off frequency
   The power bench ran at 793 MHz. A vctrl preset of 0.84 V gave 799.6 MHz,
   and a run more than 0.5 % from 800 MHz now prints no power. After the
   pump and bias repairs the same preset read 780 MHz in the clean-clone CI
   run, since the loop pulls vctrl during the run, and 0.867 V reads
   802.2 MHz (power bench at tt).

8.2 make test failed in a fresh clone
   Only the CI script installed the Python packages, so make test stopped on
   a missing pytest. make now builds build/venv from the pins in
   pyproject.toml before any target that needs it.

8.3 Hand run of the model bench started six benches
   signoff sim on the model bench at tt runs the five mismatch samples
   beside the nominal run. Hand runs take --samples 0.

8.4 Power bench stopped on its own initial conditions
   The clean-clone CI run after the DTC core was drawn failed its spec
   check: the power bench gave no value. A bench that simulates a drawn
   cell has the nodes below each instance of that cell renamed to the
   extracted netlist's flat names, and gs_dtc named its core instance
   xcore, the same name as the power deck's gs_core instance. The deck's
   .ic on xcore.xlpf.nzero and xcore.xring.a1p was rewritten to
   xcore.xlpf_nzero and xcore.xring_a1p, which do not exist, and ngspice
   stopped. gs_dtc's core instance is now xramp. The bench then ran at
   795.4 MHz, more than 0.5 % from 800 MHz, and printed no power: with the
   extraction refd comes later and the pump pulls vctrl lower during the
   run. Presets of 0.872, 0.873 and 0.875 V read 799.2, 823.2 and
   801.4 MHz (10.10 mW at 0.872 V), so the frequency of the 140 ns run is
   not a smooth function of the preset: the run is not settled, and the
   measuring window holds whatever pump pulses the start gives. The preset
   is 0.872 V (power bench at tt, and hand runs of its deck); a power run
   started in lock is not built (pending power_bench_start).

8.5 Flow bench over its time-out in detailed routing
   The first whole run of the flow bench (signoff sim flow, commit 1bf3414)
   stopped at its 40-minute time-out in the eighth iteration of detailed
   routing, with 6 violations left (5 met3 spacing, 1 met1 short) after
   6034, 3428, 2926, 423, 41, 6 and 6. Synthesis took 1.2 min, placement
   1.5, the clock tree 0.4 and global routing with its timing repair 6.5,
   and detailed routing the rest. Global routing had used 42 % of met1 and
   10 % of met3 at 47 % cell utilisation, so the router's first iterations
   met mostly met1 shorts. The time-out is now 60 minutes, and a lower
   utilisation or density that routes in fewer iterations is not yet tried.

8.6 Lower utilisation and density alone
   The flow bench at commit a8cc394 placed the cells at 35 % core
   utilisation and a density of 0.45 (from 40 % and 0.60). Global routing
   still used 42 % of met1 and 5 % of met3 and read -0.088 ns of setup
   slack. Detailed routing began with 5130 violations (3145 met1 shorts),
   against 6034, and still held 4009 at 60 % of its second iteration, 19
   minutes into the run, when it was stopped by hand in favour of note 8.7.
   The spread shortens each iteration (4.1 min for the first, against 5.8)
   but leaves the met1 shorts, since the global router counts met1 tracks
   that the kit cells' own met1 and the rails take.

8.7 Met1 capacity halved in global routing
   A hand run of the flow (folder build/variants/b) kept the spread of
   note 8.6, gave met1 an adjustment of 0.5 in place of the kit's 0.2 for
   every layer, and repaired setup to a 0.2 ns margin. Global routing moved
   wires to met3 (15 % used, met1 56 % of its halved capacity) and read
   +0.121 ns of setup slack. Detailed routing met 3432, 1687, 1514, 243, 13
   and 0 violations in six iterations (11.2 min after 3.6 min of pin
   access). The antenna check then found 5 nets, took 6 diodes and rerouted
   them, with a pin access of its own, in 6 min. The run was clean after
   29.9 min: synthesis 0.9, placement 1.4, clock tree 0.3, global routing
   with repair 5.4, detailed routing with the antenna pass 20.8, final
   report 0.5. These settings are in flow/config.mk and flow/fastroute.tcl
   (commit 4234b49), and the flow bench's run of them is note 8.8.

8.8 Flow bench clean
   The flow bench's run of commit 4234b49 (signoff sim flow at tt) repeated
   the hand run of note 8.7 figure for figure, with one thread and the
   same settings. It routed with no violations and no antenna violations
   and read +0.870 ns of setup slack at the slow corner and +1.534 ns at
   the fast one, +0.487 and +0.109 ns of hold slack, on the routed and
   extracted layout, in 29.3 min. The time-out stays at 60 minutes, twice
   the run. The run is still over the 20 minutes aimed at beside the other
   benches, since pin access runs three times (before global routing,
   before detailed routing and before the antenna reroute, 3.2 to 4.1 min
   each).

8.9 Setup miss of the residue-weighted LMS step
   With gs_lms's residue-weighted update the flow missed setup at the slow
   corner, by 1.245 ns in the clean-clone CI run of da39deb and by 0.962 ns
   in the flow bench run of f1df9d3 (50.9 min). The failing path ran from
   the last stage of the residue delay through the residue's distance from
   one half, its 17 by 16 multiply by the sign less its mean, and the 32-bit
   saturating add into gain_fine, all in one rising-edge cycle. After
   placement the multiply took about 11 ns of the 20 ns cycle and the add
   about 8.6 ns. The timing repair after global routing upsized 615 cells
   and added 122 buffers and still left the path failing, with 114277 um2 of
   cells.

   The mean and the residue of a cycle are both known a cycle earlier, so
   gs_lms now takes the residue one stage ahead of the sign and registers the
   product of the next mean and the next distance. In the sign's cycle the
   step is that product for a sign of zero, and 2^16 times the distance less
   it for a sign of one. This equals the former product exactly, so the
   update keeps its value and its cycle, and the NumPy form of the tracking
   rule is unchanged. The former and the new gs_lms gave the same gain and
   outputs on every cycle of 800000 cycles of random stimulus, and the logic
   bench at tt gave the same result for every case as before the change (runs
   of f1df9d3 and 373f907). The flow bench run of dbb5853 routed with no
   violations and read +0.335 ns of setup slack at the slow corner (a host
   bus path, paddr to prdata) and +1.820 ns at the fast one, and +0.483 and
   +0.107 ns of hold slack, on the routed and extracted layout, with 103920
   um2 of cells, in 53.7 min.

8.10 Flow bench time with the weighted LMS step
   The flow bench run of dbb5853, with the step's product registered a cycle
   ahead, took 53.7 min on one thread against the bench's 60-minute time-out.
   Detailed routing took 39.0 min of it. Its iterations met 5009, 2495, 2159,
   217, 74, 41, 41 and 0 violations, mostly met1 shorts and spacing, in 26.9
   min, and the antenna reroute of one net ran pin access again (5.2 min, as
   before global routing and before detailed routing).

   Global routing now takes 65 % of met1's tracks out of its capacity in
   place of 50 %, so met3 takes 24 % of its capacity against 12 %. Detailed
   routing then met 3583, 1420, 1280, 128, 2 and 0 violations in 14.4 min,
   though two antenna reroutes (5 nets, then 1) took 6.9 min each. The flow
   bench run of 12eb6c9 read +0.371 ns of setup slack at the slow corner and
   +1.460 ns at the fast one, and +0.382 and +0.109 ns of hold slack, with
   104434 um2 of cells, in 42.5 min. A hand run of the same files gave the
   same figures in 46.8 min, since the machine was shared with other benches.

   The core utilisation is now 30 % in place of 35 % (die 284900 um2 against
   244347 um2). A hand run of 12eb6c9 with that change routed in five
   iterations (3462, 1261, 1085, 91 and 0 violations, 11.4 min) and one
   antenna reroute of 5 nets (5.9 min). It read +0.434 and +1.862 ns of setup
   slack at the slow and fast corners and +0.426 and +0.105 ns of hold slack,
   with 106287 um2 of cells, in 35.3 min. Synthesis took 1.2 min, placement
   1.6, the clock tree 0.7, global routing 7.9 and detailed routing 22.6. Pin
   access still runs once before global routing, once before detailed routing
   and once for each antenna reroute, about 4.5 min each, so an extra reroute
   adds some 6 min. No constraint, corner, derate or margin was changed.

8.11 CI time
   The clean-clone CI run of da39deb took 76 minutes for its spec phase on
   8 cores, and the planted lock-detector fault reran the whole logic bench
   (about 10 minutes) after it. The fault is now caught by the logic bench's
   falling_edge_count case alone, run by a command of its own on a clean
   and a planted copy (about 5 s each). The ring's open bank plates, now tied
   to their nodes (note 2.8), let the ring fit hold band 15 for 40 periods
   in place of 200, and the DTC core drawn by function carries 1100 fF of
   wiring in place of 1700 fF. With these the clean-clone CI run of 782193e
   took 48.2 minutes and 259 core-minutes of processor time. The loop
   bench's settling run took 10.0 to 14.0 min a corner against 21.8 to
   26.5 min (loop bench runs of 39bc127), and the model bench 9.4 to
   11.5 min a corner and 7.4 to 9.0 min a sample against 13 to 14 and 9.2
   to 11.5. The flow started 15 minutes into the run and took 29.8 minutes,
   the last bench to end. The release's 240 core-minutes are not reached.


9. Layout
=========

9.1 MIM spacing set the DAC pitch
   KLayout's rule capm.2b wants 1.2 um between the bottom-plate regions of
   any two units, even on one plate, and Magic's capm.11 wants 1.34 um from
   a top plate to other met3, so a 3.0 um pitch failed both once row 8 put
   its via2 beside each unit. The pitch is 3.32 um, and row 8's via2 sits
   on a small tongue of each plate.

9.2 Via2 under a top plate
   Magic refuses via2 under a MIM top plate (capm.8), so the slice feeds
   land in the gap between two units of one plate.

9.3 Driver rows too close
   Kit cells on a 3.0 um row pitch put their rail contacts 0.11 um apart.
   The rows are bridged with met1, li1, nwell, hvtp and the implants, which
   the kit cells leave 0.28 to 0.6 um short.

9.4 Latch-up distance on long fingers
   Fingers of 20 um with a tap on one side failed Magic's LU.2, so fingers
   are split to 12 um at most.

9.5 Notched channel tracks
   Via pads taller than a 0.3 um track left notches between two vias of one
   net (m3.2). Tracks are 0.33 um and the pads no taller.

9.6 Floating dummy ring
   LVS passed, since a dummy with both plates on one net is dropped, but the
   extraction held a node tied only through capacitors, and every operating
   point of the DTC bench went through failed gmin and source stepping (two
   transients in 23 minutes at tt). The ring is tied to vss, and each
   corner then took 13 to 16 minutes.

9.7 Kit pins on one column
   nor3_1's C and Y pins share an x, so one of them leaves on a short met1
   jog.

9.8 Untapped well at the end of the logic row
   When the first inverter moved down beside the comparator pfet, the tap
   cell that had closed the logic row was left 1.4 um beyond the last cell,
   so LVS found a well on no net and DRC an nwell gap under 1.27 um (first
   DRC and LVS run of the hand-placed core). The tap now abuts the last
   cell.

9.9 Kit row implant against the trim row's taps
   The bias and trim row's body taps stood 0.27 um above the kit cells'
   psdm, under the 0.38 um of psdm.1, in the same run. The trim row was
   raised by 0.4 um.

9.10 npc short of the poly contacts
   Each gate bar's npc reached only 15 nm beyond its outer poly contacts,
   under the 0.1 um of licon.15, at 104 contacts. Neither DRC deck of the
   core's configuration reports that rule here, so it passed sign-off. The
   kit's sky130A.lydrc with its front-end rules on finds it. The npc now
   reaches 0.1 um beyond every contact, and the npc of xpc and xrp, whose
   gate pads face each other 0.23 um apart, is drawn as one to keep npc.2.
