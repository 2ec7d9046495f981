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
clean clone of commit 7464a52 (nominal runs at tt, ss and ff, mismatch samples where a row asks
for them), which ended SIGNOFF OPEN with the frequency-plan rows at ss pending. That run is on
the core before the tank's repairs (varactor groups on staggered levels, the tail that follows
the band code, the redrawn core with the smaller return), and the Performance table and the
sections after Weakest state still give its figures; they have not been redone on the repaired
core. The README's results table gives the figures of the clean-clone CI run on commit 72b4d64
for the repaired core, and the Ports, Frequency plan and Weakest state sections are from runs of
the repaired core named there. Records outside CI
are make targets, named where they are used. Model figures come from model/rhoca.sv with the
parameters committed under model/corners.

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
     - 1.62 to 1.98 V, also the inductor's centre tap. In class C the macro draws 3.1 mA (ss),
       3.4 mA (tt) and 3.7 mA (ff), the ibias current included (osc, CI run).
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
       varactor wells through 117 ohm in series, and 10.2 pF of MIM on the wells returns their
       current at twice the oscillation frequency locally (3.2 ohm at 4.9 GHz). The pin loads
       the loop filter with 10.2 pF behind 117 ohm (a pole near 133 MHz, about 11 ns behind the
       stand-in's 1 kohm) and the varactor wells' junctions. The frequency with an ideal source
       on the pin and with the bench's stand-in (1 kohm, 5 pF) agree within the vtune_standin
       row (tune bench). A 0.3 V step through the stand-in settles to 1 MHz in 101 ns at tt
       (vstep bench, pending against its 100 ns row).
   * - band[2:0]
     - input
     - Band select, CMOS levels, static while the loop is locked. A higher code adds capacitance,
       which lowers the frequency by 1.1 to 1.6 % per step, and about 1.1 % of tail current per
       step. The pins drive MOS gates only.
   * - vref
     - input
     - Class-C gate bias, 0.55 V, source impedance 2 kohm or less, no DC current in any state.
       At the hand-over the gate-feed capacitors discharge into the pin, which is kicked up by
       0.87 V (ss) to 1.17 V (ff) and settles again before the wake-up ends (wake bench), so vref must be a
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

Both ramps of vdd from 0 over 1 us were run with ``make ramps`` (the ramp_pd_high and
ramp_pd_low benches of signoff/rhoca.toml, extracted core, nominal runs). With pd following the
supply and held high for 0.1 us after it, and with pd low from the start, the macro woke normally
at tt and at ss, -40 C. At the end of the 1.4 us run done was high and the drain amplitude was
0.824 V at tt and 0.711 to 0.712 V at ss in both cases. The rule stays that pd is held high while
vdd ramps, because a ramp with pd low starts the delay generator before the references are
valid.

Performance
-----------

Rows of signoff/rhoca.toml from the run named above, transistors. The whole-circuit benches run in
band code 0, the tune bench in the band it chooses. Min and max are over tt (1.8 V, 27 C),
ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 85 C, res and cap low) and over the
mismatch samples where the row has them. Typ is the nominal run at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 10 10 14

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Unit
   * - Frequency at mid tune in code 0, tt (osc_typ)
     - 2.45 to 2.55
     -
     - 2.506
     -
     - GHz
   * - Divider ratio (osc_all)
     - 0.995 to 1.005
     - 1.000 (tt)
     - 1.000
     - 1.000 (ss)
     -
   * - Lowest frequency of the chosen band (tune_low)
     - at most 2.45
     - 2.373 (tt)
     - 2.373
     - 2.384 (ff)
     - GHz
   * - Highest frequency of the chosen band (tune_high)
     - at least 2.55
     - 2.641 (ff)
     - 2.656
     - 2.656 (tt)
     - GHz
   * - Lowest frequency of the chosen band, own margin row (tune_low_margin)
     - at most 2.413
     - 2.373 (tt)
     - 2.373
     - 2.384 (ff)
     - GHz
   * - Highest frequency of the chosen band, own margin row (tune_high_margin)
     - at least 2.588
     - 2.641 (ff)
     - 2.656
     - 2.656 (tt)
     - GHz
   * - Smallest overlap of adjacent bands, own row (band_overlap)
     - at least 0
     - 9.9 (ff)
     - 10.4
     - 10.4 (tt)
     - %
   * - Range less one step in code 7, own row (band_range)
     - at least 7
     - 10.0 (ff)
     - 10.5
     - 10.5 (tt)
     - %
   * - Stand-in against an ideal vtune source, own row (vtune_standin)
     - at most 0.2
     - 0.005 (ff)
     - 0.007
     - 0.007 (tt)
     - %
   * - Tuning gain ratio over the chosen band, stretch (kvco_ratio)
     - at most 3
     - 28.0 (ff)
     - 35.2
     - 35.2 (tt)
     -
   * - Amplitude at ss, -40 and 85 C, 4 samples each (amplitude)
     - at least 0.6
     - 0.692 (ss, -40 s4)
     -
     - 0.764 (ss, 85 s2)
     - V
   * - Wake-up (wake)
     - at most 150
     - 26.3 (ss)
     - 60.1
     - 60.1 (tt)
     - ns
   * - Wake-up, 6 samples at tt (wake_mismatch)
     - at most 150
     - 58.0 (tt s2)
     -
     - 61.4 (tt s5)
     - ns
   * - Wake-up after a 20 ns power-down (rewake)
     - at most 150
     - 24.7 (ss)
     - 60.0
     - 60.0 (tt)
     - ns
   * - Start-up margin before the hand-over (startup)
     - at least 0
     - 17.4 (ff)
     - 29.1
     - 54.2 (ss)
     - ns
   * - Start-up margin, 6 samples at tt (startup_mismatch)
     - at least 0
     - 28.0 (tt s2)
     -
     - 30.9 (tt s5)
     - ns
   * - Hand-over time (handover)
     - 10 to 120
     - 38.4 (ff)
     - 52.5
     - 79.6 (ss)
     - ns
   * - Static supply pushing, 1.62 to 1.98 V (pushing)
     - at most 40
     - 14.5 (ss)
     - 16.6
     - 19.4 (ff)
     - MHz/V
   * - Power at tt (power)
     - at most 12
     -
     - 6.16
     -
     - mW
   * - Power-down current at ff, every pin (pd_current)
     - at most 2
     - 0.028
     -
     -
     - uA
   * - Model frequency error at mid tune (model)
     - at most 1
     - 0.086 (ff)
     - 0.111
     - 0.278 (ss)
     - %
   * - Phase noise at 1 MHz, estimate in code 0, stretch (phase_noise)
     - -112
     -
     - -120.5
     -
     - dBc/Hz
   * - Amplitude gain of the hand-over, stretch (technique_gain)
     - at least 1.15
     - 1.055 (ss)
     - 1.146
     - 1.201 (ff)
     -
   * - Restart after a 15 ns drain short, own row (restart)
     - at most 150
     - 39.4 (ss)
     - 61.3
     - 61.3 (tt)
     - ns
   * - Varactor gate peak in the whole circuit (varactor_gate_wake)
     - at most 1.98
     - 0.925 (ff)
     - 0.932
     - 0.934 (ss)
     - V
   * - Varactor gate peak at the largest swing, -40 and 85 C (varactor_gate)
     - at most 1.98
     - 1.912 (ff, -40)
     -
     - 1.933 (ss, 85 C)
     - V
   * - Tank resistance at resonance in code 7 (tank_resistance)
     - at least 500
     - 555 (ss)
     - 591
     - 629 (ff)
     - ohm
   * - Buffer input capacitance (buffer_load)
     - at most 30
     - 5.25 (ss)
     - 5.36
     - 5.36 (tt)
     - fF


