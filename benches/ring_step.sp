gazestrobe ring start from the supply and band step
* ============================================================================
* ring_step.sp          Ring frequency after a supply start and a band step
* ============================================================================

.option method=trap
.csparam vddval = {vdd}
.option chgtol=1e-13 klu

* ----------------------------------------------------------------------------
* Supply and control
* ----------------------------------------------------------------------------

* supply ramp from 0 V through the pad and its decoupling
vsup  vdd_src 0 pwl(0 0 2n {vdd})
rsup  vdd_src vdd 0.5
cdec  vdd 0 20p

* vctrl at the preset level through about the loop filter's output impedance
vctl  vctrl_dc 0 {vdd / 2}
rctl  vctrl_dc vctrl 3k

* band pins through kit buffers, set for each run
vband0 band0_dc 0 pwl(0 {vdd} 1 {vdd})
vband1 band1_dc 0 pwl(0 {vdd} 1 {vdd})
vband2 band2_dc 0 pwl(0 {vdd} 1 {vdd})
vband3 band3_dc 0 pwl(0 {vdd} 1 {vdd})
xdrv0  band0_dc 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xdrv1  band1_dc 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xdrv2  band2_dc 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xdrv3  band3_dc 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Ring and its loads as in the core
* ----------------------------------------------------------------------------
* The divider's replica stands in for gs_mmd on ph0 as well, since the
* divider's kit flops double the time of a step. The replica is 1.3 fF
* heavier than gs_mmd, so ph0's wiring is 1.3 fF lighter here.

xring vdd 0 vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 gs_ring

xload0 vdd 0 ph0 gs_mmdload
xload1 vdd 0 ph1 gs_mmdload
xload2 vdd 0 ph2 gs_mmdload
xload3 vdd 0 ph3 gs_mmdload
xload4 vdd 0 ph4 gs_mmdload
xload5 vdd 0 ph5 gs_mmdload
xload6 vdd 0 ph6 gs_mmdload
xload7 vdd 0 ph7 gs_mmdload

xbuf0 vdd 0 ph0 clk0 gs_buf
xbuf1 vdd 0 ph1 clk1 gs_buf
xbuf2 vdd 0 ph2 clk2 gs_buf
xbuf3 vdd 0 ph3 clk3 gs_buf
xbuf4 vdd 0 ph4 clk4 gs_buf
xbuf5 vdd 0 ph5 clk5 gs_buf
xbuf6 vdd 0 ph6 clk6 gs_buf
xbuf7 vdd 0 ph7 clk7 gs_buf

* clk_out pads
cout0 clk0 0 100f
cout1 clk1 0 100f
cout2 clk2 0 100f
cout3 clk3 0 100f
cout4 clk4 0 100f
cout5 clk5 0 100f
cout6 clk6 0 100f
cout7 clk7 0 100f

* phase wiring as estimated in the core, about 60 um each
cw_ph0 ph0 0 10.7f
cw_ph1 ph1 0 12f
cw_ph2 ph2 0 12f
cw_ph3 ph3 0 12f
cw_ph4 ph4 0 12f
cw_ph5 ph5 0 12f
cw_ph6 ph6 0 12f
cw_ph7 ph7 0 12f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* No .ic: the ring starts from the supply ramp on the difference of the
* loads of ph0 and ph4, as in the core, and swings fully within 2.5 ns. The
* start run holds band 15, where every step is open, for 150 ns at steps
* sized 1.6 times fast on the typical estimate. The step run holds band 0,
* every step closed, for 40 ns and then band 8, which opens steps 1 to 8
* from plates at 0 V, for 1.53 us. Its steps are 1/52.5 of band 8 taken as
* band 15 of the start run over 1.5, which keeps 50 a cycle for a band
* ratio up to 1.575. The post checks it.

.control
set num_threads=1
shell rm -f ring_step_start.txt ring_step_band.txt
let half = vddval / 2

* start run, band 15
let typical = 1.0e9
let tmax = 1 / (50 * 1.6 * typical)
tran $&tmax 150n 0 $&tmax
wrdata ring_step_start.txt v(xring.a1p) v(xring.a1n)
let first = -1
let last = -1
meas tran first when v(ph0)=$&half rise=40 > /dev/null
meas tran last when v(ph0)=$&half rise=90 > /dev/null
let measured = 1.6 * typical
if first gt 0
  if last gt first
    let measured = 50 / (last - first)
  end
end
set fastest = $&measured
echo start run band 15 frequency $fastest
destroy all

* step run, band 0 then band 8
let step = 40e-9
let edge = step + 20e-12
let high = vddval
alter @vband0[pwl] = [ 0 0 1 0 ]
alter @vband1[pwl] = [ 0 0 1 0 ]
alter @vband2[pwl] = [ 0 0 1 0 ]
alter @vband3[pwl] = [ 0 0 $&step 0 $&edge $&high ]
let tmax = 1.5 / (52.5 * $fastest)
let tstop = step + 1.53e-6
tran $&tmax $&tstop 0 $&tmax
wrdata ring_step_band.txt v(xring.a1p) v(xring.a1n) v(band3)
.endc

.end
