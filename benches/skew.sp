gazestrobe skew sweep of gs_pfd, gs_cp and gs_bbpd

* ============================================================================
* skew.sp          Zero points of the pump and the sampling flop
* ============================================================================

.option method=trap

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* skew is in ps, positive when fb lags refd. Edges repeat every 4 ns, so each
* point is one priming cycle and one measured cycle. Against 20 ns spacing the
* net charge differs by under 3 % (0.5 ps of pump zero at tt) and the sign is
* the same.

.param skew   = 0
.param refon  = 1
.param fbon   = 1
.param vc     = 0.9
.param period = 4n
.param tedge  = 1n
.param k0 = 0 k1 = 0 k2 = 0 k3 = 1 k4 = 1 k5 = 0
.param t0 = 0 t1 = 0 t2 = 0 t3 = 0

vdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Static pins, each from a kit inverter
* ----------------------------------------------------------------------------

.subckt skew_pin y vdd level=0
vlevel a 0 {vdd*(1-level)}
xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
.ends skew_pin

xk0 code0  vdd skew_pin level={k0}
xk1 code1  vdd skew_pin level={k1}
xk2 code2  vdd skew_pin level={k2}
xk3 code3  vdd skew_pin level={k3}
xk4 code4  vdd skew_pin level={k4}
xk5 code5  vdd skew_pin level={k5}
xen en     vdd skew_pin level=1
xbe ben    vdd skew_pin level=1
xps preset vdd skew_pin level=0
xt0 trim0  vdd skew_pin level={t0}
xt1 trim1  vdd skew_pin level={t1}
xt2 trim2  vdd skew_pin level={t2}
xt3 trim3  vdd skew_pin level={t3}

* ----------------------------------------------------------------------------
* Reference and feedback edges, 50 ps at the source
* ----------------------------------------------------------------------------

vref sref 0 pulse(0 {vdd*refon} {tedge}              50p 50p {period/2} {period})
vfb  sfb  0 pulse(0 {vdd*fbon}  {tedge+skew*1e-12}   50p 50p {period/2} {period})
xr1  sref 0 0 vdd vdd nref sky130_fd_sc_hd__inv_2
xr2  nref 0 0 vdd vdd refd sky130_fd_sc_hd__inv_2
xf1  sfb  0 0 vdd vdd nfb  sky130_fd_sc_hd__inv_2
xf2  nfb  0 0 vdd vdd fb   sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* gs_bias feeds the pump as in gs_core, with the DTC's input diodes on its
* other pins. vhold keeps vctrl at vc and measures the pump current, cring
* stands for the ring's control gate and csign for the logic flop that takes
* sign.

xbias vdd 0 ben ib_dtc ib_thr ib_cp gs_bias
xdd   ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdt   ib_thr ib_thr vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.45 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
xpfd  vdd 0 refd fb up upb dn dnb gs_pfd
xcp   vdd 0 up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 en preset vctrl gs_cp
xlpf  vctrl 0 gs_lpf
cring vctrl 0 50f
vhold vctrl 0 {vc}
xbb   vdd 0 refd fb trim0 trim1 trim2 trim3 sign gs_bbpd
csign sign 0 2f

.control
set num_threads=1
save i(vhold) v(sign) v(up) v(dn)

* Runs that read only sign end just after it is read.
set tsign = 7.9n

* ----------------------------------------------------------------------------
* Pump currents with one leg on
* ----------------------------------------------------------------------------
* Only refd (or only fb) rises at 1 ns, so that leg stays on. The current is
* read 140 ns later, once the replica loop has recovered from the switching
* kick on vbp.

alterparam period = 400n
set worst = 0
set iup_nom = 0
foreach v 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alterparam vc = $v
  alterparam refon = 1
  alterparam fbon = 0
  reset
  tran 1n 151n 0 1n
  meas tran iup avg i(vhold) from=141n to=151n
  set iup = "$&iup"
  destroy all
  alterparam refon = 0
  alterparam fbon = 1
  reset
  tran 1n 151n 0 1n
  meas tran idn avg i(vhold) from=141n to=151n
  let mismatch = 200*abs($iup + idn)/abs($iup - idn)
  if mismatch > $worst
    set worst = "$&mismatch"
  end
  if $v = 0.9
    set iup_nom = $iup
  end
  destroy all
