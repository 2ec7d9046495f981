bandlate: the late half of band bit 2 (band2d) against band2, rhoca_bias alone
.include ../spice/rhoca_bias.spice

vsup vdd 0 {vdd}
.csparam vsupply={vdd}
* band2 from a logic driver, up at 20 ns and down at 60 ns; the other bits low
vband2 band2 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
vpd pd 0 0
vdone done 0 {vdd}
iib 0 ibias 110u
vref vref 0 0.55
vvar vvar 0 1.3
xbias ibias vtail vbias vref pd done vdd 0 vvar vlow 0 0 band2 band2d rhoca_bias
* the late half's switch and pull gates in the core, about 40 fF, and its wire
cload band2d 0 60f

.control
set num_threads=1
tran 10p 100n
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply
meas tran late_rise trig v(band2) val=$&half rise=1 targ v(band2d) val=$&half rise=1
meas tran late_fall trig v(band2) val=$&half fall=1 targ v(band2d) val=$&half fall=1
meas tran late_edge trig v(band2d) val=$&low rise=1 targ v(band2d) val=$&high rise=1
let late_rise_ns = late_rise*1e9
let late_fall_ns = late_fall*1e9
let late_edge_ns = late_edge*1e9
print late_rise_ns
print late_fall_ns
print late_edge_ns
.endc
.end
