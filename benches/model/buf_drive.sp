buf_drive: both buffers and their divider load, inputs driven in antiphase at one frequency
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/rhoca_div2.spice

vsup vdd 0 {vdd}
vamp amp 0 0.5
bdrive_p dp_drive 0 v = {vdd} + v(amp)*sin(2*pi*@FDRIVE@*time)
bdrive_n dn_drive 0 v = {vdd} - v(amp)*sin(2*pi*@FDRIVE@*time)
vmeter_p dp_drive dp 0
vmeter_n dn_drive dn 0
xbufp dp outp 0 0 vdd 0 rhoca_buf
xbufn dn outn 0 0 vdd 0 rhoca_buf

vdiv_sup vdd_div 0 {vdd}
vdiv_rst div_rst 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xdiv outp outn div_rst div vdd_div 0 rhoca_div2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let index = 0
foreach amplitude @AMPS@
  alter vamp dc = $amplitude
  save dp dn outp vmeter_p#branch vmeter_n#branch vsup#branch
  tran 5p @TSTOP@ @TSTART@ 5p
  let ip = i(vmeter_p)
  let in = i(vmeter_n)
  let isup = -i(vsup)
  set name = "@PREFIX@{$&index}.dat"
  wrdata $name dp dn ip in isup outp
  destroy all
  reset
  let index = index + 1
end
.endc
.end
