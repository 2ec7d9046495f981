tune: band search and tuning curve of the chosen band, one wake-up
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vtune vtune_src 0 1.8
.csparam vsupply={vdd}

* the varactor reference stiffened to about 50 ohm, because each vtune step kicks vvar through the
* varactor gates, and the 1 kohm pin would stretch the settling of every static point past 50 ns
rvar_stiff vvar_ideal vvar_out 50

* calibration driver, an ideal source switched onto the vtune pin beside the loop-filter stand-in
* its level moves with a 10 ns time constant, as a calibration dac's output would; a step of 1.8 V
* in a few ps stopped the class-c oscillation at ss
vdrive drive_set 0 1.8
rdrive drive_set drive_src 1k
cdrive drive_src 0 10p
edrive drive_out 0 drive_src 0 1
vdrive_on drive_on 0 1
sdrive drive_out vtune drive_on 0 drive_switch
.model drive_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* the search runs as a coarse calibration would: every code at vtune 1.8 V and then at 0 V, the
* band with the most balanced margins among those that hold both ends chosen here, then its tuning
* curve and the stand-in checks
* codes follow a gray sequence, so a change flips one bit, and vtune falls across its range once
* a window counts only with class c settled over its last 20 ns (done high, vbias within 10 mV of
* vref, the swing within 1 % of its value 15 ns earlier, the frequency settled) and no restart
* since it opened; an unsettled one is held on in 40 ns steps, three at most, as a calibration waits
* for its count, and one with a restart is given up at once
* the swing's drift catches a class-c point that is dying: at ss in the weakest codes the swing
* sinks for 50 ns or more after vbias has settled, until the oscillation stops
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save xdut.dp xdut.dn xdut.done xdut.restart xdut.vbias vref_ideal vtune band0_src band1_src band2_src
save drive_set drive_on

alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
compose gray values 0 1 3 2 6 7 5 4
compose curve_levels values 0 0 0.3 0.6 0.9 0.9 1.2 1.5
compose curve_driven values 1 0 1 1 1 0 1 1
compose curve_lengths values 35n 20n 35n 35n 75n 20n 45n 45n
let codes = 8
let f_top = 0*vector(codes)
let f_bottom = 0*vector(codes)
let held_top = 0*vector(codes)
let held_bottom = 0*vector(codes)
let half = vsupply/2
let chosen = -1