end
let icp = $iup_nom*1e6
echo "icp_ua = $&icp"
echo "icp_mismatch_pct = $worst"

* dac ends at vctrl 0.9 V
alterparam vc = 0.9
alterparam refon = 1
alterparam fbon = 0
alterparam k3 = 0
alterparam k4 = 0
reset
tran 1n 151n 0 1n
meas tran ilow avg i(vhold) from=141n to=151n
let ratio = ilow/$iup_nom
echo "icp_ratio_min = $&ratio"
destroy all
alterparam k0 = 1
alterparam k1 = 1
alterparam k2 = 1
alterparam k3 = 1
alterparam k4 = 1
alterparam k5 = 1
reset
tran 1n 151n 0 1n
meas tran ihigh avg i(vhold) from=141n to=151n
let ratio = ihigh/$iup_nom
echo "icp_ratio_max = $&ratio"
destroy all

* ----------------------------------------------------------------------------
* Coarse sweep at the nominal code and trim 0
* ----------------------------------------------------------------------------
* Net charge is integrated over the measured cycle. sign is read in the
* same cycle, 3.5 ns after the edge.

* The circuit rests at its operating point until the first edges, so they
* come 0.3 ns in, as early as the largest negative skew allows. Every
* window below moves with them.
alterparam period = 4n
alterparam tedge = 0.3n
alterparam k0 = 0
alterparam k1 = 0
alterparam k2 = 0
alterparam k3 = 1
alterparam k4 = 1
alterparam k5 = 0
alterparam refon = 1
alterparam fbon = 1
set found_q = 0
set found_z = 0
set monotonic = 1
set s_prev = -1000
set q_prev = 0
foreach s -150 -100 -60 -30 -15 -8 -4 0 4 8 15 30 60 100 150
  alterparam skew = $s
  reset
  tran 1p 8.2n 0 5p
  meas tran qnet integ i(vhold) from=3.8n to=8.2n
  meas tran vsign find v(sign) at=7.8n
  if $s = 0
    meas tran wup trig v(up) val=0.9 rise=2 targ v(up) val=0.9 fall=2
    meas tran wdn trig v(dn) val=0.9 rise=2 targ v(dn) val=0.9 fall=2
    let pulse = 0.5e12*(wup + wdn)
    echo "pfd_pulse_ps = $&pulse"
  end
  if qnet >= 0
    if $found_q = 0
      set found_q = 1
      set qlo_s = $s_prev
      set qlo_q = $q_prev
      set qhi_s = $s
      set qhi_q = "$&qnet"
    end
  else
    if $found_q = 1
      set monotonic = 0
    end
  end
  if vsign < 0.9
    if $found_z = 0
      set found_z = 1
      set zlo = $s_prev
      set zhi = $s
    end
  else
    if $found_z = 1
      set monotonic = 0
    end
  end
  set q_prev = "$&qnet"
  set s_prev = $s
  destroy all
end

* a change on the first point lies outside the sweep
if $found_q = 1
  if $qlo_s < -999
    set found_q = 0
  end
end
if $found_z = 1
  if $zlo < -999
    set found_z = 0
  end
end
if $monotonic = 0
  set found_q = 0
  set found_z = 0
  echo "skew: charge or sign is not monotonic in skew"
end
if $found_q = 0
  echo "skew: no single zero of the pump charge inside the sweep"
end
if $found_z = 0
  echo "skew: no single change of sign inside the sweep"
end

* ----------------------------------------------------------------------------
* Pump zero, two steps of regula falsi
* ----------------------------------------------------------------------------

if $found_q = 1
  repeat 2
    let guess = $qlo_s - $qlo_q*($qhi_s - $qlo_s)/($qhi_q - $qlo_q)
    set guess = "$&guess"
    alterparam skew = $guess
    reset
    tran 1p 8.2n 0 5p
    meas tran qnet integ i(vhold) from=3.8n to=8.2n
    if qnet >= 0
      set qhi_s = $guess
      set qhi_q = "$&qnet"
    else
      set qlo_s = $guess
      set qlo_q = "$&qnet"
    end
    destroy all
  end
  let cpz = $qlo_s - $qlo_q*($qhi_s - $qlo_s)/($qhi_q - $qlo_q)
  set cp_zero = "$&cpz"
  echo "cp_zero_ps = $cp_zero"
