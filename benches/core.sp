core: drawn core and its inductor at mid tune, class-c bias after a start-up at the above-threshold level
.include ../spice/rhoca_core.spice

vsup vdd 0 {vdd}
* rhoca_ind is not drawn and comes from the configuration's spice.include
xind dp dn vdd rhoca_ind
xcore dp dn vbias vtail vtune vvar band0 band1 band2 band2 0 vlow rhoca_core
.include lib/vlow.spice
* nominal band
.include lib/band.spice
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}

* gate bias: vdd for 60 ns, as the bias block starts the core, then vref
vbias_src vbias_ideal 0 pwl(0 {vdd} 60n {vdd} 60.5n 0.55)
rbias vbias_ideal vbias 2k

* the bias block's mirror diode, so the tail carries the macro's current
iref vdd vtail 110u
xmirror vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=39 l=0.6 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16

* loop filter stand-in on vtune, varactor reference on vvar
vtune_src vtune_ideal 0 0.9
rloop vtune_ideal vtune 1k
cloop vtune 0 5p
vvar_src vvar_ideal 0 1.3
rvar vvar_ideal vvar 1k
cvar vvar 0 20p

* tank thermal noise for start-up, about 1.7 uA rms over 50 GHz, seeded
inoise_tank dp dn dc 0 trrandom(2 10p 0 1.7u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dp dn
tran 5p 200n 0 4p
wrdata core.dat dp dn
.endc
.end
