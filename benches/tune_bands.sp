tune_bands: tuning curve of every band in 0.3 V steps, one wake-up
.include ../spice/rhoca.spice
.include lib/rhoca_div2.spice
.include lib/fixture.spice

vsup vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vtune vtune_src 0 1.8
.csparam vsupply={vdd}

* vvar stiffened as in tune.sp, so each vtune step settles within its window
rvar_stiff vvar_ideal vvar_out 50

* ideal driver on the vtune pin beside the loop-filter stand-in, on for the whole run
vdrive drive_src 0 1.8
vdrive_on drive_on 0 1
sdrive drive_src vtune drive_on 0 drive_switch
.model drive_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* codes in turn, even codes stepped down from 1.8 V and odd codes up from 0 V, so vtune never
* jumps at a code change; the first window holds the wake-up
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save xdut.dp xdut.dn vtune band0_src band1_src band2_src drive_src drive_on

alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0

* window ends
let codes = 8
let steps = 7
let windows = codes*steps
let ends = vector(windows)
let ends[0] = 130n
let w = 1
while w lt windows
  let position = w - steps*floor(w/steps)
  if position eq 0
    let ends[w] = ends[w - 1] + 30n
  else
    let ends[w] = ends[w - 1] + 45n
  end
  let w = w + 1
end
let stop_time = ends[windows - 1]

stop when time > 130n
tran 5p $&stop_time 0 4p

let w = 1
while w lt windows
  let code = floor(w/steps)
  let position = w - steps*code
  let parity = code - 2*floor(code/2)
  let level = 0.3*position
  if parity eq 0
    let level = 1.8 - 0.3*position
  end
  let bit0 = parity
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let level0 = bit0*vsupply
  let level1 = bit1*vsupply
  let level2 = bit2*vsupply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vtune dc = $&level
  alter vdrive dc = $&level
  delete all
  if w lt windows - 1
    let until = ends[w]
    stop when time > $&until
  end
  resume
  let w = w + 1
end

let dp = v(xdut.dp)
let dn = v(xdut.dn)
let vtune_pin = v(vtune)
let band0 = v(band0_src)
let band1 = v(band1_src)
let band2 = v(band2_src)
let drive = v(drive_src)
let driver_on = v(drive_on)
wrdata tune_bands.dat dp dn vtune_pin band0 band1 band2 drive driver_on
.endc
.end
