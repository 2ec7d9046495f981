pd: supply current in power-down, the ibias pin included
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 {vdd}
vtune vtune_src 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsup#branch vib_meter#branch
tran 20p 200n
let ivdd = -i(vsup) + i(vib_meter)
wrdata pd.dat ivdd
.endc
.end
