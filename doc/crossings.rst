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
