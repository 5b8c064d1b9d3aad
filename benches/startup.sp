gazestrobe bias start-up from en
* ============================================================================
* startup.sp          Bias settling from en, from zero and on a ramp
* ============================================================================

.include ../spice/gs_dtc.spice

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
set wr_singlescale = false

* ----------------------------------------------------------------------------
* Settled currents
* ----------------------------------------------------------------------------
op
let vsup    = v(vdd)
let icp_ua  = i(vicp)*1e6
let idtc_ua = i(vidtc)*1e6
let ithr_ua = i(vithr)*1e6
echo "ib_cp_ua = $&icp_ua"
echo "ib_dtc_ua = $&idtc_ua"
echo "ib_thr_ua = $&ithr_ua"
let finals = vector(3)
let finals[0] = i(vicp)
let finals[1] = i(vidtc)
let finals[2] = i(vithr)
print finals[0] finals[1] finals[2] > startup_final.txt
set vsup = "$&vsup"

* ----------------------------------------------------------------------------
* Start runs
* ----------------------------------------------------------------------------
* startup_post.py times each run. The first starts from the off state as
* its operating point, the second from every node at 0 V.
tran 1n 1.5u 0 5n
wrdata startup_en.txt i(vicp) i(vidtc) i(vithr) v(en_b)

tran 1n 1.5u 0 5n uic
wrdata startup_zero.txt i(vicp) i(vidtc) i(vithr) v(en_b)

* supply ramp from 0 V in 1 us with en held high
alter @vdd[pwl] = [ 0 0 1u $vsup 10u $vsup ]
alter @ven[pwl] = [ 0 0 1u $vsup 10u $vsup ]
tran 1n 2.5u 0 5n uic
wrdata startup_ramp.txt i(vicp) i(vidtc) i(vithr)
.endc

.end
