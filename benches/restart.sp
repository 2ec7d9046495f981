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
tran 5p 450n 0 4p
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let done = v(xdut.done)
let kill = v(kill)
wrdata restart.dat dp dn done kill
.endc
.end
