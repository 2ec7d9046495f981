varactor: large-signal capacitance of the passive core against vtune, 0.1 V steps
.include ../spice/rhoca_core.spice

* largest drain swing of each corner, both temperature ends, with ibias and vref at the top of
* their ranges in the band with the least capacitance, told apart by the supply
.param swing={vdd < 1.7 ? 0.99 : (vdd > 1.9 ? 1.09 : 1.05)}
.csparam swing={swing}

* pair held off, both drains driven in antiphase at 2.5 GHz around vdd
vdp dp 0 dc {vdd} sin({vdd} {swing} 2.5g)
vdn dn 0 dc {vdd} sin({vdd} {-swing} 2.5g)
vbias vbias 0 0
vtail vtail 0 0
vvar vvar 0 1.52
vtune vtune 0 0
xcore dp dn vbias vtail vtune vvar band0 band1 band2 0 rhoca_core
* nominal band
.include lib/band.spice
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}

.control
set num_threads=1
let points = 19
let cap = vector(points)
let gate_peak = vector(points)
let index = 0
while index lt points
  let vt = index*0.1
  alter vtune dc = $&vt
  save vdp#branch xcore.varp vtune
  tran 2p 8n 0 2p
  * fundamental of the drain current over the last five periods
  let phase = 2*pi*2.5e9*time
  let icos = -i(vdp)*cos(phase)
  meas tran quadrature integ icos from=6n to=8n
  let cap[index] = quadrature/2n*2/(2*pi*2.5e9*swing)*1e15
  meas tran gmax max v(xcore.varp) from=6n to=8n
  meas tran gmin min v(xcore.varp) from=6n to=8n
  let gate_peak[index] = max(abs(gmax - vt), abs(gmin - vt))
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
let slope_sign_changes = changes
let varactor_gate_peak_v = vecmax(gate_peak)
print c_vtune0_ff c_vtune18_ff slope_sign_changes varactor_gate_peak_v
print cap
.endc
.end
