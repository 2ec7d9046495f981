rhoca_ind self-test: differential inductance and q at 2.5 GHz
.include ../spice/rhoca_ind.spice

xind a b ct rhoca_ind
vct ct 0 dc 0
iin b a dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.5g 2.5g
let z = v(a) - v(b)
let l_diff_nh = imag(z) / (2*pi*2.5e9) * 1e9
let q_diff = imag(z) / real(z)
print l_diff_nh q_diff
.endc
.end
