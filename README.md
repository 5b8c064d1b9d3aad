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
synthesisable SystemVerilog in `rtl/`. The accumulator runs inside the
transistor loop through d_cosim and Icarus Verilog, and the whole logic is
tested in `tb/` around the phase-domain model of `model/`.

## Results

The figures below are from the schematic (no block is drawn yet) and come
from the sign-off run `signoff run signoff/gazestrobe.toml`, bench and corner
as named. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R
and C) and ff_cold (ff, 1.89 V, -40 C, low R and C).

The figures are given in the following table, worst value per corner.

| Figure | Limit | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest ring frequency (MHz) | at most 400 | 243.4 | 154.7 | 372.2 | ring | schematic |
| Highest ring frequency (MHz) | at least 800 | 1458.2 | 1062.2 | 1950.1 | ring | schematic |
| Worst overlap of adjacent bands (%) | at least 8 | 113.6 | 121.8 | 104.9 | ring | schematic |
| DTC full scale, trim 0 (ns) | 2.6 to 5.4 | 4.19 | 4.13 | 3.95 | dtc | schematic |
| DTC range at the 400 MHz trim (ns) | at least 2.5 | 2.85 | 2.83 | 2.68 | dtc | schematic |
| DTC full scale at -40 C (ns) | 2.6 to 5.4 | 4.78 | 5.68 (missed) | 3.95 | bias | schematic |
| DTC full scale at 125 C (ns) | 2.6 to 5.4 | 3.61 | 4.13 | 3.24 | bias | schematic |
| Power at 793 MHz, N = 15, F = 65535/65536 (mW) | at most 22 | 9.99 | | | power | schematic |
| Closed loop locked, N = 12, F = 0.25, 1 ns initial error | 1 | 1 | not built | not built | loop | schematic (transistors) |
| Loop phase error over the last 20 cycles, peak to peak (ps) | under 100 | 19.7 | | | loop | schematic (transistors) |
| Phase spacing error of the eight outputs (deg) | at most 5 | 0.60 | 0.59 | 0.66 | phases | schematic |
| Drift margin, band chosen at one extreme (%) | at least 0 | 2.73 | 2.50 | 4.84 | drift | schematic |
| Divider cycles of the wrong length | 0 | 0 | 0 | 0 | mmd | schematic |
| Sampling flop against pump zero, best trim (ps) | within 5 (stretch) | -0.11 | 0.88 | 1.67 | skew | schematic |
| Pump up/down mismatch, vctrl 0.4 to 1.3 V (%) | at most 1 (stretch) | 0.07 | 0.43 | 0.07 | skew | schematic |
| Lock time, bandwidth, peaking, LMS, spur, jitter | specification | not built | not built | not built | model | model |

The loop figures are from the closed loop of every analog block on
transistors with the accumulator RTL in Icarus, at the typical corner, run
for 34 reference cycles from a measured 1 ns initial error
(`doc/plots/lock_transient.png`). It starts from hand presets of band,
vctrl, DTC trim and gain, sampling-flop trim and pump code. The bench that
takes its presets from the model's cold start at each corner, with gs_ctrl
in the deck, is not in the configuration yet, so the other two corners stop
with that reason. The ring's tuning curves at tt are in
`doc/plots/ring_bands.png`, and the model's phase noise by source at tt in
`doc/plots/phase_noise.png`.

The model figures come from the phase-domain model in `model/`, fitted at
each corner by the model bench to short transistor runs of the leaf blocks,
with the control logic's RTL running its cold start in Icarus under cocotb
around the model's plant. Jitter is an estimate from simulated sensitivities
and device noise. The logic figures come from the logic bench, the RTL in
Icarus around the model with a hand-made typical parameter set.

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints. The DTC layout and the logic flow are not built yet.

## Commands

The main job runs the closed loop on transistors at the typical corner and
writes the lock transient to `doc/plots/lock_transient.png`:

    make loop

The tests (the build of the logic images and the pytest suite) run with:

    make test

`make signoff` runs the whole sign-off, and `make behavioural` the
behavioural bring-up loop. Each of these targets first makes `build/venv`
with the Python packages pinned in `pyproject.toml` (NumPy 2.4.6, SciPy
1.17.1, Matplotlib 3.11.2, pytest 9.2.0 and cocotb 2.1.0), and does so again
only when the pins change.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, the
sky130A kit under `$PDK_ROOT`, Python 3.11 with NumPy, SciPy, Matplotlib,
pytest and cocotb, and `signoff`, the project's sign-off tool. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

`.ci/run` installs what it uses, runs `make test`, runs `signoff run` on
every configuration in `signoff/` side by side, each with its log in
`build/ci/`, and prints the pending list. Run alone at tt, the transistor
loop takes 35 to 40 minutes and the model bench about 25, so the whole run
is over its 60-minute budget (pending rows ci_time and model_time).

## Documents

- `doc/datasheet.rst`: the design, its ports, the logic rules and the results.
- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
