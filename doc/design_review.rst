Design review
=============

The plan was reviewed before any circuit work, and a second review of the plan added one case.
Each finding below gives the failing case as found, its severity, the fix or the reason for none,
the test or run that covers it, and its outcome so far. Figures are from the schematic, from the
signoff run of ``signoff/rhoca.toml`` (``make check``) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 20 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Outcome
   * - 1
     - After the hand-over at ss, 1.62 V, a low vref and too much pair overdrive put the tail in
       triode, and the swing runs down with no restart.
     - serious
     - vref 0.55 V nominal. Pair 320/0.15, tail 4.0 mA with vdsat near 0.1 V, gate coupling
       3 pF, tail capacitor 3.6 pF (see the squegging entry in the failures).
     - osc prints tail_margin_v at every corner; row amplitude at ss, -40 and 85 C, 4 samples.
     - Met. The tail margin is positive at every corner but thin at ss (0.065 to 0.11 V over
       the samples at -40 and 85 C).
   * - 2
     - With the varactor gate at vref or vss the C-V minimum falls inside the tune range and the
       tuning curve folds.
     - serious
     - vvar pin at 1.45 V, varactor swing held near 0.5 V by 2.6 pF of coupling against 44 units.
     - varactor bench, 0.1 V steps at every corner and both temperature ends: rows varactor_fold
       (slope sign changes) and varactor_gate (peak gate voltage, at most 1.98 V).
     - Gate peak met (1.96 V). One slope sign change remains at 85 C between 1.7 and 1.8 V; the
       row is pending.
   * - 3
     - The locked rows implied more whole-circuit start-ups than CI can run in 30 minutes.
     - serious
     - One start-up serves several figures; the fault aims at the short handover bench.
     - .ci/run prints its wall time; the CPU time of each bench is in the README.
     - .ci/run took 515 s on 8 cores on a clean clone. The extracted osc run at ss is not timed
       yet, because the core is not drawn.
   * - 4
     - Gate-feed and varactor-bias resistors load the tank, and the swing at ss falls below the
       limit.
     - serious
     - The tank budget carries the resistors; tail current set from the loaded tank.
     - tank bench (row tank_resistance, at least 500 ohm) and row amplitude at ss.
     - Met: 632 to 684 ohm at resonance, amplitude at least 0.755 V at ss.
   * - 5
     - A supply ramp with pd low can hand over before the core swings, leaving the VCO dead
       until pd is pulsed.
     - serious
     - pd is held high while vdd ramps and until the references are valid; no circuit change.
     - ``make ramps`` at tt and ss, -40 C, pd held high and pd low.
     - Both ramps woke normally at tt and at ss, -40 C (amplitude 0.94 and 0.76 V at the end,
       done high). The pd-high rule stays.
   * - 6
     - A transmission gate can't pass the 0.9 V start-up level at ss, -40 C, 1.62 V.
     - moderate
     - The replica stays wired to vbias and its current is cut at the hand-over; the
       transmission gate sits on the vref side only.
     - wake prints vbias_handover_v at every corner.
     - Met: vbias is 0.91 to 1.03 V just before the hand-over, and the core swings 21 to 52 ns
       before it.
   * - 7
     - The self-biased buffer has almost no overdrive at ss, -40 C, 1.62 V and can miss cycles.
     - moderate
     - lvt devices in the self-biased stage; coupling ratio from the buffer bench.
     - row osc_all at every corner; buf bench at ss, -40 C, 1.62 V, 0.6 V drive (row
       buffer_cycles).
     - Met: no missed cycle at any corner.
   * - 8
     - A MOS tail capacitor is depleted at the tail level.
     - moderate
     - MIM tail capacitor.
     - Core netlist; the phase-noise estimate does not yet print a tail term.
     - MIM in place, held to 3.6 pF by the squegging limit. The tail term of the estimate is not
       built.
   * - 9
     - A model fed with the small-signal varactor capacitance misses the frequency by about 5 %.
     - moderate
     - The model bench takes the varactor's large-signal capacitance from a driven run.
     - model bench and a unit test with a known C-V and swing.
     - Not built yet (pending). The varactor bench already prints the large-signal capacitance.
   * - 10
     - Varactor bias resistor noise through KVCO is missed by a .noise run at the DC point.
     - moderate
     - Varactor bias resistors near 3 kohm; the estimate adds the term.
     - pn prints pn_varbias_dbc; unit test with a known resistor and KVCO.
     - Built; the test passes.
   * - 11
     - A high vref source impedance slows the hand-over past 150 ns.
     - moderate
     - vref source impedance 2 kohm or less; hold capacitor on vbias.
     - Every whole-circuit bench drives vref through 2 kohm; wake at every corner.
     - Met: row wake on 6 samples at tt (at most 30.8 ns) and row rewake at every corner (at
       most 78.5 ns, at ss).
   * - 12
     - The rows that need the extracted core (frequency coverage and amplitude) can pass on its
       schematic, and 0.15 pF of layout wiring per side would use up the corner allowance.
     - serious
     - A configuration of kind analog for rhoca_core with DRC, LVS and extraction, and osc and
       tune run on its extracted netlist, failing when it is missing.
     - Comes with the drawn core.
     - Not built yet (pending). osc and tune run the schematic with estimated wire loads today.
