gazestrobe DTC full scale, slope trim and linearity
* ============================================================================
* dtc.sp          DTC range per trim, INL and code-0 delay
* ============================================================================

.include ../spice/gs_dtc.spice

.param trim=0
.option method=trap klu

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0
xbuf_en  en  0 0 vdd vdd en_d  sky130_fd_sc_hd__buf_1
xbuf_byp byp 0 0 vdd vdd byp_d sky130_fd_sc_hd__buf_1
xbias vdd 0 en_d ib_dtc ib_thr ib_cp gs_bias
* charge-pump input, a diode as in gs_cp (48 fingers of 0.5/2)
xpcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=48 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ----------------------------------------------------------------------------
* Reference, 50 MHz with 50 ps edges through a kit inverter
* ----------------------------------------------------------------------------
* The first cycle only brings the DTC from its operating point to its
* running state, so it starts 0.1 ns in and ref is high for 4 ns of it, which
* holds the code-0 firing. The next code-0 delay is within 0.03 ps of the one
* after a full first cycle. The cycles measured start at 14.1 ns.
vref refn 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 4.1n 0 4.15n {vdd}
+ 14.1n {vdd} 14.15n 0 24.1n 0 24.15n {vdd} 34.1n {vdd} 34.15n 0 44.1n 0 44.15n {vdd}
+ 54.1n {vdd} 54.15n 0 64.1n 0 64.15n {vdd} 74.1n {vdd} 74.15n 0 84.1n 0 84.15n {vdd}
+ 94.1n {vdd} 94.15n 0 104.1n 0 104.15n {vdd})
xiref refn 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Code sequence 0, 0, 255, 64, 128, 192, launched 0.5 ns after each falling edge
* ----------------------------------------------------------------------------
vc0 cs0 0 pwl(0 0 24.6n 0 24.65n {vdd} 44.6n {vdd} 44.65n 0)
vc1 cs1 0 pwl(0 0 24.6n 0 24.65n {vdd} 44.6n {vdd} 44.65n 0)
vc2 cs2 0 pwl(0 0 24.6n 0 24.65n {vdd} 44.6n {vdd} 44.65n 0)
vc3 cs3 0 pwl(0 0 24.6n 0 24.65n {vdd} 44.6n {vdd} 44.65n 0)
vc4 cs4 0 pwl(0 0 24.6n 0 24.65n {vdd} 44.6n {vdd} 44.65n 0)
vc5 cs5 0 pwl(0 0 24.6n 0 24.65n {vdd} 44.6n {vdd} 44.65n 0)
vc6 cs6 0 pwl(0 0 24.6n 0 24.65n {vdd} 64.6n {vdd} 64.65n 0 84.6n 0 84.65n {vdd})
vc7 cs7 0 pwl(0 0 24.6n 0 24.65n {vdd} 44.6n {vdd} 44.65n 0 64.6n 0 64.65n {vdd})
xbc0 cs0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbc1 cs1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbc2 cs2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbc3 cs3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbc4 cs4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbc5 cs5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xbc6 cs6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
xbc7 cs7 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_2

* static slope trim through series resistors
vt0 ts0 0 {vdd*(trim-2*floor(trim/2))}
vt1 ts1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 ts2 0 {vdd*floor(trim/4)}
rt0 ts0 trim0 1k
rt1 ts1 trim1 1k
rt2 ts2 trim2 1k

* ----------------------------------------------------------------------------
* DTC and its loads
* ----------------------------------------------------------------------------
xdtc vdd 0 ref ib_dtc ib_thr code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 byp_d en_d refd gs_dtc
vfb fb 0 0
xpfd vdd 0 refd fb up upb dn dnb gs_pfd
xbbpd vdd 0 refd fb 0 0 0 0 sign gs_bbpd
cw_refd refd 0 10f

.control
set num_threads=1
set noaskquit

* Results are kept in shell variables or in vectors of the const plot, since
* other vectors do not outlive the plot of the analysis that made them.

* 10 ps steps at most hold every delay within 1 ps of a 5 ps run. At 20 ps
* the 112 ns run stops on a time step too small at its end.
set tmax = 10p

* ----------------------------------------------------------------------------
* Trim 0: full scale, code-0 delay and linearity
* ----------------------------------------------------------------------------
* Cycle 2 holds code 0, cycle 3 code 255, cycles 4 to 6 codes 64, 128, 192.
* The INL is taken against the line through codes 0 and 255. A missing or
* out-of-order edge sets a figure to -1, and it is then not printed.
alterparam trim = 0
reset
tran 2p 104.1n 0 $tmax
let c0 = -1
let c255 = -1
meas tran c0   trig v(ref) val=0.9 rise=2 targ v(refd) val=0.9 rise=2
meas tran c255 trig v(ref) val=0.9 rise=3 targ v(refd) val=0.9 rise=3
let c64 = -1
let c128 = -1
let c192 = -1
meas tran c64  trig v(ref) val=0.9 rise=4 targ v(refd) val=0.9 rise=4
meas tran c128 trig v(ref) val=0.9 rise=5 targ v(refd) val=0.9 rise=5
meas tran c192 trig v(ref) val=0.9 rise=6 targ v(refd) val=0.9 rise=6
let ok = (c0 gt 0) and (c64 gt c0) and (c128 gt c64) and (c192 gt c128) and (c255 gt c192)
let lsb = (c255 - c0)/255
let inl = max(max(abs(c64 - c0 - 64*lsb), abs(c128 - c0 - 128*lsb)), abs(c192 - c0 - 192*lsb))*1e12
let inl = ok*inl + (1 - ok)*(-1)
let range = ok*(c255 - c0)*1e9 + (1 - ok)*(-1)
let first = c0*1e9
set t0_range = "$&range"
set t0_inl = "$&inl"
set t0_first = "$&first"
destroy all

