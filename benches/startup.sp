gazestrobe bias start-up from en
* ============================================================================
* startup.sp          Bias settling from en, from zero and on a ramp
* ============================================================================

* Trap rings point to point on the currents of the sense sources, which
* would read as a current outside its 1 % band long after it has settled.
.option method=gear

* ----------------------------------------------------------------------------
* Supply, enable and static inputs
* ----------------------------------------------------------------------------
* The DC values give the settled state, the transient values start with en
* low. The ramp run rewrites both waveforms.
vdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
ven en_src 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd} 10u {vdd})
ren en_src en 1k
xdrv_en en 0 0 vdd vdd en_b sky130_fd_sc_hd__buf_1

rhi vdd hi 1k
rlo lo  0  1k

* ----------------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------------
xbias vdd 0 en_b ib_dtc ib_thr ib_cp gs_bias

vicp  ib_cp_m  ib_cp  0
vidtc ib_dtc_m ib_dtc 0
vithr ib_thr_m ib_thr 0

* DTC at rest, code 0, trim 0, not bypassed
xdtc vdd 0 lo ib_dtc_m ib_thr_m lo lo lo lo lo lo lo lo lo lo lo lo en_b refd gs_dtc
cw_refd refd 0 20f

* pump on at code 24 with both switches idle and no preset
xcp vdd 0 lo hi lo hi ib_cp_m lo lo lo hi hi lo en_b lo vctrl gs_cp
vmid mid 0 {vdd/2}
rmid mid vctrl 1k

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Settled currents
* ----------------------------------------------------------------------------
op
let vsup   = v(vdd)
let icp_f  = i(vicp)
let idtc_f = i(vidtc)
let ithr_f = i(vithr)
let icp_ua  = icp_f*1e6
let idtc_ua = idtc_f*1e6
let ithr_ua = ithr_f*1e6
echo "ib_cp_ua = $&icp_ua"
echo "ib_dtc_ua = $&idtc_ua"
echo "ib_thr_ua = $&ithr_ua"
set icp_f  = "$&icp_f"
set idtc_f = "$&idtc_f"
set ithr_f = "$&ithr_f"
set vsup   = "$&vsup"

* ----------------------------------------------------------------------------
* Start from en, off state as the operating point
* ----------------------------------------------------------------------------
* The settling time is the last sample at which any output lies outside 1 %
* of its settled value. An output still outside at the end reads as the
* whole run.
tran 1n 1.5u 0 5n
meas tran t_en when v(en_b)=0.9 rise=1
let off = (abs(i(vicp)-$icp_f) gt 0.01*$icp_f) + (abs(i(vidtc)-$idtc_f) gt 0.01*$idtc_f) + (abs(i(vithr)-$ithr_f) gt 0.01*$ithr_f)
let bad = off gt 0
let n = length(bad)
let settle = (vecmax(bad*time) - t_en)*1e6
if bad[n-1] gt 0
  let settle = (time[n-1] - t_en)*1e6
end
echo "bias_settle_us = $&settle"

* ----------------------------------------------------------------------------
* Start from zero, every node at 0 V
* ----------------------------------------------------------------------------
tran 1n 1.5u 0 5n uic
meas tran t_en0 when v(en_b)=0.9 rise=1
let off = (abs(i(vicp)-$icp_f) gt 0.01*$icp_f) + (abs(i(vidtc)-$idtc_f) gt 0.01*$idtc_f) + (abs(i(vithr)-$ithr_f) gt 0.01*$ithr_f)
let bad = off gt 0
let n = length(bad)
let settle = (vecmax(bad*time) - t_en0)*1e6
if bad[n-1] gt 0
  let settle = (time[n-1] - t_en0)*1e6
end
echo "bias_zero_start_us = $&settle"

* ----------------------------------------------------------------------------
* Supply ramp from 0 V in 1 us with en held high
* ----------------------------------------------------------------------------
alter @vdd[pwl] = [ 0 0 1u $vsup 10u $vsup ]
alter @ven[pwl] = [ 0 0 1u $vsup 10u $vsup ]
tran 1n 2.5u 0 5n uic
let off = (abs(i(vicp)-$icp_f) gt 0.01*$icp_f) + (abs(i(vidtc)-$idtc_f) gt 0.01*$idtc_f) + (abs(i(vithr)-$ithr_f) gt 0.01*$ithr_f)
let bad = off gt 0
let n = length(bad)
let settle = vecmax(bad*time)*1e6
if bad[n-1] gt 0
  let settle = time[n-1]*1e6
end
echo "bias_ramp_settle_us = $&settle"
.endc

.end
