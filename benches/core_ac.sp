core_ac: capacitance of each drain of the drawn core at the tank frequency, class-c bias
.include ../spice/rhoca_core.spice

* one drain driven, the other held at the supply, then the other way round
vdp dp 0 dc {vdd} ac 1
vdn dn 0 dc {vdd} ac 0
xcore dp dn vbias vtail vtune vvar band0 band1 band2 band2 0 vlow rhoca_core
.include lib/vlow.spice
.include lib/band.spice
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vbias vbias 0 0.55
vtail vtail 0 0.5
vtune vtune 0 0.9
vvar vvar 0 1.3

.control
set num_threads=1
ac lin 1 2.5g 2.5g
let c_dp = imag(-i(vdp))/(2*pi*2.5e9)
alter vdp ac = 0
alter vdn ac = 1
ac lin 1 2.5g 2.5g
let c_dn = imag(-i(vdn))/(2*pi*2.5e9)
let c_dp = ac1.c_dp
let c_dp_ff = c_dp*1e15
let c_dn_ff = c_dn*1e15
let cap_mismatch_pct = 200*abs(c_dp - c_dn)/(c_dp + c_dn)
print c_dp_ff c_dn_ff cap_mismatch_pct
.endc
.end
