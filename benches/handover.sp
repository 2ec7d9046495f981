handover: delay generator, bias block and core with no tank, two wake-ups
.include ../spice/rhoca_delaygen.spice
.include ../spice/rhoca_bias.spice
.include ../spice/rhoca_core.spice

.csparam vhalf={vdd/2}

vsup vdd 0 {vdd}
vsup_delay vdd_delay 0 {vdd}

* pd through 1 kohm, a minimum power-down pulse at 250 ns
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 250n 0 250.2n {vdd} 270.2n {vdd} 270.4n 0)
rpd pd_src pd 1k

* the blocks as the top level wires them, drains held at vdd
xdelay pd 0 done done_b vdd_delay 0 rhoca_delaygen
xbias ibias vtail vbias vref pd done vdd 0 vvar vlow band0 band1 band2 band2d rhoca_bias
xcore vdd vdd vbias vtail vtune vvar band0 band1 band2 band2d 0 vlow rhoca_core
* nominal band
.include lib/band.spice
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
save pd done vbias vsup_delay#branch xdelay.ring1 xdelay.ring2 xdelay.ring3
tran 20p 450n

* a failed measure leaves the -1 in place
let t_pd1 = -1
let t_done1 = -1
let t_pd2 = -1
let t_pdup2 = -1
let t_done2 = -1
let i_avg = -1
meas tran t_pd1 when v(pd)=$&vhalf fall=1
meas tran t_done1 when v(done)=$&vhalf rise=1
meas tran t_pdup2 when v(pd)=$&vhalf rise=1
meas tran t_pd2 when v(pd)=$&vhalf fall=2
meas tran t_done2 when v(done)=$&vhalf rise=2

let ok = (t_pd1 gt 0) and (t_done1 gt 0) and (t_pdup2 gt 0) and (t_pd2 gt 0) and (t_done2 gt 0)
if ok
  let t_handover_ns = (t_done1 - t_pd1)*1e9
  let t_rehandover_ns = (t_done2 - t_pd2)*1e9

  let t_from = t_done1 + 10n
  let t_to = t_done1 + 15n
  meas tran i_avg avg i(vsup_delay) from=$&t_from to=$&t_to
  let i_delay_static_na = -i_avg*1e9
  meas tran vbias_steady_v avg v(vbias) from=$&t_from to=$&t_to

* crossings of vdd/2 on the three ring nodes from 5 ns after each done
  let last = length(time) - 1
  let t_step = time[1,last]
  let t_late = ((t_step gt (t_done1 + 5n)) and (t_step lt t_pdup2)) or (t_step gt (t_done2 + 5n))
  let a1 = v(xdelay.ring1) gt vhalf
  let a2 = v(xdelay.ring2) gt vhalf
  let a3 = v(xdelay.ring3) gt vhalf
  let flips = abs(a1[1,last] - a1[0,last-1]) + abs(a2[1,last] - a2[0,last-1]) + abs(a3[1,last] - a3[0,last-1])
  let ring_edges_after_done = mean(flips*t_late)*length(flips)

  print t_handover_ns
  print t_rehandover_ns
  if i_avg ne -1
    print i_delay_static_na
  else
    echo "error: supply current measure failed"
  end
  print vbias_steady_v
  print ring_edges_after_done
else
  echo "error: a pd or done crossing was not found"
end
.endc
.end
