core_drive: the core with its inductor and bias block, drains driven differentially at one frequency, in each band code
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd+@SUPPLY_STEP@}
xind dp dn vdd rhoca_ind
vmeter_p dp dp_core 0
vmeter_n dn dn_core 0
xcore dp_core dn_core vbias vtail vtune vvar band0 band1 band2 band2d 0 vlow rhoca_core

* band pins at logic levels, the bits set from each code in the control loop
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
bband0 band0 0 v = v(bit0)*v(vdd)
bband1 band1 0 v = v(bit1)*v(vdd)
bband2 band2 0 v = v(bit2)*v(vdd)

* differential drive, the common mode left to the inductor's centre tap
vamp amp 0 0.5
bdrive_p dp cm v = v(amp)*sin(2*pi*@FDRIVE@*time)
bdrive_n cm dn v = v(amp)*sin(2*pi*@FDRIVE@*time)

* bias block after the hand-over (done high), in start-up (done low) or in power-down (pd high)
vpd pd 0 {@PD@*(vdd+@SUPPLY_STEP@)}
vdone done 0 {@DONE@*(vdd+@SUPPLY_STEP@)}
xbias ibias vtail vbias vref pd done vdd 0 vvar vlow band0 band1 band2 band2d rhoca_bias

* pins as the fixture feeds them
vref_src vref_ideal 0 0.55
rref vref_ideal vref 2k
vvar_src vvar_ideal 0 1.3
rvar vvar_ideal vvar 1k
cvar vvar 0 20p
vtune_src vtune_ideal 0 0.9
rloop vtune_ideal vtune 1k
cloop vtune 0 5p
vib_sup vdd_ib 0 {vdd+@SUPPLY_STEP@}
iref_ib ib_diode 0 110u
xib_diode ib_diode ib_diode vdd_ib vdd_ib sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xib_out ibias ib_diode vdd_ib vdd_ib sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let index = 0
foreach code @CODES@
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*bit2
  let bit0 = $code - 2*floor($code/2)
  foreach tune @TUNES@
    foreach amplitude @AMPS@
      alter vbit0 dc = $&bit0
      alter vbit1 dc = $&bit1
      alter vbit2 dc = $&bit2
      alter vtune_src dc = $tune
      alter vamp dc = $amplitude
      save dp dn vmeter_p#branch vmeter_n#branch vsup#branch
      tran @STEP@ @TSTOP@ @TSTART@ @STEP@
      let ip = i(vmeter_p)
      let in = i(vmeter_n)
      let isup = -i(vsup)
      set name = "@PREFIX@{$&index}.dat"
      wrdata $name dp dn ip in isup
      destroy all
      reset
      let index = index + 1
    end
  end
end
.endc
.end
