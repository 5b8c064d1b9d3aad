gazestrobe bias reference over temperature
* ============================================================================
* bias.sp          Bias currents and DTC ramp time from -40 to 125 C
* ============================================================================
* This deck sets its own temperatures on purpose: it sweeps -40, 27 and 125 C
* inside one corner to fit the temperature exponent of the ramp time.

.include ../spice/gs_dtc.spice

.option method=trap

vdd vdd 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0
xbuf_en  en  0 0 vdd vdd en_d  sky130_fd_sc_hd__buf_1
xbuf_byp byp 0 0 vdd vdd byp_d sky130_fd_sc_hd__buf_1
xbias vdd 0 en_d ib_dtc ib_thr ib_cp gs_bias

* charge-pump input, a diode as in gs_cp (48 fingers of 0.5/2)
vicp ib_cp_m ib_cp 0
xpcp ib_cp_m ib_cp_m vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=48 ad=6.96 as=6.96 pd=48.58 ps=48.58

* DTC at trim 0, code 0 then 255
* The first cycle only brings the DTC from its operating point to its
* running state, so it starts 0.1 ns in and ref is high for 4 ns of it, which
* holds the code-0 firing. The cycles measured start at 14.1 ns.
vref refn 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 4.1n 0 4.15n {vdd}
+ 14.1n {vdd} 14.15n 0 24.1n 0 24.15n {vdd} 34.1n {vdd} 34.15n 0 44.1n 0 44.15n {vdd})
xiref refn 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vc cs 0 pwl(0 0 24.6n 0 24.65n {vdd})
xbc cs 0 0 vdd vdd code sky130_fd_sc_hd__buf_2
vidtc ib_dtc_m ib_dtc 0
vithr ib_thr_m ib_thr 0
xdtc vdd 0 ref ib_dtc_m ib_thr_m code code code code code code code code
+ 0 0 0 byp_d en_d refd gs_dtc
cw_refd refd 0 20f

.control
set num_threads=1
set noaskquit

* Results that outlive their analysis are kept in shell variables.

* -40 C
set temp = -40
op
let icp_m40c = i(vicp)*1e6
let idtc_m40c = i(vidtc)*1e6
let ithr_m40c = i(vithr)*1e6
echo "ib_cp_m40c_ua = $&icp_m40c"
echo "ib_dtc_m40c_ua = $&idtc_m40c"
echo "ib_thr_m40c_ua = $&ithr_m40c"
set icp_m40c = "$&icp_m40c"
tran 10p 44.1n 0 20p
let d0 = -1
let d255 = -1
meas tran d0   trig v(ref) val=0.9 rise=2 targ v(refd) val=0.9 rise=2
meas tran d255 trig v(ref) val=0.9 rise=3 targ v(refd) val=0.9 rise=3
let fs_m40c = -1
set fs_m40c = -1
if d0 > 0
  if d255 > d0
    let fs_m40c = (d255 - d0)*1e9
    echo "full_scale_m40c_ns = $&fs_m40c"
    set fs_m40c = "$&fs_m40c"
  end
end

* 27 C
set temp = 27
op
let icp_27c = i(vicp)*1e6
let idtc_27c = i(vidtc)*1e6
let ithr_27c = i(vithr)*1e6
echo "ib_cp_27c_ua = $&icp_27c"
echo "ib_dtc_27c_ua = $&idtc_27c"
echo "ib_thr_27c_ua = $&ithr_27c"
tran 10p 44.1n 0 20p
let d0 = -1
let d255 = -1
meas tran d0   trig v(ref) val=0.9 rise=2 targ v(refd) val=0.9 rise=2
meas tran d255 trig v(ref) val=0.9 rise=3 targ v(refd) val=0.9 rise=3
let fs_27c = -1
if d0 > 0
  if d255 > d0
    let fs_27c = (d255 - d0)*1e9
    echo "full_scale_27c_ns = $&fs_27c"
  end
end

* 125 C
set temp = 125
op
let icp_125c = i(vicp)*1e6
let idtc_125c = i(vidtc)*1e6
let ithr_125c = i(vithr)*1e6
echo "ib_cp_125c_ua = $&icp_125c"
echo "ib_dtc_125c_ua = $&idtc_125c"
echo "ib_thr_125c_ua = $&ithr_125c"
set icp_125c = "$&icp_125c"
tran 10p 44.1n 0 20p
let d0 = -1
let d255 = -1
meas tran d0   trig v(ref) val=0.9 rise=2 targ v(refd) val=0.9 rise=2
meas tran d255 trig v(ref) val=0.9 rise=3 targ v(refd) val=0.9 rise=3
let fs_125c = -1
set fs_125c = -1
if d0 > 0
  if d255 > d0
    let fs_125c = (d255 - d0)*1e9
    echo "full_scale_125c_ns = $&fs_125c"
    set fs_125c = "$&fs_125c"
  end
end

* exponents between -40 and 125 C
let ratio_t = ln(398.15/233.15)
let icp_exponent = ln($icp_125c/$icp_m40c)/ratio_t
echo "ib_cp_exponent = $&icp_exponent"
let fa = $fs_m40c
let fb = $fs_125c
if fa > 0
  if fb > 0
    let ramp_exponent = ln(fb/fa)/ratio_t
    echo "ramp_exponent = $&ramp_exponent"
  end
end
.endc

.end
