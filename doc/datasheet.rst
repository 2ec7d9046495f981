RHOCA datasheet
===============

RHOCA is a 2.5 GHz class-C LC VCO hard macro in SKY130 for the clock-multiplier PLL of a network
SerDes. A cross-coupled nfet_01v8 pair drives a 5.0 nH centre-tapped inductor (Q of 10, outside
the drawn core), and pfet_01v8 varactors, coupled to the tank through MIM capacitors and biased
from the vvar pin, tune it from the vtune pin. Two buffers turn the drain swing into CMOS clocks
on outp and outn for a divide-by-2.

The pair's gate bias is adaptive. When pd falls, the bias block pulls the gates to vdd, far above
threshold, and the core starts as a conventional cross-coupled oscillator. About 40 to 80 ns
later the delay generator's done rises, a transmission gate hands the gate bias to vref, below
threshold, and the core runs in class C with a swing set by the tail current. The delay
generator's ring oscillator then stops and draws no current. Every power-down resets the delay
generator, and a loss-of-oscillation detector re-arms it if the oscillation stops in class C.

.. code-block:: text

                         vdd (centre tap)
                             |
                      rhoca_ind  5.0 nH, Q 10
                       dp |        | dn
    vtune, vvar ---> rhoca_core  pair, tail, tail cap, gate feed, varactors ---> rhoca_buf x2 ---> outp, outn
                        ^ vbias      ^ vtail                                                      |
    vref, ibias ---> rhoca_bias  tail mirror, start-up pull-up, hand-over switch                  |
                        ^ done                                                                    |
    pd ------------> rhoca_delaygen  gated 3-stage ring, RC rectifier, Schmitt trigger <-- rhoca_restart

Where each figure comes from
----------------------------

Every transistor figure below is from ngspice on the extracted core (Magic, capacitance only,
fingers regrouped into the schematic's devices) with every other block from its schematic, and
says which run made it. The CI run is ``signoff run signoff/rhoca.toml`` made by .ci/run on a
clean clone of commit 7b457f4 (nominal runs at tt, ss and ff, mismatch samples where a row asks
for them), which ended SIGNOFF OPEN with only the calibration logic's rows open, not built yet.
The drawn core's own rows are from ``signoff run signoff/rhoca_core.toml`` in the same run, which
ended SIGNOFF PASS. Sections that still give figures of an earlier run name it. Records
outside CI are make targets, named where they are used. Model figures come from model/rhoca.sv
with the parameters committed under model/corners.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Port
     - Direction
     - Levels, impedance and rules
   * - vdd
     - supply
     - 1.62 to 1.98 V, also the inductor's centre tap. In class C in code 3 the macro draws
       3.85 mA (ss), 4.10 mA (tt) and 4.29 mA (ff), the ibias current included (osc, CI run).
   * - vss
     - ground
     -
   * - pd
     - input
     - Power-down, active high, CMOS levels. Hold pd high while vdd ramps and until ibias, vref
       and vvar are valid. A power-down pulse of 20 ns restarts the whole wake-up sequence on the
       transistors (wake and handover benches). Shorter pulses were run on the model alone.
   * - vtune
     - input
     - 0 to 1.8 V from the loop filter. The frequency rises with vtune. The pin feeds the
       varactor wells through 117 ohm in series, and 6.8 pF of MIM on the wells returns their
       current at twice the oscillation frequency locally (4.8 ohm at 4.9 GHz). The pin loads
       the loop filter with 6.8 pF behind 117 ohm (a pole near 200 MHz, about 7.6 ns behind the
       stand-in's 1 kohm) and the varactor wells' junctions. The frequency with an ideal source
       on the pin and with the bench's stand-in (1 kohm, 5 pF) agree within 0.032 % (tune bench,
       CI run). A step from 0.9 to 1.2 V through the stand-in settles to 1 MHz in 94.0 ns at
       tt (vstep bench, CI run). Steps of 0.3 V lower in the range, up from 0.75 V and down from
       1.05 V, settle more slowly and fail the 100 ns row (whole-circuit runs at tt outside the
       project).
   * - band[2:0]
     - input
     - Band select, CMOS levels, static while the loop is locked. A higher code adds capacitance,
       which lowers the frequency by 1.1 to 1.7 % per step at mid tune (tune bench, CI run), and
       about 1.1 % of tail current per step. A step in class C takes at most 3.8 mV from vtail
       and never fires the restart (weak bench). When band2 rises, half of bit 2 joins 10 to 18 ns
       later. The pins drive MOS gates only.
   * - vref
     - input
     - Class-C gate bias, 0.55 V, source impedance 2 kohm or less, no DC current in any state.
       At the hand-over the gate-feed capacitors discharge into the pin, which is kicked up by
       0.87 V (ss) to 1.16 V (ff) and settles again before the wake-up ends (wake bench), so vref must be a
       private reference.
   * - vvar
     - input
     - Varactor gate reference, 1.3 V, fixed and not derived from vdd, no DC current. It sets
       the upper varactor level, and a follower in the bias block derives the lower level from
       it (0.64 V at ss, 0.70 V at tt, 0.75 V at ff). The benches feed it through 1 kohm with
       20 pF.
   * - ibias
     - input
     - 110 uA into the pin, open in power-down. The pin sits at 0.89 V (ff), 0.99 V (tt) and
       1.11 V (ss, -40 C, 1.62 V), so the source needs at least 0.5 V of compliance below a
       1.62 V supply.
   * - outp, outn
     - output
     - CMOS clocks at the tank frequency, each loaded by one divider input and about 4 fF of
       wire. In power-down outp is low and outn high, so a divider's latches are never both
       transparent.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - vtune
     - 0 to 1.8 V
   * - band[2:0]
     - code 0 to 7, the code that the calibration chooses
   * - vref
     - 0.55 V from 2 kohm or less
   * - vvar
     - 1.3 V
   * - ibias
     - 110 uA

Supply ramps
~~~~~~~~~~~~

Both ramps of vdd from 0 over 1 us were run with ``make ramps`` (the ramp_pd_high and ramp_pd_low
benches of signoff/rhoca.toml, extracted core, nominal runs) on the design before the band bank,
and have not been rerun since. With pd following the supply and held high for 0.1 us after it, and
with pd low from the start, the macro woke normally at tt and at ss, -40 C, and done was high at
the end of the 1.4 us run. The rule stays that pd is held high while vdd ramps, because a ramp with
pd low starts the delay generator before the references are valid.

Performance
-----------

Rows of signoff/rhoca.toml from the CI run named above, transistors. The whole-circuit benches
run in band code 3, the band that the tune bench chooses at tt, and the tune bench in the band it
chooses at each corner. The columns are tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high)
and ff (1.98 V, 85 C, res and cap low); a range spans the mismatch samples or both temperature
ends where the row has them. The table is generated by doc/results.py from the run's
spec/values.csv.

