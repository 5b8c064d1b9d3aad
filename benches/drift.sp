gazestrobe ring band hold over supply and temperature drift
* ============================================================================
* drift.sp          Band hold from one supply and temperature extreme to the other
* ============================================================================
* This bench sets the supply and the temperature itself and overrides those
* of the corner on purpose. Only the corner's process and passives are used.

.option method=trap
* See the ring bench for the charge tolerance and KLU.
.option chgtol=1e-13 klu
.param cold_vdd = 1.89
.param hot_vdd  = 1.71
.csparam cold_vdd = {cold_vdd}
.csparam hot_vdd  = {hot_vdd}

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
* Search and hold
* ----------------------------------------------------------------------------
* At each extreme the bands around each target are measured at the pump's
* preset, vctrl at half the supply, where the band search runs. For each
* target the band nearest to it is taken at one extreme, and its range over
* vctrl 0.4 to 1.3 V is measured at the other. The margin of a case is the
* distance from the target to the nearer end of that range, in percent of
* the target. Direction 1 is a band chosen cold at 1.89 V and held hot at
* 1.71 V, and -1 the reverse. Runs are sized as in the ring bench, with the
* speed of each extreme learnt from its first point.

.control
set num_threads=1
let freq_cold = vector(16) * 0 - 1
let freq_hot = vector(16) * 0 - 1
let speed_cold = 0
let speed_hot = 0
let worst = 1e3
let worst_direction = 0
let failed = 0

* ---- band frequencies at the preset ---------------------------------------
* extreme 1 is cold and high, 2 is hot and low
* For each target the walk starts at the band that the typical curve and the
* speed learnt so far predict, and steps towards the target until two
* measured bands bracket it. The frequency rises with the band, which the
* band search also takes as given, so the nearest band is one of these two
* and the bands far from every target are not run. Unmeasured bands read -1.
foreach extreme 1 2
  if $extreme = 1
    set side = cold
    option temp = -40
    let supply = cold_vdd
  else
    set side = hot
    option temp = 125
    let supply = hot_vdd
  end
  alter vdd dc = $&supply
  let preset = supply / 2
  alter vctl dc = $&preset
  let x = preset - 0.4
  let curve = 244e6 * (1 + 0.656 * x + 0.815 * x * x)
  let half = supply / 2
  let table = vector(16) * 0 - 1
  let learnt = 0

  * The last walk only makes sure of band 15, whose speed the hold runs take.
  foreach target 400e6 600e6 800e6 1e12
    let scale = 1
    if learnt gt 0
      let scale = learnt
    end
    let band = floor(ln($target / (curve * scale)) / ln(1.068) + 0.5)
    if band lt 0
      let band = 0
    end
    if band gt 15
      let band = 15
    end
    let heading = 0
    let walking = 1

    while walking gt 0.5
      set band = "$&band"
      if table[$band] lt 0
        let level0 = supply * ($band % 2)
        let level1 = supply * (floor($band / 2) % 2)
        let level2 = supply * (floor($band / 4) % 2)
        let level3 = supply * floor($band / 8)
        alter vband0 dc = $&level0
        alter vband1 dc = $&level1
        alter vband2 dc = $&level2
        alter vband3 dc = $&level3

        let typical = curve * 1.068 ^ $band
        let speed = learnt
        set frequency = 0
        foreach attempt 1 2
          if $frequency = 0
            let estimate = typical
            let slow = 0.5
            let fast = 1.8
            if speed gt 0
              let estimate = typical * speed
              * A speed learnt up to six bands away is within 6 %. Rise 4
              * comes 3.7 periods in, so 4.3 estimated periods cover a ring
              * 13 % slow, and steps of 1/55 keep 50 a cycle 10 % fast.
              let slow = 1
              let fast = 1.1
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

        let table[$band] = $frequency
        if $frequency gt 0
          let learnt = $frequency / typical
        end
        echo $side band $band vctrl $&preset frequency $frequency
      end

      * walk up from a band below the target, down from one at or above it
      let above = table[$band] ge $target
      if heading = 0
        let heading = 1 - 2 * above
      end
      if heading gt 0
        if (above gt 0.5) or (band gt 14.5)
          let walking = 0
        end
      else
        if (above lt 0.5) or (band lt 0.5)
          let walking = 0
        end
      end
      if walking gt 0.5
        let band = band + heading
      end
    end
  end

  if table[15] gt 0
    let learnt = table[15] / (curve * 1.068 ^ 15)
  end
  if $extreme = 1
    let freq_cold = table
    let speed_cold = learnt
  else
    let freq_hot = table
    let speed_hot = learnt
  end
end

* ---- hold at the other extreme --------------------------------------------
foreach start 1 2
  if $start = 1
    set side = cold
    option temp = 125
    let supply = hot_vdd
    let table = freq_cold
    let speed = speed_hot
    let direction = 1
  else
    set side = hot
    option temp = -40
    let supply = cold_vdd
    let table = freq_hot
    let speed = speed_cold
    let direction = -1
  end
  alter vdd dc = $&supply
  let half = supply / 2
  let held_low = vector(16) * 0 - 1
  let held_high = vector(16) * 0 - 1

  foreach target 400e6 600e6 800e6
    * nearest band at the start extreme, as the band search would take it
    let nearest = 0
    let distance = 1e12
    foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let gap = abs(table[$band] - $target)
      if table[$band] gt 0
        if gap lt distance
          let distance = gap
          let nearest = $band
        end
      end
    end
    set band = $&nearest

    * A band that two targets share is held once.
    if held_low[$band] lt 0
      let level0 = supply * ($band % 2)
      let level1 = supply * (floor($band / 2) % 2)
      let level2 = supply * (floor($band / 4) % 2)
      let level3 = supply * floor($band / 8)
      alter vband0 dc = $&level0
      alter vband1 dc = $&level1
      alter vband2 dc = $&level2
      alter vband3 dc = $&level3

      let low = 0
      let high = 0
      foreach vc 0.4 1.3
        alter vctl dc = $vc
        let x = $vc - 0.4
        let typical = 244e6 * 1.068 ^ $band * (1 + 0.656 * x + 0.815 * x * x)
        let guess = speed
        set frequency = 0
        foreach attempt 1 2
          if $frequency = 0
            let estimate = typical
            let slow = 0.4
            let fast = 1.8
            if guess gt 0
              let estimate = typical * guess
              * The speed learnt at the preset predicts these points within
              * 5 %, so a run sized for a ring 26 % slow is enough.
              let slow = 0.85
              let fast = 1.3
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
            let guess = 0
          end
        end
        if $vc = 0.4
          let low = $frequency
        else
          let high = $frequency
        end
      end
      let held_low[$band] = low
      let held_high[$band] = high
    end
    let low = held_low[$band]
    let high = held_high[$band]

    let margin = 100 * (high - $target) / $target
    let margin_low = 100 * ($target - low) / $target
    if margin_low lt margin
      let margin = margin_low
    end
    if low gt 0
      if high gt 0
        if margin lt worst
          let worst = margin
          let worst_direction = direction
        end
      else
        let failed = 1
      end
    else
      let failed = 1
    end
    echo start $side target $target band $band low $&low high $&high margin $&margin
  end
end

if failed = 0
  echo drift_margin_pct = $&worst
  echo drift_worst_direction = $&worst_direction
else
  echo drift: a point at the other extreme did not oscillate, so there is no margin
end
.endc

.end
