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
save xdut.xcore.gp xdut.xcore.gn xdut.xcore.tail xdut.vtail xdut.xcore.varup xdut.xcore.varlp xdut.xcore.vwell vtune vref vref_ideal
tran 5p 500n 0 4p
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
