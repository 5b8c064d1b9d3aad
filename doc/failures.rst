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

5. Divider
==========

5.1 False edge in the TSPC flip-flops
   Ratio 13 divided by 12, because an input falling while ck was high shared
   the charge of the input stack onto the internal node. The clock pMOS now
   sits next to that node.

5.2 fb load underestimated
   The core puts 30 fF of wiring on fb, which the first 10 fF estimate left
   out. The bench now loads fb with 40 fF and fb is retimed by a dfxtp_4.
