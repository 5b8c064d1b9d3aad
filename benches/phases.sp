gazestrobe ring output phases
* ============================================================================
* phases.sp          Order and spacing of the eight buffered phases
* ============================================================================

.option method=trap
.csparam vddval = {vdd}

* ----------------------------------------------------------------------------
* Supply and control
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* vctrl through about the loop filter's output impedance
vctl  vctrl_dc 0 0.85
rctl  vctrl_dc vctrl 3k

* band pins through kit buffers, levels set per run
vband0 band0_dc 0 0
vband1 band1_dc 0 0
vband2 band2_dc 0 0
vband3 band3_dc 0 0
xdrv0  band0_dc 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xdrv1  band1_dc 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xdrv2  band2_dc 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xdrv3  band3_dc 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Ring, divider loads and buffers as in the core
* ----------------------------------------------------------------------------

xring vdd 0 vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 gs_ring

* divider on ph0 at ratio 12, the other phases carry its replica
xtie   0 0 vdd vdd ratio_hi ratio_lo sky130_fd_sc_hd__conb_1
xmmd   vdd 0 ph0 ratio_lo ratio_lo ratio_hi ratio_hi ratio_lo fb gs_mmd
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
cw_ph0 ph0 0 12f
cw_ph1 ph1 0 12f
cw_ph2 ph2 0 12f
cw_ph3 ph3 0 12f
cw_ph4 ph4 0 12f
cw_ph5 ph5 0 12f
cw_ph6 ph6 0 12f
cw_ph7 ph7 0 12f

* Start-up kick. The first stage output is held apart during the operating
* point, so every run starts from the same state instead of the balanced
* metastable point.
.ic v(xring.a1p)={vdd} v(xring.a1n)=0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Each run lasts 16 typical periods, keeps the last 12 and steps at 1/200 of
* a period 1.5 times shorter than typical, which holds 200 steps a cycle at
* the fast corner. The check below averages the period over 4 cycles near
* the end, which still fit at the slow corner.

.control
set num_threads=1
let half = vddval / 2

foreach run 800 400
  if $run = 800
    set band = 13
    set vc = 0.82
    let typical = 800e6
  else
    set band = 2
    set vc = 0.84
    let typical = 400e6
  end
  let level0 = vddval * ($band % 2)
  let level1 = vddval * (floor($band / 2) % 2)
  let level2 = vddval * (floor($band / 4) % 2)
  let level3 = vddval * floor($band / 8)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  alter vctl dc = $vc

  let tstop = 16 / typical
  let tstart = 4 / typical
  let tmax = 1 / (200 * 1.5 * typical)
  tran $&tmax $&tstop $&tstart $&tmax
  if $run = 800
    wrdata phases_800.txt v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)
  else
    wrdata phases_400.txt v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)
  end

  * own check: clk1 to clk7 against the clk0 edge before them
  let window = tstop - 9 / typical
  let start = -1
  let stop = -1
  meas tran start when v(clk0)=$&half rise=1 td=$&window > /dev/null
  meas tran stop when v(clk0)=$&half rise=5 td=$&window > /dev/null
  if start gt 0
    if stop gt start
      let period = (stop - start) / 4
      let spread = 0
      let order = 1
      let previous = start
      foreach k 1 2 3 4 5 6 7
        let edge = -1
        meas tran edge when v(clk$k)=$&half rise=1 td=$&start > /dev/null
        if edge lt previous
          let order = 0
        end
        let error = abs(edge - start - $k * period / 8)
        if error gt spread
          let spread = error
        end
        let previous = edge
      end
      if edge gt start + period
        let order = 0
      end
      let spread_ps = spread * 1e12
      let frequency_mhz = 1e-6 / period
      echo run $run band $band vctrl $vc frequency_mhz $&frequency_mhz
      echo phase_spread_ps_check = $&spread_ps
      echo phase_order_check = $&order
    else
      echo run $run found fewer than five clk0 edges, no phase check
    end
  else
    echo run $run found no clk0 edge, no phase check
  end
  destroy all
end
.endc

.end
