tank: differential resistance of the passive tank at resonance, code 7 at vtune 0, class-c bias
.include ../spice/rhoca_core.spice
.include ../spice/rhoca_ind.spice

vsup vdd 0 {vdd}
xind dp dn vdd rhoca_ind
xcore dp dn vbias vtail vtune vvar band0 band1 band2 band2 0 vlow rhoca_core
.include lib/vlow.spice
* the weakest state: the band with the most capacitance, where the bank's switches load the tank
* most, at vtune 0, the lowest frequency
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
vbias vbias 0 0.55
vtail vtail 0 0
vtune vtune 0 0
vvar vvar 0 1.3
itest dn dp dc 0 ac 1

.control
set num_threads=1
ac lin 1201 1.8g 3.6g
let z = mag(v(dp) - v(dn))
let r_tank_ohm = vecmax(z)
let z_edge = r_tank_ohm*0.99
meas ac f_below when z=z_edge rise=1
meas ac f_above when z=z_edge fall=1
let f_res_ghz = (f_below + f_above)/2e9
meas ac z_2g5 find z at=2.5g
let r_tank_2g5_ohm = z_2g5
print r_tank_ohm f_res_ghz r_tank_2g5_ohm
.endc
.end
