push_terms: static pushing split into its drain, buffer and amplitude terms, mid tune
.include ../spice/rhoca_ind.spice
.include ../spice/rhoca_core.spice
.include ../spice/rhoca_bias.spice
.include ../spice/rhoca_delaygen.spice
.include ../spice/rhoca_buf.spice
.include lib/rhoca_div2.spice

* the tank, core, bias and delay generator on vcore, the buffers and divider on vbuf
.param vcore_set=1.62 vbuf_set=1.62 ibias_set=110u
vcore vcore 0 {vcore_set}
vbuf vbuf 0 {vbuf_set}
xind dp dn vcore rhoca_ind
xcore dp dn vbias vtail vtune vvar band0 band1 band2 band2d 0 vlow rhoca_core
* nominal band
.include lib/band.spice
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
xdelay pd 0 done done_b vcore 0 rhoca_delaygen
xbias ibias vtail vbias vref pd done vcore 0 vvar vlow band0 band1 band2 band2d rhoca_bias
xbufp dp outp pd 0 vbuf 0 rhoca_buf
xbufn dn outn pd pd vbuf 0 rhoca_buf
xdiv outp outn div_rst div vbuf 0 rhoca_div2

* bench sources as in the whole-circuit fixture
vpd pd_src 0 pwl(0 1.62 2n 1.62 2.2n 0)
rpd pd_src pd 1k
vdiv_rst div_rst 0 pwl(0 1.62 1n 1.62 1.2n 0)
iref_ib ibias 0 {-ibias_set}
vref_src vref_ideal 0 0.55
rref vref_ideal vref 2k
vvar_src vvar_ideal 0 1.3
rvar vvar_ideal vvar 1k
cvar vvar 0 20p
vtune_src vtune_ideal 0 0.9
rloop vtune_ideal vtune 1k
cloop vtune 0 5p
inoise_tank dp dn dc 0 trrandom(2 10p 0 1.7u 0)

.control
set num_threads=1
let runs = 5
let frequency = vector(runs)
let amplitude = vector(runs)
let index = 0
while index lt runs
  * all low, all high, drains high, buffers high, all low with 5 % more tail current
  if index eq 1
    alterparam vcore_set=1.98
    alterparam vbuf_set=1.98
  end
  if index eq 2
    alterparam vcore_set=1.98
    alterparam vbuf_set=1.62
  end
  if index eq 3
    alterparam vcore_set=1.62
    alterparam vbuf_set=1.98
  end
  if index eq 4
    alterparam vcore_set=1.62
    alterparam vbuf_set=1.62
    alterparam ibias_set=115.5u
  end
  reset
  save dp dn
  tran 5p 200n 0 4p
  let diff = v(dp) - v(dn)
  meas tran first when diff=0 rise=1 from=160n
  meas tran last when diff=0 rise=81 from=160n
  meas tran top max v(dp) from=160n to=200n
  meas tran bottom min v(dp) from=160n to=200n
  let frequency[index] = 80/(last - first)
  let amplitude[index] = (top - bottom)/2
  destroy all
  let index = index + 1
end

* terms in MHz/V over the 0.36 V step; the amplitude term scales the current step's df/dA to
* the amplitude change between the two supplies
let step = 0.36
let kpush_total = (frequency[1] - frequency[0])/step/1e6
let kpush_core_supply = (frequency[2] - frequency[0])/step/1e6
let kpush_buffer_supply = (frequency[3] - frequency[0])/step/1e6
let df_da = (frequency[4] - frequency[0])/(amplitude[4] - amplitude[0])
let kpush_amplitude = df_da*(amplitude[1] - amplitude[0])/step/1e6
let kpush_drain = kpush_core_supply - kpush_amplitude
let amp_low_v = amplitude[0]
let amp_high_v = amplitude[1]
print kpush_total kpush_core_supply kpush_buffer_supply kpush_amplitude kpush_drain amp_low_v amp_high_v
print frequency amplitude
.endc
.end