Every row is met at tt and ff. At ss the tune bench gives no value, because the class-C
oscillation at vtune 0 V in the upper codes does not survive the calibration's fall of vtune, so
the frequency-plan rows stand in signoff/pending for ss. The calibration chooses code 4 at tt and
code 7 at ff. The technique gain misses its stretch row at ss (1.055 against 1.15), because
there the tail node sits near 0.17 V and the tail leaves saturation at the class-C current peaks,
and the tuning gain ratio misses its stretch target of 3 everywhere. The rows varactor_fold (no
slope sign change of the varactor C-V at either temperature end), restart_rearmed, pd_outputs
(outp 0 V and outn 1.98 V in power-down at ff) and buffer_cycles (the buffer clocks its divider
on every cycle at 0.6 V and 2.55 GHz) are met at every corner they name.

Frequency plan
--------------

The varactors are 68 pfet_01v8 units a side with source and drain on vss and the well on the
return's inner net, in two groups of 34 on staggered gate levels: the upper group from vvar
(1.3 V) through 6 kohm, the lower one from a follower on vvar in the bias block (0.64 V at ss,
0.70 V at tt, 0.75 V at ff) through 6 kohm, coupled to the drains by 335 fF and 575 fF. With the
sources on vss the channel cannot invert, so each group's capacitance falls monotonically as
vtune depletes the well, and the two transitions lie about 0.6 V apart. The tune bench chooses the
band as a coarse calibration would, the code nearest 2.50 GHz at vtune 0.9 V, then measures every
band's ends (tune runs of the circuit as merged at f692397, GHz):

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
     - 2.4819
     - 2.5969
     - 2.7370
     - 2.4097
     - 2.5185
     - 2.6687
     - 2.5605
     - 2.6811
     - 2.8023
   * - 1
     - 2.4481
     - 2.5592
     - 2.6953
     - 2.3725
     - 2.4779
     - 2.6265
     - 2.5298
     - 2.6461
     - 2.7657
   * - 2
     - 2.4131
     - 2.5201
     - 2.6500
     - 2.3347
     - 2.4365
     - 2.5779
     - 2.4973
     - 2.6094
     - 2.7253
   * - 3
     - 2.3819
     - 2.4853
     - 2.6099
     - 2.3011
     - 2.3996
     - 2.5344
     - 2.4687
     - 2.5770
     - 2.6881
   * - 4
     - 2.3469
     - 2.4458
     - 2.5642
     - 2.2642
     - 2.3584
     - 2.4857
     - 2.4349
     - 2.5388
     - 2.6452
   * - 5
     - 2.3177
     - 2.4135
     - 2.5270
     - 2.2328
     - 2.3244
     - 2.4455
     - 2.4077
     - 2.5085
     - 2.6108
   * - 6
     - 2.2876
     - 2.3801
     - 2.4885
     - 2.2010
     - 2.2893
     - 2.4044
     - 2.3794
     - 2.4766
     - 2.5748
   * - 7
     - 2.2608
     - 2.3503
     - 2.4543
     - 2.1726
     - 2.2581
     - 2.3679
     - 2.3544
     - 2.4486
     - 2.5431

