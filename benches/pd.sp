pd: current of every pin in power-down, output levels and the divider's supply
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
save vsup#branch vib_meter#branch vref_meter#branch vvar_meter#branch vdiv_sup#branch outp outn
* the state is static from the operating point on, and 50 ns reads the same currents as 100 ns
tran 20p 50n
let ivdd = -i(vsup)
let iibias = i(vib_meter)
let ivref = i(vref_meter)
let ivvar = i(vvar_meter)
let idiv = -i(vdiv_sup)
wrdata pd.dat ivdd iibias ivref ivvar idiv outp outn
.endc
.end
