.. ============================================================================
.. datasheet.rst          gazestrobe synthesizer datasheet
.. ============================================================================

======================
gazestrobe datasheet
======================

1. Design
=========

gazestrobe is a fractional-N charge-pump PLL on SKY130 that makes 400 to
800 MHz from a 50 MHz reference, f = 50 MHz x (N + F) with N from 8 to 16 and
a 16-bit F. The divider ratio swings between N and N + 1 under a first-order
accumulator. Divider edge k leads its ideal place by r[k] VCO periods, where
r[k] is the accumulator residue, and the DTC delays reference edge k by
g x (1 - r[k]) codes, g being one VCO period in codes, so refd and fb keep a
constant distance and the phase detector sees integer-N errors only.

The oscillator is a four-stage differential ring of nfet_01v8_lvt pull-downs,
starved at its tail by vctrl, with sixteen bands switched in equal frequency
ratios by thermometer-decoded graded MIM capacitors. Eight taps give the
eight phases, each with a CMOS buffer into 100 fF. ph0 clocks the
multi-modulus divider, and ph1 to ph7 each carry gs_mmdload, a copy of the
divider's clocked devices, so that all eight phases see the same load.

The DTC charges a cap_mim_m3_1 ramp capacitor with a current from the
square-law bias reference, from a start level preset by an 8-bit capacitor
DAC, until a comparator trips at the Vgs of a diode-connected pfet_01v8
biased by the same current (after the relaxation oscillator of 'Low-voltage
nanopower clock generator for RFID applications', sections 2 and 3). A
3-bit slope trim raises the ramp current in steps of about 1.22. The DTC's
ramp, comparator and capacitor DAC form the leaf gs_dtc_core, which is
drawn by a klayout.db script (layout/gs_dtc_core.py) and simulated from its
extraction in every bench and in both loop runs. Its mode and trim decoding
form the schematic leaf gs_dtc_ctl, and gs_dtc joins the two.

2. Core ports
=============

gs_core holds every analog block and the kit-cell drivers of their digital
inputs. Its ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Port
     - Dir
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply, 1.71 to 1.89 V
   * - ref
     - in
     - 50 MHz reference
   * - en
     - in
     - Enables the bias, the DTC ramp and the pump
   * - preset
     - in
     - Drives vctrl and C1 to mid-supply and turns the pump off
   * - bypass
     - in
     - refd follows ref with the ramp off (integer mode)
   * - code[7:0]
     - in
     - DTC code, launched on the falling edge of ref
   * - trim[2:0]
     - in
     - DTC slope trim
   * - bbtrim[3:0]
     - in
     - Sampling-flop clock delay, 0 to 75 ps
   * - cpcode[5:0]
     - in
     - Pump current, 13.3 to 62.7 uA at tt, 32.1 uA at code 24
   * - band[3:0]
     - in
     - Oscillator band, 15 the fastest
   * - ratio[4:0]
     - in
     - Divider ratio 8 to 17, launched on the falling edge of ref
   * - clk[7:0]
     - out
     - Eight phases, 45 degrees apart, clk0 first
   * - fb, refd, sign
     - out
     - Divider output, delayed reference, sampling-flop sign
   * - vctrl
     - out
     - Control voltage, for observation

3. Blocks
=========

Each block is a SPICE subcircuit in ``spice/``. Their designs are summarised in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Design
   * - gs_bias
     - Weak-inversion pair and res_high_po ratio for Vptat, 4 um threshold
       replica, square-law nfet_01v8 outputs on a buffered gate line that is
       filtered at 30 kHz after start-up, and a start-up kick with a boosted
       copy of the core current. Sinks ib_cp (10 uA at tt), ib_dtc and
       ib_thr, within 1 % 0.90 us or less after en. The output pins must
       stay above 0.45 V at 27 C and 0.6 V at 125 C.
   * - gs_dtc_core
     - Ramp on a MIM capacitor, 8-bit capacitor DAC of 256 cap_mim_m3_1
       units whose plates swing rail to rail, comparator tripping at a
       matched pfet_01v8 Vgs, slope-trim current sinks. A larger code gives
       a longer delay. Drawn: the DAC units in a 16 by 16 common-centroid
       array inside a ring of dummies tied to vss, bit 4 split over the two
       centre rows, and the plate drivers in a column of kit cells on each
       side. Above it a row holds the comparator sinks and switches, the
       comparator pfet and the ramp switches, with the ramp and coupling
       capacitors over them and the ramp track between two vss lines, then
       the phase logic, and the slope trim and bias rows.
   * - gs_dtc_ctl
     - Mode and slope-trim decoding and the bypass mux with refd's output
       gate.
   * - gs_pfd
     - TSPC halves with keepers, reset through a NAND and three inverters,
       complementary outputs pulled to a common crossing.
   * - gs_bbpd
     - Matched inverter chains on refd and fb, a switched 3.3 fF trim on the
       refd side, and a kit flip-flop.
   * - gs_cp
     - Current-steering pump with a 6-bit DAC of equal 0.5/2 um fingers, a
       replica amplifier that matches up and down currents at vctrl, a dump
       node held at vctrl, and the preset servo. The servo drives vctrl until a
       sixteenth copy of the R1-C1 branch, kept inside gs_cp, reaches
       mid-supply, so both filter nodes settle together. The replica
       amplifier has lvt loads.
   * - gs_lpf
     - R1 and C1 in series with C2 across, res_high_po and cap_mim_m3_1.
       The block holds 15/16 of the R1-C1 branch (3.86 kohm, fifteen
       10.3 pF plates) and gs_cp the other sixteenth, so the loop sees about
       3.62 kohm and 165 pF with 6.5 pF of C2 at tt. The zero sits at
       265 kHz and the C2 pole at 6.8 MHz for a 2 MHz closed-loop
       bandwidth.
   * - gs_ring
     - Four cells of nfet_01v8_lvt (0.3 um) and pfet_01v8 (0.15 um) with
       cross-coupled pairs, tail starved by vctrl beside a floor device,
       2.2 to 2.4 times tuning per band, bands 5.7 to 6.9 % apart. The
       plate of every open band step is tied to its node by a minimum
       pfet on the step's enable.
   * - gs_mmd
     - Two TSPC 2/3 cells and a kit-cell end counter, K = 2 to 4, ratio =
       4K + 2 ratio1 + ratio0. The ratio is registered 3 ck periods before the
       fb edge that starts the cycle it sets. fb is retimed by a dfxtp_4 and is
       high for 2 ck periods.
   * - gs_mmdload
     - The clocked devices of gs_mmd's first cell and its retiming flop, held
       quiet. It is slightly heavier than gs_mmd's clock input, and the
       phases bench measures what that costs in spacing.
   * - gs_buf
     - Two inverters, 3/1.5 um then 16/7 um, into 100 fF.

4. Logic
========

The logic is synthesisable SystemVerilog in ``rtl/``, clocked by the 50 MHz
reference. gs_ctrl holds the modules in the following table and drives the
digital pins of gs_core.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - gs_regs
     - APB register block
   * - gs_seq
     - Start-up sequencer, restarts, ready flag
   * - gs_band_search
     - Binary band search and the nearer-of-two step
   * - gs_lock_det
     - Lock and loss of lock from a Gray-coded fb count
   * - gs_accum
     - Accumulator, divider ratio and noise-shaped DTC code
   * - gs_lms
     - Sampling-flop offset servo, sign-sign LMS of the DTC gain, slope trim
   * - gs_bwcal
     - Loop-gain calibration of the pump code

4.1 Registers
-------------

The registers are 16 bits wide on APB (paddr[4:0]). A write to a read-only
or unmapped address, a write of N outside 8 to 16, of N = 16 while F is not
0, or of a reserved mode is refused with pslverr and changes nothing. F is
held in a shadow register and takes effect with the next write of N, which
restarts the sequence, so N and F always change together. The registers are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 18 52 10 10

   * - Addr
     - Name
     - Bits
     - Reset
     - Access
   * - 0x00
     - CTRL
     - [0] enable, [2:1] mode (0 fractional, 1 integer with the DTC
       bypassed, 2 and 3 refused)
     - 0
     - rw
   * - 0x01
     - N
     - [4:0] integer part, 8 to 16; commits F and restarts
     - 8
     - rw
   * - 0x02
     - F
     - [15:0] fraction in 1/65536 (shadow)
     - 0
     - rw
   * - 0x03
     - HOLD
     - Manual overrides: [0] band, [1] DTC trim, [2] DTC gain, [3] pump
       code, [4] sampling-flop trim
     - 0
     - rw
   * - 0x04 to 0x08
     - Override values
     - band [3:0], DTC trim [2:0], DTC gain [15:0] (8 fraction bits), pump
       code [5:0], sampling-flop trim [3:0]
     - 0
     - rw
   * - 0x09
     - TARGET
     - [7:0] fb correction four cycles after a 128-code loop-gain step,
       codes
     - 13
     - rw
   * - 0x10
     - STATUS
     - [0] ready, [1] locked, [2] band_fail, [3] cal_fail, [5] LMS geared
       down, [6] near-integer, [7] DTC bypassed, [8] lock_fail, [15:12]
       sequencer state
     - 0
     - ro
   * - 0x11 to 0x17
     - Calibrated values
     - band, DTC trim, DTC gain, pump code, sampling-flop trim, fraction in
       use, carried count difference (signed)
     - 0
     - ro

4.2 Start-up sequence
---------------------

The sequence starts when enable is written, and again on a write of N, on a
mode change and on loss of lock. Its steps and their length in reference
cycles are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 65 25

   * - Step
     - Action
     - Cycles
   * - 1
     - en high and preset high, bias and filter preset settle
     - 100 (2 us)
   * - 2, 3
     - Binary band search, 4 steps of 8 settling and 32 counting cycles,
       then the nearer of the last two bands on 64-cycle counts
     - 306
   * - 4
     - Loop closed at the nominal pump code, acquisition
     - 200
   * - 5
     - fb count equal to the reference count in two 64-cycle windows, lock
       flag
     - 129
   * - 6
     - Offset servo in 128-cycle windows, DTC gain LMS (1/4 code steps,
       then 1/64 code after 8 sign reversals, at most 4096 coarse cycles),
       4096 fine cycles on the last trim, 1024 before a trim step,
       offset servo again
     - varies
   * - 7
     - Loop-gain calibration, 6 bits of 8 steps 65 cycles apart, each
       judged four cycles after its step, gain
       scaling when near an integer, settling
     - 3130, then 40, then 128

The lock flag rises about 740 cycles (14.8 us) after enable. ready rises
when step 7 is done, 182 to 225 us after enable in the logic bench on the
fits of the three corners (logic bench run of c91ea3a), and falls on a restart, a write of N or the mode,
and a failure flag. The PHY waits for ready. band_fail rises when band 0 or
band 15 fails lock twice. The gain scaling of step 7 times out 64 reference
cycles after its divide starts, against the 39 that the divide and its
handshake take, and a time-out restarts the sequence from step 1 as a lock
time-out does. A restart, a loss of lock or a disable during the divide
abandons it, and the next pass through step 7 divides again. lock_fail
rises at the fourth loss of lock, lock time-out or scaling time-out that
comes before the loop has held lock for 2^14 reference cycles (328 us),
since a hold that long clears the count. A write that restarts the
sequence clears the count and is not counted itself. Neither flag restarts
the sequence again.

4.3 Calibration rules
---------------------

The rules below come from the design reviews and bind the logic.

- Near-integer settings (F within 1/16 of an integer M) calibrate the DTC
  gain at M - 1/8 + 1/4096, or M + 1/8 + 1/4096 where M - 1/8 leaves the
  range, and scale it by the ratio of VCO periods with a sequential
  divider. The 1/4096 moves the eight residue values by 128 a turn, so the
  residue visits every code from 0 to g every 512 cycles.
- While locked, the fb count difference is carried from window to window
  and sampled on the falling edge of ref. Loss of lock is a carried
  difference of two.
- Loop-gain calibration uses single 128-code DTC steps (the top code bit
  flipped, so the code stays inside 0 to 255) 65 cycles apart, and a binary
  search on the pump code. The sign of each step is judged four cycles after
  it against TARGET, where the corners' targets agree within 2 %.
- The DTC gain LMS keeps running in fractional mode, with the running mean
  of the sign removed before each update, and idles in integer mode. Each
  update is weighted by the residue's distance from one half. In the fine
  run the sampling flop's trim is dithered over -4 to +3 steps by a 9-bit
  LFSR, so that the gain settles on the least-squares slope over the codes
  in use rather than where the signs balance. The slope trim puts the gain
  between 169 and 241 codes and is frozen after ready. cal_fail rises
  outside 160 to 254.
- Near an integer the LMS reads the sign only in the cycle after a residue
  jump (a change of the residue by more than one half, once per residue
  period) and the three cycles after it, with the flop trim dithered over
  -8 to +7 steps and a servo that keeps the dithered sign near half ones.
  A jump sees the chord over codes 0 to g, not the least-squares slope, so
  the first 512 reads after ready hold the gain and are averaged. Each
  later read steps the gain by 1/16 code times its value less that
  average, so the gain follows the chord's drift from the calibrated
  slope.
- The ratio and the DTC code are launched on the falling edge of ref, and
  the code saturates at 255.

The band step re-run when vctrl nears either end of its window needs a
comparator that gs_core does not have yet, and is not built.

4.4 Reset state
---------------

gs_ctrl takes its reset state from parameters whose defaults are the
ordinary reset. A closed-loop run sets RESET_TRACKING and the calibrated
band, trims, gain and pump code, so that gs_ctrl starts tracking in
fractional mode with en high and preset low. Its ratio output holds the
ordinary reset value 8 until the first falling edge of ref, so the loop
benches let the reference fall before the divider's first reload. That
falling edge takes N and F from the rising edge before it, so the reference
rises once after reset before it falls.

4.5 Timing
----------

The logic is timed at 50 MHz in the kit's stock OpenROAD flow (section 6.4)
with the constraints of ``flow/gs_ctrl.sdc``, at the kit's ss views at
100 C and 1.60 V and its ff views at -40 C and 1.95 V, with a 5 % derate
early and late and a clock uncertainty of 0.2 ns for setup and 0.05 ns for
hold. Port times count from the rising edge of ref at the pin, and an output
time is the time before that edge by which the output must have settled.
The constraints are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 38 30 32

   * - Ports or path
     - Constraint
     - Source
   * - ref_clk
     - Clock, 20 ns
     - Reference
   * - fb
     - Clock, 4 ns
     - Ring's fastest band at ff_cold (1949 MHz) over the least ratio of 8
   * - psel, penable, pwrite, paddr, pwdata
     - Arrive 0.5 to 6 ns after the edge
     - Host's registers and decoding
   * - rst_n
     - Arrives 0.5 to 2 ns after the edge
     - Host's reset synchroniser
   * - sign
     - Arrives 1 to 9 ns after the edge
     - Sampling flop at refd, behind the DTC's delay
   * - code, ratio
     - Settled 5 ns before the edge, held 9 ns past the edge before
     - DTC preset time, and the DTC's longest ramp
   * - band, cpcode, trim, bbtrim, en, preset, bypass
     - Settled 5 ns before the edge
     - Analog blocks
   * - prdata, pready, pslverr, ready, locked, band_fail, cal_fail
     - Settled 6 ns before the edge
     - Host
   * - Gray fb count into its synchroniser
     - At most 4 ns, no hold check
     - One fb period, so that one count at most is in flight
   * - rst_n to the fb counter
     - At most 4 ns, no removal check
     - The lock detector's first window judges nothing

Three paths of the first RTL would not fit half a cycle at the slow corner
(failure notes 6.9 and 6.10), so each has a register more. gs_accum takes
the gain at the falling edge, so a new gain reaches the code one reference
cycle later. It adds F to the accumulator in two bytes at the rising edge
between two falling edges, so a new N or F starts one cycle later, both
together. gs_lock_det holds the decoded fb count at the rising edge, so
every count comes one cycle later, at a window's start and end alike.

5. Phase-domain model
=====================

The model is the Python package ``model/`` (NumPy and SciPy). It is fitted at
each corner to short transistor runs of the leaf blocks, made by the model
bench through the sign-off tool's corner netlists, and it is what the PHY
team receives for system work. Its parts are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Content
   * - fits
     - Ring frequency at the preset level in every band and against vctrl
       at nine points or more in the bands in use, DTC delay per code with
       INL and DNL at the trims in use, pump current per code and up/down
       mismatch, the pump's charge per pulse pair against the skew at the
       detector inputs, with refd and fb through the core's own output
       stages, sampling-flop offset per trim, R1, C1 and C2 from an AC
       fit, divider and PFD delays, bias start-up and filter preset, and
       noise from .noise and the ring's impulse sensitivity function
   * - timedomain
     - Plant solved once per reference cycle: VCO phase, divider with its
       reload point, DTC with its INL, PFD and pump with mismatch and the
       measured charge per pulse pair, the filter solved exactly over each
       pulse, sampling-flop sign with its offset, bias start-up and filter
       preset
   * - accumulator
     - The accumulator arithmetic of gs_accum in NumPy, bit-exact against
       the RTL in Icarus, for long spur runs
   * - linear
     - Open- and closed-loop phase transfer, bandwidth, peaking and step
       response
   * - spur
     - Fractional spur after calibration from a long run through the DTC
       and the closed loop
   * - noise
     - Phase noise by source through the loop and its integral from
       10 kHz to 25 MHz, an estimate from simulated sensitivities and
       device noise
   * - step
     - Response to the settling run's phase step from that run's own
       state, and the comparison figure
   * - filter_window
     - Range of the filter's zero and pole over which the calibrated loop
       keeps its bandwidth and peaking rows, which sets the filter bench's
       windows

The logic is never written a second time in Python. The cold start runs the
RTL of gs_ctrl in Icarus under cocotb with the plant closing every loop, and
the calibrated state that it reaches is the one the model's figures use.
The pump's charge per pulse pair is not the static current times the skew.
Near its zero it grows 1.33 times as fast, and the zero lies 37.2 ps (tt),
48.5 ps (ss_hot) and 24.5 ps (ff_cold) after refd (model bench, clean-clone
sign-off run), since the edges' shapes at the detector inputs move it. The plant adds the measured charge beyond its current law
when the PFD resets, and the linear loop's detector gain is the static
current times the charge's slope at its zero.
The step part starts the model from a loop run's own state and compares
the two. The comparison figures are defined in section 6.1. Every bench
runs its own fit decks, so no two benches share a run.

6. Results
==========

6.1 Loop runs
-------------

The results are listed in the README table, with the run and source of
each. A settling run on transistors alone would take over 30 minutes a
corner, so two runs serve in its place, as the specification allows. Both
take their presets from the model's cold start at their own corner,
N = 12 and F = 1/4, with the loop-gain target at gs_regs' reset value of
13, and start gs_ctrl in the calibrated tracking state with them. The
presets and the runs' figures are given in the following table.

.. list-table:: Presets and figures of the loop runs at N = 12, F = 1/4 (clean-clone CI run of 782193e)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Preset
     - tt
     - ss_hot
     - ff_cold
   * - Band
     - 8
     - 14
     - 1
   * - vctrl (V)
     - 0.885
     - 0.852
     - 0.929
   * - DTC slope trim
     - 4
     - 4
     - 4
   * - DTC gain word
     - 56100
     - 55640
     - 60494
   * - Pump code
     - 12
     - 6
     - 24
   * - Sampling-flop trim
     - 6
     - 5
     - 9
   * - Loop-gain target
     - 13
     - 13
     - 13
   * - Start error (ps)
     - 1031.2
     - 1049.0
     - 990.6
   * - Settled cycle (model's)
     - 79 (78)
     - 94 (85)
     - 71 (64)
   * - Peak to peak of the four-cycle mean, settled window (ps)
     - 8.11
     - 7.55
     - 8.53
   * - Mean error over that window, model's static error (ps)
     - 48.42 (37.27)
     - 68.47 (48.58)
     - 35.48 (24.36)
   * - pattern_difference_ps
     - 3.85
     - 2.62
     - 2.29
   * - step_error_pct, settling run
     - 8.72
     - 6.57
     - 9.88
   * - step_error_pct, ten transistor cycles
     - 14.06
     - 14.43
     - 9.93

The loop bench's settling run has the oscillator as a d_osc on the ring's
fitted tuning curve and the divider as an XSPICE state table with the
divider bench's delay, both at its corner, and every other block on
transistors, the DTC core from its extraction. Its trapezoidal steps are
at most 33 ps, since 66 ps steps moved the DTC's delay by up to 41 ps with
the code (failure note 1.31), and 22 ps on the fast process, where the
33 ps grid made the DTC's delay alternate from cycle to cycle (failure note
1.39). It starts 1 ns off and goes
on in steps of 5 reference cycles, up to 150, until 20 cycles hold the
phase error averaged over the fractional period (four cycles at F = 1/4)
within 20 ps peak to peak, with a mean within 20 ps of the model's static
error, a trend of at most 10 ps over the window and as many fb edges as
reference edges, and the next 20 cycles hold as well. The lock rows read
that decision, and the bench prints the first cycle of the first window
(settled_cycle) beside the model's own on the same criterion
(model_settle_cycles). Its step_error_pct is the rms difference of the
model's and the run's phase-error trajectories over the run, relative to
the rms of the run's.

The average takes out the DTC's steady four-cycle pattern, which is a spur
rather than a settling error and is judged apart. Over the two windows the
bench takes the mean error at each residue of the accumulator, for the run
and for the model from the same start, and pattern_difference_ps is the
peak to peak over the four residues of the run's means less the model's.
A constant offset leaves no pattern, while an 8 % DTC gain error settles
and shows a pattern of about 98 ps. So that the model describes the DTC as
the loop runs it, one code after another, the bench first runs the DTC
alone for 16 reference cycles in the loop's own code order from the
preset gain, its code driven through gs_core's buf_2 stages at each
reference fall, and gives the model each code's delay there less the
model's table as a correction, codes between taking it by straight lines.
The last four cycles repeat the last period's codes in reverse order, so
that each code is also read after another predecessor.

The loop_tran bench runs ten cycles on transistors alone. The ring starts
from the state that the ring fit keeps after holding it 40 periods in
band 15 and reading the bands from 15 down (failure notes 2.7 and 2.8). A reset
cycle comes first: the reference starts low, so the DTC rests preset at
the reset code, its first refd edge meets the divider's first fb edge, and
the first ratio and code are launched on the following fall. The ten
cycles then start at the model's lock vctrl with a 0.5 ns error after the
second fb edge, and show each divider cycle
counting the ratio gs_ctrl set for it and the pump pulling the error the
right way. The model, started from the run's own presets, first refd
delay, first error and measured ring frequency, is compared with it, and
step_error_pct is the worst of three parts relative to the run's: the rms
difference of the error's change from one refd edge to the next, which
follows Kvco, the rms difference of the vctrl steps from one reference
edge to the next, and the difference of the last errors relative to the
first.

6.2 Area
--------

The DTC core's area is that of its drawn layout, 86.0 by 130.5 um
(gs_dtc_core.area_um2 of the DTC core's sign-off run, with 369 devices in
its LVS). Every other block is an estimate by ``make area`` from the
schematic netlists and the kit's LEF: a MOSFET counts w x (l + 0.58) um2, a
MIM capacitor or resistor its body and a kit cell its LEF size, and the sum
is divided by a utilisation of 0.25 for the devices of an analog block, 0.7
for a block of kit cells alone and 0.8 for MIM and resistor area. The
control logic's area is its cells' area in the routed layout of the stock
OpenROAD flow (section 6.4). The areas are given in the following table,
with devices and device area per copy and the area for all copies.

.. list-table::
   :header-rows: 1
   :widths: 28 10 12 22 28

   * - Block
     - Copies
     - Devices
     - Device area (um2)
     - Area (um2)
   * - gs_lpf
     - 1
     - 18
     - 80798
     - 100998
   * - gs_dtc_core (drawn)
     - 1
     - 369
     - 
     - 11224
   * - gs_bias
     - 1
     - 38
     - 6032
     - 13841
   * - gs_cp
     - 1
     - 116
     - 7311
     - 11759
   * - gs_ring
     - 1
     - 329
     - 1976
     - 4647
   * - gs_mmd
     - 1
     - 80
     - 292
     - 1168
   * - gs_buf
     - 8
     - 4
     - 20
     - 642
   * - gs_bbpd
     - 1
     - 81
     - 106
     - 310
   * - gs_pfd
     - 1
     - 54
     - 59
     - 238
   * - gs_mmdload
     - 7
     - 10
     - 8
     - 226
   * - gs_core drivers
     - 1
     - 33
     - 140
     - 200
   * - gs_dtc_ctl
     - 1
     - 11
     - 73
     - 104
   * - gs_ctrl (flow, routed, clean-clone CI run of 782193e)
     - 1
     - 16387 cells
     - 
     - 104834
   * - Total
     -
     -
     -
     - 250191

The loop filter's 165 pF of C1 takes 40 % of the total. Its MIM plates lie
on metal 3 and 4 and could sit over other circuits, so the total is an upper
bound.

The drawn core's wiring capacitance on the nets of the ramp and comparator
path is given in the following table, read from the extraction of the DTC
core's sign-off run of c321038, beside that of the layout placed by rows
that it replaced (the same configuration at f3aafdd). Each figure sums a
net's capacitance to every other net. Of r's, 20.5 fF is to vss and 9 fF to
vb and s, the sources of the reset and cascode switches. The extraction
counts part of the ramp capacitor's own plates as wiring: a hand run with
xcr drawn 6 by 6 um instead of 12 by 12 um read 10.7 fF from r to vss.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - Placed by rows (fF)
     - Placed by function (fF)
   * - r, ramp
     - 58.7
     - 40.7
   * - cmp, comparator output
     - 88.4
     - 18.5
   * - live, plate driver enable
     - 84.4
     - 56.7
   * - x, DAC top plates
     - 160.3
     - 152.6
   * - whole core
     - 1700
     - 1100

6.3 Noise
---------

Jitter and phase noise are estimates of the model from simulated
sensitivities and device noise: the ring's device and bias noise through its
impulse sensitivity function, the pump's, filter's, DTC comparator's and
reference buffer's noise from .noise runs, and the residue of the DTC's
quantization and INL, each through the closed loop and integrated from
10 kHz to 25 MHz. The figures are from the model bench in the clean-clone CI
run of 0b6dcaa, at the jitter case N = 12, F = 1024/65536, with the DTC core
extracted. They are given in the following table, in ps rms.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - Ring devices
     - 1.045
     - 1.345
     - 0.663
   * - Ring bias
     - 2.435
     - 3.105
     - 1.739
   * - Charge pump
     - 2.771
     - 3.835
     - 2.042
   * - Loop filter
     - 2.199
     - 2.907
     - 1.435
   * - Reference
     - 0.022
     - 0.027
     - 0.022
   * - DTC comparator
     - 0.390
     - 0.405
     - 0.388
   * - Quantization and INL residue
     - 1.882
     - 4.353
     - 2.147
   * - Total
     - 4.819
     - 7.330
     - 3.802

With the DTC table every 16 codes, in the CI run of 8cc363d, the totals
read 4.381, 7.070 and 3.792 ps. The phase
noise by source at tt is plotted in ``doc/plots/phase_noise.png``.
The ring's supply current is read from a transistor run of gs_ring alone at
each jitter case's band and vctrl, and its figure of merit,
FoM = L(f) - 20 log(f0/f) + 10 log(P/1 mW), from the model's ring phase
noise L(f) at that case. The range over the six jitter cases (400 to
800 MHz, integer and fractional) is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Ring figure
     - tt
     - ss_hot
     - ff_cold
   * - Supply current (mA)
     - 3.09 to 3.56
     - 2.21 to 2.92
     - 2.99 to 4.68
   * - Power (mW)
     - 5.56 to 6.41
     - 3.78 to 4.99
     - 5.66 to 8.84
   * - FoM at 1 MHz (dBc/Hz)
     - -154.4 to -153.8
     - -154.4 to -153.2
     - -155.8 to -153.9
   * - FoM at 10 MHz (dBc/Hz)
     - -159.5 to -158.9
     - -158.2 to -157.0
     - -162.1 to -160.1

A ring oscillator's figure of merit is bounded near -165 dBc/Hz by thermal
noise, so the estimate lies 3 to 12 dB above that bound. At ff_cold the
bands above 400 MHz draw about 1.5 times the current of the 400 MHz band.

6.4 Logic flow
--------------

gs_ctrl goes through the kit's stock OpenROAD flow (sky130hd) by
``flow/run_flow.py``, the flow bench, with one thread and the constraints of
section 4.5. The flow repairs and times both of its corners in one session.
The cells are placed at 30 % core utilisation and a density of 0.45, and
global routing takes 65 % of met1's tracks out of its capacity, since the
kit cells' own met1 and the rails take much of that layer (failure notes
8.5 to 8.10). Setup is repaired to a margin of 0.2 ns and hold to 0.1 ns.