.. include:: results.rst

Every row is met. The thinnest margins are the tail's headroom in the weakest state at ss
(54.9 mV at -40 C and 50.9 mV at 85 C against 50 mV) and the chosen band's top at ff (2.591 GHz
against 2.588 GHz). The rows varactor_fold (no slope sign change of the varactor C-V at either
temperature end), restart_rearmed, pd_outputs (outp 0 V and outn 1.98 V in power-down at ff) and
buffer_cycles (the buffer clocks its divider on every cycle at 0.6 V and 2.55 GHz) are met at
every corner they name.

Frequency plan
--------------

The varactors are 72 pfet_01v8 units a side with source and drain on vss and the well on the
return's inner net, in two groups of 36 on staggered gate levels: the upper group from vvar
(1.3 V) through 6 kohm, the lower one from a follower on vvar in the bias block through 6 kohm,
coupled to the drains by about 350 fF and 600 fF. With the sources on vss the channel cannot
invert, so each group's capacitance falls monotonically as vtune depletes the well, and the two
transitions lie about 0.6 V apart. The band bank is binary, one unit a 5.3 um MIM on each drain;
bit 2 is two halves of two units, and its late half joins 10 to 18 ns after band2 rises
(bandlate bench), because four units switched in at once take about a fifth of the class-C swing.
The tune bench chooses the band as a coarse calibration would, the code nearest 2.50 GHz at vtune
0.9 V, then measures every band's ends (CI run, GHz):

