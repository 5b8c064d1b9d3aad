gs_mmd divider testbench, cycle lengths, delay and maximum clock
* ============================================================================
* mmd.sp          Divider cycle count, delay and maximum clock
* ============================================================================

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Run 1 (mode 0) is at 850 MHz: every ratio from 8 to 17 for two cycles,
* then 12/13, 8/17 and 15/16 alternating from cycle to cycle. Run 2 (mode 1)
* is at 1.2 GHz with ratios 8 and 17, held and alternating.

.param fck     = 850e6
.param tck     = {1/fck}
.param mode    = 0
.param tlaunch = 2.5n

.option method=trap

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vdd  vdd 0 {vdd}
vss  vss 0 0
vck  ckin 0 pulse(0 {vdd} 0 60p 60p {tck/2-60p} {tck})
xck  ckin vss vss vdd vdd ck sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* The fb load stands for the inputs of gs_pfd and gs_bbpd (6.3 fF together
* at tt) and the 30 fF route to them in gs_core. The detectors themselves
* are left out to keep the run short.

xdut vdd vss ck ratio0 ratio1 ratio2 ratio3 ratio4 fb gs_mmd
cfb  fb vss 40f

* ----------------------------------------------------------------------------
* Ratio sequencer
* ----------------------------------------------------------------------------
* A counter advances tlaunch after every rising edge of fb, which stands in
* for the falling edge of ref. Its count selects the ratio that the divider
* loads for the cycle starting at the next fb edge. The launch lands between
* two reload points for every ratio at 850 MHz and 1.2 GHz.

afbin  [fb]  [fbd] adcfb
afbdly fbd   fbl   dly
aone   one   pullup
at0 one fbl NULL NULL c0 NULL tff
at1 c0  fbl NULL NULL c1 NULL tff
aa2 [c0 c1] t2 and
at2 t2  fbl NULL NULL c2 NULL tff
aa3 [c0 c1 c2] t3 and
at3 t3  fbl NULL NULL c3 NULL tff
aa4 [c0 c1 c2 c3] t4 and
at4 t4  fbl NULL NULL c4 NULL tff
aa5 [c0 c1 c2 c3 c4] t5 and
at5 t5  fbl NULL NULL c5 NULL tff
aa6 [c0 c1 c2 c3 c4 c5] t6 and
at6 t6  fbl NULL NULL c6 NULL tff
adac [c0 c1 c2 c3 c4 c5 c6] [w0 w1 w2 w3 w4 w5 w6] dac

.model adcfb  adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model dly    d_buffer(rise_delay={tlaunch} fall_delay={tlaunch} input_load=0)
.model pullup d_pullup(load=0)
.model tff    d_tff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 t_load=0 clk_load=0)
.model and    d_and(rise_delay=1p fall_delay=1p input_load=0)
.model dac    dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* count and ratio, both in volts
* The first three cycles run at ratio 10 while the divider starts.
bcount count 0 v = floor(v(w0) + 2*v(w1) + 4*v(w2) + 8*v(w3) + 16*v(w4) + 32*v(w5) + 64*v(w6) + 0.5)
bstep  step  0 v = v(count) - 3
bratio rsel  0 v = v(step) < 0 ? 10
+ : {mode} > 0.5
+ ? (v(step) < 3 ? 8 : v(step) < 6 ? 17 : v(step) < 12 ? 8 + 9*(v(step) - 2*floor(v(step)/2)) : 8)
+ : (v(step) < 20 ? 8 + floor(v(step)/2)
+ : v(step) < 30 ? 12 + v(step) - 2*floor(v(step)/2)
+ : v(step) < 36 ? 8 + 9*(v(step) - 2*floor(v(step)/2))
+ : v(step) < 42 ? 15 + v(step) - 2*floor(v(step)/2)
+ : 12)

