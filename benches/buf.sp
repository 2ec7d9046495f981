rhoca_buf testbench, two buffers on a tank stand-in with the divider load
.include ../spice/rhoca_buf.spice
.include lib/rhoca_div2.spice

* drive and measurement window
.param fdrive=2.55g vpeak=0.6
.param rtank=285 ctank=1.6p
.param ltank={1/(ctank*(6.283185307*fdrive)**2)}
.param nsettle=26 nmeasure=50
.param tstart={nsettle/fdrive} tstop={(nsettle+nmeasure)/fdrive}
.csparam fdrive={fdrive}
.csparam vsupply={vdd}
.csparam tstart={tstart}
.csparam tstop={tstop}

* supplies
vsup vbuf 0 {vdd}
vdiv vdiv 0 {vdd}
vtap tap 0 {vdd}
vpd pd 0 0
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* tank stand-in
* An inductor tuned to fdrive is placed across each 1.6 pF, so the drain swings by
* vpeak. Without it the 285 ohm source and the capacitor would divide the drive
* down about sevenfold. The capacitor still shorts the harmonics of the buffer
* input current.
vdrivep sourcep 0 sin({vdd} {vpeak} {fdrive} 0 0 0)
vdriven sourcen 0 sin({vdd} {vpeak} {fdrive} 0 0 180)
rtankp sourcep drainp {rtank}
rtankn sourcen drainn {rtank}
ctankp drainp 0 {ctank}
ctankn drainn 0 {ctank}
ltankp drainp tap {ltank}
ltankn drainn tap {ltank}

* device under test and load
vsense drainp inp 0
xbufp inp outp pd 0 vbuf 0 rhoca_buf
xbufn drainn outn pd pd vbuf 0 rhoca_buf
xdiv outp outn rst q vdiv 0 rhoca_div2

.tran 1p {tstop}

.control
set num_threads=1
set rndseed=1
run

* stop if the run ended early, because every figure below assumes the full record
let tend = vecmax(time)
if tend lt tstop*0.999999
  echo "error: transient stopped at $&tend s"
  quit 1
end

* interval grid
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let dt = tb - ta
let inside = ta ge tstart
let half = vsupply/2
let failed = 0

* drive crossings
let s = v(drainp) - v(drainn)
let sa = s[0,n-2]
let sb = s[1,n-1]
let up = (sa lt 0) and (sb ge 0) and inside
let tup = ta - sa*dt/((sb - sa)*up + 1 - up)
let ndrive = mean(up)*length(up)
let drive_first = vecmin(tup*up + tstop*(1 - up))
let drive_last = vecmax(tup*up)

* divider crossings
let s = v(q) - half
let sa = s[0,n-2]
let sb = s[1,n-1]
let up = (sa lt 0) and (sb ge 0) and inside
let tup = ta - sa*dt/((sb - sa)*up + 1 - up)
let ndivider = mean(up)*length(up)
let divider_first = vecmin(tup*up + tstop*(1 - up))
let divider_last = vecmax(tup*up)

* output crossings
let s = v(outp) - half
let sa = s[0,n-2]
let sb = s[1,n-1]
let up = (sa lt 0) and (sb ge 0) and inside
let down = (sa ge 0) and (sb lt 0) and inside
let tup = ta - sa*dt/((sb - sa)*up + 1 - up)
let tdown = ta - sa*dt/((sb - sa)*down + 1 - down)
let nrise = mean(up)*length(up)
let rise_first = vecmin(tup*up + tstop*(1 - up))
let rise_last = vecmax(tup*up)
let between = down and (tdown gt rise_first) and (tdown lt rise_last)
let nfall = mean(between)*length(between)

* fundamental at the drain
let omega = 6.283185307*fdrive
let vin = v(drainp) - vsupply
let iin = i(vsense)
let ys = vin*sin(omega*time)
let yc = vin*cos(omega*time)
let v_sin = mean(0.5*(ys[0,n-2] + ys[1,n-1])*dt*inside)*(n - 1)
let v_cos = mean(0.5*(yc[0,n-2] + yc[1,n-1])*dt*inside)*(n - 1)
let ys = iin*sin(omega*time)
let yc = iin*cos(omega*time)
let i_sin = mean(0.5*(ys[0,n-2] + ys[1,n-1])*dt*inside)*(n - 1)
let i_cos = mean(0.5*(yc[0,n-2] + yc[1,n-1])*dt*inside)*(n - 1)
let window = tstop - tstart
let vpeak_drain = 2*sqrt(v_sin*v_sin + v_cos*v_cos)/window

* supply current of both buffers
let isup = -i(vsup)
let charge = mean(0.5*(isup[0,n-2] + isup[1,n-1])*dt*inside)*(n - 1)

* figures
if ndrive lt 20
  echo "error: drive has $&ndrive rising crossings in the window"
  let failed = 1
else
  if ndivider lt 5
    echo "error: divider output has $&ndivider rising crossings in the window"
    let failed = 1
  else
    let div_ratio = 2*((ndivider - 1)/(divider_last - divider_first))/((ndrive - 1)/(drive_last - drive_first))
    echo "div_ratio = $&div_ratio"
  end
end

if nrise lt 10 or nfall ne nrise - 1
  echo "error: outp has $&nrise rising and $&nfall falling crossings in the window"
  let failed = 1
else
  let duty_pct = 100*(mean(tdown*between)*length(between) - mean(tup*up)*length(up) + rise_last)/(rise_last - rise_first)
  echo "duty_pct = $&duty_pct"
end

let p_buf_mw = 1e3*vsupply*charge/window
echo "p_buf_mw = $&p_buf_mw"

if vpeak_drain lt 0.1
  echo "error: drain swing of $&vpeak_drain V is too small for the capacitance fit"
  let failed = 1
else
  let cin_ff = 1e15*(i_cos*v_sin - i_sin*v_cos)/(v_sin*v_sin + v_cos*v_cos)/omega
  echo "cin_ff = $&cin_ff"
end

if failed gt 0
  quit 1
end
.endc

.end