.. list-table::
   :header-rows: 1

   * - Code
     - tt, 0 V
     - tt, 0.9 V
     - tt, 1.8 V
     - ss, 0 V
     - ss, 0.9 V
     - ss, 1.8 V
     - ff, 0 V
     - ff, 0.9 V
     - ff, 1.8 V
   * - 0
     - 2.482
     - 2.605
     - 2.759
     - 2.412
     - 2.528
     - 2.697
     - 2.559
     - 2.688
     - 2.824
   * - 1
     - 2.448
     - 2.567
     - 2.714
     - 2.375
     - 2.487
     - 2.648
     - 2.528
     - 2.652
     - 2.783
   * - 2
     - 2.413
     - 2.527
     - 2.667
     - 2.336
     - 2.445
     - 2.597
     - 2.496
     - 2.615
     - 2.740
   * - 3
     - 2.383
     - 2.492
     - 2.626
     - 2.302
     - 2.407
     - 2.552
     - 2.467
     - 2.583
     - 2.703
   * - 4
     - 2.348
     - 2.455
     - 2.582
     - 2.267
     - 2.368
     - 2.505
     - 2.436
     - 2.548
     - 2.661
   * - 5
     - 2.319
     - 2.422
     - 2.544
     - 2.236
     - 2.334
     - 2.464
     - 2.409
     - 2.517
     - 2.627
   * - 6
     - 2.289
     - 2.388
     - 2.505
     - 2.204
     - 2.298
     - 2.423
     - 2.382
     - 2.485
     - 2.591
   * - 7
     - 2.262
     - 2.358
     - 2.470
     - 2.175
     - 2.267
     - 2.385
     - 2.356
     - 2.456
     - 2.558

The chosen band is code 3 at tt (2.383 to 2.626 GHz), code 1 at ss (2.375 to 2.648 GHz) and
code 6 at ff (2.382 to 2.591 GHz). The bands clear 2.413 GHz by 30 MHz or more, and 2.588 GHz by
38 MHz at tt, 60 MHz at ss and 3 MHz at ff. The loop locks at 2.50 GHz at 0.94 V (tt), 0.96 V
(ss) and 0.99 V (ff) with 187, 202 and 158 MHz/V, and the largest over the smallest tuning gain
over 0.2 to 1.6 V is 1.54, 1.75 and 1.54 (row kvco_ratio, at most 3). The stand-in and an ideal
source on the vtune pin agree within 0.032 %. Adjacent bands overlap by 7.4 % or more, and code
7's range less one step is 8.01 % (tt), 8.35 % (ss) and 7.50 % (ff). The whole-circuit benches
run in code 3, where mid tune sits at 2.492 GHz at tt (osc). The figure gives every band's curve
on the transistors (``make band-curves`` and ``make band-plot`` on commit 4551573, with the core
of 7b457f4); a point whose frequency still moved by more than 1 MHz in its last 5 ns is left out,
which leaves gaps in the odd codes between 0.3 and 1.2 V, stepped up from 0 V.

.. figure:: bands.png

   Tuning curves of every band at tt, ss and ff on the transistors

Weakest state
-------------

