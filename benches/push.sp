push: mid tune at 1.62 V and at 1.98 V
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

.param vpush=1.62
vsup vdd 0 {vpush}
vpd pd_src 0 pwl(0 {vpush} 2n {vpush} 2.2n 0)
vtune vtune_src 0 0.9

* each run ends once the tail node's mean, the swing across the drains and the frequency have
* settled as the steady window judges them, at half its bounds, over the last two 10 ns stretches,
* checked every 10 ns from 160 ns up to 250 ns
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
delete all
save vdd xdut.dp xdut.dn xdut.xcore.tail
stop when time > 160n
tran 5p 250n 0 4p
let until = 160n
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
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let vsup = v(vdd)
let tail = v(xdut.xcore.tail)
wrdata push_lo.dat dp dn vsup tail

alterparam vpush=1.98
reset
delete all
save vdd xdut.dp xdut.dn xdut.xcore.tail
stop when time > 160n
tran 5p 250n 0 4p
let until = 160n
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
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let vsup = v(vdd)
let tail = v(xdut.xcore.tail)
wrdata push_hi.dat dp dn vsup tail
.endc
.end
