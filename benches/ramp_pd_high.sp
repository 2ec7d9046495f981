ramp_pd_high: vdd ramped over 1 us with pd held high, pd released at 1.1 us
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 pwl(0 0 1u {vdd})
* pd follows the supply while it is held high
vpd pd_src 0 pwl(0 0 1u {vdd} 1.1u {vdd} 1.1002u 0)
vtune vtune_src 0 0.9

.control
set num_threads=1
save xdut.dp xdut.done
tran 10p 1.4u 0 4p
meas tran dp_max max v(xdut.dp) from=1.38u to=1.4u
meas tran dp_min min v(xdut.dp) from=1.38u to=1.4u
meas tran done_end_v find v(xdut.done) at=1.4u
let amp_end_v = (dp_max - dp_min)/2
print amp_end_v done_end_v
.endc
.end