* windows 0 to 15 search, code gray[k] at 1.8 V and then gray[15 - k] at 0 V; 16 to 23 the curve
let opened = 0
let until = 130n
let bound = 1e6
stop when time > 130n
tran 5p 5000n 0 4p
let k = 0
while k lt 24
  let holds = 0
  let valid = 0
  while holds le 3
    let checked = until - 20n
    if checked lt opened
      let checked = opened
    end
    let from = until - 5n
    let differential = v(xdut.dp) - v(xdut.dn)
    let bias_error = v(xdut.vbias) - v(vref_ideal)
    meas tran fired max v(xdut.restart) from=$&opened to=$&until
    meas tran done_low min v(xdut.done) from=$&checked to=$&until
    meas tran error_high max bias_error from=$&checked to=$&until
    meas tran error_low min bias_error from=$&checked to=$&until
    meas tran swing pp differential from=$&from to=$&until
    let earlier = checked + 5n
    meas tran swing_before pp differential from=$&checked to=$&earlier
    let drift = abs(swing - swing_before)
    if fired gt half
      break
    end
    let settled = 0
    if done_low gt half
      if error_high lt 10m
        if error_low gt -10m
          if swing gt 1
            if drift lt 0.01*swing
              let settled = 1
            end
          end
        end
      end
    end

    * the frequency over eight periods in each of the last two 5 ns stretches, held to half the
    * measurement's bound, so that a window counted here passes its settle check there
    if settled eq 1
      let previous = until - 10n
      meas tran start_previous when differential=0 rise=1 from=$&previous
      meas tran end_previous when differential=0 rise=9 from=$&previous
      meas tran start_last when differential=0 rise=1 from=$&from
      meas tran end_last when differential=0 rise=9 from=$&from
      let creep = abs(8/(end_last - start_last) - 8/(end_previous - start_previous))
      if creep lt bound/2
        let valid = 1
        break
      end
    end
    if holds eq 3
      break
    end
    let until = until + 40n
    delete all
    stop when time > $&until
    resume
    let holds = holds + 1
  end

  * frequency over the window's last 12 ns, from whole periods of dp - dn
  if valid eq 1
    if k lt 16
      let from = until - 12n
      let differential = v(xdut.dp) - v(xdut.dn)
      meas tran first when differential=0 rise=1 from=$&from
      meas tran last when differential=0 rise=25 from=$&from
      if k lt 8
        let code = gray[k]
        let f_top[code] = 24/(last - first)
        let held_top[code] = 1
      else
        let code = gray[15 - k]
        let f_bottom[code] = 24/(last - first)
        let held_bottom[code] = 1
      end
    end
  end

  * most balanced margins among the bands that held both ends and cover, else the largest
  * smaller margin among those that held
  if k eq 15
    let best = 1e9
    let fallback = -1
    let fallback_margin = -1e9
    let code = 0
    while code lt codes
      if held_top[code] * held_bottom[code] eq 1
        let margin_low = (2.413e9 - f_bottom[code])/2.413e9
        let margin_high = (f_top[code] - 2.588e9)/2.588e9
        if margin_low ge 0
          if margin_high ge 0
            if abs(margin_low - margin_high) lt best
              let best = abs(margin_low - margin_high)
              let chosen = code
            end
          end
        end
        let smaller = margin_low
        if margin_high lt margin_low
          let smaller = margin_high
        end
        if smaller gt fallback_margin
          let fallback_margin = smaller
          let fallback = code
        end
      end
      let code = code + 1
    end
    if chosen lt 0
      let chosen = fallback
    end
    print f_top f_bottom held_top held_bottom chosen
    if chosen lt 0
      break
    end
  end

  * the next window's code and vtune
  if k lt 23
    let level = 1.8
    let on = 1
    let length = 24n
    if k lt 7
      let next_code = gray[k + 1]
    else
      if k lt 15
        let next_code = gray[14 - k]
        let level = 0
        if k eq 7
          let length = 90n
        end
      else
        let next_code = chosen
        let level = curve_levels[k - 15]
        let on = curve_driven[k - 15]
        let length = curve_lengths[k - 15]
      end
    end

    * the curve's inner points set only the tuning gain and are held to 5 MHz, the rest to 1 MHz
    let bound = 1e6
    if on eq 1
      if level gt 0.1
        if abs(level - 0.9) gt 0.1
          if level lt 1.7
            let bound = 5e6
          end
        end
      end
    end
    let level0 = vsupply*(next_code - 2*floor(next_code/2))
    let level1 = vsupply*(floor(next_code/2) - 2*floor(next_code/4))
    let level2 = vsupply*floor(next_code/4)
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    alter vtune dc = $&level
    alter vdrive dc = $&level
    alter vdrive_on dc = $&on
    let opened = until
    let until = until + length
    delete all
    stop when time > $&until
    resume
  end
  let k = k + 1
end

let dp = v(xdut.dp)
let dn = v(xdut.dn)
let vtune_pin = v(vtune)
let band0 = v(band0_src)
let band1 = v(band1_src)
let band2 = v(band2_src)
let drive = v(drive_set)
let driver_on = v(drive_on)
let done = v(xdut.done)
let restart = v(xdut.restart)
let vbias = v(xdut.vbias)
let vref = v(vref_ideal)
wrdata tune.dat dp dn vtune_pin band0 band1 band2 drive driver_on done restart vbias vref
.endc
.end
