ripple: whole circuit at mid tune, 20 mV sine on vdd at fr after the oscillator has settled
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

.param fr=10e6
vsup vdd 0 sin({vdd} 20m {fr} 200n)
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vtune vtune_src 0 0.9

* the ripple starts at 200 ns and runs 200 ns for its own start to die away, then three of its
* periods, at least 40 ns and at most 2 us, so 1 MHz gets two periods
* the stop time sits 2 ps off the 4 ps grid and the times are written with 15 digits, because a
* run can end in a step of a few zs that wrdata would print as a repeated time
.tran 5p {400.002n + min(max(3 / fr, 40n), 2u)} 160n 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd xdut.dp xdut.dn
run
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let vsup = v(vdd)
set numdgt=15
wrdata ripple.dat dp dn vsup
.endc
.end
