pn: phase-noise estimate of the core, .noise at the class-c bias with the tank's q, varactor bias and loop filter noise through the large-signal kvco at 2.50 ghz
.include ../spice/rhoca_core.spice
.include ../spice/rhoca_ind.spice

* core with its tank, class-c bias from the bench: start-up level for 40 ns, then vref
vsup vdd 0 {vdd}
xind dp dn vdd rhoca_ind
xcore dp dn vbias vtail vtune vvar band0 band1 band2 band2 0 vlow rhoca_core
.include lib/vlow.spice
* nominal band
.include lib/band.spice
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vbias_src vbias_ideal 0 dc 0.55 pwl(0 1.0 40n 1.0 40.5n 0.55)
rbias vbias_ideal vbias 2k
iref vdd vtail 110u
xmirror vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=39 l=0.6 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16

* loop filter stand-in, 1 kohm with 5 pF at the pin
* the 1 kohm is an assumption, a user's loop filter will have a resistor of about this size ahead
* of vtune, so its noise is counted in the total
vtune vtune_src 0 0.9
rloop vtune_src vtune 1k
cloop vtune 0 5p

vvar_src vvar_ideal 0 1.3
rvar vvar_ideal vvar 1k
cvar vvar 0 20p
inoise_tank dp dn dc 0 trrandom(2 10p 0 1.7u 0)
itest dn dp dc 0 ac 1
itail 0 xcore.tail dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* class-c steady state at mid tune, then the lock at 2.50 GHz in the same run
* three secant steps of 30 ns from mid tune steer vtune, then three points 0.1 V apart around the
* estimate, held 60 ns each, give the lock and the large-signal kvco
* vtune and vvar are driven directly in this run, because the return behind the 1 kohm
* stand-in and the 20 pF on vvar would take 20 to 50 ns to settle after each step. The static
* tuning curve draws no current from either pin.
alter rloop = 1m
alter rvar = 1m
save dp dn xcore.tail vtune
stop when time > 150n
tran 5p 420n 0 4p
wrdata pn_tran.dat v(dp) v(dn)
meas tran tail_avg avg v(xcore.tail) from=110n to=150n

let f_target = 2.5e9
let slope = 100e6
let step_max = 0.5
let v_prev = 0.9
let vdiff = v(dp) - v(dn)
meas tran first when vdiff=0 rise=1 from=140n
meas tran last when vdiff=0 rise=21 from=140n
let f_prev = 20/(last - first)
let v_next = v_prev + (f_target - f_prev)/slope

* secant search, clamped to the tune range
* a secant under 10 MHz/V, from the flat bottom of the curve or an unsettled step, keeps the
* previous slope, so that one step cannot throw vtune to a rail
let k = 0
while k lt 6
  if k lt 3
    let v_now = v_next
    if v_now lt v_prev - step_max
      let v_now = v_prev - step_max
    end
    if v_now gt v_prev + step_max
      let v_now = v_prev + step_max
    end
  else
    * lock points, shifted to stay inside 0 to 1.8 V
    let centre = v_next
    if centre lt 0.1
      let centre = 0.1
    end
    if centre gt 1.7
      let centre = 1.7
    end
    let v_now = centre + (k - 4)*0.1
  end
  if v_now lt 0
    let v_now = 0
  end
  if v_now gt 1.8
    let v_now = 1.8
  end
  alter vtune dc = $&v_now
  if k lt 3
    let until = 150n + (k + 1)*30n
  else
    let until = 240n + (k - 2)*60n
  end
  delete all
  if k lt 5
    stop when time > $&until
  end
  resume

  if k lt 3
    let from = until - 10n
    let vdiff = v(dp) - v(dn)
    meas tran first when vdiff=0 rise=1 from=$&from
    meas tran last when vdiff=0 rise=21 from=$&from
    let f_now = 20/(last - first)
    if abs(v_now - v_prev) gt 1m
      let secant = (f_now - f_prev)/(v_now - v_prev)
      if secant gt 10e6
        let slope = secant
      end
    end
    let v_next = v_now + (f_target - f_now)/slope
    echo "tune step $&k: vtune $&v_now V, $&f_now Hz"
    let v_prev = v_now
    let f_prev = f_now
  end
  let k = k + 1