The chosen band is code 3 at tt (2.383 to 2.610 GHz), code 0 at ss (2.410 to 2.669 GHz) and
code 5 at ff (2.409 to 2.611 GHz). The bands clear 2.413 GHz by 30 MHz at tt but only 3 MHz at
ss and 4 MHz at ff. The loop locks at 2.50 GHz at 0.98 V (tt), 0.79 V (ss) and 0.84 V (ff) with
177, 175 and 141 MHz/V, and the largest over the smallest tuning gain over 0.2 to 1.6 V is 1.56,
1.82 and 1.56 (row kvco_ratio, at most 3). The stand-in and an ideal source on the vtune pin agree
within 0.035 % (tt). Adjacent bands overlap by 6.9 % or more, and code 7's range less one step
is 7.37 % (tt), 7.68 % (ss) and 6.96 % (ff), under the row's 7 % at ff (pending). The
whole-circuit benches run in code 3, where mid tune sits at 2.485 GHz at tt. The band curves in
the figure below were drawn on the core before the varactor groups and have not been redrawn.

.. figure:: bands.png

   Tuning curves of every band at tt, ss and ff, core before the varactor groups (not redrawn)

Weakest state
-------------

The weakest state is code 7 at vtune 0, where the frequency and the tank's resistance are
lowest (528 ohm differential at ss, tank bench). The tail current rises with the band code: the
mirror diode is a 31.4/0.6 base with seven 0.42/0.6 units in groups of 1, 2 and 4, and a group
leaves the diode while its band bit is high, so the tail carries 3.56 mA in code 0 and 3.86 mA in
code 7 at tt. The units' gates stay on vtail, so a band step puts no gate charge onto the tail
gate. The weak bench raises pd for 10 ns as done first rises, then held code 7 at vtune 0 for
605 ns (the bench now holds it 350 ns) and stepped each band bit down and back for 30 ns each in class C (weak runs on commit
384579f, nominal pins, extracted core):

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
     - 0.911
     - 144
     - 0
     - 65.4
     - 3.5
     - 0.811
   * - ss, -40 C
     - 0.777
     - 55
     - 0
     - 82.7
     - 18.2
     - 0 (class C lost)
   * - ss, 85 C
     - 0.789
     - 52
     - 0
     - 79.8
     - 8.2
     - 0.652
   * - ff
     - 1.001
     - 221
     - 0
     - 54.2
     - 2.2
     - 0.908

