push: mid tune at 1.62 V and at 1.98 V
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

.param vpush=1.62
vsup vdd 0 {vpush}
vpd pd_src 0 pwl(0 {vpush} 2n {vpush} 2.2n 0)
vtune vtune_src 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd xdut.dp xdut.dn xdut.xcore.tail
tran 5p 250n 0 4p
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let vsup = v(vdd)
let tail = v(xdut.xcore.tail)
wrdata push_lo.dat dp dn vsup tail

alterparam vpush=1.98
reset
save vdd xdut.dp xdut.dn xdut.xcore.tail
tran 5p 250n 0 4p
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let vsup = v(vdd)
let tail = v(xdut.xcore.tail)
wrdata push_hi.dat dp dn vsup tail
.endc
.end