end

* ----------------------------------------------------------------------------
* Flop zero at trim 0, bisection
* ----------------------------------------------------------------------------

if $found_z = 1
  repeat 6
    let mid = 0.5*($zlo + $zhi)
    set mid = "$&mid"
    alterparam skew = $mid
    reset
    tran 1p $tsign 0 5p
    meas tran vsign find v(sign) at=7.8n
    if vsign > 0.9
      set zlo = $mid
    else
      set zhi = $mid
    end
    destroy all
  end
  let bbz = 0.5*($zlo + $zhi)
  set z0 = "$&bbz"
  echo "bbpd_zero_ps = $z0"
end

* ----------------------------------------------------------------------------
* Trim
* ----------------------------------------------------------------------------
* Trim 15 is bisected from z0 to z0 + 160 ps, which gives the mean step. The
* two codes around the pump zero are then bisected within 10 ps of the linear
* estimate. A bracket that closes on its own end held no change of sign.

set trim_ok = 0
if $found_q = 1
  if $found_z = 1
    set trim_ok = 1
    let diff = $z0 - $cp_zero
    echo "zero_diff_ps = $&diff"
  end
end

if $trim_ok = 1
  alterparam t0 = 1
  alterparam t1 = 1
  alterparam t2 = 1
  alterparam t3 = 1
  set lo0 = $z0
  let hi0 = $z0 + 160
  set hi0 = "$&hi0"
  set zlo = $lo0
  set zhi = $hi0
  repeat 10
    let mid = 0.5*($zlo + $zhi)
    set mid = "$&mid"
    alterparam skew = $mid
    reset
    tran 1p $tsign 0 5p
    meas tran vsign find v(sign) at=7.8n
    if vsign > 0.9
      set zlo = $mid
    else
      set zhi = $mid
    end
    destroy all
  end
  let z15 = 0.5*($zlo + $zhi)
  let margin = min(abs(z15 - $lo0), abs(z15 - $hi0))
  if margin < 0.5
    set trim_ok = 0
    echo "skew: the flop zero at trim 15 lies outside 0 to 160 ps above trim 0"
  else
    let step = (z15 - $z0)/15
    set step = "$&step"
    echo "bbpd_step_ps = $step"
  end
end

if $trim_ok = 1
  let kf = ($cp_zero - $z0)/$step
  let ka = floor(kf)
  if ka < 0
    let ka = 0
  end
  if ka > 14
    let ka = 14
  end
  let kb = ka + 1
  set ka = "$&ka"
  set kb = "$&kb"
  set best_k = -1
  set best_d = 1000
  foreach k $ka $kb
    let bit = $k - 2*floor($k/2)
    set b0 = "$&bit"
    let bit = floor($k/2) - 2*floor($k/4)
    set b1 = "$&bit"
    let bit = floor($k/4) - 2*floor($k/8)
    set b2 = "$&bit"
    let bit = floor($k/8)
    set b3 = "$&bit"
    alterparam t0 = $b0
    alterparam t1 = $b1
    alterparam t2 = $b2
    alterparam t3 = $b3
    let lim = $z0 + $k*$step - 10
    set lo0 = "$&lim"
    let lim = $z0 + $k*$step + 10
    set hi0 = "$&lim"
    set zlo = $lo0
    set zhi = $hi0
    repeat 7
      let mid = 0.5*($zlo + $zhi)
      set mid = "$&mid"
      alterparam skew = $mid
      reset
      tran 1p $tsign 0 5p
      meas tran vsign find v(sign) at=7.8n
      if vsign > 0.9
        set zlo = $mid
      else
        set zhi = $mid
      end
      destroy all
    end
    let zk = 0.5*($zlo + $zhi)
    let margin = min(abs(zk - $lo0), abs(zk - $hi0))
    if margin < 0.5
      set trim_ok = 0
      echo "skew: the flop zero at trim $k lies outside its bracket"
    end
    echo "skew: trim $k puts the flop zero at $&zk ps"
    let dk = zk - $cp_zero
    if abs(dk) < abs($best_d)
      set best_d = "$&dk"
      set best_k = $k
    end
  end
  if $trim_ok = 1
    echo "bbpd_trim_best = $best_k"
    echo "zero_diff_trimmed_ps = $best_d"
  end
end
.endc
.end