In the clean-clone CI run of 782193e the flow bench routed with no
violations and no antenna violations in 29.8 minutes on one thread, and its
figures on the routed and extracted layout are given in the following
table. Power is the flow's own estimate at 50 MHz from its default
switching activity, not from a simulation of the logic's operation, so it
is an upper figure rather than the logic's running power, which is not
yet estimated.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, 100 C, 1.60 V
     - ff, -40 C, 1.95 V
   * - Setup slack (ns)
     - 0.621
     - 1.864
   * - Hold slack (ns)
     - 0.426
     - 0.106
   * - Power at 50 MHz, default activity (mW)
     - 58.7
     - 83.4

The cells cover 104834 um2 (16387 cells with taps and repair buffers).

6.5 Loop filter
---------------

The filter bench holds vctrl with a test source at 0.4, 0.85 and 1.3 V and
reads the admittance there from 1 kHz to 1 GHz. gs_cp sits beside gs_lpf,
enabled and idle with its preset released, and the ring's four starving
gates and the core's 40 fF route load vctrl. The capacitance at 1 kHz is
C1 + C2, the capacitance at 100 MHz is C2 and the conductance at 100 MHz is
1/R1, so R1 and C1 include the servo's copy and C2 includes the loads on
vctrl. The zero is 1/(2 pi R1 C1) and the ripple pole is
(C1 + C2)/(2 pi R1 C1 C2). A run takes about 2 s.