The weakest state is code 7 at vtune 0, where the frequency and the tank's resistance are
lowest (528 ohm differential at ss, tank bench). The tail current rises with the band code: the
mirror diode is a 31.4/0.6 base with seven 0.42/0.6 units in groups of 1, 2 and 4, and a group
leaves the diode while its band bit is high, so the tail carries 3.56 mA in code 0 and 3.86 mA in
code 7 at tt. The units' gates stay on vtail, so a band step puts no gate charge onto the tail
gate. The weak bench raises pd for 10 ns as done first rises, holds code 7 at vtune 0 for 350 ns
after pd falls again, and steps each band bit down and back for 30 ns each in class C (CI run,
nominal pins, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (V)
     - Tail headroom (mV)
     - Restarts
     - Wake-up after the pd pulse (ns)
     - Largest vtail dip at a step (mV)
     - Lowest swing during the steps (V)
   * - tt
     - 0.910
     - 143
     - 0
     - 65.4
     - 1.8
     - 0.863
   * - ss, -40 C
     - 0.777
     - 55
     - 0
     - 82.7
     - 3.8
     - 0.704
   * - ss, 85 C
     - 0.788
     - 51
     - 0
     - 79.7
     - 3.8
     - 0.728
   * - ff
     - 0.999
     - 219
     - 0
     - 54.2
     - 1.2
     - 0.952

Bit 2's late half keeps the step from code 3 back to code 7 within the swing that the weakest
state rides out at ss, -40 C, where the four units switched in together had stopped class C
(design failures). In the chosen band's window at vtune 0 the tune bench reads a tail headroom of
168 mV (tt), 111 mV (ss) and 223 mV (ff). The headroom at ss is thin, and the amplitude
calibration is to widen it.

Adaptive bias
-------------

The wake bench (CI run, band code 3) measures the drain amplitude just before the hand-over, where
the start-up swing is limited by the supply, and after it, where the class-C swing is set by the
tail current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before the hand-over (V)
     - After (V)
     - Gain
     - vbias settling after the hand-over (ns)
     - vref kick (mV)
   * - tt
     - 0.783
     - 1.022
     - 1.31
     - 77
     - 1022
   * - ss
     - 0.753
     - 0.917
     - 1.22
     - 91
     - 872
   * - ff
     - 0.799
     - 1.083
     - 1.36
     - 67
     - 1165

The class-C swing is 22 to 36 % larger than the start-up swing, which is what the technique buys.
The start-up overshoot is at most 1.005 times the final swing (ss). The vref kick at the hand-over
is removed by the local discharge that the work on the pins' margins brings.

Device voltages
---------------

The centre tap at vdd puts the pair's drains far above their gates. Peak magnitudes in the
steady window of osc (CI run, band code 3), and the share of the period in which any voltage of a
pair device is above 1.98 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair Vdg
     - Pair Vds
     - Pair Vgs
     - Tail Vds
     - Tail Vgs
     - Varactor gate to source
     - Varactor gate to well
     - Pair above 1.98 V
   * - tt
     - 3.13
     - 2.30
     - 0.95
     - 0.39
     - 0.72
     - 1.49
     - 0.88
     - 38 %
   * - ss
     - 2.77
     - 2.13
     - 0.99
     - 0.29
     - 0.77
     - 1.48
     - 0.89
     - 33 %
   * - ff
     - 3.41
     - 2.45
     - 0.97
     - 0.48
     - 0.68
     - 1.51
     - 0.84
     - 42 %

The pair is thin-oxide and is stressed above the kit's 1.8 V rating for a third of the period
(design review, finding 13). In the wake-up the pair's Vgs reaches 1.45 V (start-up bias) and the
tail's Vds 1.29 V (ff) before the core swings. Over the whole tune range, at each corner's largest
swing with ibias and vref at the top of their ranges and a 1.1 start-up overshoot, the varactor's
gate reaches 1.921 V against its source or well (varactor bench, ss, 85 C).

Model
-----

model/rhoca.sv is a timed real-number SystemVerilog model with the macro's ports, pd and the
clocks as logic and the analog pins as real. Per drain, the tank's capacitance is the core's
describing-function capacitance in class C as a function of vtune and amplitude, plus the buffer
and the top-level wiring, and the frequency is the phase balance of the lossy inductor with it,
:math:`\omega^2 = 2/(L C) - (R/L)^2`. The amplitude is where the per-drain conductance of the core,
the buffer and the inductor, :math:`2R/(R^2 + \omega^2 L^2)`, sums to zero. Static pushing enters
through the capacitance's and conductance's slopes with vdd. The wake-up sequence has a tail
delay while the mirror gate charges, a start-up growth from the tank's thermal level at the
start-up bias's conductance, the hand-over after the delay generator's time, a settling of the
swing with the bias time constant, and the restart when no edge has come for the detector's time.

The bench model_params makes every parameter at the corner it runs. It drives the
extracted core with its inductor, bias block and the bench's pin impedances by a differential
sinusoid at 0.55, 0.7, 0.85 and 1.0 V over vtune in 0.3 V steps, takes the fundamental current
over a whole number of periods in 10 ns, and does the same at the start-up bias, in power-down
and 50 mV off the supply. It also drives both buffers with their divider, measures the inductor,
runs the delay generator, bias block and restart detector through a wake-up and a lost clock, and
takes the power-down current. ``make model-params`` runs it at tt, ss and ff and at both
temperature ends of each, and commits the parameter files. The row model runs the committed set
of its corner in Icarus and the whole circuit at mid tune.

.. list-table::
   :header-rows: 1

   * - Parameter set
     - Model (GHz)
     - Transistors (GHz)
     - Error (%)
     - Small-signal model (GHz)
     - Model amplitude (V)
     - Transistor amplitude (V)
   * - tt, 27 C (CI run)
     - 2.4933
     - 2.4922
     - 0.044
     - 2.4942
     - 1.030
     - 1.022
   * - ss, -40 C (CI run)
     - 2.4080
     - 2.4075
     - 0.019
     - 2.4322
     - 0.927
     - 0.918
   * - ff, 85 C (CI run)
     - 2.5835
     - 2.5828
     - 0.026
     - 2.5763
     - 1.096
     - 1.084
   * - tt, -40 C
     - 2.4837
     - 2.4813
     - 0.098
     - 2.4985
     - 1.016
     - 1.010
   * - tt, 85 C
     - 2.5038
     - 2.5035
     - 0.009
     - 2.5003
     - 1.039
     - 1.029
   * - ss, 85 C
     - 2.4283
     - 2.4287
     - 0.014
     - 2.4308
     - 0.959
     - 0.944
   * - ff, -40 C
     - 2.5640
     - 2.5609
     - 0.119
     - 2.5686
     - 1.083
     - 1.075

Every set is from ``make model-params`` on commit 4551573, whose core is that of the CI run; the
temperature ends are the same bench with ``--at temp``, and the CI run's model row gives the
same errors at tt, ss and ff. The transistor amplitude is the peak of the drain waveform, which
carries a second-harmonic common mode, and the model's is the fundamental. Fed with the
small-signal capacitance, the model would miss by up to 1.0 % (ss).

On the model, over vtune 0 to 1.8 V in 20 mV steps in code 3 (``make model-records`` on commit
4551573), the frequency spans 2.393 to 2.622 GHz at tt, 2.310 to 2.548 GHz at ss and 2.478 to
2.699 GHz at ff. The slope at mid tune is 151 to 184 MHz/V over the seven parameter sets and the
steepest 164 to 194 MHz/V. Over every band the model's curves rise monotonically, from code 7 at
0 V (2.181 GHz, ss, 85 C) to code 0 at 1.8 V (2.817 GHz, ff). The model interpolates the core's
capacitance linearly between the 0.3 V steps of the block runs, so its slope is piecewise
constant. Over pd pulse widths of 1 to 200 ns the model's wake-up stays within 0.2 ns of 62.2 ns
at tt (83.7 ns at ss, 49.6 ns at ff), because every pulse resets the delay generator and the tail
mirror's gate.

The small-signal column feeds the model the core's capacitance from an AC run at its class-C
operating point instead of the driven one (design review, finding 9). The model's wake-up
(62 ns at tt) is 9 ns shorter than the transistors' (71 ns, wake bench). Its amplitude is held at
the block runs' largest drive, 1.15 V, which the ff curve reaches above 1.3 V.

Curves
------

The model's curves and the wake-up are from the current design. The pushing and ripple curves
were drawn on the design before the band bank (single band, 3 kohm varactor bias, 44 varactor
units) and have not been redrawn; the band curves of the drawn core are in the frequency plan above.

.. figure:: tuning.png

   Tuning curves of the model in code 3 at tt, ss and ff (``make model-records`` on commit 4551573, drawn by doc/plots/tuning.py), dotted at the other temperature end of each corner.

.. figure:: wake.png

   Wake-up, a 20 ns power-down and a second wake-up at tt, mid tune, transistors (wake run of the CI run, drawn by doc/plots/wake.py), with the hand-over marked.

.. figure:: pushing.png

   Static pushing at mid tune, transistors (``make pushing``: osc at five supplies, each with the ibias mirror and divider on the same supply).

.. figure:: ripple.png

   Frequency deviation per volt of supply ripple at tt, mid tune, transistors (``make ripple``: 20 mV on vdd from 200 ns, after the frequency has settled).

Static pushing and supply ripple
--------------------------------

The row pushing (push bench, CI run) moves vdd alone, with the ibias source and the divider on a
supply held at the corner's level, and reads 16.8, 12.8 and 26.1 MHz/V at tt, ss and ff. The
curve of ``make pushing``, drawn on the design before the band bank, moves every supply together,
so the ibias source's current follows vdd, and its end-to-end slopes were 19.0, 15.8 and
21.8 MHz/V. The frequency rises with vdd at every corner.

Under a 20 mV sine on vdd at tt (``make ripple``, on the design before the band bank) the frequency deviation was:

.. list-table::
   :header-rows: 1

   * - Ripple frequency (MHz)
     - 1
     - 3
     - 10
     - 30
     - 100
     - 200
   * - Deviation (MHz/V)
     - 16.9
     - 23.4
     - 35.9
     - 50.7
     - 201
     - 272

At 1 MHz (two ripple periods) the deviation is the static pushing. Above a few MHz it rises, and
at 100 to 200 MHz it approaches the tuning slope near mid tune. A likely path is the varactor
gates: the drains follow vdd through the centre tap, and above the corner of the coupling
capacitors (2.1 pF) with the 3 kohm bias resistors and the varactor's own capacitance, near
15 MHz, the coupling capacitors pass the ripple to the gates. This path was not separated by a
run. At 200 MHz, 10 mV of ripple is then a deviation of 2.7 MHz, a phase deviation of 14 mrad
and sidebands near -43 dBc, so the supply must be filtered above about 10 MHz.

Phase noise
-----------

The phase noise at 1 MHz offset is an estimate, -117.0 dBc/Hz at tt in band code 3 (pn bench, CI
run), because ngspice has no periodic noise analysis and its devices are silent in transient. The
estimate leaves out the noise of the lower varactor level (vlow), which the pn bench drives from an
ideal source, and the low-frequency noise of the tail current, which moves the frequency through
the swing, so it is optimistic. It adds four terms in Leeson's form with the tank's Q (8.31 at tt
from an AC run):

- Tank, -127.7 dBc/Hz: the differential noise density at resonance from a .noise run at the
  class-C operating point, over the measured swing, multiplied by a device noise factor of 2
  (1 plus gamma, gamma taken as 1 for the 0.15 um pair). The pair is off at the class-C DC
  point, so its channel noise is absent from the .noise run and is carried by that factor.
- Varactor bias, -120.6 dBc/Hz: the noise of the varactor bias resistors and the return's
  117 ohm at 1 MHz, converted through the large-signal tuning gain where the band runs at
  2.50 GHz, found in the bench's own transient (182.7 MHz/V at vtune 0.85 V in code 3; the
  small-signal gain there is 150.5 MHz/V).
