varactor: large-signal capacitance of the passive core against vtune and the varactor gates' peaks
.include ../spice/rhoca_core.spice

* largest drain swing of each corner, both temperature ends, with ibias and vref at the top of
* their ranges in the band with the least capacitance, told apart by the supply, and 1.1 times
* that for the start-up overshoot
.param swing={1.1*(vdd < 1.7 ? 0.99 : (vdd > 1.9 ? 1.09 : 1.05))}
.csparam swing={swing}

* pair held off, both drains driven in antiphase at 2.5 GHz around vdd
vdp dp 0 dc {vdd} sin({vdd} {swing} 2.5g)
vdn dn 0 dc {vdd} sin({vdd} {-swing} 2.5g)
vbias vbias 0 0
vtail vtail 0 0
vvar vvar 0 1.3
vtune vtune 0 0
xcore dp dn vbias vtail vtune vvar band0 band1 band2 band2 0 vlow rhoca_core
.include lib/vlow.spice
* nominal band
.include lib/band.spice
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}

* the sources and drains sit on vss, so gate-to-source is the gate's own voltage, and
* gate-to-well is taken against vwell, which carries the 2f0 ripple behind the return
.control
set num_threads=1
let points = 19
let cap = vector(points)
let gate_peak = vector(points)
let source_upper = vector(points)
let source_lower = vector(points)
let well_upper = vector(points)
let well_lower = vector(points)
let index = 0
while index lt points
  let vt = index*0.1
  alter vtune dc = $&vt
  save vdp#branch xcore.varup xcore.varun xcore.varlp xcore.varln xcore.vwell
  * 4 ps steps over 7 ns read the gate peaks 4 mV higher and the capacitance 0.4 % higher than
  * 2 ps over 10 ns, at about 40 % of the cost (runs at ss and ff)
  tran 4p 7n 0 4p

  * fundamental of the drain current over the last five periods
  let phase = 2*pi*2.5e9*time
  let icos = -i(vdp)*cos(phase)
  meas tran quadrature integ icos from=5n to=7n
  let cap[index] = quadrature/2n*2/(2*pi*2.5e9*swing)*1e15

  * peaks of each group, both sides
  let upper_p = v(xcore.varup)
  let upper_n = v(xcore.varun)
  let lower_p = v(xcore.varlp)
  let lower_n = v(xcore.varln)
  let upper_p_well = abs(v(xcore.varup) - v(xcore.vwell))
  let upper_n_well = abs(v(xcore.varun) - v(xcore.vwell))
  let lower_p_well = abs(v(xcore.varlp) - v(xcore.vwell))
  let lower_n_well = abs(v(xcore.varln) - v(xcore.vwell))
  meas tran upper_p_top max upper_p from=3n to=7n
  meas tran upper_n_top max upper_n from=3n to=7n
  meas tran upper_p_bottom min upper_p from=3n to=7n
  meas tran upper_n_bottom min upper_n from=3n to=7n
  meas tran lower_p_top max lower_p from=3n to=7n
  meas tran lower_n_top max lower_n from=3n to=7n
  meas tran lower_p_bottom min lower_p from=3n to=7n
  meas tran lower_n_bottom min lower_n from=3n to=7n
  meas tran upper_p_wellpeak max upper_p_well from=3n to=7n
  meas tran upper_n_wellpeak max upper_n_well from=3n to=7n
  meas tran lower_p_wellpeak max lower_p_well from=3n to=7n
  meas tran lower_n_wellpeak max lower_n_well from=3n to=7n
  let source_upper[index] = max(max(upper_p_top, upper_n_top), -min(upper_p_bottom, upper_n_bottom))
  let source_lower[index] = max(max(lower_p_top, lower_n_top), -min(lower_p_bottom, lower_n_bottom))
  let well_upper[index] = max(upper_p_wellpeak, upper_n_wellpeak)
  let well_lower[index] = max(lower_p_wellpeak, lower_n_wellpeak)
  let gate_peak[index] = max(max(source_upper[index], source_lower[index]), max(well_upper[index], well_lower[index]))
  destroy all
  let index = index + 1
end

* a fold of the tuning curve shows as a sign change of the slope
let slope = cap[1,points-1] - cap[0,points-2]
let changes = 0
let k = 1
while k lt points - 1
  if slope[k]*slope[k-1] lt 0
    let changes = changes + 1
  end
  let k = k + 1
end
let c_vtune0_ff = cap[0]
let c_vtune18_ff = cap[points-1]
let upper_source_vtune0_v = source_upper[0]
let upper_source_vtune18_v = source_upper[points-1]
let upper_well_vtune0_v = well_upper[0]
let upper_well_vtune18_v = well_upper[points-1]
let lower_source_vtune0_v = source_lower[0]
let lower_source_vtune18_v = source_lower[points-1]
let lower_well_vtune0_v = well_lower[0]
let lower_well_vtune18_v = well_lower[points-1]
let slope_sign_changes = changes
let varactor_gate_peak_v = vecmax(gate_peak)
print c_vtune0_ff c_vtune18_ff slope_sign_changes varactor_gate_peak_v
print upper_source_vtune0_v upper_source_vtune18_v upper_well_vtune0_v upper_well_vtune18_v
print lower_source_vtune0_v lower_source_vtune18_v lower_well_vtune0_v lower_well_vtune18_v
print cap
.endc
.end