At ss, -40 C class C is lost when bit 2 switches back on, as the bank's off nodes fall from vvar
to vss and kick the common mode while the headroom is 55 mV (design failures), so band_step_dip
and band_step_swing are pending there. In the chosen band's window at vtune 0 the tune bench
reads a tail headroom of 170 mV (tt), 120 mV (ss) and 228 mV (ff).

Adaptive bias
-------------

The wake bench (CI run) measures the drain amplitude just before the hand-over, where the
start-up swing is limited by the supply, and after it, where the class-C swing is set by the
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
     - 0.702
     - 0.805
     - 1.15
     - 78
     - 1022
   * - ss
     - 0.677
     - 0.714
     - 1.05
     - 91
     - 871
   * - ff
     - 0.719
     - 0.864
     - 1.20
     - 68
     - 1167

The class-C swing is 5 to 20 % larger than the start-up swing at the same tail current, which is
what the technique buys (band code 0). The start-up overshoot is at most 1.10 times the final
swing (ss).

Device voltages
---------------

The centre tap at vdd puts the pair's drains far above their gates. Peak magnitudes in the
steady window of osc (band code 0, run named above), and the share of the period in which any voltage of a pair device
is above 1.98 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair Vdg
     - Pair Vds
     - Pair Vgs
     - Tail Vds
     - Tail Vgs
     - Varactor gate to body
     - Pair above 1.98 V
   * - tt
     - 2.75
     - 2.18
     - 0.86
     - 0.26
     - 0.71
     - 0.88
     - 38 %
   * - ss
     - 2.41
     - 2.03
     - 0.91
     - 0.17
     - 0.75
     - 0.86
     - 26 %
   * - ff
     - 3.01
     - 2.33
     - 0.81
     - 0.35
     - 0.67
     - 0.89
     - 44 %

The pair is thin-oxide and is stressed above the kit's 1.8 V rating for a third of the period
(design review, finding 13). In the wake-up the pair's Vgs reaches 1.29 V (start-up bias) and
the tail's Vds 1.33 V (ff) before the core swings. Over the whole tune range, at each corner's
largest swing with ibias and vref at the top of their ranges, the varactor's gate reaches 1.93 V
against its body (varactor bench).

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
     - 2.5032
     - 2.5060
     - 0.11
     - 2.4662
     - 0.799
     - 0.805
   * - ss, -40 C (CI run)
     - 2.4550
     - 2.4482
     - 0.28
     - 2.4244
     - 0.713
     - 0.716
   * - ff, 85 C (CI run)
     - 2.5744
     - 2.5722
     - 0.09
     - 2.5276
     - 0.847
     - 0.864
   * - tt, -40 C
     - 2.5007
     - 2.5030
     - 0.09
     - 2.4723
     - 0.786
     - 0.788
   * - tt, 85 C
     - 2.5091
     - 2.5128
     - 0.15
     - 2.4684
     - 0.806
     - 0.818
   * - ss, 85 C
     - 2.4642
     - 2.4591
     - 0.21
     - 2.4173
     - 0.751
     - 0.763
   * - ff, -40 C
     - 2.5688
     - 2.5647
     - 0.16
     - 2.5259
     - 0.839
     - 0.843

The temperature ends are from ``make model-params``, the same bench with ``--at temp``. The
transistor amplitude is the peak of the drain waveform, which carries a second-harmonic common
mode, and the model's is the fundamental. Fed with the small-signal capacitance, the model would
miss by up to 1.7 % (ff), over the 1 % row.

On the model, over vtune 0 to 1.8 V in 20 mV steps (``make model-records``), the lowest and
highest frequencies are 2.404 and 2.803 GHz at tt, 2.351 and 2.768 GHz at ss and 2.451 and
2.840 GHz at ff, within 0.5 % of the tune bench's transistor figures. The steepest slope is 450
to 573 MHz/V, near the top of the range, and the slope at mid tune 152 to 310 MHz/V over the
seven parameter sets. The model interpolates the core's capacitance linearly between the 0.3 V
steps of the block runs, so its slope is piecewise constant, and the AC estimate of the pn bench
(109 MHz/V at tt) is the better small-signal figure at mid tune. The model's amplitude is held at
the block runs' largest drive, 1.0 V, where the tune curve's upper end asks for more. Over pd
pulse widths of 1 to 200 ns the model's wake-up stays at 29.3 to 29.4 ns at tt, because every
pulse resets the delay generator and the tail mirror's gate, and the tail delay dominates.

