# RHOCA

RHOCA is a 2.5 GHz class-C LC VCO hard macro in SKY130 for the clock-multiplier PLL of a
network SerDes. A cross-coupled nfet_01v8 pair drives a 5.0 nH centre-tapped inductor, and
pfet_01v8 varactors, coupled to the tank through MIM capacitors, tune it. Their sources and drains
sit on vss and their wells on vtune, and they are split into two groups a side whose gates are
biased about 0.6 V apart, from the vvar pin and from a lower level that the bias block derives
from it, so that the tuning gain stays within a factor of about 2 over the tune range. A 3-bit bank of switched MIM capacitors between the drains selects one of eight bands,
and a local MIM return on the varactor wells keeps the loop filter's impedance at twice the
oscillation frequency out of the tuning. The gate bias of the pair is adaptive. When pd falls, the bias block pulls the gates
to vdd, far above threshold, so the core starts as a conventional cross-coupled oscillator whose
swing is limited by the pair reaching triode at the drain trough. About 50 ns later the delay
generator's done rises, a transmission gate hands the bias to the vref pin, below threshold, and
the core runs in class C with a swing set by the tail current, larger than the start-up swing
at tt and ff. The delay generator's ring oscillator then stops and draws no current. Every
power-down resets the delay generator, so each wake-up repeats the sequence, and a
loss-of-oscillation detector re-arms it when the oscillation stops in class C.

```
                      vdd (centre tap)
                          |
                   rhoca_ind  5.0 nH, Q 10
                    dp |        | dn
 vtune, vvar ---> rhoca_core  pair, tail, tail cap, gate feed, varactors,  ---> rhoca_buf x2 ---> outp, outn
 band[2:0] ----->             band bank, 2f0 return on the varactor wells
                     ^ vbias      ^ vtail                                                      |
 vref, ibias ---> rhoca_bias  tail mirror, band segments, start-up pull-up, hand-over switch   |
                     ^ done                                                                    |
 pd ------------> rhoca_delaygen  gated 3-stage ring, RC rectifier, Schmitt trigger <-- rhoca_restart
```

The core is drawn by layout/rhoca_core.py (185.0 by 146.9 um, 27,176 um2) and every
whole-circuit bench simulates its extracted netlist. model/rhoca.sv is the chip-level timed
real-number SystemVerilog model, and doc/datasheet.rst is the datasheet.

