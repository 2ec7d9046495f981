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
* band with the most balanced margins chosen here, then its tuning curve and the stand-in checks
* codes follow a gray sequence, so a change flips one bit, and vtune falls across its range once;
* at ss, -40 C a fall of vtune or a change of bit 2 at 0 V can stop the class-c oscillation until
* the restart brings it back
* a window in which the oscillation stopped and restarted is held on until the class-c bias has
* settled again, as a calibration waits for its frequency count to settle
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save xdut.dp xdut.dn xdut.done vtune band0_src band1_src band2_src drive_set drive_on

alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
compose gray values 0 1 3 2 6 7 5 4
let codes = 8
let f_top = vector(codes)
let f_bottom = vector(codes)

* window k: code gray[k] at 1.8 V, then code gray[15 - k] at 0 V
let opened = 100n
let until = 130n
stop when time > 130n
tran 5p 4000n 0 4p
let k = 0
while k lt 16
  * held on 240 ns past a restart (done low in the window) or a stop, twice at most
  let extensions = 0
  while extensions lt 2
    let differential = v(xdut.dp) - v(xdut.dn)
    let from = until - 5n
    meas tran swing pp differential from=$&from to=$&until
    let checked = until - 100n
    if checked lt opened
      let checked = opened
    end
    meas tran done_low min v(xdut.done) from=$&checked to=$&until
    if swing gt 1
      if done_low gt vsupply/2
        break
      end
    end
    let opened = until
    let until = until + 240n
    delete all
    stop when time > $&until
    resume
    let extensions = extensions + 1
  end

  * frequency over the window's last 12 ns, from whole periods of dp - dn
  let from = until - 12n
  let differential = v(xdut.dp) - v(xdut.dn)
  meas tran first when differential=0 rise=1 from=$&from
  meas tran last when differential=0 rise=25 from=$&from
  if k lt 8
    let code = gray[k]
    let f_top[code] = 24/(last - first)
  else
    let code = gray[15 - k]
    let f_bottom[code] = 24/(last - first)
  end

  if k lt 15
    let length = 24n
    if k eq 7
      let next_code = gray[7]
      let length = 90n
      alter vtune dc = 0
      alter vdrive dc = 0
    else
      if k lt 7
        let next_code = gray[k + 1]
      else
        let next_code = gray[14 - k]
      end
    end
    let bit0 = next_code - 2*floor(next_code/2)
    let bit1 = floor(next_code/2) - 2*floor(next_code/4)
    let bit2 = floor(next_code/4)
    let level0 = bit0*vsupply
    let level1 = bit1*vsupply
    let level2 = bit2*vsupply
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    let opened = until
    let until = until + length
    delete all
    stop when time > $&until
    resume
  end
  let k = k + 1
end

* most balanced margins among the covering bands, else the largest smaller margin
let chosen = -1
let best = 1e9
let fallback = -1
let fallback_margin = -1e9
let code = 0
while code lt codes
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
  let code = code + 1
end
if chosen lt 0
  let chosen = fallback
end
print f_top f_bottom chosen

* tuning curve of the chosen band in 0.3 V steps up, the driver dropped at 0 V and at 0.9 V
let bit0 = chosen - 2*floor(chosen/2)
let bit1 = floor(chosen/2) - 2*floor(chosen/4)
let bit2 = floor(chosen/4)
let level0 = bit0*vsupply
let level1 = bit1*vsupply
let level2 = bit2*vsupply
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
compose levels values 0 0 0.3 0.6 0.9 0.9 1.2 1.5
compose driven values 1 0 1 1 1 0 1 1
compose lengths values 35n 20n 35n 35n 75n 20n 45n 45n
let k = 0
while k lt 8
  let level = levels[k]
  let on = driven[k]
  alter vtune dc = $&level
  alter vdrive dc = $&level
  alter vdrive_on dc = $&on
  let opened = until
  let until = until + lengths[k]
  delete all
  stop when time > $&until
  resume
  let extensions = 0
  while extensions lt 2
    let differential = v(xdut.dp) - v(xdut.dn)
    let from = until - 5n
    meas tran swing pp differential from=$&from to=$&until
    let checked = until - 100n
    if checked lt opened
      let checked = opened
    end
    meas tran done_low min v(xdut.done) from=$&checked to=$&until
    if swing gt 1
      if done_low gt vsupply/2
        break
      end
    end
    let opened = until
    let until = until + 240n
    delete all
    stop when time > $&until
    resume
    let extensions = extensions + 1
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
wrdata tune.dat dp dn vtune_pin band0 band1 band2 drive driver_on
.endc
.end
