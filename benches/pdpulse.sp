pdpulse: a 10 ns power-down pulse at the hand-over, then a wake-up
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vtune vtune_src 0 0.9
.csparam vsupply={vdd}

* pd is the sum of the wake-up edge and the pulse, which the control script raises once done has
* risen, wherever the corner puts the hand-over
vpd pd_wake 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vpulse pd_src pd_wake dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.dp xdut.dn pd xdut.done xdut.restart xdut.xcore.tail
let half = vsupply/2
stop when v(xdut.done) > $&half
tran 5p 330n 0 4p
let start = time[length(time) - 1]
alter vpulse dc = $&vsupply
let until = start + 10n
delete all
stop when time > $&until
resume
alter vpulse dc = 0
resume
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let done = v(xdut.done)
let restart = v(xdut.restart)
let tail = v(xdut.xcore.tail)
wrdata pdpulse.dat dp dn pd done restart tail
.endc
.end