end
wrdata pn_tune.dat v(dp) v(dn) v(vtune)
save all

* ngspice keeps the inductors' transient state into later operating points, so reload
reset

* small-signal resonance at mid tune and 0.1 V either side, for the small-signal kvco
* the tail is turned off, because the pair's subthreshold gm at the class-c bias would cancel part of the tank loss
alter iref dc = 0
alter vtune dc = 0.85
ac lin 2001 2.0g 3.2g
let z = mag(v(dp) - v(dn))
let zpk = vecmax(z)*0.999
meas ac f_a1 when z=zpk rise=1
meas ac f_a2 when z=zpk fall=1
alter vtune dc = 0.95
ac lin 2001 2.0g 3.2g
let z = mag(v(dp) - v(dn))
let zpk = vecmax(z)*0.999
meas ac f_b1 when z=zpk rise=1
meas ac f_b2 when z=zpk fall=1
alter vtune dc = 0.9
ac lin 2001 2.0g 3.2g
let z = mag(v(dp) - v(dn))
let zpk = vecmax(z)*0.999
meas ac f_c1 when z=zpk rise=1
meas ac f_c2 when z=zpk fall=1
let z3db = vecmax(z)/sqrt(2)
meas ac f_lo3db when z=z3db rise=1
meas ac f_hi3db when z=z3db fall=1
setplot const
let f_res = (ac3.f_c1 + ac3.f_c2)/2
let kvco_ss = ((ac2.f_b1 + ac2.f_b2)/2 - (ac1.f_a1 + ac1.f_a2)/2)/0.1
let q_tank = f_res/(ac3.f_hi3db - ac3.f_lo3db)
let r_tank = vecmax(ac3.z)

* tank and resistor noise at resonance, differential
noise v(dp, dn) itest lin 1 $&f_res $&f_res
let s_tank = onoise_spectrum^2
echo "s_tank $&s_tank" > pn_noise.txt

* varactor bias noise at one varactor gate, 1 MHz
* both groups' gates sit behind equal resistors, and the tuning gain splits between them, so one
* gate's noise through the whole gain bounds the sum; vlow comes from an ideal source here, so the
* level buffer's own noise is not in it
noise v(xcore.varlp) itest lin 1 1e6 1e6
let s_gate = onoise_spectrum^2
echo "s_gate $&s_gate" >> pn_noise.txt
echo "f_res $&const.f_res" >> pn_noise.txt
echo "kvco_ss $&const.kvco_ss" >> pn_noise.txt
echo "q_tank $&const.q_tank" >> pn_noise.txt
echo "r_tank $&const.r_tank" >> pn_noise.txt

* noise at the varactor wells, 1 MHz, with the loop filter resistor's own share
noise v(xcore.vwell) itest lin 1 1e6 1e6 1
let s_well = onoise_spectrum^2
let s_loop = onoise_rloop^2
echo "s_well $&s_well" >> pn_noise.txt
echo "s_loop $&s_loop" >> pn_noise.txt

* tail term
* the tail current is back on, with the gates at the bench's start-up level, where the pair
* carries the tail current and the tail node sits near its class-c average; the tail device's
* noise near twice the resonance folds into the tank through the pair
alter iref dc = 110u
alter vbias_src dc = 1.0
op
let tail_op = v(xcore.tail)
echo "tail node at the noise bias $&tail_op V, class-c average $&tran1.tail_avg V"
setplot const
let f_tail = 2*f_res
alter @itest[acmag] = 0
alter @itail[acmag] = 1
ac lin 1 $&const.f_tail $&const.f_tail
let z_tail = mag(v(xcore.tail))
set tail_plot = $curplot
alter @itail[acmag] = 0
alter @itest[acmag] = 1
noise v(xcore.tail) itest lin 1 $&const.f_tail $&const.f_tail
let s_tail = onoise_spectrum^2/{$tail_plot}.z_tail^2
echo "s_tail $&s_tail" >> pn_noise.txt
.endc
.end