![rhoca_core layout](doc/rhoca_core_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, also the inductor's centre tap |
| vss | ground | |
| pd | input | power-down, active high; hold it high while vdd ramps and until ibias, vref and vvar are valid |
| vtune | input | 0 to 1.8 V from the loop filter, frequency rises with vtune. The pin feeds the varactor wells through about 117 ohm with 6.8 pF on the wells, a pole near 200 MHz in the loop; the frequency with an ideal source and with the bench's 1 kohm, 5 pF stand-in agree within the vtune_standin row |
| band[2:0] | input | band select, CMOS levels, static while locked; a higher code adds capacitance, which lowers the frequency by 1.1 to 1.7 % per step, and about 1.1 % of tail current per step; half of bit 2 joins 10 to 18 ns after band2 rises |
| vref | input | class-C gate bias, 0.55 V, source impedance 2 kohm or less, no DC current in any state. At the hand-over vbias is discharged into the pin, which is kicked up by 0.87 to 1.16 V and settles in 70 to 90 ns (wake bench), so vref must be a private reference |
| vvar | input | varactor gate reference, 1.3 V, fixed and not derived from vdd, no DC current. It sets the upper varactor level, and the bias block derives the lower level from it through a follower (0.64 V at ss, 0.70 V at tt, 0.75 V at ff) |
| ibias | input | 110 uA into the pin, open in power-down. The pin sits at 0.89 V (ff), 0.99 V (tt) and 1.11 V (ss, -40 C, 1.62 V), so the source needs at least 0.5 V of compliance below a 1.62 V supply |
| outp, outn | output | CMOS clocks at the tank frequency, each loaded by a divider input; in power-down outp is low and outn high |

## Results

The figures are from `signoff run signoff/rhoca.toml` made by .ci/run on a clean clone of
commit 7b457f4, on the extracted core with every other block from its schematic, nominal runs of
each corner. It ended SIGNOFF OPEN with only the calibration logic's rows open, not built yet. The columns are tt (1.8 V, 27 C), ss (1.62 V,
-40 C, res and cap high) and ff (1.98 V, 85 C, res and cap low). The mismatch rows (amplitude on
4 samples at ss, -40 and 85 C, wake-up and start-up margin on 6 samples at tt) and every other
row are in the datasheet's table, which doc/results.py generates from the run. The
whole-circuit benches run in band code 3, the band chosen at tt, and the tune bench in the band
that it chooses itself.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| frequency at mid tune, code 3 (GHz) | 2.45 to 2.55 at tt | 2.492 |  |  |
| divider ratio | 0.995 to 1.005 | 1.000 | 1.000 | 1.000 |
| chosen band (code) | | 3 | 1 | 6 |
| lowest frequency, chosen band (GHz) | at most 2.45; own row at most 2.413 | 2.383 | 2.375 | 2.382 |
| highest frequency, chosen band (GHz) | at least 2.55; own row at least 2.588 | 2.626 | 2.648 | 2.591 |
| smallest overlap of adjacent bands (%), own row | at least 0 | 7.92 | 8.24 | 7.41 |
| range less one step in code 7 (%), own row | at least 7 | 8.01 | 8.35 | 7.50 |
| stand-in against an ideal vtune source (%), own row | at most 0.2 | 0.031 | 0.027 | 0.025 |
| tuning gain ratio over 0.2 to 1.6 V, own row | at most 3 | 1.54 | 1.75 | 1.54 |
| tail headroom, chosen band at vtune 0 (mV), own row | at least 50 | 168 | 111 | 223 |
| amplitude (V), row at ss, -40 and 85 C | at least 0.6 |  | 0.912 worst sample |  |
| wake-up (ns) | at most 150 | 71.4 | 93.9 | 57.1 |
| wake-up after a 20 ns power-down (ns) | at most 150 | 71.4 | 94.0 | 57.1 |
| start-up margin before the hand-over (ns) | at least 0 | 29.7 | 54.6 | 18.0 |
| hand-over time (ns) | 10 to 120 | 52.5 | 79.6 | 38.4 |
| static supply pushing (MHz/V) | at most 40 | 16.8 | 12.8 | 26.1 |
| power at tt (mW) | at most 12 | 7.38 |  |  |
| power-down current at ff, every pin (uA) | at most 2 |  |  | 0.034 |
| restart after a stopped oscillation (ns), own row | at most 150 | 72.1 | 112.1 | 51.7 |
| model frequency error (%) | at most 1 | 0.044 | 0.019 | 0.026 |
| tank resistance in code 7 at vtune 0 (ohm), own row | at least 500 | 570 | 528 | 607 |
| varactor gate at the largest swing (V), own row | at most 1.98 | 1.865 to 1.875 | 1.913 to 1.921 | 1.807 to 1.818 |
| varactor gate in the whole circuit (V) | at most 1.98 | 1.500 | 1.495 | 1.508 |
| weakest state: swing (V), own row, ss at -40 and 85 C | at least 0.6 | 0.910 | 0.777, 0.788 | 0.999 |
| weakest state: tail headroom (mV), own row, ss at -40 and 85 C | at least 50 | 143 | 55, 51 | 219 |
| band step: vtail dip (mV), own row | at most 10 | 1.8 | 3.8 | 1.2 |
| late half of bit 2 after band2 (ns), own row | 8 to 30 | 12.3 | 18.1 | 10.0 |
| vtune step from 0.9 to 1.2 V through the stand-in, to 1 MHz (ns), own row | at most 100 | 94.0 |  |  |
| phase noise at 1 MHz, optimistic estimate (dBc/Hz) | -112, stretch | -117.0 |  |  |

