gazestrobe loop filter zero and ripple pole on the pump and ring loads

* ============================================================================
* lpf.sp          Loop filter zero and ripple pole at vctrl
* ============================================================================

.option method=trap

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* vc is the control voltage at which the filter is read. The pump idles with
* its preset released, as it does between pulses in lock.

.param vc = 0.85

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Pins, each from a kit inverter
* ----------------------------------------------------------------------------

.subckt lpf_pin y vdd level=0
vlevel a 0 {vdd*(1-level)}
xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
.ends lpf_pin

xk0 code0  vdd lpf_pin level=0
xk1 code1  vdd lpf_pin level=0
xk2 code2  vdd lpf_pin level=0
xk3 code3  vdd lpf_pin level=1
xk4 code4  vdd lpf_pin level=1
xk5 code5  vdd lpf_pin level=0
xup up     vdd lpf_pin level=0
xub upb    vdd lpf_pin level=1
xdn dn     vdd lpf_pin level=0
xdb dnb    vdd lpf_pin level=1
xen en     vdd lpf_pin level=1
xbe ben    vdd lpf_pin level=1
xps preset vdd lpf_pin level=0

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* gs_cp holds the servo's sixteenth of the R1-C1 branch, so the pump is part
* of the filter read here. The ring's four starving gates and the core's
* 40 fF route load vctrl as in the core.

xbias vdd 0 ben ib_dtc ib_thr ib_cp gs_bias
xcp   vdd 0 up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 en preset vctrl gs_cp
xlpf  vctrl 0 gs_lpf
xg1   0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.3 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
xg2   0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.3 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
xg3   0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.3 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
xg4   0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.3 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
cw_vctrl vctrl 0 40f

* the DTC's input diodes on its bias pins
xdd ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdt ib_thr ib_thr vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.45 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58

* test source, holds vctrl at vc and reads the admittance there
vtest vctrl 0 dc {vc} ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Admittance at three control voltages
* ----------------------------------------------------------------------------
* Y = s C2 + s C1 / (1 + s R1 C1). The capacitance at 1 kHz is C1 + C2 and at
* 100 MHz is C2, and the conductance at 100 MHz is 1/R1, each within 0.1 %.
* The same three values must then give Y within 2 % from 1 kHz to 100 MHz,
* or the filter is not this network and the frequencies below mean nothing.

foreach v 0.4 0.85 1.3
  alterparam vc = $v
  reset
  ac dec 20 1k 1g

  let y = -i(vtest)/v(vctrl)
  let omega = 2*pi*real(frequency)
  let cap = imag(y)/omega
  let cond = real(y)
  meas ac ctot find cap at=1k > /dev/null
  meas ac c2 find cap at=100meg > /dev/null
  meas ac g1 find cond at=100meg > /dev/null

  let r1 = 1/g1
  let c1 = ctot - c2
  let fit = j(omega)*c2 + j(omega)*c1/(1 + j(omega)*r1*c1)
  let inside = real(frequency) le 101meg
  let fit_error = 100*vecmax(inside*abs(fit - y)/abs(y))
  let zero_khz = 1e-3/(2*pi*r1*c1)
  let pole_mhz = 1e-6*ctot/(2*pi*r1*c1*c2)
  let r1_kohm = 1e-3*r1
  let c1_pf = 1e12*c1
  let c2_pf = 1e12*c2
  let ratio = c1/c2

  echo "lpf: vctrl $v V, R1 $&r1_kohm kohm, C1 $&c1_pf pF, C2 $&c2_pf pF"
  echo "zero_khz = $&zero_khz"
  echo "pole_mhz = $&pole_mhz"
  echo "c1_c2_ratio = $&ratio"
  echo "r1_kohm = $&r1_kohm"
  echo "fit_error_pct = $&fit_error"
  destroy all
end
.endc
.end