The windows come from the model on the corners' fits. At each corner and at
N = 8, 12.25 and 16, the pump current that meets the calibration target is
found on the model's plant, and one pump code either side of it is kept.
The pole is then moved at the corner's zero, and the zero at the corner's
pole, until peaking passes 2 dB or the bandwidth leaves 1.5 to 2.5 MHz.
Both edges move with R1, so each corner has its own rows, 10 % inside the
loop's edges. The loop's edges and the bench's figures on the schematic
(``signoff sim`` of the filter bench at each corner) are given in the
following table, with the worst of the three vctrl levels.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Pole, loop (MHz)
     - Pole, bench (MHz)
     - Zero, loop (kHz)
     - Zero, bench (kHz)
   * - tt
     - 2.89 to 15.2
     - 6.73 to 6.77
     - at most 391
     - 265.7 to 266.0
   * - ss_hot
     - 2.68 to 12.9
     - 5.07 to 5.09
     - at most 359
     - 199.6 to 200.0
   * - ff_cold
     - 4.73 to 14.2
     - 9.02 to 9.08
     - 94 to 422
     - 356.9 to 357.2

The model's own filter fit reads gs_lpf alone, without the servo's copy and
the loads on vctrl, so its pole lies 2 % under the bench's (6.60, 4.93 and
8.89 MHz). With C2's plates drawn at C1's size (planted fault
lpf_c2_plates) the bench reads the pole at 2.36 MHz at tt, under the row's
3.2 MHz.

