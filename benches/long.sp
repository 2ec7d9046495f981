long: whole circuit at mid tune for 600 ns, class-c envelope long after the hand-over
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vtune vtune_src 0 0.9

.control
set num_threads=1
save xdut.dp xdut.xcore.tail xdut.done
tran 5p 600n 0 4p

* drain amplitude and tail node in 100 ns windows from 200 ns on
let windows = 4
let amplitude = vector(windows)
let tail = vector(windows)
let index = 0
while index lt windows
  let t_from = 200n + index*100n
  let t_to = t_from + 100n
  meas tran top max v(xdut.dp) from=$&t_from to=$&t_to
  meas tran bottom min v(xdut.dp) from=$&t_from to=$&t_to
  meas tran tail_mean avg v(xdut.xcore.tail) from=$&t_from to=$&t_to
  let amplitude[index] = (top - bottom)/2
  let tail[index] = tail_mean
  let index = index + 1
end

* squegging shows as an envelope that keeps moving long after the hand-over
let amp_first_v = amplitude[0]
let amp_last_v = amplitude[windows-1]
let envelope_spread_pct = (vecmax(amplitude) - vecmin(amplitude))/amp_last_v*100
let tail_last_v = tail[windows-1]
* done must stay high: a restart would show as a dip
meas tran done_min_v min v(xdut.done) from=150n to=600n
print amp_first_v amp_last_v envelope_spread_pct tail_last_v done_min_v
print amplitude
.endc
.end
