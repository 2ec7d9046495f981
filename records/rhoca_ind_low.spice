* tank inductor 5 % under nominal, 4.75 nH differential, for the inductor crossings
* only lhalf differs from spice/rhoca_ind.spice; rseries is kept, so Q falls to about 9.7

.subckt rhoca_ind a b ct
.param lhalf=1.5833n kcouple=0.5 rseries=3.927

la a na {lhalf}
ra na ct {rseries}
rb ct nb {rseries}
lb nb b {lhalf}
kab la lb {kcouple}
.ends rhoca_ind
