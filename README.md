# gazestrobe

gazestrobe is a fractional-N clock synthesizer IP for the DRAM interface of a
SKY130 controller chip. It makes 400 to 800 MHz from a 50 MHz reference and
delivers eight phases at 45 degrees for clock and strobe placement. A
constant-slope digital-to-time converter (DTC) delays the reference by the
quantization error of a first-order accumulator, so the phase detector sees
almost no fractional error. A bang-bang sampling flop gives the sign for the
offset, DTC gain and loop-gain calibrations. Every circuit runs from one
1.8 V supply (1.71 to 1.89 V) from -40 to 125 C.

```
 ref ─► gs_dtc ──refd──► gs_pfd ─up/dn─► gs_cp ─► gs_lpf ─vctrl─► gs_ring ─ph[7:0]─► gs_buf x8 ─► clk[7:0]
          ▲  ▲            ▲   │               ▲                     ▲   │
          │  │            │   └─► gs_bbpd ─sign                band │   │ ph0 (ph1..ph7: gs_mmdload)
 gs_bias ─┘  │ code[7:0]  │fb                                       │   ▼
 (ramp, cp)  │ trim[2:0]  └──────────────────────────── gs_mmd ◄─ ratio[4:0]
             └──────────── gs_accum (SystemVerilog, launched on the falling edge of ref)
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, one block a
file, with the reasons for their sizes beside the devices. `gs_core` wires
them together with the kit-cell drivers of their digital inputs. gs_dtc
joins two leaves: gs_dtc_core (the ramp, comparator and capacitor DAC),
drawn by the klayout.db script `layout/gs_dtc_core.py` and simulated from its
extraction in every bench, and gs_dtc_ctl (mode and trim decoding). The
control logic (gs_ctrl, with the register block, start-up sequencer, band
search, lock detector, accumulator, gain LMS and loop-gain calibration) is
synthesisable SystemVerilog in `rtl/`. gs_ctrl runs inside the closed-loop
decks through d_cosim and Icarus Verilog, and the whole logic is tested in
`tb/` around the phase-domain model of `model/`.

## Results

The figures below come from one `signoff run` of each configuration in a
clean clone, the CI run of commit 782193e. The corners are tt
(1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C) and ff_cold (ff,
1.89 V, -40 C, low R and C). Rows with a temperature sweep give the worst of
-40, 27 and 125 C. Each row is given as signoff judges it, by its name in
the locked limits or in `signoff/gazestrobe.toml`, with its figure, its limit
and the worst value at each corner. The DTC core (gs_dtc_core) is simulated
from its extraction wherever it appears, and every other block from its
schematic. The model rows come from the phase-domain model fitted at each
corner, the loop rows from the settling run (loop) and the ten transistor
cycles (loop_tran), and the others from transistor benches of the blocks.
A row held at one corner leaves the other cells empty, and spur_mismatch is
the worst of five mismatch samples at tt. "pending" marks a row listed in
`signoff/pending`. The table is written by `doc/results_table.py` from the
run's `build/signoff/gazestrobe/spec/values.csv`.

In that run the model bench read the worst spur at -39.99, -35.25 and
-41.17 dBc at tt, ss_hot and ff_cold and -39.06 dBc in the worst of five
mismatch samples, each at the gain that tracking holds. The settling run
held from cycles 79, 94 and 71, and the ten transistor cycles read
step_error_pct 14.06, 14.43 and 9.93 %. The flow routed with no violations
and +0.621 ns of setup slack and +0.106 ns of hold slack. Two rows failed:
drift_reach, which is pending, and dtc_full_scale_cold, whose 5.430 ns at
ss_hot (against 5.4 ns) came from the DTC core drawn by function and was
not on the pending list in that run, so the run ended SIGNOFF FAIL. The row
is pending now, and CI has not been run again since.

The rows are given in the following table.

| Row | Limit | Unit | tt | ss_hot | ff_cold | Bench | Verdict |
|---|---|---|---|---|---|---|---|
| lock_time | at most 20 | us | 14.83 | 14.82 | 14.82 | model | met |
| bandwidth | 1.5 to 2.5 | MHz | 2.169 | 2.22 | 2.214 | model | met |
| peaking | at most 2 | dB | 1.358 | 1.066 | 1.707 | model | met |
| range_low | at most 400 | MHz | 241.5 | 153.5 | 368.9 | ring | met |
| range_high | at least 800 | MHz | 1385 | 1006 | 1851 | ring | met |
| band_overlap | at least 8 | % | 115.1 | 124.9 | 105.3 | ring | met |
| dtc_full_scale | 2.6 to 5.4 | ns | 4.067 | 4.061 | 3.783 | dtc | met |
| dtc_trimmed_range | at least 2.5 | ns | 2.762 | 2.766 | 2.566 | dtc | met |
| lms_settling | at most 200 | us | 39.14 | 45.54 | 76.26 | model | met |
| spur | at most -35 | dBc | -39.99 | -35.25 | -41.17 | model | met |
| spur_mismatch | at most -35 | dBc | -39.06 |  |  | model | met |
| jitter | at most 15 | ps | 4.574 | 6.935 | 3.395 | model | met |
| jitter_stretch | at most 12 (stretch) | ps | 4.574 | 6.935 | 3.395 | model | met (stretch) |
| power | at most 22 | mW | 10.29 |  |  | power | met |
| lock_typical | at least 1 |  | 1 |  |  | loop | met |
| lock_corners | at least 1 |  | 1 | 1 | 1 | loop | met |
| step_agreement | at most 20 | % | 8.72 | 6.57 | 9.88 | loop | met |
| step_agreement_transistors | at most 20 | % | 14.06 | 14.43 | 9.93 | loop_tran | met |
| pattern_agreement | at most 5 | ps | 3.85 | 2.62 | 2.29 | loop | met |
| logic_bench | at most 0 |  | 0 |  |  | logic | met |
| logic_reset | at most 0 |  | 0 |  |  | logic | met |
| flow_violations | at most 0 |  | 0 |  |  | flow | met |
| flow_setup | at least 0 | ns | 0.6205 |  |  | flow | met |
| flow_hold | at least 0 | ns | 0.1061 |  |  | flow | met |
| logic_area | printed (stretch) | um2 | 1.048e+05 |  |  | flow | met (stretch) |
| transistor_count | at least 1 |  | 1 | 1 | 1 | loop_tran | met |
| transistor_correction | at least 1 |  | 1 | 1 | 1 | loop_tran | met |
| ring_start_hold | at most 0.05 | % | 0 | 0.0001 | 0.0005 | ring_step | met |
| ring_band_step_hold | at most 0.05 | % | 0.0002 | 0.0009 | 0.0001 | ring_step | met |
| phase_spacing | at most 5 | deg | 0.69 | 0.68 | 0.73 | phases | met |
| phase_order | at least 1 |  | 1 | 1 | 1 | phases | met |
| drift_reach | at least 0 | % | -0.4765 | -0.8093 | -3.948 | drift | missed at tt, ss_hot, ff_cold, pending |
| divider_count | at most 0 |  | 0 | 0 | 0 | mmd | met |
| divider_speed | at least 1 |  | 1 | 1 | 1 | mmd | met |
| skew_trimmed | -5 to 5 (stretch) | ps | -1.522 | 1.849 | 1.599 | skew | met (stretch) |
| skew_untrimmed | printed (stretch) | ps | -44.88 | -64.48 | -31.97 | skew | met (stretch) |
| pump_mismatch | at most 1 (stretch) | % | 0.1927 | 0.256 | 0.1501 | skew | met (stretch) |
| preset_settle | at most 1 | us | 0.7008 | 0.9317 | 0.5291 | preset | met |
| preset_kick | -2 to 2 | mV | 0.3254 | 0.7055 | 0.1042 | preset | met |
| preset_leakage | at most 5 | nA | 1.608 | 1.204 | 2.193 | preset | met |
| lpf_pole_tt | 3.2 to 13.6 | MHz | 6.732 |  |  | lpf | met |
| lpf_pole_ss_hot | 3 to 11.5 | MHz |  | 5.065 |  | lpf | met |
| lpf_pole_ff_cold | 5.2 to 12.8 | MHz |  |  | 9.084 | lpf | met |
| lpf_zero_tt | at most 350 | kHz | 266 |  |  | lpf | met |
| lpf_zero_ss_hot | at most 320 | kHz |  | 200 |  | lpf | met |
| lpf_zero_ff_cold | 105 to 375 | kHz |  |  | 357.2 | lpf | met |
| lpf_fit | at most 2 | % | 0.4562 | 0.805 | 0.3659 | lpf | met |
| behavioural_lock | at least 1 |  | 1 |  |  | loop_beh | met |
| dtc_full_scale_cold | 2.6 to 5.4 | ns | 4.565 | 5.43 | 3.781 | bias | missed at ss_hot, pending |
| dtc_full_scale_hot | 2.6 to 5.4 | ns | 3.552 | 4.062 | 3.175 | bias | met |
| ramp_temperature_law | -0.2 to 0.2 (stretch) |  | -0.4687 | -0.5424 | -0.3266 | bias | missed at tt, ss_hot, ff_cold (stretch) |
| bias_startup | at most 1 | us | 0.719 | 0.8921 | 0.5781 | startup | met |
| bias_zero_start | at most 1 | us | 0.7192 | 0.8965 | 0.5784 | startup | met |
| bias_ramp_start | at most 2 | us | 1.548 | 1.736 | 1.401 | startup | met |

The DTC core's own configuration, `signoff/gs_dtc_core.toml`, judges the
drawn core alone: zero DRC errors in the kit's KLayout deck and in Magic's
full rules, an LVS match by Magic and Netgen, capacitance-only extraction,
and the row dtc_trimmed_range on the DTC bench with the core extracted.
The kit's KLayout deck checks the npc enclosure of poly contacts only
inside areaid:core, and Magic's rules passed this core with that enclosure
15 nm short, so `make test` checks the periphery rule licon.15 (0.1 um) on
the drawn core with `benches/npc_enclosure.py`.
In its run of c321038, on the layout placed by hand by function, it ended
SIGNOFF PASS, with a drawn area of 11224 um2 (86.0 by 130.5 um) and 1100 fF
of wiring capacitance. The schematic figures come from `signoff sim
signoff/gazestrobe.toml dtc` runs on the schematic core with its estimated
wire loads, before it was drawn, and the extracted ones from the DTC core's
configuration in that run. The extraction adds 0.5 to 0.6 ns to the code-0
delay and raises the INL at trim 0 from 2 to 5 ps to 5 to 9 ps, against 14
to 16 ps with the earlier layout placed by rows. cmp now carries 18.5 fF of
wiring and r 40.7 fF (pending rows dtc_inl and dtc_core_wiring).

The DTC's figures on the schematic and on the extraction are given in the
following table, each from the DTC bench.

| Figure | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|
| Full scale, trim 0 (ns) | 3.864 | 4.067 | 3.880 | 4.061 | 3.573 | 3.783 |
| Code-0 delay, trim 0 (ns) | 2.460 | 3.004 | 2.764 | 3.372 | 1.895 | 2.367 |
| INL at codes 64, 128 and 192, trim 0 (ps) | 2.16 | 5.33 | 4.95 | 8.60 | 1.80 | 6.70 |
| Range at the 400 MHz trim (ns) | 2.632 | 2.762 | 2.654 | 2.766 | 3.015 | 2.566 |
| Trim chosen for 400 MHz | 2 | 2 | 2 | 2 | 1 | 2 |
| INL at that trim (ps) | 4.50 | 8.06 | 8.82 | 15.91 | 2.66 | 7.83 |

A settling run on transistors alone would take over 30 minutes a corner,
so the specification's two runs serve in its place. Both take their presets
(band, vctrl, DTC trim and gain, pump code and sampling-flop trim) from the
model's cold start at their own corner, with the loop-gain target at
gs_regs' reset value of 13, and run gs_ctrl through d_cosim from the
calibrated tracking state. The loop bench's settling run has every block on
transistors except the oscillator, a d_osc on the ring's fitted tuning
curve, and the divider, an XSPICE state table with the divider bench's
delay that drives fb through a kit buf_4. It starts 1 ns off and goes on in
steps of 5 reference cycles, up to 150, until 20 cycles hold the phase error
averaged over four cycles (the fractional period at F = 1/4) within 20 ps
peak to peak, with a mean within 20 ps of the model's static error, a trend
of at most 10 ps and equal counts, and the next 20 cycles hold as well; the
lock rows read that decision. The DTC's four-cycle pattern over those 40
cycles is compared with the model's (pattern_agreement), the model's DTC
corrected per code from a 16-cycle run of the DTC alone in the loop's own
code order. The loop_tran bench runs ten cycles on transistors alone, with the
ring started from the settled state that the ring fit keeps, at the model's
lock vctrl with a 0.5 ns error, and checks that each divider cycle counts
the ratio that gs_ctrl set for it and that the pump pulls the error the
right way. The model, started from each run's own state, is compared with
both (rows step_agreement and step_agreement_transistors); only the second
comparison sees the real ring's gain. The lock transient plot
(`doc/plots/lock_transient.png`) is the settling run at tt. The ring's
tuning curves at tt are in `doc/plots/ring_bands.png`, the model's phase
noise by source at tt in `doc/plots/phase_noise.png`, and the drawn DTC core
in `doc/plots/gs_dtc_core.png`.

The model figures come from the phase-domain model in `model/`, fitted at
each corner by the model bench to short transistor runs of the leaf blocks,
with the control logic's RTL running its cold start in Icarus under cocotb
around the model's plant. Jitter is an estimate from simulated sensitivities
and device noise. Every bench runs its own fit decks, and no bench reads
another's runs. The DTC table takes every 16 codes and every 4 below 16,
at the trims on which the slope trim walks rest. Read off every-code runs
of the extracted core at tt and ss_hot, at the least-squares gain and 0.5 %
either side of it, this table reads each spur case within 10 dB of the
worst within 0.42 dB of the every-code table (failure note 7.23).

The logic figures come from the logic bench, the RTL in Icarus around the
model on fitted parameters copied from model bench runs (`tests/cases`), the
whole case list on the tt fits and four cold starts on the ss_hot and
ff_cold fits.

The flow rows come from the flow bench, gs_ctrl through the stock
OpenROAD flow at its slow and fast corners. The table above predates its
first clean run. The bench's run of commit 4234b49 (`signoff sim` at tt)
routed with no violations in 29.3 minutes and read +0.870 ns of setup
slack and +0.109 ns of hold slack at the worse corner (datasheet section
6.4).

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints. The crossings and the band re-run are not built yet.

## Commands

The main job fits the blocks at the typical corner, runs the control logic's
cold start around the model, then the settling run from the calibrated state
it reaches, compares the loop's phase step with the model's, and writes the
lock transient to `doc/plots/lock_transient.png`:

    make loop

It took 40 minutes at tt with other runs on the machine (loop bench run
a1_tt). While signoff runs, it prints each stage from the bench's log as
the stage starts (block fits, cold start, the DTC in periodic running, the
settling run every 5 cycles, the model's step) with each stage's time.

The tests (the build of the logic images, the DTC core's GDS and the pytest
suite) run with:

    make test

`make transistors` runs the ten transistor cycles at tt, `make flow` the
control logic through the stock OpenROAD flow on one thread (about 30
minutes), `make signoff` the whole sign-off, `make behavioural` the behavioural bring-up loop, `make
layout` the DTC core's GDS and picture, `make area` the area table and
`make dtc-table` the model bench at tt on the every-code DTC table, which
prints each spur case's difference from the CI table. Each of these targets
first makes `build/venv` with the Python packages pinned in
`pyproject.toml` (NumPy 2.4.6, SciPy 1.17.1, Matplotlib 3.11.2, KLayout
0.30.12, pytest 9.2.0 and cocotb 2.1.0), and does so again only when the
pins change.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, the
sky130A kit under `$PDK_ROOT`, Python 3.11 or newer with the packages above,
the machine's OpenROAD flow scripts under `$FLOW_HOME` (with their
OpenROAD, and Yosys reading the RTL through its built-in read_slang), and
`signoff`, the project's sign-off tool. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list. The DTC core's layout script runs on the
machine's KLayout Python where `PYTHON_EXE` names one, and on the venv's
klayout module otherwise.

`.ci/run` installs what it uses, runs `make test`, runs `signoff run` on
every configuration in `signoff/` side by side, each with its log in
`build/ci/`, and prints the pending list. The CI run of commit 782193e, in
a clean clone with an empty home, took 48.2 minutes on 8 cores and
259 core-minutes of processor time: `make test` passed its 514 tests,
`signoff/gazestrobe.toml` ended SIGNOFF FAIL after 47 minutes on the
unpended row dtc_full_scale_cold (every other failing row pending, all
three planted faults caught) and `signoff/gs_dtc_core.toml` SIGNOFF PASS
after 5.5 minutes. The benches' times in that run, one core a run, from
the first and last file of each run folder, are given in the following
table, which `doc/times_table.py` writes from the run folders.

| Bench | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| model | 8 | 70 | 11 (ff_cold) |
| loop | 3 | 50 | 19 (ff_cold) |
| flow | 1 | 30 | 30 (tt) |
| loop_tran | 3 | 22 | 8 (ff_cold) |
| ring_step | 3 | 15 | 7 (ff_cold) |
| dtc | 3 | 14 | 5 (tt) |
| ring | 3 | 12 | 5 (ff_cold) |
| skew | 3 | 10 | 4 (ff_cold) |
| mmd | 3 | 9 | 3 (ff_cold) |
| logic | 1 | 8 | 8 (tt) |
| drift | 3 | 5 | 2 (ff_cold) |
| fault ring_tap_sides | 3 | 4 | 1 (ff_cold) |
| phases | 3 | 4 | 1 (ff_cold) |
| power | 1 | 2 | 2 (tt) |
| startup | 9 | 2 | 0 (ss_hot_temp_-40) |
| bias | 3 | 2 | 1 (ff_cold) |
| preset | 3 | 0 | 0 (ff_cold) |
| loop_beh | 1 | 0 | 0 (tt) |
| lpf | 3 | 0 | 0 (tt) |
| fault lpf_c2_plates | 1 | 0 | 0 (tt) |
| dtc (gs_dtc_core configuration) | 3 | 15 | 5 (ff_cold) |
| total | | 274 | |

## Documents

- `doc/datasheet.rst`: the design, its ports, the logic rules, the loop runs, the area, the noise and the known departures.
- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
