tune: whole circuit, vtune stepped to 0, 0.9 and 1.8 V after one wake-up
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vtune vtune_src 0 pwl(0 0 200n 0 200.5n 0.9 300n 0.9 300.5n 1.8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.dp xdut.dn vtune
tran 5p 400n 0 4p
let dp = v(xdut.dp)
let dn = v(xdut.dn)
wrdata tune.dat dp dn vtune
.endc
.end