6.6 Ring band steps
-------------------

The ring_step bench starts the ring from a supply ramp in band 15 and,
in a second run, steps it from band 0 to band 8, which opens eight steps
with their plates at 0 V, with vctrl at vdd/2. Its figures are the spread
of the frequency from 10 to 120 ns after the start and from 160 ns to
1.5 us after the step, where the band search counts, each against a limit
of 0.05 %. They are given in the following table (ring_step runs of
df8e9d0 and b14d45e, which share the ring and bench, on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Start spread (%)
     - Step spread (%)
     - Band 8 (MHz)
   * - tt
     - 0
     - 0.0002
     - 624.59
   * - ss_hot
     - 0.0001
     - 0.0009
     - 410.59
   * - ff_cold
     - 0.0005
     - 0.0001
     - 936.72

Before the open plates were tied to their nodes the step spread read
0.071 % at tt (failure note 2.8).

7. Known departures
===================

The DTC's DAC plates swing between the rails, so the full scale goes as
C x vdd / I and follows the supply, with a temperature exponent of -0.33 to
-0.54 (bias bench) instead of the planned 0.1. Its coupling capacitor
centres the full scale at 3.88 ns at tt, below the nominal 4 ns, so that it
holds 2.6 to 5.4 ns over every corner and temperature (5.18 ns at ss,
1.71 V, -40 C, bias bench on the schematic). The DTC's INL is a smooth bow
of 8 ps at tt and 14 ps at ss_hot at trim 5, above the 1 ps budget, because
the comparator already conducts when the DAC step arrives (failure notes
3.14 and 3.15). The DTC table takes every 16 codes and every 4 below 16,
where the bow is steepest, and reads the spur cases near the worst within
0.42 dB of every-code runs of the extracted core (failure note 7.23). The
worst spur, read at the gain that tracking holds after 192 wraps, is
-39.99 dBc at tt, -35.25 dBc at ss_hot and -41.17 dBc at ff_cold, and
-39.06 dBc in the worst of five mismatch samples at tt, each through its
own cold start (model bench, clean-clone CI run of 782193e). The tracked
gain sits +0.13, +0.23 and +0.25 % from the least-squares slope over the
codes in use, inside the near-integer rule's 0.5 %, so the spur at ss_hot,
0.25 dB inside the specification's -35 dBc, is set by the DTC's bow on the
extraction of the core as now drawn, whose INL at the 400 MHz trim reads
15.9 ps at ss_hot (design review D4). After a 1.5 % step of the DTC's slope, tracking
returns to the new slope less the cold start's own offset and wanders
about 0.3 % about it, so five of the six step cases on the bowed fits end
0.32 to 0.84 % off (listed misses of the logic bench).

The ring tunes 2.2 to 2.4 times per band for supply and temperature drift,
so Kvco/f is about 1.35 /V at the preset level. With the band chosen at the preset level, the drift margin is
negative at tt and ff_cold (drift bench), and the band re-run is not built.

The settling run's per-phase pattern differs from the model's by 4.99 ps
at tt, at the row's 5 ps limit, since the deck's 33 ps grid moves the
DTC's per-phase delay by a few picoseconds. A tt run at 22 ps steps on
an earlier RTL read 2.49 ps at 1.49 times the time points (run a3_tt), a
cost taken on the fast process alone (failure notes 1.37 and 1.39).

The whole CI run is over its time budget (pending rows model_time,
loop_time and ci_time).
