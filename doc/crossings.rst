Crossings and long runs
=======================

The crossings of the specification's ranges were run once with ``make -k -j4 crossings`` and the
long slow-corner run with ``signoff sim records/records.toml long --corner ss --samples 4 -j 2``
(the ``make long`` target), both from records/records.toml. At the time of these runs that
configuration had no layout key, so the core was simulated from its schematic without wiring
estimates. Its frequency therefore reads about 8 % above the extracted core's and is not a
coverage figure. The configuration now simulates the extracted core, and the rerun is pending.

Crossings
---------

Each block's shortest bench and osc ran at the seven crossings below, nominal runs only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - osc amplitude (V)
     - osc tail margin (V)
     - hand-over (ns)
     - restart (ns)
     - core amplitude (V)
     - varactor gate peak (V)
     - buffer duty (%)
   * - ss, 85 C, 1.62 V
     - 0.895
     - 0.142
     - 72.3
     - 101.1
     - 0.951
     - 1.931
     - 53.4
   * - ss, -40 C, 1.98 V
     - 0.877
     - 0.136
     - 57.4
     - 63.2
     - 0.921
     - 2.002
     - 49.4
   * - ff, 85 C, 1.62 V
     - 0.958
     - 0.218
     - 48.0
     - 67.0
     - 1.004
     - 1.886
     - 51.8
   * - ff, -40 C, 1.62 V
     - 0.906
     - 0.198
     - 53.1
     - 70.7
     - 0.969
     - 1.885
     - 48.7
   * - ff, -40 C, 1.98 V
     - 0.953
     - 0.239
     - 37.7
     - 46.6
     - 0.994
     - 1.949
     - 49.2
   * - ss transistors, res and cap low, -40 C, 1.62 V
     - 0.855
     - 0.102
     - 59.6
     - 77.7
     - 0.944
     - 1.885
     - 46.5
   * - ff transistors, res and cap high, 85 C, 1.98 V
     - 0.952
     - 0.268
     - 55.8
     - 68.1
     - 0.982
     - 2.003
     - 50.7

Every block worked at every crossing. The divider was clocked on every cycle, the ring made no
edge after done, the restart repeated the start-up sequence, and the varactor curve had no slope
sign change. One figure misses a project row: the varactor gate peak is 2.00 V against 1.98 V at
ss, -40 C, 1.98 V and at ff transistors with high passives. The varactor bench drives 0.87 V
at 1.98 V, close to the class-C swing that osc measured there (0.88 and 0.95 V), so the miss is
real. It is listed in signoff/pending.

Long run at ss, -40 C
---------------------

The whole circuit ran 600 ns at ss, -40 C, 1.62 V on 4 mismatch samples. From 200 to 600 ns the
drain amplitude stayed between 0.808 and 0.840 V, its spread over the four 100 ns windows was
0.28 to 0.36 % in every sample, the tail node settled at 0.20 to 0.22 V, and done stayed at
1.62 V, so the restart path never fired. No squegging was seen.
