osc: whole circuit at mid tune, one wake-up, divider load
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vtune vtune_src 0 0.9

* replica of the tail device at the tail's own bias, for its vdsat
erep_g rep_g 0 xdut.vtail 0 1
erep_d rep_d 0 xdut.xcore.tail 0 1
xrep rep_d rep_g 0 0 sky130_fd_pr__nfet_01v8 w=1170 l=0.6 nf=90 ad=169.7 as=171.6 pd=1205.9 ps=1219.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd xdut.dp xdut.dn div xdut.xcore.tail vsup#branch vib_meter#branch @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
save xdut.xcore.gp xdut.xcore.gn xdut.vtail xdut.xcore.varup xdut.xcore.varlp xdut.xcore.vwell vtune ibias
tran 5p 250n 0 4p
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let tail = v(xdut.xcore.tail)
let vdsat_tail = @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
let ivdd = -i(vsup) + i(vib_meter)
let vsup = v(vdd)
let gp = v(xdut.xcore.gp)
let gn = v(xdut.xcore.gn)
let vtail = v(xdut.vtail)
let varup = v(xdut.xcore.varup)
let varlp = v(xdut.xcore.varlp)
let vwell = v(xdut.xcore.vwell)
let ibias_current = i(vib_meter)
let ibias_voltage = v(ibias)
wrdata osc.dat dp dn div tail vdsat_tail ivdd vsup gp gn vtail varup varlp vwell vtune ibias_current ibias_voltage
.endc
.end
