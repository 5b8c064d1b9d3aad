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
them together with the kit-cell drivers of their digital inputs. The control
logic (gs_ctrl, with the register block, start-up sequencer, band search,
lock detector, accumulator, gain LMS and loop-gain calibration) is
synthesisable SystemVerilog in `rtl/`. gs_ctrl runs inside the closed-loop
decks through d_cosim and Icarus Verilog, and the whole logic is tested in
`tb/` around the phase-domain model of `model/`.

## Results

The figures below are from the schematic (no block is drawn yet). They come
from one `signoff run signoff/gazestrobe.toml` in a clean clone (the CI run
of this version), bench and corner as named. The corners are tt (1.8 V, 27 C), ss_hot (ss,
1.71 V, 125 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C).
Rows with a temperature sweep give the worst of -40, 27 and 125 C.

The figures are given in the following table, worst value per corner.

| Figure | Limit | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest ring frequency (MHz) | at most 400 | 243.4 | 154.7 | 372.2 | ring | schematic |
| Highest ring frequency (MHz) | at least 800 | 1457.0 | 1061.6 | 1948.5 | ring | schematic |
| Worst overlap of adjacent bands (%) | at least 8 | 113.4 | 121.6 | 104.6 | ring | schematic |
| DTC full scale, trim 0 (ns) | 2.6 to 5.4 | 4.19 | 4.20 | 3.87 | dtc | schematic |
| DTC range at the 400 MHz trim (ns) | at least 2.5 | 2.85 | 2.87 | 2.63 | dtc | schematic |
| DTC full scale at -40 C (ns) | 2.6 to 5.4 | 4.70 | 5.61 (missed) | 3.88 | bias | schematic |
| DTC full scale at 125 C (ns) | 2.6 to 5.4 | 3.66 | 4.20 | 3.25 | bias | schematic |
| Bias settling from en, 1 % (us) | at most 1 | 0.72 | 0.90 | 0.58 | startup | schematic |
| Bias settling from every node at 0 V (us) | at most 1 | 0.72 | 0.90 | 0.58 | startup | schematic |
| Bias settling on a 1 us supply ramp (us) | at most 2 | 1.55 | 1.74 | 1.40 | startup | schematic |
| Filter preset to 1 %, from 0 V and both rails (us) | at most 1 | 0.70 | 0.93 | 0.53 | preset | schematic |
| Power at 800 MHz, N = 15, F = 65535/65536 (mW) | at most 22 | 10.03 | | | power | schematic |
| Settling run locked, N = 12, F = 1/4, from the cold-start presets | 1 | 1 | 1 | 1 | loop | schematic, ring and divider behavioural |
| Settling run phase error over its last 20 cycles, peak to peak (ps) | under 100 | 94.8 | 56.4 | 90.0 | loop | schematic, ring and divider behavioural |
| Phase step, model against the settling run (%) | at most 20 | 14.8 | 9.1 | 10.2 | loop | model and schematic |
| Ten cycles on transistors: each divider cycle counts its ratio | 1 | 1 | 1 | 1 | loop_tran | schematic |
| Ten cycles on transistors: first vctrl step (mV), error left of 0.5 ns | against the error, under 1 | -1.92, 0.20 | -1.54, 0.84 | -2.66, 0.06 | loop_tran | schematic |
| Phase spacing error of the eight outputs (deg) | at most 5 | 0.59 | 0.58 | 0.67 | phases | schematic |
| Drift margin, band chosen at the preset of one extreme (%) | at least 0 | -2.33 (missed) | 0.23 | -3.10 (missed) | drift | schematic |
| Divider cycles of the wrong length | 0 | 0 | 0 | 0 | mmd | schematic |
| Sampling flop against pump zero, best trim (ps) | within 5 (stretch) | -1.52 | 1.85 | 1.60 | skew | schematic |
| Pump up/down mismatch, vctrl 0.4 to 1.3 V (%) | at most 1 (stretch) | 0.19 | 0.26 | 0.15 | skew | schematic |
| Lock flag after reset release (us) | at most 20 | 14.82 | 14.83 | 14.82 | model | model |
| Closed-loop bandwidth, worst of N = 8, 12, 16 (MHz) | 1.5 to 2.5 | 2.23 | 2.30 | 2.24 | model | model |
| Closed-loop peaking (dB) | at most 2 | 1.33 | 1.10 | 1.77 | model | model |
| Calibrated pump code, margin to the DAC ends (%) | at least 20 | 13, 44.3 | 5, 23.3 | 23, 58.4 | model | model |
| LMS settling of the DTC gain to 2 % (us) | at most 200 | 35.0 | 28.5 | 140.4 | model | model |
| Worst fractional spur (dBc) | at most -35 | -41.3 | -37.9 | -33.8 (missed) | model | model |
| Worst spur, five mismatch samples at tt (dBc) | at most -35 | -41.4 to -43.1 | | | model | model |
| Integrated jitter, 10 kHz to 25 MHz, estimate (ps) | at most 15 | 4.64 | 6.22 | 3.55 | model | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | 0 (four cold starts) | 0 (four cold starts) | logic | RTL |

