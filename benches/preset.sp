gazestrobe filter preset from 0 V and from both rails

* ============================================================================
* preset.sp          Filter preset settling, release kick and leakage
* ============================================================================

.option method=trap

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* start 0 is power-up: the filter at 0 V, en and preset rising together.
* Starts 1 and 2 are band re-runs with the pump enabled and the filter at the
* low or the high rail, where only preset rises. The bias runs throughout.

.param start  = 0
.param tstart = 10n
.param trel   = 2.01u
.param vforce = 0.4

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Pins, each from a kit inverter
* ----------------------------------------------------------------------------

.subckt preset_pin y vdd level=0
vlevel a 0 {vdd*(1-level)}
xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
.ends preset_pin

xk0 code0 vdd preset_pin level=0
xk1 code1 vdd preset_pin level=0
xk2 code2 vdd preset_pin level=0
xk3 code3 vdd preset_pin level=1
xk4 code4 vdd preset_pin level=1
xk5 code5 vdd preset_pin level=0
xup up    vdd preset_pin level=0
xub upb   vdd preset_pin level=1
xdn dn    vdd preset_pin level=0
xdb dnb   vdd preset_pin level=1
xbe ben   vdd preset_pin level=1

* en low before tstart only at power-up, preset high from tstart to trel
ven  ensrc  0 pwl(0 {vdd*(start>0)} {tstart} {vdd*(start>0)} {tstart+100p} {vdd})
vpre presrc 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {trel} {vdd} {trel+100p} 0)
xien ensrc  0 0 vdd vdd enn  sky130_fd_sc_hd__inv_1
xen  enn    0 0 vdd vdd en   sky130_fd_sc_hd__inv_1
xipr presrc 0 0 vdd vdd pren sky130_fd_sc_hd__inv_1
xpr  pren   0 0 vdd vdd preset sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
* A kit switch holds vctrl at the start rail through the operating point and
* opens at tstart. C1 and the servo's copy follow vctrl at DC, so all three
* filter nodes begin at the rail.

vrail rail 0 {vdd*(start>1)}
vhsrc hsrc 0 pwl(0 {vdd} {tstart} {vdd} {tstart+100p} 0)
xih   hsrc 0 0 vdd vdd hn sky130_fd_sc_hd__inv_1
xhd   hn   0 0 vdd vdd hold sky130_fd_sc_hd__inv_1
xhn   vctrl hold rail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhp   vctrl hn   rail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* The ring's four starving gates and the core's 40 fF route load vctrl.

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

* ----------------------------------------------------------------------------
* Leakage fixture
* ----------------------------------------------------------------------------
* A second pump, enabled with the preset off and both switches open, with
* vctrl forced, gives the current that the idle pump and the released servo
* draw from the filter.

xbiasl vdd 0 ben lib_dtc lib_thr lib_cp gs_bias
xcpl   vdd 0 up upb dn dnb lib_cp code0 code1 code2 code3 code4 code5 ben 0 lvctrl gs_cp
vforce lvctrl 0 {vforce}
xld lib_dtc lib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlt lib_thr lib_thr vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.45 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58

.control
set num_threads=1
save v(vctrl) v(xlpf.nzero) v(xcp.nsense) i(vforce)

* ----------------------------------------------------------------------------
* Three starts
* ----------------------------------------------------------------------------
* The settle time is the last time either node lies outside 1 % of its
* value at the end of the preset. The last 0.2 us must move less than 0.1 %,
* or the end value is not the preset level and the settle time is the whole
* preset.

set worst = 0
set kick_worst = 0
set level = 0
foreach s 0 1 2
  alterparam start = $s
  reset
  tran 0.5n 2.3u 0 2n

  meas tran vend find v(vctrl) at=2.0u > /dev/null
  meas tran zend find v(xlpf.nzero) at=2.0u > /dev/null
  meas tran vlate find v(vctrl) at=1.8u > /dev/null
  meas tran zlate find v(xlpf.nzero) at=1.8u > /dev/null
  meas tran vafter find v(vctrl) at=2.3u > /dev/null
  let before = time lt 2.0u
  let after = time gt 2.01u
  let outv = abs(v(vctrl) - vend) gt 0.01*vend
  let outz = abs(v(xlpf.nzero) - zend) gt 0.01*zend
  let tv = vecmax(time*outv*before) - 10n
  let tz = vecmax(time*outz*before) - 10n
  let settle = 1e6*max(tv, tz)
  let drift = max(abs(vend - vlate)/vend, abs(zend - zlate)/zend)
  if drift > 0.001
    echo "preset: start $s has not settled by the end of the preset"
    let settle = 2
  end
  let kick = 1e3*(vafter - vend)
  let spike = 1e3*vecmax(abs(v(vctrl) - vend)*after)
  echo "preset: start $s vctrl $&tv s nzero $&tz s, level $&vend V, nzero $&zend V"
  echo "preset: start $s release step $&kick mV, peak $&spike mV"
  if settle > $worst
    set worst = "$&settle"
  end
  if abs(kick) > abs($kick_worst)
    set kick_worst = "$&kick"
  end
  set level = "$&vend"
  destroy all
end
echo "preset_settle_us = $worst"
echo "preset_kick_mv = $kick_worst"
echo "preset_level_v = $level"

* ----------------------------------------------------------------------------
* Leakage at 125 C
* ----------------------------------------------------------------------------

set leak = 0
foreach v 0.4 1.3
  alterparam vforce = $v
  reset
  option temp=125
  op
  let ileak = 1e9*abs(i(vforce))
  echo "preset: idle pump at vctrl $v V and 125 C draws $&ileak nA"
  if ileak > $leak
    set leak = "$&ileak"
  end
  destroy all
end
echo "preset_leak_na = $leak"
.endc
.end
