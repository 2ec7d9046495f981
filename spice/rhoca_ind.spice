* lumped centre-tapped tank inductor, not drawn
* differential 2*lhalf*(1+k) = 5.0 nH, series loss sets Q = 10 at 2.5 GHz

.subckt rhoca_ind a b ct
.param lhalf=1.6667n kcouple=0.5 rseries=3.927

* both halves are written from a towards b, so a differential current aids
la a na {lhalf}
ra na ct {rseries}
rb ct nb {rseries}
lb nb b {lhalf}
kab la lb {kcouple}
.ends rhoca_ind
