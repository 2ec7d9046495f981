wake: wake-up, a minimum power-down pulse, and a second wake-up
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 250n 0 250.2n {vdd} 270.2n {vdd} 270.4n 0)
vtune vtune_src 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.dp xdut.dn pd xdut.done xdut.vbias
tran 5p 500n 0 4p
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let done = v(xdut.done)
let vbias = v(xdut.vbias)
wrdata wake.dat dp dn pd done vbias
.endc
.end
