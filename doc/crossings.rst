Crossings and long runs
=======================

The crossings of the specification's ranges were run once with ``make -k -j3 crossings`` from
records/records.toml, which simulates the extracted core (with Magic's fingers regrouped) and the
other blocks from their schematics. The long slow-corner run was made with
``signoff sim records/records.toml long --corner ss --samples 4 -j 2`` (the ``make long`` target),
also on the extracted core.

Crossings
---------

Each block's shortest bench and osc ran at the seven crossings below, nominal runs only, on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Crossing
     - osc frequency (GHz)
     - osc amplitude (V)
     - osc tail margin (V)
     - osc varactor gate peak (V)
     - hand-over (ns)
     - restart (ns)
     - core amplitude (V)
     - varactor bench gate peak (V)
     - buffer duty (%)
   * - ss, 85 C, 1.62 V
     - 2.430
     - 0.793
     - 0.077
     - 1.03
     - 72.3
     - 94.5
     - 0.848
     - 1.930
     - 53.4
   * - ss, -40 C, 1.98 V
     - 2.394
     - 0.767
     - 0.073
     - 1.00
     - 57.4
     - 21.2
     - 0.807
     - 2.001
     - 49.4
   * - ff, 85 C, 1.62 V
     - 2.519
     - 0.857
     - 0.155
     - 1.02
     - 48.0
     - 62.3
     - 0.902
     - 1.888
     - 51.8
   * - ff, -40 C, 1.62 V
     - 2.479
     - 0.805
     - 0.141
     - 0.98
     - 53.1
     - 65.0
     - 0.862
     - 1.887
     - 48.7
   * - ff, -40 C, 1.98 V
     - 2.485
     - 0.845
     - 0.174
     - 0.99
     - 37.7
     - 42.6
     - 0.882
     - 1.951
     - 49.2
   * - ss transistors, res and cap low, -40 C, 1.62 V
     - 2.475
     - 0.740
     - 0.041
     - 0.95
     - 59.6
     - 27.5
     - 0.825
     - 1.887
     - 46.5
   * - ff transistors, res and cap high, 85 C, 1.98 V
     - 2.449
     - 0.856
     - 0.198
     - 1.07
     - 55.8
     - 64.7
     - 0.883
     - 2.002
     - 50.7

Every block worked at every crossing. The divider was clocked on every cycle (div_ratio 1 in buf
and osc), the ring made no edge after done, the restart repeated the start-up sequence, and the
varactor curve had no slope sign change. The pair spends 28 to 49 % of the period above 1.98 V
drain to gate, with a peak of 2.97 V at ff with high passives. One figure misses a project row:
the varactor bench's gate peak is 2.00 V against 1.98 V at ss, -40 C, 1.98 V and at ff
transistors with high passives. That bench drives 0.87 V at 1.98 V over the whole tune range,
while the whole circuit at mid tune keeps the varactor gate at 1.07 V or less at every crossing.
The miss is listed in signoff/pending.

Long run at ss, -40 C
---------------------

The whole circuit ran 600 ns at ss, -40 C, 1.62 V on 4 mismatch samples. In each of the four
100 ns windows from 200 to 600 ns the drain amplitude (half the peak-to-peak of dp) stayed between
0.697 and 0.717 V, its spread over the windows was 1.2 to 1.5 % in every sample, the tail node
settled at 0.138 to 0.142 V, and done stayed at 1.62 V, so the restart path never fired. No
squegging was seen.

Inductor crossings
------------------

The tank inductor is lumped and not drawn, so the frequency plan was checked against its value
and against the leads that will connect it. The tune bench ran with three variants of
rhoca_ind, each a small file under records/ with the subcircuit's name and pins, and with the
product's inductor for comparison.

.. list-table::
   :header-rows: 1

   * - Variant
     - File
     - Change from spice/rhoca_ind.spice
   * - nominal
     - spice/rhoca_ind.spice
     - none
   * - low
     - records/rhoca_ind_low.spice
     - 4.75 nH differential (5 % under), series resistance kept
   * - high
     - records/rhoca_ind_high.spice
     - 5.25 nH differential (5 % over), series resistance kept
   * - leads
     - records/rhoca_ind_leads.spice
     - 50 pH without loss in series at each end, between the drain and the coil

records/inductor.toml simulates the extracted core at tt, ss and ff and takes the rhoca_ind
schematic from its ``inductor`` entry, which ``-D inductor=FILE`` sets. The twelve runs were
made with ``make inductor-crossings`` on the working tree after commit 94eb5d1, whose tune bench
moved its calibration driver with a 10 ns time constant.

rhoca_measure refused the tune figures of every run, because in each some window's frequency
still moved by more than 1 MHz over its last two 5 ns stretches, and at ss the class-C
oscillation also stopped after some band changes and vtune steps until the restart block
re-armed it. The table therefore applies the bench's band choice to the windows that ran, as
``python3 records/band_curves.py --choose tune.dat`` does (the make target prints it for a
refused run). The chosen band was the one that the deck chose in its own run every time. A
band covers when it reaches 2.413 GHz at vtune 0 V and 2.588 GHz at 1.8 V. f_low and f_high
are the lowest and highest frequency of the chosen band, and the last column counts the
windows that did not settle, stopped ones included, out of 24. With the low inductor at ss the
oscillation was stopped at the end of the windows of code 7 at 1.8 V and code 0 at 0 V, so the
command refuses that run. Band 4 is listed there, the rule applied to the other windows, because
neither of those codes can cover (code 6 reaches only 2.581 GHz at 1.8 V and code 1 bottoms out at
2.454 GHz).

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - Chosen band
     - f_low (GHz)
     - f_high (GHz)
     - Covers
     - Windows not settled
   * - nominal
     - tt
     - 5
     - 2.350
     - 2.630
     - yes
     - 2
   * - nominal
     - ss
     - 2
     - 2.353
     - 2.657
     - yes
     - 10
   * - nominal
     - ff
     - 7
     - 2.384
     - 2.643
     - yes
     - 2
   * - low
     - tt
     - 7
     - 2.364
     - 2.641
     - yes
     - 2
   * - low
     - ss
     - 4
     - 2.350
     - 2.654
     - yes
     - 12
   * - low
     - ff
     - 7
     - 2.444
     - 2.713
     - no
     - 2
   * - high
     - tt
     - 2
     - 2.367
     - 2.659
     - yes
     - 2
   * - high
     - ss
     - 0
     - 2.367
     - 2.664
     - yes
     - 5
   * - high
     - ff
     - 5
     - 2.366
     - 2.630
     - yes
     - 2
   * - leads
     - tt
     - 4
     - 2.357
     - 2.640
     - yes
     - 2
   * - leads
     - ss
     - 2
     - 2.349
     - 2.638
     - yes
     - 7
   * - leads
     - ff
     - 7
     - 2.367
     - 2.623
     - yes
     - 2

A band covered the window with its margins in every run but one. With the inductor 5 % low the
bank runs out at ff, where code 7, the band with the most capacitance, already carries the
nominal inductor and bottoms out at 2.444 GHz. The 5 % high inductor moves the choice two or
three codes down, and the 50 pH leads move it by at most one code.

Band curves
-----------

The tuning curve of every band at tt, ss and ff, on the extracted core and on the working tree
after commit 94eb5d1, is drawn in doc/bands.png from benches/tune_bands.sp (vtune 0 to 1.8 V in
0.3 V steps of 45 ns, stepped at once by an ideal driver) by ``make -j3 band-curves band-plot``,
which writes build/records/bands/<corner>.csv. Every window settled at tt and ff, while at ss
the oscillation stopped in 8 of the 56 windows and restarted in 6, so the ss curves are drawn
only where they settled.
