weak: weakest state (code 7, vtune 0) for 600 ns after one wake-up, then band steps in class c
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vtune vtune_src 0 0
.csparam vsupply={vdd}

* replica of the tail device at the tail's own bias, for its vdsat
erep_g rep_g 0 xdut.vtail 0 1
erep_d rep_d 0 xdut.xcore.tail 0 1
xrep rep_d rep_g 0 0 sky130_fd_pr__nfet_01v8 w=1170 l=0.6 nf=90 ad=169.7 as=171.6 pd=1205.9 ps=1219.5

* code 7 from the start; from 605 ns each bit falls for 30 ns and rises again, one bit at a time,
* through the fixture's 1 kohm drivers
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
let h = vsupply
alter @vband0[pwl] = [ 0 $&h 605n $&h 605.1n 0 635n 0 635.1n $&h ]
alter @vband1[pwl] = [ 0 $&h 665n $&h 665.1n 0 695n 0 695.1n $&h ]
alter @vband2[pwl] = [ 0 $&h 725n $&h 725.1n 0 755n 0 755.1n $&h ]
save xdut.dp xdut.dn xdut.xcore.tail xdut.vtail pd xdut.done xdut.restart band0 band1 band2
save @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 785n 0 4p
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let tail = v(xdut.xcore.tail)
let vdsat_tail = @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
let vtail = v(xdut.vtail)
let done = v(xdut.done)
let restart = v(xdut.restart)
wrdata weak.dat dp dn tail vdsat_tail vtail pd done restart band0 band1 band2
.endc
.end
