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
them together with the kit-cell drivers of their digital inputs. The
accumulator is synthesisable SystemVerilog in `rtl/`, and runs inside the
ngspice loop through d_cosim and Icarus Verilog.

## Results

The figures below are from the schematic (no block is drawn yet) and come
from the sign-off run `signoff run signoff/gazestrobe.toml`, bench and corner
as named. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R
and C) and ff_cold (ff, 1.89 V, -40 C, low R and C).

RESULTS_TABLE

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints. The phase-domain model, the calibration and start-up logic, the
DTC layout and the logic flow are not built yet, so every model row is open.

## Commands

The main job runs the closed loop on transistors at the typical corner and
writes the lock transient to `doc/plots/lock_transient.png`:

    make loop

The tests (the build of the logic images and the pytest suite) run with:

    make test

`make signoff` runs the whole sign-off, and `make behavioural` the
behavioural bring-up loop.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, the
sky130A kit under `$PDK_ROOT`, Python 3.11 with NumPy, SciPy, Matplotlib and
pytest, and `signoff`, the project's sign-off tool. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

`.ci/run` installs the Python packages into `build/venv`, runs `make test`,
runs `signoff run` on each configuration in `signoff/`, and prints the
pending list. BENCH_TIMES

## Documents

- `doc/datasheet.rst`: the design, its ports, the logic rules and the results.
- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
