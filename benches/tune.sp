tune: band search and tuning curve of the chosen band, one wake-up
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vtune vtune_src 0 0.9
.csparam vsupply={vdd}

* the varactor reference stiffened to about 50 ohm, because each vtune step kicks vvar through the
* varactor gates, and the 1 kohm pin would stretch the settling of every static point past 50 ns
rvar_stiff vvar_ideal vvar_out 50

* calibration driver, an ideal source switched onto the vtune pin beside the loop-filter stand-in
* its level moves with a 10 ns time constant, as a calibration dac's output would; a step of 1.8 V
* in a few ps stopped the class-c oscillation at ss
vdrive drive_set 0 0.9
rdrive drive_set drive_src 1k
cdrive drive_src 0 10p
edrive drive_out 0 drive_src 0 1
vdrive_on drive_on 0 1
sdrive drive_out vtune drive_on 0 drive_switch
.model drive_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* replica of the tail device at the tail's own bias, for its vdsat
erep_g rep_g 0 xdut.vtail 0 1
erep_d rep_d 0 xdut.xcore.tail 0 1
xrep rep_d rep_g 0 0 sky130_fd_pr__nfet_01v8 w=1170 l=0.6 nf=90 ad=169.7 as=171.6 pd=1205.9 ps=1219.5

* the band is chosen as a coarse calibration would choose it: every code at vtune 0.9 V, the code
* nearest 2.50 GHz there; then every code at 1.8 V for the band table, the chosen band's curve
* downwards from 1.6 V with the stand-in checks at 0.9 V and 0 V, and every other code at 0 V
* codes follow a gray sequence, so a change flips one bit, and vtune moves down its range once after
* one step of 0.9 V: a step across the whole range costs about 120 ns of settling
* a window counts only with class c settled over its last 20 ns (done high, vbias within 10 mV of
* vref, the swing within 1 % of its value 15 ns earlier, the frequency settled) and no restart
* since it opened; an unsettled one is held on in 10 ns steps, twelve at most, as a calibration waits
* for its count, and one with a restart is given up at once
* the swing's drift catches a class-c point that is dying: at ss in the weakest codes the swing
* sinks for 50 ns or more after vbias has settled, until the oscillation stops
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save xdut.dp xdut.dn xdut.done xdut.restart xdut.vbias vref_ideal vtune band0_src band1_src band2_src
save drive_set drive_on xdut.xcore.tail @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]

alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vtune dc = 0.9
alter vdrive dc = 0.9
compose gray values 0 1 3 2 6 7 5 4
compose curve_levels values 1.6 1.25 0.9 0.9 0.55 0.2 0 0
compose curve_driven values 1 1 1 0 1 1 1 0
compose curve_lengths values 45n 45n 45n 20n 45n 45n 45n 20n
let codes = 8
let f_mid = 0*vector(codes)
let held_mid = 0*vector(codes)
let half = vsupply/2
let chosen = -1
let place = 0

* windows 0 to 7 search at 0.9 V in gray order, 8 to 15 the top ends back, 16 to 23 the chosen
* band's curve, 24 to 30 the bottom ends of the other codes in gray order from the chosen one
let opened = 0
let until = 130n
let bound = 1e6
stop when time > 130n
tran 5p 5000n 0 4p
let k = 0
while k lt 31
  let holds = 0
  let valid = 0
  while holds le 12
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
    * each span is one trig/targ measure: meas keeps seven digits, so two absolute crossing times
    * near 1.4 us differ only to 1 ps, which alone moved the creep by 0.8 MHz and held settled windows
    if settled eq 1
      let previous = until - 10n
      meas tran span_previous trig differential val=0 rise=1 td=$&previous targ differential val=0 rise=9 td=$&previous
      meas tran span_last trig differential val=0 rise=1 td=$&from targ differential val=0 rise=9 td=$&from
      let creep = abs(8/span_last - 8/span_previous)
      if creep lt bound/2
        let valid = 1
        break
      end
    end
    if holds eq 12
      break
    end
    let until = until + 10n
    delete all
    stop when time > $&until
    resume
    let holds = holds + 1
  end

  * frequency over the search window's last 12 ns, from whole periods of dp - dn
  if valid eq 1
    if k lt 8
      let from = until - 12n
      let differential = v(xdut.dp) - v(xdut.dn)
      meas tran span trig differential val=0 rise=1 td=$&from targ differential val=0 rise=25 td=$&from
      let code = gray[k]
      let f_mid[code] = 24/span
      let held_mid[code] = 1
    end
  end

  * the code nearest 2.50 GHz at 0.9 V among those that held there
  if k eq 7
    let best = 1e12
    let code = 0
    while code lt codes
      if held_mid[code] eq 1
        if abs(f_mid[code] - 2.5e9) lt best
          let best = abs(f_mid[code] - 2.5e9)
          let chosen = code
        end
      end
      let code = code + 1
    end
    print f_mid held_mid chosen
    if chosen lt 0
      break
    end
    let code = 0
    while code lt codes
      if gray[code] eq chosen
        let place = code
      end
      let code = code + 1
    end
  end

  * the next window's code and vtune
  if k lt 30
    let on = 1
    let length = 24n
    if k lt 7
      let next_code = gray[k + 1]
      let level = 0.9
    else
      if k lt 15
        let next_code = gray[14 - k]
        let level = 1.8
        if k eq 7
          let length = 45n
        end
      else
        if k lt 23
          let next_code = chosen
          let level = curve_levels[k - 15]
          let on = curve_driven[k - 15]
          let length = curve_lengths[k - 15]
        else
          let step = place + k - 22
          let next_code = gray[step - codes*floor(step/codes)]
          let level = 0
        end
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
let tail = v(xdut.xcore.tail)
let vdsat_tail = @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
wrdata tune.dat dp dn vtune_pin band0 band1 band2 drive driver_on done restart vbias vref tail vdsat_tail
.endc
.end
