# RHOCA

RHOCA is a 2.5 GHz class-C LC VCO hard macro in SKY130 for the clock-multiplier PLL of a
network SerDes. A cross-coupled nfet_01v8 pair drives a 5.0 nH centre-tapped inductor, and
pfet_01v8 varactors, coupled to the tank through MIM capacitors and biased from the vvar pin,
tune it. The gate bias of the pair is adaptive. When pd falls, a delay generator holds the gates
on a replica bias above threshold, so the core starts as a conventional cross-coupled
oscillator. About 50 ns later a transmission gate hands the bias to the vref pin, below
threshold, the core runs in class C, and the delay generator's ring oscillator stops and draws
no current. Every power-down resets the delay generator, so each wake-up repeats the sequence.

```
                      vdd (centre tap)
                          |
                   rhoca_ind  5.0 nH, Q 10
                    dp |        | dn
 vtune, vvar ---> rhoca_core  pair, tail, tail cap, gate feed, varactors ---> rhoca_buf x2 ---> outp, outn
                     ^ vbias      ^ vtail
 vref, ibias ---> rhoca_bias  tail mirror, start-up replica, hand-over switch
                     ^ done
 pd ------------> rhoca_delaygen  gated 3-stage ring, RC rectifier, Schmitt trigger, inverters, keeper
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, also the inductor's centre tap |
| vss | ground | |
| pd | input | power-down, active high; hold it high while vdd ramps and until ibias, vref and vvar are valid |
| vtune | input | 0 to 1.8 V from the loop filter, frequency rises with vtune |
| vref | input | class-C gate bias, 0.55 V, source impedance 2 kohm or less |
| vvar | input | varactor gate reference, 1.45 V, fixed and not derived from vdd, no DC current |
| ibias | input | 110 uA into the pin, open in power-down; the pin sits near 1.17 V at ss, -40 C, 1.62 V |
| outp, outn | output | CMOS clocks at the tank frequency, each loaded by a divider input |

## Results

All figures are from the schematic with estimated wire loads (the core is not drawn yet), from
`signoff run signoff/rhoca.toml`, which ended SIGNOFF OPEN. Worst is over the corners tt
(1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 85 C, res and cap low),
and over the mismatch samples where the row has them.

| Row | Limit | tt | ss | ff | Worst |
|---|---|---|---|---|---|
| frequency at mid tune (GHz) | 2.45 to 2.55 at tt | 2.481 | 2.399 | 2.565 | 2.481 |
| divider ratio | 0.995 to 1.005 | 1.000 | 1.000 | 1.000 | 1.000 |
| lowest frequency over tune (GHz) | at most 2.45 | 2.383 | 2.337 | 2.436 | 2.436 |
| highest frequency over tune (GHz) | at least 2.55 | 2.833 | 2.811 | 2.890 | 2.811 |
| amplitude (V), row at ss, -40 and 85 C, 4 samples each | at least 0.6 | 0.939 | 0.810 | 0.997 | 0.755 |
| wake-up (ns), row on 6 samples at tt | at most 150 | 26.1 | 78.7 | 21.2 | 30.8 |
| wake-up after a 20 ns power-down (ns) | at most 150 | 25.2 | 78.5 | 20.7 | 78.5 |
| start-up margin before the hand-over (ns), row on 6 samples at tt | at least 0 | 31.3 | 51.6 | 21.4 | 31.0 |
| hand-over time (ns) | 10 to 120 | 51.5 | 78.1 | 37.7 | 37.7 to 78.1 |
| static supply pushing (MHz/V) | at most 40 | 23.1 | 11.8 | 33.7 | 33.7 |
| power at tt (mW) | at most 12 | 6.98 | | | 6.98 |
| power-down current at ff (uA) | at most 2 | | | 0.016 | 0.016 |
| model frequency error (%) | at most 1 | | | | not built |
| phase noise at 1 MHz, estimate (dBc/Hz) | -112, stretch | -122.8 | | | -122.8 |

The tt, ss and ff columns are the nominal run of each corner (amplitude: the osc run, the
smaller drain). The worst column is what the row judges, which for wake-up and start-up margin
is the 6 mismatch samples at tt, and for amplitude the 8 samples at ss. The phase-noise figure
is an estimate from .noise at the class-C bias and the tank's Q (tank term -128.6 dBc/Hz with
an assumed device noise factor of 2), plus the varactor bias resistors through a small-signal
KVCO of 155 MHz/V (-124.1 dBc/Hz). ngspice has no periodic noise analysis.

The adaptive bias works as intended at every corner: the start-up bias reaches 0.91 to 1.03 V
at the hand-over, the core swings 21 to 52 ns before the bias drops to vref, and no ring edge
follows the hand-over (handover bench). The class-C swing after the hand-over is not larger than
the start-up swing, though (tt 0.94 V after against 1.01 V before, wake run). Both phases are
current-limited, and the tail current falls as the tail node drops from about 0.6 V to 0.2 V.
This is open in signoff/pending.

The project's own rows hold the block benches at every corner: the tank's differential
resistance at resonance is 632 to 684 ohm, the buffer clocks its divider at ss, -40 C, 1.62 V
with 0.6 V of drive and loads its drain with 5.4 fF, and the varactor's peak gate voltage is at
most 1.96 V. The large-signal varactor capacitance still turns up by 6 fF between vtune 1.7 and
1.8 V at 85 C, which is pending.

Supply ramps over 1 us (`make ramps`, schematic): at tt and at ss, -40 C the VCO woke normally
both with pd held high during the ramp and with pd low, with done high and an amplitude of
0.94 V (tt) and 0.76 V (ss) at 1.4 us. The port table still requires pd high during the ramp,
because the pd-low case was run at these two corners only.

## Testbenches

The whole-circuit benches share benches/lib/fixture.spice. pd is driven through 1 kohm with
200 ps edges, vtune through a 1 kohm, 5 pF loop-filter stand-in, vref through 2 kohm and vvar
through 1 kohm with 20 pF. ibias comes from a pmos mirror on its own supply, metered into the
pin, and outp and outn clock a transistor-level divide-by-2 on its own supply. The oscillation
starts from a seeded random current between the drains, about the tank's thermal noise (1.7 uA
rms in 10 ps steps), because a noiseless transient of a symmetric core never leaves its balance
point. Frequency, envelope, wake-up, pushing and phase-noise figures are computed by
rhoca_measure from the waveforms that each deck writes. osc, push, pn and wake refuse a figure
when the amplitude has not settled in the window that they measure.

## Use

Two commands do all the set-up and the work on a machine with the tools below:

    make sim      # the whole circuit at tt: one wake-up with its steady state, then the wake sequence
    make check    # unit tests, then signoff run on every configuration in signoff/

`make blocks` runs the varactor, tank and buffer benches at every corner, and `make ramps` the
supply ramps. The project needs ngspice 45, the SKY130 PDK under $PDK_ROOT, Python 3 with numpy
and pytest, and `signoff`, the sign-off command installed on the machine. Only the verdict
SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending, which lists what is not met or not built yet.

CPU time of one run of each bench at tt on one thread (ff for pd), measured by rerunning the
decks of the signoff run with ngspice under `time`:

| Bench | What it runs | CPU time (s) |
|---|---|---|
| osc | whole circuit, one wake-up, 200 ns | 73 |
| tune | whole circuit, vtune stepped 0, 0.9, 1.8 V, 400 ns | 143 |
| wake | whole circuit, two wake-ups, 500 ns | 175 |
| handover | delay generator, bias block and core without tank, 450 ns | 24 |
| push | whole circuit at 1.62 and 1.98 V, 2 x 200 ns | 143 |
| pd | whole circuit in power-down, 200 ns | 67 |
| pn | core and tank, transient, AC and noise | 31 |
| varactor | passive core, 19 driven transients | 47 |
| tank | passive tank, AC | 1 |
| buf | two buffers and a divider | 12 |

The whole `.ci/run` took 515 s on 8 cores on a clean clone, of which the spec check took 487 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level rhoca.spice |
| benches/ | ngspice decks; benches/lib holds the bench surroundings and the divide-by-2 load |
| rhoca_measure/ | frequency, envelope, wake-up, pushing and phase-noise measurements used by the benches |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review and design failures |