* ----------------------------------------------------------------------------
* Trim for 400 MHz: the largest one whose range still spans 2.5 ns
* ----------------------------------------------------------------------------
* The trim that 1.22 a step predicts is run in full. Of its neighbours only
* the one that can change the choice is run, for range only: the one above
* if the guess spans 2.5 ns, or else the one below.
let fs0 = $t0_range
let guess = 0
if fs0 > 2.5
  let guess = floor(ln(fs0/2.5)/ln(1.22))
end
if guess > 6
  let guess = 6
end
if guess < 1
  let guess = 1
end
let below = guess - 1
let above = guess + 1
set guess = "$&guess"
set below = "$&below"
set above = "$&above"
alterparam trim = $guess
reset
tran 2p 104.1n 0 $tmax
let c0 = -1
let c255 = -1
meas tran c0   trig v(ref) val=0.9 rise=2 targ v(refd) val=0.9 rise=2
meas tran c255 trig v(ref) val=0.9 rise=3 targ v(refd) val=0.9 rise=3
let c64 = -1
let c128 = -1
let c192 = -1
meas tran c64  trig v(ref) val=0.9 rise=4 targ v(refd) val=0.9 rise=4
meas tran c128 trig v(ref) val=0.9 rise=5 targ v(refd) val=0.9 rise=5
meas tran c192 trig v(ref) val=0.9 rise=6 targ v(refd) val=0.9 rise=6
let ok = (c0 gt 0) and (c64 gt c0) and (c128 gt c64) and (c192 gt c128) and (c255 gt c192)
let lsb = (c255 - c0)/255
let inl = max(max(abs(c64 - c0 - 64*lsb), abs(c128 - c0 - 128*lsb)), abs(c192 - c0 - 192*lsb))*1e12
let inl = ok*inl + (1 - ok)*(-1)
let range = ok*(c255 - c0)*1e9 + (1 - ok)*(-1)
let first = c0*1e9
set tg_range = "$&range"
set tg_inl = "$&inl"
set tg_first = "$&first"
destroy all
let neighbour = guess + 1
if $tg_range < 2.5
  let neighbour = guess - 1
end
set neighbour = "$&neighbour"

* ----------------------------------------------------------------------------
* Range only: the neighbour of the guess and trims 4 to 7
* ----------------------------------------------------------------------------
* Trims 4 to 7 are the ones in use from 600 to 800 MHz. Each run holds codes
* 0 and 255 only, so it ends 6 ns after the third reference edge. A trim
* already run is not run again.
let ranges = vector(8)*0 - 1
let firsts = vector(8)*0 - 1
let ranges[0] = $t0_range
let firsts[0] = $t0_first
let ranges[$guess] = $tg_range
let firsts[$guess] = $tg_first
foreach t $neighbour 4 5 6 7
  if ranges[$t] < 0
    alterparam trim = $t
    reset
    tran 2p 40.1n 0 $tmax
    let c0 = -1
    let c255 = -1
    meas tran c0   trig v(ref) val=0.9 rise=2 targ v(refd) val=0.9 rise=2
    meas tran c255 trig v(ref) val=0.9 rise=3 targ v(refd) val=0.9 rise=3
    let ok = (c0 gt 0) and (c255 gt c0)
    let range = ok*(c255 - c0)*1e9 + (1 - ok)*(-1)
    let first = c0*1e9
    set t_range = "$&range"
    set t_first = "$&first"
    destroy all
    let ranges[$t] = $t_range
    let firsts[$t] = $t_first
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let fs0 = $t0_range
let inl0 = $t0_inl
let del0 = $t0_first
let guess = $guess
let chosen = -1
let crange = -1
let cfirst = -1
let cinl = -1
foreach t 0 $below $guess $above
  if ranges[$t] >= 2.5
    let chosen = $t
    let crange = ranges[$t]
    let cfirst = firsts[$t]
    let cinl = -1
  end
end
if chosen = 0
  let cinl = inl0
end
if chosen = guess
  let cinl = $tg_inl
end
if fs0 > 0
  echo "full_scale_ns = $&fs0"
  echo "delay0_ns = $&del0"
end
if inl0 >= 0
  echo "inl_trim0_ps = $&inl0"
end
if chosen >= 0
  echo "trimmed_range_ns = $&crange"
  echo "trim_400 = $&chosen"
  echo "delay0_trim_ns = $&cfirst"
end
if cinl >= 0
  echo "inl_ps = $&cinl"
end
foreach t 4 5 6 7
  let range = ranges[$t]
  if range > 0
    echo range_trim{$t}_ns = $&range
  else
    echo "dtc: trim $t gave no clean pair of edges, so no range"
  end
end
.endc

.end