A settling run on transistors alone would take over 30 minutes a corner
(34 cycles took 30 minutes at tt, and the model settles to 10 ps in 70 to
95 cycles), so the specification's two runs serve in its place (failure
note 1.19). Both take their presets (band, vctrl, DTC trim and gain, pump
code and sampling-flop trim) from the model's cold start at their own
corner, and run gs_ctrl through d_cosim from the calibrated tracking state.
The loop bench's settling run has every block on transistors except the
oscillator, a d_osc on the ring's fitted tuning curve, and the divider, an
XSPICE state table with the divider bench's delay that drives fb through a
kit buf_4, as gs_mmd's retiming flop drives it. It starts 1 ns off and
runs 60 reference cycles; the lock rows and the model's step comparison
read it. The loop_tran bench runs ten cycles on transistors alone, started
at the model's lock vctrl with a 0.5 ns error, and checks that each divider
cycle counts the ratio that gs_ctrl set for it and that the pump pulls the
error the right way. The lock transient plot (`doc/plots/lock_transient.png`)
is the settling run at tt. The ring's tuning curves at tt are in
`doc/plots/ring_bands.png`, and the model's phase noise by source at tt in
`doc/plots/phase_noise.png`.

The model figures come from the phase-domain model in `model/`, fitted at
each corner by the model bench to short transistor runs of the leaf blocks,
with the control logic's RTL running its cold start in Icarus under cocotb
around the model's plant. Jitter is an estimate from simulated sensitivities
and device noise. A fit deck whose inputs (deck, models, the subcircuits it
reaches, .spiceinit and ngspice) match a kept run takes that run's files, so
the loop benches and the planted filter fault reuse the model bench's runs
of the same corner. The logic figures come from the logic bench, the RTL in
Icarus around the model on fitted parameters copied from model bench runs
on these circuits (`tests/cases`), the whole case list on the tt fits and
four cold starts on the ss_hot and ff_cold fits.

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints. The DTC layout and the logic flow are not built yet.

## Commands

The main job fits the blocks at the typical corner, runs the control logic's
cold start around the model, then the settling run from the calibrated state
it reaches, compares the loop's phase step with the model's, and writes the
lock transient to `doc/plots/lock_transient.png`:

    make loop

The tests (the build of the logic images and the pytest suite) run with:

    make test

`make transistors` runs the ten transistor cycles at tt, `make signoff` the
whole sign-off, and `make behavioural` the behavioural bring-up loop. Each of these targets first makes `build/venv`
with the Python packages pinned in `pyproject.toml` (NumPy 2.4.6, SciPy
1.17.1, Matplotlib 3.11.2, pytest 9.2.0 and cocotb 2.1.0), and does so again
only when the pins change.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, the
sky130A kit under `$PDK_ROOT`, Python 3.11 or newer with NumPy, SciPy, Matplotlib,
pytest and cocotb, and `signoff`, the project's sign-off tool. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

`.ci/run` installs what it uses, runs `make test`, runs `signoff run` on
every configuration in `signoff/` side by side, each with its log in
`build/ci/`, and prints the pending list. On 8 cores the whole run of this
version, in a clean clone with an empty HOME, took 64 minutes and ended
SIGNOFF OPEN: `signoff run` 62 minutes, of which the spec check 56 and the
planted faults 6. That is over the 60-minute budget and the specification's
aim of 30 (pending rows ci_time and model_time). The benches' times in that
run, from their run folders, are given in the following table.

| Bench | Runs | Core-minutes | Longest run (min) | Time-out (min) |
|---|---|---|---|---|
| model, with five mismatch samples | 8 | 155 | 29 | 80 |
| loop (settling run) | 3 | 44 | 18 | 60 |
| dtc | 3 | 38 | 14 | 50 |
| loop_tran (ten transistor cycles) | 3 | 38 | 16 | 60 |
| mmd | 3 | 37 | 13 | 40 |
| skew | 3 | 34 | 12 | 45 |
| ring | 3 | 28 | 12 | 45 |
| drift | 3 | 18 | 6 | 50 |
| phases | 3 | 14 | 6 | 30 |
| power | 1 | 8 | 8 | 40 |
| bias | 3 | 8 | 3 | 30 |
| startup | 9 | 8 | 1 | 5 |
| logic | 1 | 7 | 7 | 30 |
| preset, loop_beh | 4 | 2 | 1 | 5 |
| fault lpf_c2_plates (model at three corners, 12 fit runs reused each) | 3 | 15 | 6 | 80 |
| fault lock_sample_rising (logic) | 1 | 5 | 5 | 30 |

## Documents

- `doc/datasheet.rst`: the design, its ports, the logic rules and the results.
- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
