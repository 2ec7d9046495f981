wake: wake-up, a minimum power-down pulse, and a second wake-up, each run until it has settled
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
.csparam vsupply={vdd}
* pd is the sum of the wake-up edge and a 20 ns pulse, which the control script raises once the first
* wake-up has settled
vpd pd_wake 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vpulse pd_src pd_wake dc 0
vtune vtune_src 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.dp xdut.dn pd xdut.done xdut.vbias
save xdut.xcore.gp xdut.xcore.gn xdut.xcore.tail xdut.vtail xdut.xcore.varup xdut.xcore.varlp xdut.xcore.vwell vtune vref vref_ideal

* each wake-up runs until it has settled as the wake measure judges it, at half its bounds: the tail
* node's mean, the swing across the drains and the frequency over the last two 10 ns stretches,
* checked every 10 ns from 160 ns after pd falls, and no sooner than 105 ns after the first hand-over,
* whose kick on vref is watched for 100 ns, for at most 90 ns more; at ss, -40 C the tail settles last
let fall = 2.2n
let segment = 0
let until = fall + 160n
stop when time > $&until
tran 5p 1000n 0 4p
while segment lt 2
  if segment eq 0
    let half = vsupply/2
    meas tran t_done when v(xdut.done)=$&half rise=1
    let watched = t_done + 105n
    if watched gt until
      let until = watched
      delete all
      stop when time > $&until
      resume
    end
  end
  let checks = 0
  while checks lt 9
    let middle = until - 10n
    let early = until - 20n
    let differential = v(xdut.dp) - v(xdut.dn)
    meas tran tail_last avg v(xdut.xcore.tail) from=$&middle to=$&until
    meas tran tail_before avg v(xdut.xcore.tail) from=$&early to=$&middle
    meas tran swing_last pp differential from=$&middle to=$&until
    meas tran swing_before pp differential from=$&early to=$&middle
    meas tran span_last trig differential val=0 rise=1 td=$&middle targ differential val=0 rise=21 td=$&middle
    meas tran span_before trig differential val=0 rise=1 td=$&early targ differential val=0 rise=21 td=$&early
    let creep = abs(20/span_last - 20/span_before)
    if abs(tail_last - tail_before) lt 2.5m
      if abs(swing_last - swing_before) lt 0.01*swing_last
        if creep lt 0.25e6
          break
        end
      end
    end
    let until = until + 10n
    delete all
    stop when time > $&until
    resume
    let checks = checks + 1
  end
  if segment eq 0
    alter vpulse dc = $&vsupply
    let until = until + 20n
    delete all
    stop when time > $&until
    resume
    alter vpulse dc = 0
    let fall = until
    let until = fall + 160n
    delete all
    stop when time > $&until
    resume
  end
  let segment = segment + 1
end
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let done = v(xdut.done)
let vbias = v(xdut.vbias)
let gp = v(xdut.xcore.gp)
let gn = v(xdut.xcore.gn)
let tail = v(xdut.xcore.tail)
let vtail = v(xdut.vtail)
let varup = v(xdut.xcore.varup)
let varlp = v(xdut.xcore.varlp)
let vwell = v(xdut.xcore.vwell)
let vref_pin = v(vref)
let vref_source = v(vref_ideal)
wrdata wake.dat dp dn pd done vbias gp gn tail vtail varup varlp vwell vtune vref_pin vref_source
.endc
.end
