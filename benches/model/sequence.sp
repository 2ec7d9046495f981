sequence: delay generator, bias block, restart detector and core with no tank, one wake-up and one restart
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}

* pd through 1 kohm
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
rpd pd_src pd 1k

* the blocks as the top level wires them, drains held at vdd
xdelay pd restart done done_b vdd 0 rhoca_delaygen
xbias ibias vtail vbias vref pd done vdd 0 vvar vlow band0 band1 band2 band2d rhoca_bias
xcore vdd vdd vbias vtail vtune vvar band0 band1 band2 band2d 0 vlow rhoca_core
xrestart clock done_b restart vdd 0 rhoca_restart

* stand-in for outp: a 2.5 ghz clock through 500 ohm, held low from @T_STOP@ by a bench switch
vclock clock_drive 0 pulse(0 {vdd} 0 30p 30p 170p 400p)
rclock clock_drive clock 500
vgate clock_gate 0 pwl(0 0 @T_STOP@ 0 {@T_STOP@+30p} 1)
sclock clock 0 clock_gate 0 clock_stop
.model clock_stop sw vt=0.5 vh=0.1 ron=1 roff=1e12

* nominal band
.include @ROOT@/benches/lib/band.spice
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}

vref_src vref_ideal 0 0.55
rref vref_ideal vref 2k
vvar vvar 0 1.3
vtune vtune 0 0.9
vib_sup vdd_ib 0 {vdd}
iref_ib ib_diode 0 110u
xib_diode ib_diode ib_diode vdd_ib vdd_ib sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xib_out ibias ib_diode vdd_ib vdd_ib sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pd done vbias restart clock vsup#branch
tran 20p @TSTOP@
let isup = -i(vsup)
wrdata sequence.dat pd done vbias restart clock isup
.endc
.end