- Tail, -121.6 dBc/Hz: the tail node's noise current at twice the resonance, from a .noise run
  with the tail current on and the gates at the start-up level. The pair's switching folds each
  sideband into the tank as a differential current of density S/pi^2. The share of that current
  taken by the 3.6 pF tail capacitor is not credited, so the term is an upper bound.
- Loop filter, -125.6 dBc/Hz: the thermal noise of the stand-in's 1 kohm through the same tuning
  gain. A user's loop filter has its own resistor, so the 1 kohm is an assumption.

Of the four terms, the varactor bias and the tail set the total. The bias term follows the tuning
gain at the lock, so the uniform curve of the varactor groups costs about 19 dB there against the
flat part of the single-band curve where code 0 used to lock.

Layout
------

The core is drawn by layout/rhoca_core.py and measures 185.0 by 146.9 um (27,176 um2). The
2f0 return is one stack on the axis under the tail (cap_mim_m3_1 under cap_mim_m3_2), between the
two tail capacitors. The band bank's capacitors sit under the drain spines and its switches and
pull devices in four rows beside the axis (bit 2 in two rows of two units, the late one on
band2d), drawn on one side and mirrored. The pair is
interdigitated in common centroid with dummies, the gate and drain wiring is mirrored about the
core's axis, and the tail sits under the pair.

The two fixed capacitors across the drains sit under the spines above the bank, with the top plate
of each on its own drain. Each bottom plate is taken on metal2 to the other spine, one route above
the capacitors and one below, so the routes never cross and each drain carries one top plate, one
bottom plate and one route of the same length.

Each side holds one varactor array in a single n-well, with the lower group in the rows nearest
the pair and the upper group above it, each beside its own coupling capacitor. The two sides are
mirror images, so every group matches its counterpart on the other drain without interleaving, and
the gate wiring of a group stays short. The sources and drains of every row are tied by a metal1
bar that runs out to a vss strap on the outer edge, under the vwell strap on metal3 to metal5 that
feeds the return. The bias resistors sit above the array, and the lower group's resistor reaches
its capacitor on metal1 in the gap beside the array. The unit counts and the array's columns are
constants at the top of the script, and the rows, the capacitors and the top edge follow them.

The inductor's two ports are at the top edge. signoff/rhoca_core.toml signs the core off alone (DRC
in KLayout and Magic, LVS, extraction and the rows core_amplitude, core_symmetry and
core_cap_balance).

.. figure:: rhoca_core_layout.png

   rhoca_core, 179.2 by 146.9 um