The small-signal column feeds the model the core's capacitance from an AC run at its class-C
operating point instead of the driven one (design review, finding 9). The start-up swing of the
model is 0.75 V at tt against 0.70 V measured before the hand-over in the transistors, because
in start-up the pair reaches triode at the drain trough and flattens it, which a sinusoidal drive
doesn't reproduce. The model's swing is then within 10 % of its class-C swing, so its wake-up
(29 ns at tt) ends before the hand-over, while the transistors' (60 ns) ends after it.

Curves
------

The four curves below were drawn on the design before the band bank (single band, 3 kohm varactor
bias, 44 varactor units) and have not been redrawn; the band curves of the drawn core are in the
frequency plan above.

.. figure:: tuning.png

   Tuning curves of the model at tt, ss and ff (``make model-records`` and ``make plots``), dotted at the other temperature end of each corner.

.. figure:: wake.png

   Wake-up, a 20 ns power-down and a second wake-up at tt, mid tune, transistors (wake bench of records/records.toml), with the hand-over marked.

.. figure:: pushing.png

   Static pushing at mid tune, transistors (``make pushing``: osc at five supplies, each with the ibias mirror and divider on the same supply).

.. figure:: ripple.png

   Frequency deviation per volt of supply ripple at tt, mid tune, transistors (``make ripple``: 20 mV on vdd from 200 ns, after the frequency has settled).

Static pushing and supply ripple
--------------------------------

The row pushing (push bench) moves vdd alone, with the ibias source and the divider on a supply
held at the corner's level, and reads 15.6, 12.4 and 19.8 MHz/V at tt, ss and ff. The curve of
``make pushing`` moves every supply together, so the ibias source's current follows vdd (105.4 to
108.1 uA at tt), and its end-to-end slopes are 19.0, 15.8 and 21.8 MHz/V. The frequency rises with
vdd at every corner.

Under a 20 mV sine on vdd at tt (``make ripple``) the frequency deviation is:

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

The phase noise at 1 MHz offset is an estimate, -120.5 dBc/Hz at tt in band code 0 (pn bench, CI
run), because
ngspice has no periodic noise analysis and its devices are silent in transient. It adds three
terms in Leeson's form with the tank's Q (8.08 at tt from an AC run), and states a fourth:

- Tank, -127.4 dBc/Hz: the differential noise density at resonance from a .noise run at the
  class-C operating point, over the measured swing, multiplied by a device noise factor of 2
  (1 plus gamma, gamma taken as 1 for the 0.15 um pair). The pair is off at the class-C DC
  point, so its channel noise is absent from the .noise run and is carried by that factor.
- Varactor bias, -140.1 dBc/Hz: the noise of the varactor bias resistors and the return's
  117 ohm at 1 MHz, converted through the large-signal tuning gain where the band runs at
  2.50 GHz, found in the bench's own transient (24.1 MHz/V at vtune 0.35 V in code 0; the
  small-signal gain there is 75 MHz/V).
- Tail, -121.6 dBc/Hz: the tail node's noise current at twice the resonance, from a .noise run
  with the tail current on and the gates at the start-up level, where the tail node sits at
  0.264 V against its class-C average of 0.260 V. The pair's switching folds each sideband into
  the tank as a differential current of density S/pi^2. The share of that current taken by the
  3.6 pF tail capacitor is not credited, so the term is an upper bound.

- Loop filter, -143.7 dBc/Hz and included: the thermal noise of the stand-in's 1 kohm through
  the same tuning gain. A user's loop filter has its own resistor, so the 1 kohm is an
  assumption.

In code 0 the loop locks on the flat part of the tuning curve. In the band that the calibration
chooses at tt (code 4) it locks at 1.37 V with 358 MHz/V (tune bench), which raises the two
tuning-gain terms by about 23 dB to roughly -117 and -120 dBc/Hz and the total to about
-115 dBc/Hz. That figure is scaled from the two runs, not simulated.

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
