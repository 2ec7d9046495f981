* macro under test in its bench surroundings; the deck supplies vdd, pd_src and vtune_src

xdut vdd 0 pd vtune vref vvar ibias band0 band1 band2 outp outn rhoca

* band select from logic drivers through 1 kohm, the nominal band unless the deck alters it
.include band.spice
vband0 band0_src 0 {band0*vdd}
vband1 band1_src 0 {band1*vdd}
vband2 band2_src 0 {band2*vdd}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k

* pd from a logic driver through 1 kohm
rpd pd_src pd 1k

* vref and vvar references with their source impedance, metered into the pins
vref_src vref_ideal 0 0.55
rref vref_ideal vref_out 2k
vref_meter vref_out vref 0
vvar_src vvar_ideal 0 1.3
rvar vvar_ideal vvar_out 1k
cvar vvar_out 0 20p
vvar_meter vvar_out vvar 0

* loop filter impedance on vtune
rloop vtune_src vtune 1k
cloop vtune 0 5p

* ibias from a pmos mirror on its own supply, metered into the pin
vib_sup vdd_ib 0 {vdd}
iref_ib ib_diode 0 110u
xib_diode ib_diode ib_diode vdd_ib vdd_ib sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xib_out ib_out ib_diode vdd_ib vdd_ib sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
vib_meter ib_out ibias 0

* divide-by-2 load on its own supply
vdiv_sup vdd_div 0 {vdd}
vdiv_rst div_rst 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xdiv outp outn div_rst div vdd_div 0 rhoca_div2

* tank thermal noise for start-up, about 1.7 uA rms over 50 GHz, seeded
inoise_tank xdut.dp xdut.dn dc 0 trrandom(2 10p 0 1.7u 0)