The tune bench chooses code 3 at tt, code 1 at ss and code 6 at ff, each the code nearest
2.50 GHz at vtune 0.9 V, and each covers 2.413 to 2.588 GHz, at ff by 3 MHz at the top. The loop
locks at 2.50 GHz between 0.94 and 0.99 V with 158 to 202 MHz/V, and the tuning gain varies by at
most a factor of 1.75 over 0.2 to 1.6 V.

Under supply ripple the deviation rose from 17 MHz/V at 1 MHz to 272 MHz/V at 200 MHz on the
design before the band bank (`make ripple`), so the supply must be filtered above about 10 MHz
until the centre-tap regulator is in. The datasheet gives the curve.

### Weakest state

The tank's resistance falls as the square of the frequency, so the weakest state is code 7 at
vtune 0, the lowest frequency. The tail current follows the band code. The mirror diode in
rhoca_bias is a 31.4/0.6 base with seven 0.42/0.6 units beside it in groups of 1, 2 and 4, and
each group is in series with a switch that opens while its band bit is high, so a higher code
leaves a smaller diode and a larger tail current. The units' gates stay on vtail, so a band step
changes only the diode's width and never puts gate charge onto the tail gate. With 110 uA into
ibias and the tail node at 0.3 V, the tail current at tt is:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Tail current (mA) | 3.564 | 3.603 | 3.643 | 3.684 | 3.725 | 3.768 | 3.812 | 3.856 |

The power at tt in the nominal band (code 3) is 7.38 mW (osc), and code 7 draws about 0.2 mA more.

The weak bench raises pd for 10 ns as done first rises, holds the weakest state for 350 ns after
pd falls again and then steps each band bit down and back in class C (CI run on 7b457f4):

| Corner | Swing (V) | Tail headroom (mV) | Restarts | Wake-up after the pulse (ns) | Largest vtail dip at a step (mV) | Lowest swing during the steps (V) |
|---|---|---|---|---|---|---|
| tt | 0.910 | 143 | 0 | 65.4 | 1.8 | 0.863 |
| ss, -40 C | 0.777 | 55 | 0 | 82.7 | 3.8 | 0.704 |
| ss, 85 C | 0.788 | 51 | 0 | 79.7 | 3.8 | 0.728 |
| ff | 0.999 | 219 | 0 | 54.2 | 1.2 | 0.952 |

Four bank units switched in at once took about a fifth of the class-C swing, which the weakest
state at ss, -40 C could not ride out, so bit 2 is two halves of two units and the late half joins
10 to 18 ns after band2 rises (rhoca_bias, bandlate bench). The headroom at ss is thin, and the
larger tail current raises the swing at ff (1.00 V in code 7 at vtune 0 with nominal pins); the
amplitude calibration is to widen the one and bound the other.

### Adaptive bias

| Corner | Amplitude before the hand-over (V) | After (V) | Gain | vbias settling (ns) | vref kick (mV) |
|---|---|---|---|---|---|
| tt | 0.783 | 1.022 | 1.31 | 77 | 1022 |
| ss | 0.753 | 0.917 | 1.22 | 91 | 872 |
| ff | 0.799 | 1.083 | 1.36 | 67 | 1165 |

The start-up swing is limited by the supply and the class-C swing by the current (wake bench, CI
run on 7b457f4, code 3).

### Pushing terms

`make push-terms` runs the core, bias and delay generator on one supply and the buffers and
divider on another, and moves each from 1.62 to 1.98 V in turn (benches/push_terms.sp, ideal
110 uA ibias). On the design before the last trims (320 um pair, schematic core) it gave 30.4
MHz/V at ff, of which 28.5 came from the core supply at constant amplitude, 2.0 from the
amplitude change and 0 from the buffer supply; at tt 22.1, 20.4, 2.3 and -0.6. The core-supply
term is not the drain junctions: shrinking their areas to 1 % changed the figure by 1 MHz/V.
It was not rerun on the extracted core.

### Device voltages

The centre tap at vdd puts the pair's drain far above its gate. Peak magnitudes in the steady
window of osc (V, CI run on 7b457f4, code 3), and the share of the period in which any voltage of
a pair device is above 1.98 V:

