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
3-bit slope trim raises the ramp current in steps of about 1.22.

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
     - Holds vctrl at mid-supply and turns the pump off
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
     - Pump current, 0.5 to 1.8 of 50 uA (code 24 nominal)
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
     - Weak-inversion pair and res_high_po ratio for Vptat, square-law
       nfet_01v8 output, start-up device. Sinks ib_cp (10 uA at tt), ib_dtc and
       ib_thr. The output pins must stay above 0.45 V at 27 C and 0.6 V at
       125 C.
   * - gs_dtc
     - Ramp on a MIM capacitor, 8-bit capacitor DAC whose plates swing rail to
       rail, comparator tripping at a matched pfet_01v8 Vgs, 3-bit slope trim,
       bypass mux. A larger code gives a longer delay.
   * - gs_pfd
     - TSPC halves with keepers, reset through a NAND and three inverters,
       complementary outputs pulled to a common crossing.
   * - gs_bbpd
     - Matched inverter chains on refd and fb, a switched 3.3 fF trim on the
       refd side, and a kit flip-flop.
   * - gs_cp
     - Current-steering pump with a 6-bit DAC of equal 0.5/2 um fingers, a
       replica amplifier that matches up and down currents at vctrl, a dump
       node held at vctrl, and the preset pass gate to a 5 kohm divider.
   * - gs_lpf
     - R1 = 3.56 kohm (res_high_po), C1 = 137.6 pF and C2 = 9.2 pF
       (cap_mim_m3_1), for a 1.3 MHz crossover at Icp x Kvco = 30 uA x GHz/V
       and N = 12.25, 62 degrees of phase margin (hand calculation of the
       linear loop).
   * - gs_ring
     - Four cells of nfet_01v8_lvt (0.3 um) and pfet_01v8 (0.15 um) with
       cross-coupled pairs, tail starved by vctrl beside a floor device,
       2.2 to 2.4 times tuning per band, bands 6.8 % apart.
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

The logic is synthesisable SystemVerilog clocked by the reference. Only the
accumulator is built. gs_accum adds F at every falling edge of ref, sets the
ratio N + carry for the divider's next reload, and launches the DTC code
g x (1 - r) from the residue before the addition, truncated to 8 bits with
first-order noise shaping and saturated at 255. Its reset clears the
accumulator and sets ratio 8 and code 0.

The other modules are planned with the rules below, which come from the
design reviews (design review, sections 2 and 3).

- Near-integer settings (F within 1/16 of an integer M) calibrate the DTC
  gain at M - 1/8, or M + 1/8 where that leaves the range, and scale it by
  the ratio of VCO periods with a sequential divider.
- A ready flag rises 128 reference cycles after the programmed mode has
  settled, and falls on a restart, a write of N or F, or a failure flag. The
  PHY waits for ready.
- While locked, the fb count difference is carried from window to window and
  sampled on the falling edge of ref. Loss of lock is a carried difference
  of two.
- Loop-gain calibration uses single 128-code DTC steps at least 64 cycles
  apart, with a sign that keeps the code inside 0 to 255, and a binary search
  on the pump code.
- The DTC gain LMS keeps running, with the running mean of the sign removed
  before each update. The slope trim is chosen to put the gain between 169
  and 241 codes and frozen after ready.
- The band step is re-run, with ready dropped, when vctrl nears either end
  of its window.

5. Results
==========

The results are listed in the README table, with the run and source of
each. The loop at the typical corner starts from the presets in the following
table, which stand in for the calibrations until the logic is built.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Preset
     - Value
     - Source
   * - band
     - 8
     - ring bench table, and a scratch run giving 612 MHz at 0.868 V
   * - vctrl
     - 0.868 V
     - the same scratch run
   * - DTC slope trim
     - 4
     - scratch DTC run, range 1.96 ns at trim 4
   * - DTC gain
     - 213 codes
     - one 1.633 ns period over 1.96 ns / 255
   * - sampling-flop trim
     - 6
     - skew bench, best trim at tt
   * - pump code
     - 8 (33 uA)
     - loop filter design at 890 MHz/V (scratch slope run)

6. Known departures
===================

The DTC's DAC plates swing between the rails, so the full scale goes as
C x vdd / I and follows the supply, with a temperature exponent of -0.37 to
-0.60 (bias bench) instead of the planned 0.1. It meets the full-scale row
at the three CI corners (dtc bench), but reads 5.69 ns at the slow process,
1.71 V and -40 C (bias bench), above the 5.4 ns limit. The DTC's INL is 1.7
to 4.5 ps at trim 0 and 3.9 to 8.6 ps at the 400 MHz trim (dtc bench), above
the 1 ps budget. The ring tunes 2.2 to 2.4 times per band for supply and
temperature drift (ring bench), so its gain near 600 MHz is about 0.9 GHz/V.
That slope comes from a scratch run on the schematic that steps vctrl by
20 mV, outside the sign-off benches. The pump therefore runs near the bottom
of its DAC. Each of these is on the pending list. All figures in this
section are from the schematic.
