pn: phase-noise estimate of the core, .noise at the class-c bias with the tank's q, and the varactor bias noise through kvco
.include ../spice/rhoca_core.spice
.include ../spice/rhoca_ind.spice

* core with its tank, class-c bias from the bench: start-up level for 40 ns, then vref
vsup vdd 0 {vdd}
xind dp dn vdd rhoca_ind
xcore dp dn vbias vtail vtune vvar band0 band1 band2 0 rhoca_core
* nominal band
.include lib/band.spice
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vbias_src vbias_ideal 0 dc 0.55 pwl(0 1.0 40n 1.0 40.5n 0.55)
rbias vbias_ideal vbias 2k
iref vdd vtail 110u
xmirror vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=39 l=0.6 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16
vtune vtune 0 0.9
vvar_src vvar_ideal 0 1.52
rvar vvar_ideal vvar 1k
cvar vvar 0 20p
inoise_tank dp dn dc 0 trrandom(2 10p 0 1.7u 0)
itest dn dp dc 0 ac 1
itail 0 xcore.tail dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steady-state swing and frequency, and the tail node's class-c average
save dp dn xcore.tail
tran 5p 150n 0 4p
wrdata pn_tran.dat v(dp) v(dn)
meas tran tail_avg avg v(xcore.tail) from=110n to=150n
save all

* ngspice keeps the inductors' transient state into later operating points, so reload
reset

* small-signal resonance at mid tune and 0.1 V either side, for kvco
* the tail is turned off, because the pair's subthreshold gm at the class-c bias would cancel part of the tank loss
alter iref dc = 0
alter vtune dc = 0.85
ac lin 2001 2.0g 3.2g
let z = mag(v(dp) - v(dn))
let zpk = vecmax(z)*0.999
meas ac f_a1 when z=zpk rise=1
meas ac f_a2 when z=zpk fall=1
alter vtune dc = 0.95
ac lin 2001 2.0g 3.2g
let z = mag(v(dp) - v(dn))
let zpk = vecmax(z)*0.999
meas ac f_b1 when z=zpk rise=1
meas ac f_b2 when z=zpk fall=1
alter vtune dc = 0.9
ac lin 2001 2.0g 3.2g
let z = mag(v(dp) - v(dn))
let zpk = vecmax(z)*0.999
meas ac f_c1 when z=zpk rise=1
meas ac f_c2 when z=zpk fall=1
let z3db = vecmax(z)/sqrt(2)
meas ac f_lo3db when z=z3db rise=1
meas ac f_hi3db when z=z3db fall=1
setplot const
let f_res = (ac3.f_c1 + ac3.f_c2)/2
let kvco = ((ac2.f_b1 + ac2.f_b2)/2 - (ac1.f_a1 + ac1.f_a2)/2)/0.1
let q_tank = f_res/(ac3.f_hi3db - ac3.f_lo3db)
let r_tank = vecmax(ac3.z)

* tank and resistor noise at resonance, differential
noise v(dp, dn) itest lin 1 $&f_res $&f_res
let s_tank = onoise_spectrum^2
echo "s_tank $&s_tank" > pn_noise.txt

* varactor bias noise at one varactor gate, 1 MHz
noise v(xcore.varp) itest lin 1 1e6 1e6
let s_gate = onoise_spectrum^2
echo "s_gate $&s_gate" >> pn_noise.txt
echo "f_res $&const.f_res" >> pn_noise.txt
echo "kvco $&const.kvco" >> pn_noise.txt
echo "q_tank $&const.q_tank" >> pn_noise.txt
echo "r_tank $&const.r_tank" >> pn_noise.txt

* tail term
* the tail current is back on, with the gates at the bench's start-up level, where the pair
* carries the tail current and the tail node sits near its class-c average; the tail device's
* noise near twice the resonance folds into the tank through the pair
alter iref dc = 110u
alter vbias_src dc = 1.0
op
let tail_op = v(xcore.tail)
echo "tail node at the noise bias $&tail_op V, class-c average $&tran1.tail_avg V"
setplot const
let f_tail = 2*f_res
alter @itest[acmag] = 0
alter @itail[acmag] = 1
ac lin 1 $&const.f_tail $&const.f_tail
let z_tail = mag(v(xcore.tail))
alter @itail[acmag] = 0
alter @itest[acmag] = 1
noise v(xcore.tail) itest lin 1 $&const.f_tail $&const.f_tail
let s_tail = onoise_spectrum^2/ac4.z_tail^2
echo "s_tail $&s_tail" >> pn_noise.txt
.endc
.end