| Corner | Pair Vdg | Pair Vds | Pair Vgs | Tail Vds | Varactor gate to source | Varactor gate to well | Pair above 1.98 V |
|---|---|---|---|---|---|---|---|
| tt | 3.13 | 2.30 | 0.95 | 0.39 | 1.49 | 0.88 | 38 % |
| ss | 2.77 | 2.13 | 0.99 | 0.29 | 1.48 | 0.89 | 33 % |
| ff | 3.41 | 2.45 | 0.97 | 0.48 | 1.51 | 0.84 | 42 % |

The start-up overshoot is at most 1.005 times the final swing (wake). Over the whole tune range,
at each corner's largest swing with ibias and vref at the top of their ranges and a 1.1 start-up
overshoot, the varactor's gate reaches 1.921 V against its source or well (varactor bench, row
varactor_gate).

### Model

model/rhoca.sv computes the frequency from the phase balance of the lossy inductor with the
capacitance per drain, and the amplitude from the balance of the conductances, both taken from
driven runs of the extracted core with its inductor and bias block at the corner (describing
functions over vtune and amplitude), with the buffer's load and the top-level wiring added. It
reproduces the power-down state and current, the tail delay, the start-up growth, the hand-over,
the bias settling and the restart. Its band input adds each code's capacitance and conductance
per drain, taken from one more driven run of the core at every code at mid tune. The bench
model_params (`python3 -m rhoca_measure.model_bench`, run by `make model-params`) makes every
parameter in its own run folder and writes them as rhoca_params.svh, and the files under
model/corners are committed copies made at tt, ss, ff and the other temperature end of each.
The row model (`python3 -m rhoca_measure.model_check`) runs the committed parameter set of the
corner's process, supply and temperature in Icarus and then the whole circuit at mid tune, so a
circuit change that the parameters do not follow shows as a frequency error. Fed with the
small-signal capacitance instead, the model would miss by up to 1.0 % (ss, design review, finding 9). model/rhoca_tb.sv is the self-checking testbench that
`make check` runs in Icarus. It fails on any unknown output or NaN after the power-down reset,
and checks power-down, the wake-up sequence, a short pd pulse, supply and tune steps and the
restart after a drain short, and steps through every band code (each step 0.65 to 1.95 %, no
restart, a band input with an unknown bit). The model-wiring fault
(tests/faults/top_tune_vvar_swapped.patch) swaps vtune and vvar on the core in the top level; it
moves the mid-tune frequency that the model is compared on, and it is aimed at the short osc_typ
row, because a fault reruns its row and the model row costs three model benches.

### Phase noise

The phase noise is an estimate from .noise and the tank's Q (pn bench), because ngspice has no
periodic noise analysis. It sums four terms at 1 MHz in Leeson's form, in band code 3 at tt: the
tank's noise at resonance from a .noise run at the class-C DC point, times a device noise factor
of 2 (1 plus gamma, gamma taken as 1 for the 0.15 um pair, whose channel noise is absent at that
DC point because the pair is off there), -127.7 dBc/Hz; the tail node's noise at twice the
resonance folded by the pair's switching, -121.6 dBc/Hz, an upper bound that gives the tail
capacitor no credit; and the varactor bias resistors with the return's 117 ohm (-120.6 dBc/Hz)
and the stand-in's 1 kohm loop-filter resistor (-125.6 dBc/Hz), both through the large-signal
tuning gain where the band runs at 2.50 GHz, found in the bench's own run (182.7 MHz/V at
0.85 V; 150.5 MHz/V small-signal). The total is -117.0 dBc/Hz (CI run on 7b457f4). The estimate
leaves out the noise of the lower varactor level (vlow), which the pn bench drives from an ideal
source, and the low-frequency noise of the tail current, which moves the frequency through the
swing, so it is optimistic.

## Testbenches

