restart: the oscillation stopped in class C by shorting the drains, then restarted by the macro
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vtune vtune_src 0 0.9

* disturbance outside the macro
* the switch shorts dp to dn for 15 ns, well after the hand-over, and leaves the tank at rest
* the class-c core has no small-signal gain, so only the restart block brings it back
vkill kill 0 pwl(0 0 150n 0 150.2n {vdd} 165n {vdd} 165.2n 0)
skill xdut.dp xdut.dn kill 0 drain_short
.model drain_short sw vt=0.8 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.dp xdut.dn xdut.done kill

* the run ends once the restarted swing and frequency have settled as the restart measure judges
* them, at half its bounds, over the last two 10 ns stretches, checked every 10 ns from 280 ns up
* to 400 ns; the restart takes 50 to 110 ns after the short
let until = 280n
stop when time > $&until
tran 5p 400n 0 4p
let checks = 0
while checks lt 12
  let middle = until - 10n
  let early = until - 20n
  let differential = v(xdut.dp) - v(xdut.dn)
  meas tran swing_last pp differential from=$&middle to=$&until
  meas tran swing_before pp differential from=$&early to=$&middle
  meas tran span_last trig differential val=0 rise=1 td=$&middle targ differential val=0 rise=21 td=$&middle
  meas tran span_before trig differential val=0 rise=1 td=$&early targ differential val=0 rise=21 td=$&early
  let creep = abs(20/span_last - 20/span_before)
  if abs(swing_last - swing_before) lt 0.01*swing_last
    if creep lt 0.25e6
      break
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
let done = v(xdut.done)
let kill = v(kill)
wrdata restart.dat dp dn done kill
.endc
.end