* ratio bits through the logic's own driver cells
bbit0 s0 0 v = {vdd} * (floor(v(rsel))    - 2*floor(v(rsel)/2))
bbit1 s1 0 v = {vdd} * (floor(v(rsel)/2)  - 2*floor(v(rsel)/4))
bbit2 s2 0 v = {vdd} * (floor(v(rsel)/4)  - 2*floor(v(rsel)/8))
bbit3 s3 0 v = {vdd} * (floor(v(rsel)/8)  - 2*floor(v(rsel)/16))
bbit4 s4 0 v = {vdd} * (floor(v(rsel)/16) - 2*floor(v(rsel)/32))
rs0 s0 d0 500
rs1 s1 d1 500
rs2 s2 d2 500
rs3 s3 d3 500
rs4 s4 d4 500
xd0 d0 vss vss vdd vdd ratio0 sky130_fd_sc_hd__buf_2
xd1 d1 vss vss vdd vdd ratio1 sky130_fd_sc_hd__buf_2
xd2 d2 vss vss vdd vdd ratio2 sky130_fd_sc_hd__buf_2
xd3 d3 vss vss vdd vdd ratio3 sky130_fd_sc_hd__buf_2
xd4 d4 vss vss vdd vdd ratio4 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Runs and checks
* ----------------------------------------------------------------------------
* Each fb cycle is held to the ratio on rsel just before the edge that starts
* it, the last one launched ahead of its reload point. The first three
* cycles start the divider and are not judged.

.control
set num_threads=1

let run = 0
while run < 1.5

  * run 1 at 850 MHz, run 2 at 1.2 GHz
  if run < 0.5
    let fnow = 850e6
    let tstop_now = 700n
    tran 10p 700n 0 20p
  else
    alterparam fck = 1.2e9
    alterparam mode = 1
    reset
    let fnow = 1.2e9
    let tstop_now = 165n
    tran 10p 165n 0 15p
  end

  * cycles from fb edge 4 to the last edge that the sequencer counted
  let tperiod = 1/fnow
  let nerr = 0
  let ncycles = 0
  let minhigh = 1e9
  let minlow = 1e9
  let delaysum = 0
  let tck0 = -1
  meas tran tck0 when v(ck)=0.9 rise=2
  let tend = tstop_now - 10p
  let nedges = 0
  meas tran nedges find v(count) at=$&tend
  let k = 4
  while k + 1 <= nedges
    let trise = -1
    let tnext = -1
    let tfall = -1
    let want = -1
    let kn = k + 1
    meas tran trise when v(fb)=0.9 rise=$&k
    meas tran tnext when v(fb)=0.9 rise=$&kn
    meas tran tfall when v(fb)=0.9 fall=1 from=$&trise
    let tpick = trise - 100p
    meas tran want find v(rsel) at=$&tpick
    let length = floor((tnext - trise)/tperiod + 0.5)
    if (trise < 0) | (tnext < trise) | (tfall < trise) | (tfall > tnext)
      let nerr = nerr + 1
      echo cycle $&k has no clean fb edges
    else
      if abs(length - want) > 0.1
        let nerr = nerr + 1
        echo cycle $&k has $&length periods for ratio $&want
      end
      let high = (tfall - trise)/tperiod
      let low = (tnext - tfall)/tperiod
      if high < minhigh
        let minhigh = high
      end
      if low < minlow
        let minlow = low
      end
      let phase = (trise - tck0)/tperiod
      let delaysum = delaysum + (phase - floor(phase))*tperiod
      let ncycles = ncycles + 1
    end
    let k = k + 1
  end

  * keep the results across plots
  if run < 0.5
    let delayps = 1e12*delaysum/max(ncycles, 1)
    let cleanck = tck0 gt 0
    set errors850 = $&nerr
    set cycles850 = $&ncycles
    set delay850 = $&delayps
    set cleanck = $&cleanck
    set minhigh850 = $&minhigh
    set minlow850 = $&minlow
  else
    let fmaxok = (nerr lt 0.5) and (ncycles gt 11)
    set fmaxok = $&fmaxok
  end
  let run = run + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A run that judged too few cycles stopped dividing and counts as failing.
* fb is high for exactly two ck periods, less the difference between its
* rise and fall delays.

if $cycles850 < 42
  echo "only $cycles850 cycles judged at 850 MHz"
  echo "mmd_errors = 999"
else
  echo "mmd_errors = $errors850"
  echo "mmd_high_min_periods = $minhigh850"
  echo "mmd_low_min_periods = $minlow850"
  if $cleanck > 0.5
    echo "mmd_delay_ps = $delay850"
  end
end
echo "mmd_fmax_ok = $fmaxok"
.endc

.end
