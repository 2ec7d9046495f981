vstep: frequency settling after a 0.3 V step of the loop filter's source through the stand-in
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)

* the step's corners sit off the tank noise source's 10 ps grid, where ngspice can stop
vtune vtune_src 0 pwl(0 0.9 200.003n 0.9 200.103n 1.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.dp xdut.dn vtune_src
tran 5p 380n 0 4p
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let vtune_source = v(vtune_src)
wrdata vstep.dat dp dn vtune_source
.endc
.end
