weak: a pd pulse at the hand-over, then the weakest state (code 7, vtune 0) for 350 ns, then band steps
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vtune vtune_src 0 0
.csparam vsupply={vdd}

* pd is the sum of the wake-up edge and a 10 ns pulse, which the control script raises as done
* rises, wherever the corner puts the hand-over
vpd pd_wake 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vpulse pd_src pd_wake dc 0

* replica of the tail device at the tail's own bias, for its vdsat
erep_g rep_g 0 xdut.vtail 0 1
erep_d rep_d 0 xdut.xcore.tail 0 1
xrep rep_d rep_g 0 0 sky130_fd_pr__nfet_01v8 w=1170 l=0.6 nf=90 ad=169.7 as=171.6 pd=1205.9 ps=1219.5

* code 7 throughout; 355 ns after the second wake-up each bit falls for 30 ns and rises again, one
* bit at a time, through the fixture's 1 kohm drivers
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save xdut.dp xdut.dn xdut.xcore.tail xdut.vtail pd xdut.done xdut.restart band0 band1 band2
save @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
alter vband0 dc = $&vsupply
alter vband1 dc = $&vsupply
alter vband2 dc = $&vsupply
let half = vsupply/2
stop when v(xdut.done) > $&half
tran 5p 2000n 0 4p
let start = time[length(time) - 1]
alter vpulse dc = $&vsupply
let until = start + 10n
delete all
stop when time > $&until
resume
alter vpulse dc = 0

* the six band steps
compose bits values 0 0 1 1 2 2
compose levels values 0 1 0 1 0 1
let k = 0
let until = until + 355n
while k lt 6
  delete all
  stop when time > $&until
  resume
  let level = levels[k]*vsupply
  if bits[k] eq 0
    alter vband0 dc = $&level
  end
  if bits[k] eq 1
    alter vband1 dc = $&level
  end
  if bits[k] eq 2
    alter vband2 dc = $&level
  end
  let until = until + 30n
  let k = k + 1
end
delete all
stop when time > $&until
resume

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
