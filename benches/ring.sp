gazestrobe ring oscillator band sweep
* ============================================================================
* ring.sp          Ring frequency over every band and vctrl
* ============================================================================

.option method=trap
.csparam vddval = {vdd}

* The pad loads of the buffers hold the default charge tolerance to steps far
* below tmax, which makes a corner run about twice as long. With chgtol raised
* the step stays at tmax, and the frequencies differ from a default run by
* less than 0.3 % at tt. KLU gives the same frequencies 11 % sooner.
.option chgtol=1e-13 klu

* ----------------------------------------------------------------------------
* Supply and control
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* vctrl through about the loop filter's output impedance
vctl  vctrl_dc 0 0.85
rctl  vctrl_dc vctrl 3k

* band pins through kit buffers, levels set in the sweep
vband0 band0_dc 0 0
vband1 band1_dc 0 0
vband2 band2_dc 0 0
vband3 band3_dc 0 0
xdrv0  band0_dc 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xdrv1  band1_dc 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xdrv2  band2_dc 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xdrv3  band3_dc 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Ring and its loads as in the core
* ----------------------------------------------------------------------------

xring vdd 0 vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 gs_ring

* divider on ph0 at ratio 12, the other phases carry its replica
xtie_lo 0 0 vdd vdd ratio_hi ratio_lo sky130_fd_sc_hd__conb_1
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
* Sweep
* ----------------------------------------------------------------------------
* Each run is sized from a frequency estimate: the typical curve times the
* speed of this corner, learnt at the same vctrl in the band before, and
* steps at 1/50 of the fastest estimate. Band 0 and any retry use wide
* margins (0.6 to 1.6 of the estimate). Rising edges 2 to 4 of ph0 are
* measured, which agrees with a fully settled ring to 0.05 %. State that
* must outlive destroy is kept in the const plot or in variables.

.control
set num_threads=1
shell rm -f ring_bands.txt
let half = vddval / 2
let speeds = vector(3) * 0

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = vddval * ($band % 2)
  let level1 = vddval * (floor($band / 2) % 2)
  let level2 = vddval * (floor($band / 4) % 2)
  let level3 = vddval * floor($band / 8)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3

  foreach vc 0.4 0.85 1.3
    alter vctl dc = $vc
    let index = ($vc gt 0.5) + ($vc gt 1)

    * typical estimate, 244 MHz at band 0 and 0.4 V
    let x = $vc - 0.4
    let typical = 244e6 * 1.068 ^ $band * (1 + 0.656 * x + 0.815 * x * x)
    let speed = speeds[index]

    set frequency = 0
    foreach attempt 1 2
      if $frequency = 0
        let estimate = typical
        let slow = 0.6
        let fast = 1.6
        if speed gt 0
          let estimate = typical * speed
          * The speed of the band before predicts this one within 2 %, and
          * rise 4 comes 3.7 periods in, so 4.3 estimated periods are enough.
          * Steps of 1/51 keep 50 a cycle 2 % fast.
          let slow = 1
          let fast = 1.02
        end
        let tstop = 4.3 / (slow * estimate)
        let tmax = 1 / (50 * fast * estimate)
        tran $&tmax $&tstop 0 $&tmax

        let first = -1
        let last = -1
        meas tran first when v(ph0)=$&half rise=2 > /dev/null
        meas tran last when v(ph0)=$&half rise=4 > /dev/null
        let measured = 0
        if first gt 0
          if last gt first
            let measured = 2 / (last - first)
          end
        end
        set frequency = $&measured
        destroy all
        let speed = 0
      end
    end

    if $frequency gt 0
      let speeds[$&index] = $frequency / typical
    end
    echo $band $vc $frequency >> ring_bands.txt
    echo band $band vctrl $vc frequency $frequency
  end
end
.endc

.end