The whole-circuit benches share benches/lib/fixture.spice. pd is driven through 1 kohm with
200 ps edges, vtune through a 1 kohm, 5 pF loop-filter stand-in, vref through 2 kohm and vvar
through 1 kohm with 20 pF, each metered into its pin. ibias comes from a pmos mirror on its own
supply, metered into the pin, and outp and outn clock a transistor-level divide-by-2 on its own
supply, reset only at 1 ns. The oscillation starts from a seeded random current between the
drains, about the tank's thermal noise (1.7 uA rms in 10 ps steps), because a noiseless
transient of a symmetric core never leaves its balance point. Frequency, envelope, wake-up,
pushing, restart, stress and phase-noise figures are computed by rhoca_measure from the waveforms
that each deck writes. osc, push and wake refuse a figure when the amplitude, the tail node
(5 mV) or the tank frequency (0.5 MHz) still moves between the last two 10 ns stretches.

The tune bench calibrates as a PLL's coarse calibration would. After one wake-up it runs every
band code at vtune 0.9 V and chooses in its own control script the code whose frequency there
lies nearest 2.50 GHz. It then runs every code at 0 V and at 1.8 V for the band table and the
rows band_overlap and band_range, in gray order so that each change flips one bit, and the chosen
band's curve downwards from 1.6 V in 0.35 V steps. At 0 V and 0.9 V the calibration driver, an
ideal source with a 10 ns edge, is switched off the pin so that the loop-filter stand-in alone
holds it. A window counts only when class C has settled over its last 20 ns (done high, vbias
within 10 mV of the reference, the swing within 1 % of its value 15 ns earlier) and no restart
has fired since it opened. An unsettled window is held on in 40 ns steps, three at most, and a
window with a restart is given up at once. rhoca_measure reads the band bits, the driver's level,
done, the restart pulse and vbias from the waveform, judges every window in the same way, takes
the frequency over the last 5 ns of every window that counts with a settle check (1 MHz between
the last two 5 ns stretches at the band ends, mid tune and the stand-in points, 5 MHz at the
curve's inner points), makes the same choice and refuses the run if the deck chose another band.
It prints every band's three frequencies, the restart count, the windows that did not count, the
chosen band's ends, its tuning gain where the loop locks at 2.50 GHz and the ratio of its largest
to smallest gain over 0.2 to 1.6 V, and the swing and tail headroom in the chosen band's window
at vtune 0. vvar is stiffened to about 50 ohm in this bench, because each vtune step pushes
charge from the varactor gates into that pin. The other whole-circuit benches run in the band
chosen at tt (code 3, benches/lib/band.spice).

The vstep bench steps the loop-filter stand-in's source from 0.9 to 1.2 V at 200 ns, in the
nominal band at tt with vvar from its 1 kohm fixture source, and times the frequency until it
stays within 1 MHz of its final value (eight-period averages).

The weak bench raises pd for 10 ns as done first rises (the control script waits for done, so the
pulse meets the hand-over at every corner), then runs code 7 at vtune 0 for 350 ns after pd falls
again, and then steps band0, band1 and band2 low and back in turn (codes 7, 6, 7, 5, 7, 3, 7,
30 ns each) through the fixture's band drivers. The wake-up after the pulse is timed as in the
wake bench (row pd_pulse_wake), and a run that stops fails every row of the bench. rhoca_measure
finds the steps from the band pins and refuses a run whose first step comes less than 350 ns
after the last fall of pd or whose code before it is not 7. The swing and the tail
headroom (the tail node less the vdsat of a replica of the tail, as in osc) are taken over the
last 40 ns before the first step. A restart is a pulse on the restart net or done falling after
its first rise, counted over both phases. At each step, vtail averaged over 1 ns is compared
with the lower of its settled levels (5 ns averages before the step and before the next one).
The swing during the steps is the smallest half peak-to-peak of either drain over 1 ns slices,
so a stopped tank reads near zero.

The restart bench shorts the drains through a bench switch for 15 ns at 150 ns, in class C, and
times the restart from the end of the short. Without the restart block the oscillation stayed
dead to the end of the 450 ns run.

The drawn core is judged alone by signoff/rhoca_core.toml (DRC in KLayout and Magic, LVS,
extraction, rows core_amplitude, core_symmetry and core_cap_balance, the last from a 2.5 GHz AC
run of each drain). The whole-circuit configuration reads the
same layout through `make extract`, which runs `signoff extract` and regroups Magic's fingers
into the schematic's devices (layout/merge_fingers.py), keeping every extracted capacitor.

## Use

Two commands do all the set-up and the work on a machine with the tools below:

    make sim      # the whole circuit at tt, nominal runs: one wake-up with its steady state, then the wake sequence
    make check    # unit tests, the model's testbench, the layout and its extraction, then signoff run on every configuration in signoff/

`make blocks` runs the varactor, tank and buffer benches at every corner, `make ramps` the supply
ramps, and `make crossings`, `make long`, `make push-terms`, `make ripple` and `make pushing` the
records of records/records.toml, outside CI. `make inductor-crossings` runs the tune bench with
the inductor 5 % low, 5 % high and with 50 pH leads (records/inductor.toml), and `make
band-curves` and `make band-plot` every band's tuning curve on the transistors (doc/bands.png).
`make model-params` remakes the committed model
parameters, `make model-records` runs the model's tuning curves and pd pulse widths, and
`make plots` redraws the datasheet's curves from those records with the scripts in doc/plots.
`make layout-png` redraws doc/rhoca_core_layout.png. The project needs ngspice 45, Icarus
Verilog 13 (iverilog and vvp), the SKY130 PDK under $PDK_ROOT, Magic, KLayout's Python module,
Python 3 with numpy and pytest (and matplotlib for doc/plots alone), and `signoff`, the sign-off
command installed on the machine. Only the
verdict SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that
every failing item stands in signoff/pending, which lists what is not met or not built yet.

The whole `.ci/run` took 2073 s of wall time and 12,242 CPU seconds on 8 cores on a clean clone
of commit 7b457f4 with an empty HOME, on an otherwise idle machine, over the 10,000 CPU-second
budget (listed in signoff/pending). There `signoff run signoff/rhoca.toml` ended SIGNOFF OPEN (only
the calibration logic's rows open, not built yet) and `signoff run signoff/rhoca_core.toml` ended
SIGNOFF PASS. The eleven osc runs, whose deck has not changed since the run on 9393e1b (1924 s,
11,923 CPU seconds), took 1753 s against 1336 s there, so the machine ran about 31 % slower; at
that run's speed this run would be about 9,300 CPU seconds. Each bench's time in the 7b457f4
run, summed over its runs, is in the table. It is wall time from each run folder's file times with
eight runs sharing the cores, so it is an upper bound of the bench's CPU time.

| Bench | Runs | Time (s) |
|---|---|---|
| tune | 3 | 2482 |
| wake | 9 | 2468 |
| osc | 11 | 1753 |
| weak | 4 | 1565 |
| core (rhoca_core.toml) | 4 | 889 |
| push | 3 | 766 |
| restart | 3 | 537 |
| model | 3 | 501 |
| varactor | 6 | 248 |
| vstep | 1 | 245 |
| pn | 1 | 150 |
| handover | 3 | 96 |
| pd | 1 | 39 |
| buf | 3 | 29 |
| core_ac (rhoca_core.toml) | 3 | 7 |
| bandlate | 3 | 6 |
| tank | 3 | 2 |

The faults rerun osc at tt (model-wiring fault), handover at every corner (delay-generator fault)
and the drawn core's 2.5 GHz AC run (layout fault).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level rhoca.spice |
| layout/ | the klayout.db script of the core, its plot and the finger regrouping |
| benches/ | ngspice decks; benches/lib holds the bench surroundings and the divide-by-2 load, benches/model the block decks of the model bench |
| rhoca_measure/ | frequency, envelope, wake-up, restart, stress, pushing, ripple and phase-noise measurements used by the benches, and the model bench |
| signoff/ | the configurations, the locked limits and the pending list |
| records/ | the configuration of the records run outside CI |
| model/ | the SystemVerilog model, its testbenches and the generated parameter files of each corner |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review, design failures, crossings, the plots and their scripts (doc/plots), and doc/results.py, which generates the datasheet's results table |
