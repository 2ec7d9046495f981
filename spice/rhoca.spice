* rhoca top level, not a leaf: benches include it, signoff lists the blocks below

.subckt rhoca vdd vss pd vtune vref vvar ibias band0 band1 band2 outp outn

* tank and core
xind dp dn vdd rhoca_ind
xcore dp dn vbias vtail vtune vvar band0 band1 band2 band2d vss vlow rhoca_core

* adaptive bias
xdelay pd restart done done_b vdd vss rhoca_delaygen
xbias ibias vtail vbias vref pd done vdd vss vvar vlow band0 band1 band2 band2d rhoca_bias

* one buffer per drain
xbufp dp outp pd vss vdd vss rhoca_buf
xbufn dn outn pd pd vdd vss rhoca_buf

* loss of oscillation, re-arms the delay generator
xrestart outp done_b restart vdd vss rhoca_restart

* wire load estimates between blocks
cwdp dp vss 15f
cwdn dn vss 15f
cwvbias vbias vss 30f
cwvtail vtail vss 30f
cwvlow vlow vss 20f
cwdone done vss 10f
cwrestart restart vss 10f
.ends rhoca
