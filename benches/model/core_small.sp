core_small: small-signal capacitance of the core at its class-c operating point, over vtune
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vdrive_p dp_core 0 dc {vdd} ac 0.5
vdrive_n dn_core 0 dc {vdd} ac 0.5 180
xcore dp_core dn_core vbias vtail vtune vvar band0 band1 band2 band2d 0 vlow rhoca_core

* nominal band
.include @ROOT@/benches/lib/band.spice
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}

vpd pd 0 0
vdone done 0 {vdd}
xbias ibias vtail vbias vref pd done vdd 0 vvar vlow band0 band1 band2 band2d rhoca_bias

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
foreach tune @TUNES@
  alter vtune dc = $tune
  ac lin 1 @FDRIVE@ @FDRIVE@
  let current = (i(vdrive_n) - i(vdrive_p))/2
  let admittance = current/0.5
  let c_side = imag(admittance)/(2*pi*@FDRIVE@)
  let g_side = real(admittance)
  echo "small $tune $&c_side $&g_side"
  destroy all
  reset
end
.endc
.end
