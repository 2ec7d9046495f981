* nominal tank inductor with 50 pH of lossless lead in series at each end, between the drain and
* the coil, for the inductor crossings; the coil itself is spice/rhoca_ind.spice unchanged

.subckt rhoca_ind a b ct
.param lhalf=1.6667n kcouple=0.5 rseries=3.927 llead=50p

llead_a a coil_a {llead}
llead_b coil_b b {llead}

la coil_a na {lhalf}
ra na ct {rseries}
rb ct nb {rseries}
lb nb coil_b {lhalf}
kab la lb {kcouple}
.ends rhoca_ind
