Design review
=============

The plan was reviewed before any circuit work, a second review of the plan added one case, a
review of the first landed circuit added findings 13 to 24, a review of the signed-off circuit
added 25 to 33, a review of the plan's next steps added 34 to 38, a review of the banked core
added 39 to 43, a review of the plan for the tank's repairs and the amplitude calibration
added 44 to 48, and a review of the repaired tank added 49 and 50.
Each finding below gives the failing case as found, its severity, the fix or the reason for none,
the test or run that covers it, and its outcome so far. Figures are from the schematic, from the
signoff runs named in the README (extracted core from finding 12 on) unless another run is named.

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
     - vvar pin at 1.52 V, varactor swing held under 0.5 V by 2.1 pF of coupling against 44 units.
     - varactor bench, 0.1 V steps at every corner and both temperature ends: rows varactor_fold
       (slope sign changes) and varactor_gate (peak gate voltage, at most 1.98 V).
     - Met on the extracted core: no slope sign change at any corner or temperature end, and a
       gate peak of 1.96 V.
   * - 3
     - The locked rows implied more whole-circuit start-ups than CI can run in 30 minutes.
     - serious
     - One start-up serves several figures; the fault aims at the short handover bench.
     - .ci/run prints its wall time; the CPU time of each bench is in the README.
     - The extracted runs are timed in the README. Magic's per-finger netlist ran 2.5 to 3 times
       slower than the schematic, so the whole-circuit benches use it with its fingers regrouped.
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
     - The start-up bias is now a pfet pull-up of vbias to vdd, which needs no transmission gate;
       the lvt transmission gate sits on the vref side only.
     - wake prints vbias_handover_v at every corner.
     - Met: vbias is at vdd just before the hand-over, and the core swings 17.5 to 54 ns before
       it.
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
     - Core netlist; the pn bench prints the tail term pn_tail_dbc, with a unit test.
     - MIM in place, held to 3.6 pF by the squegging limit. The tail term is -122.0 dBc/Hz at
       tt, an upper bound that gives the tail capacitor no credit.
   * - 9
     - A model fed with the small-signal varactor capacitance misses the frequency by about 5 %.
     - moderate
     - The model bench takes the varactor's large-signal capacitance from a driven run.
     - model bench and a unit test with a known C-V and swing.
     - Met: the model bench drives the whole core with its inductor and prints both frequencies.
       Large-signal error 0.02 to 0.21 %, small-signal error up to 1.3 % (ff). The step C-V
       test passes.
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
     - signoff/rhoca_core.toml; rhoca.toml gives the core its layout key.
     - Built. The wiring estimates are gone from the core, and osc, tune, wake, push, pd, pn,
       restart and varactor simulate the extracted core. The extracted core was 6 % slower than its
       schematic and was recentred with the coupling capacitors.
   * - 13
     - The thin-oxide pair is overstressed: about 3.2 V drain to gate at ff, 1.98 V in class C and 3.55 V in a start-up overshoot of 1.30 times the final swing.
     - serious
     - The pair stays thin-oxide. The start-up swing is now limited by the supply, the overshoot is gone and the class-C swing is 0.71 to 0.89 V.
     - osc and wake print the peak voltages of the pair, tail and a varactor and the share of the period above 1.98 V.
     - Reported, not removable with the centre tap at vdd: pair Vdg 2.37 to 3.01 V, 26 to 41 % of the period above 1.98 V, overshoot 1.00 to 1.09 (README).
   * - 14
     - The replica diode loads vref: 20 uA from the pin at ff in power-down, and vbias 45 mV low in class C.
     - serious
     - The replica is removed. vbias has no DC path, and every pin is metered.
     - pd prints each pin's current and their sum (row pd_current); wake prints vbias_offset_mv.
     - Met: 0.027 uA in all at ff, the vref pin 4 pA; vbias within 0.1 to 2.9 mV of vref.
   * - 15
     - Once the class-C swing grows after the hand-over, wake-up waits for vbias to settle, about 160 ns at ss.
     - serious
     - The swing reaches 90 % of its final value once vbias is below about 1.1 V, well before it settles, and an lvt transmission gate removed a 40 ns time constant at ss.
     - Row wake at every corner; wake prints vbias_settle_ns.
     - Met: wake-up 26 to 60 ns. vbias settles in 68 to 91 ns after the hand-over.
   * - 16
     - At ss the steady window opened while the tail node and frequency were still moving, and squegging was not excluded.
     - serious
     - The settle check judges the tail node (5 mV) and the frequency (0.5 MHz) too; osc and push run to 250 ns.
     - osc, push and wake refuse unsettled figures; ``make long`` runs 600 ns at ss, -40 C on 4 samples.
     - The checks are in and refused the 200 ns osc run at ss on the extracted core. The long run (schematic core, 4 samples) showed a 0.28 to 0.36 % envelope spread over 400 ns and no squegging (doc/crossings.rst).
   * - 17
     - Both buffers pull their outputs low in power-down, so both divider latches are transparent.
     - serious
     - A hold input in rhoca_buf holds outn high and outp low in power-down.
     - pd prints the output levels and the divider supply current (row pd_outputs).
     - Met: outp 0 V, outn 1.98 V, divider supply 0.19 uA at ff (107 uA before).
   * - 18
     - The technique bought no swing: the class-C swing was 7 to 10 % below the start-up swing.
     - serious
     - Start-up bias pulled to vdd, tail at l = 0.6 and 3.3 mA, pair 256/0.15.
     - wake prints amp_before_v, amp_after_v and technique_gain at every corner (own stretch row, at least 1.15).
     - The swing grows at every corner: 1.17 at tt, 1.05 at ss and 1.22 at ff. ss misses the stretch row.
   * - 19
     - wake and startup were judged only at tt, on the mismatch samples.
     - serious
     - The lock judges them at every corner and on 6 samples at tt.
     - The locked rows.
     - Met at every corner on the nominal runs; the samples are judged in CI.
   * - 20
     - Pushing was 33.7 MHz/V at ff, where the pair is in triode for 18 % of the period at 1.62 V.
     - serious
     - Lower tail current (3.3 mA), l = 0.6 tail and a 256 um pair.
     - Row pushing at every corner; ``make push-terms`` separates the terms.
     - Met with the 20 MHz/V target: 15.6, 12.4 and 19.8 MHz/V. The terms are in the README, from the run before the last trims.
   * - 21
     - The varactor bench drove a fixed 0.85 V, and the whole circuit put 2.14 V on a varactor gate.
     - moderate
     - The varactor bench drives each corner's class-C swing; the whole-circuit peak is printed.
     - Rows varactor_gate (bench, every tune step) and varactor_gate_wake (whole circuit, mid tune).
     - Met: 1.96 V on the bench and 1.04 V in the whole circuit.
   * - 22
     - At the hand-over the gate-feed charge kicks the vref pin up for tens of ns.
     - moderate
     - Stated in the port table, because the start-up bias at vdd makes the kick larger; no local discharge is built.
     - wake prints vref_kick_mv.
     - 0.87 to 1.17 V of kick (stated). vref must be a private reference.
   * - 23
     - The bench's ibias source was out of compliance at ss, -40 C, with the pin at 1.17 V.
     - moderate
     - A wider 120/0.18 switch; an lvt switch leaked 5.7 uA in power-down and was dropped.
     - osc prints ibias_ua and ibias_pin_v.
     - The pin sits at 1.11 V and takes 103 uA at ss, -40 C; the compliance is in the port table.
   * - 24
     - In class C nothing restarts a stopped oscillation.
     - serious
     - rhoca_restart: a missing-edge detector on outp that re-arms the delay generator after done.
     - Own bench restart at every corner with rows restart (at most 150 ns) and restart_rearmed.
     - Met: 40 to 61 ns, the start-up sequence repeated at every corner. done stayed high through the wake runs at every corner and the long run at ss.
   * - 25
     - At ss, -40 C a vref 9 % low or an ibias 17 % low lets the class-C swing collapse after the hand-over, and the restart re-arms it into the same collapse.
     - serious
     - An operating point with margin against vref 0.55 V +/-10 % and ibias 110 uA +/-15 % at every corner.
     - Rows at both pin ends with the tail's headroom and the restart count.
     - Open. It belongs to the work on the operating point's margin and the supply, which comes after the tank's repairs and the amplitude calibration; listed in signoff/pending.
   * - 26
     - A 10 % supply droop in 1 ns stops the oscillation at every corner for 20 to 38 ns.
     - serious
     - A regulated centre tap (rhoca_supply).
     - Supply step rows, down and up, at every corner.
     - Open. It belongs to the work on the operating point's margin and the supply, which comes after the tank's repairs and the amplitude calibration; listed in signoff/pending.
   * - 27
     - Supply ripple moves the frequency up to 272 MHz/V at 200 MHz.
     - serious
     - The same regulator, with the band bank's lower tuning gain.
     - Ripple rows at 10, 30, 100 and 200 MHz at tt.
     - Open. It belongs to the work on the operating point's margin and the supply, which comes after the tank's repairs and the amplitude calibration; listed in signoff/pending.
   * - 28
     - The frequency depends on the loop filter's impedance at 2f0: 50 pF on the vtune pin moved the ff low end from 2.448 to 2.490 GHz.
     - serious
     - A local 2f0 return: the varactor wells on an inner net vwell with 40.5 pF of stacked MIM to vss (0.8 ohm at 4.9 GHz), fed from the pin through about 117 ohm (pole near 34 MHz).
     - Row vtune_standin (tune bench): the stand-in's frequency against an ideal source at 0.9 V and 0 V in the chosen band, at every corner.
     - Met at tt and ff, within 0.04 % at 0.9 V and 0 V in the chosen band (tune bench). At ss the tune bench gives no value, see 29.
   * - 29
     - The frequency plan had 2 MHz of margin at both ends, with no tolerance for the inductor or its leads.
     - serious
     - A 3-bit switched-capacitor band bank (binary MIM units of 4.5 um across the drains, nfet switches with pull devices) and a smaller continuous range.
     - Rows tune_low_margin and tune_high_margin (at most 2.413 and at least 2.588 GHz in the chosen band) at every corner; inductor crossings in doc/crossings.rst.
     - Met at tt and ff in the chosen band (tt code 4, ff code 7). At ss the class-C oscillation at vtune 0 V in the upper codes does not survive the calibration, so the frequency-plan rows at ss are pending with the operating point's margin (25). The inductor crossings leave a covering band in 11 of 12 runs; with the inductor 5 % low at ff none covers (doc/crossings.rst).
   * - 30
     - CI took 1,848 s on 8 cores and about 9,000 CPU seconds, with faults rerunning the model and core benches.
     - serious
     - The model-wiring fault aims at osc_typ and the layout fault at a 2.5 GHz AC row on the drawn core (core_cap_balance).
     - .ci/run prints its wall time and CPU seconds; the README lists each bench's CPU time.
     - .ci/run on a clean clone of f97067d: 1614 s on 8 cores and 8037 CPU seconds, under the 10,000 budget. On commit 02699a3 the same benches had taken 11,681 CPU seconds on a slower machine, so the model row now runs the committed parameters against the whole circuit, the drawn core's run ends at 200 ns and a tune window is held at most three times (design failures). The faults took 116 s and 9 s. The wall time misses the 25-minute aim by about 2 minutes.
   * - 31
     - Every hand-over and restart lifts the vref pin by about 1 V.
     - moderate
     - A local discharge of vbias towards the class-C level before the transmission gate makes.
     - Row on the vref pin's peak deviation.
     - Open. It belongs to the work on the operating point's margin and the supply, which comes after the tank's repairs and the amplitude calibration; listed in signoff/pending.
   * - 32
     - A restart overshoots to 1.55 times the final swing.
     - moderate
     - Bound the start-up swing on every path into class C.
     - Row on the overshoot from the restart bench.
     - Open. It belongs to the work on the operating point's margin and the supply, which comes after the tank's repairs and the amplitude calibration; listed in signoff/pending.
   * - 33
     - The pn estimate used a small-signal tuning gain of 109 MHz/V, and the tune bench had no settle check.
     - moderate
     - pn finds the vtune at which the nominal band runs at 2.50 GHz in its own run and uses the large-signal slope there; the loop filter's resistor is a stated term; the tune bench checks every window.
     - pn prints kvco_mhz_per_v, vtune_lock_v and pn_loop_dbc; tune refuses unsettled windows.
     - Met: -120.3 dBc/Hz at tt in code 0, where the loop locks at 0.36 V with 24.8 MHz/V (75 MHz/V small-signal). In the band chosen at tt the lock sits near 1.4 V with about 350 MHz/V, which scales the estimate to about -115 dBc/Hz. tune refuses a window that still moves.
   * - 34
     - A band chosen by its mid-tune frequency doesn't cover the window, because the curve is compressive.
     - serious
     - The tune bench chooses by both ends (most balanced margins among the covering bands), and the lowest band keeps range less one step of at least 7 %.
     - Rows band_range and band_overlap; the chosen band and every band's ends printed by tune.
     - Met at tt and ff: range less one step 10.1 to 10.6 %, adjacent bands overlap by 10 % or more. The chosen band's mid tune lies under the osc_typ window, so the whole-circuit benches run in code 0 (pending). The tuning gain varies by a factor of 20 to 35 over the band against a target of 3.
   * - 35
     - A hand-over discharge of fixed length can't hold the vref pin within 100 mV, and pd raised during start-up dumps the gate charge into vref.
     - serious
     - Transmission gate open in power-down, a discharge that stops at vref by a MOS comparison.
     - wake with pd raised during start-up; row on the vref pin's deviation.
     - Open. It belongs to the work on the operating point's margin and the supply, which comes after the tank's repairs and the amplitude calibration; listed in signoff/pending.
   * - 36
     - With ibias 15 % high the varactor gate would reach 2.03 V.
     - serious
     - 52 varactor units on 1.5 pF of coupling put 0.40 to 0.46 of the drain swing on the gate at vtune 0.
     - varactor bench driven at each corner's largest swing with ibias and vref at the top of their ranges (1.05 V tt, 0.99 V ss, 1.09 V ff, from core runs in code 0); row varactor_gate at -40 and 85 C.
     - Met: 1.91 to 1.93 V at every corner and temperature end.
   * - 37
     - A passive centre-tap filter breaks static pushing at ff with the pins high.
     - serious
     - A regulator referred to vvar.
     - Ripple and push rows; the regulator's stability.
     - Open. It belongs to the work on the operating point's margin and the supply, which comes after the tank's repairs and the amplitude calibration; listed in signoff/pending.
   * - 38
     - The next steps would add about 3,900 CPU seconds to CI.
     - serious
     - One tune run per corner serves the band search, the margins, every band's ends, the tuning gain and the stand-in check; faults aim at short rows.
     - .ci/run prints wall and CPU seconds; the README lists each bench's CPU time.
     - Met for CPU on f97067d (8037 CPU seconds), no longer since the tank's repairs: 12,242 CPU seconds on 7b457f4 (CI run) on a machine that ran the unchanged osc runs 31 % slower than on 9393e1b (11,923), after the tune, wake, push, restart, varactor and power-down runs were cut (design failures); ci_budget is pending after three attempts. The README lists each bench's time.
   * - 39
     - At ss, -40 C in code 7 at vtune 0 class C has no stable point with nominal pins: the tail headroom falls to -21 mV as vbias settles on vref, and the restart re-arms it again and again.
     - serious
     - The tail current follows the band code, switched on the mirror's diode side (3.56 mA in code 0 to 3.86 mA in code 7 at tt); the class-C bias stays vref.
     - weak bench at tt, ss (-40 and 85 C) and ff, 605 ns (now 350 ns) in code 7 at vtune 0 after a pd pulse at the hand-over; rows weak_swing, weak_headroom, weak_restarts and their hot rows at ss; rows band_low_headroom and band_low_swing from the tune bench.
     - Met with nominal pins (CI run on 7b457f4, weak bench): the tail headroom in code 7 at vtune 0 is 55 mV (ss, -40 C), 51 mV (ss, 85 C), 143 mV (tt) and 219 mV (ff), the swing 0.777 to 0.999 V, no restart; in the chosen band's window at vtune 0 (tune bench) 111 mV (ss) to 223 mV (ff). The margin at ss is thin, and the pin-tolerance corners come with the calibration and the work on the operating point's margin.
   * - 40
     - No row sees the weakest state, and the tune bench counted a window once done had been high for 100 ns, so it could read a state about to collapse; its 240 ns extensions cost about 1,300 s at ss.
     - serious
     - A tune window counts only with no restart since it opened, vbias within 10 mV of vref, a swing over 1 V that drifts less than 1 % over 20 ns and a settled frequency; the extensions are gone. Rows at the weakest state belong to the tank's repairs.
     - tune prints restarts, windows_missed and bands_held; tests/test_tune.py plants a restart, a vbias off vref, a sinking swing and done low.
     - The window rules are built and their tests pass. In the tune runs on commit 2f56d19 at tt and ff every window counted with no restart and none missed, and at ss the bench printed 7 restarts and 9 windows missed and gave no value, as it must. The tune run at ss took 1,126 CPU seconds with five holds, against about 1,300 with the extensions, and 723 s with three holds on 68f3b56. The rows at the weakest state are open with 39.
   * - 41
     - The pending rows' best figure at ss came from a refused run on an earlier tree with 1.7 kohm varactor bias.
     - moderate
     - Best figures restated from a run of the built design, with the run named.
     - signoff/pending, from the tune run at ss named there.
     - Met: the pending rows name the runs of the built design that gave their best figures. The frequency-plan rows at ss are met since the tank's repairs.
   * - 42
     - The chosen band's tuning gain varies 20 to 35 times and its mid tune sits near its bottom, because with source, drain and well tied the varactor unit's C-V forces vvar to 1.52 V and puts the transition above vtune 0.9 V; the whole-circuit benches run in code 0.
     - serious
     - Varactors with source and drain on vss and the well on vtune, in groups on staggered gate levels; band chosen at a fixed vtune.
     - varactor bench per group at every corner; kvco_ratio as an own row; osc_typ in the band chosen at tt.
     - Met (CI run on 7b457f4): 72 units a side in two groups of 36 on vvar (1.3 V) and a follower level; band chosen at vtune 0.9 V, code 3 at tt, 1 at ss, 6 at ff; kvco_ratio 1.54 (tt), 1.75 (ss), 1.54 (ff); the whole-circuit benches run in code 3, mid tune 2.492 GHz at tt. band_range 8.01, 8.35 and 7.50 % (first attempt 6.96 % at ff); the chosen band at ff clears 2.588 GHz by 3 MHz.
   * - 43
     - The 40.5 pF return takes about 10,100 um2, and behind the stand-in's 1 kohm it is a time constant near 51 ns that the port table doesn't state.
     - moderate
     - Size the return by the vtune_standin row; state the pin's capacitance and series resistance.
     - vtune_standin with the smaller return; a vtune-step row at tt.
     - Met (CI run on 7b457f4): the return is one stacked pair of 6.8 pF, the core 27,176 um2, vtune_standin at most 0.032 %. The port table states 6.8 pF behind 117 ohm (pole near 200 MHz, about 7.6 ns behind the stand-in's 1 kohm). The vtune step from 0.9 to 1.2 V settles to 1 MHz in 94.0 ns at tt (101 ns with the 10.2 pF return of the first attempt).
   * - 44
     - A tail segment's gate switched from vss onto the tail gate node dumps up to 1.2 pC there and stops class C.
     - serious
     - The band segments sit on the diode side with their gates on vtail and a switch in each drain, so a band step moves only the diode's width.
     - weak bench steps each band bit both ways in class C; rows band_step_dip and weak_restarts.
     - Met (CI run on 7b457f4): vtail dips 1.2 to 3.8 mV at every corner, the lowest swing during the steps 0.704 V, no restart. Four bank units of bit 2 switched in at once had stopped class C at ss, -40 C (18.2 mV); bit 2 is now two halves and the late one joins 10 to 18 ns after band2 (bandlate bench, rows band_late_rise, band_late_fall, band_late_edge). The amplitude code's steps come with the calibration.
   * - 45
     - A single-ended peak detector reads the centre tap plus the swing, and the 2f0 common mode moves it by up to 23 %.
     - serious
     - Detect the peak of dp - dn, AC-coupled and biased from vvar.
     - amp bench with the centre tap moved and the 2f0 at two phases; cal bench at 1.62 and 1.98 V.
     - Open. It belongs to the amplitude calibration, which comes after the tank's repairs.
   * - 46
     - The calibrated code moves the frequency by more than the band margin (about -41 MHz at ff with the pins high).
     - serious
     - Choose the band, calibrate in it, re-check the band; margins judged at both codes.
     - tune or cal bench printing both codes' ends at ff (pins high) and ss (pins low).
     - Open. It belongs to the amplitude calibration, which comes after the tank's repairs.
   * - 47
     - At ss with the pins low the calibration's trials leave the tail without headroom and kill class C.
     - serious
     - A comparison of the tail node against a replica of its saturation voltage plus 50 mV; trials never under the last code that passed.
     - cal bench at ss with the pins low, then vtune stepped to 0 V, with no restart and 50 mV of headroom.
     - Open. It belongs to the amplitude calibration, which comes after the tank's repairs.
   * - 48
     - With source and drain on vss the varactor's gate-to-source is the whole gate voltage and would pass 1.98 V at a reset code that holds ss.
     - serious
     - Upper gate level at or below about 1.4 V; the reset code bounded at ff.
     - varactor bench at vtune 0 and 1.8 V at each corner's largest swing printing gate-to-source; osc at ff with the pins high printing the pair's drain-to-gate.
     - Met for the varactors (CI run on 7b457f4): the varactor bench's largest gate peak against vss or the well, at each corner's largest swing with a 1.1 overshoot, is 1.921 V (ss, 85 C); in the whole circuit 1.51 V (wake bench, ff). The reset code belongs to the amplitude calibration.
   * - 49, 50
     - The phase-noise estimate omits vlow's and the tail's low-frequency noise, and vstep runs one step at tt.
     - serious
     - Quiet, stiff vlow, filtered tail gate.
     - pn with every term, vstep at every corner both ways.
     - Open. The datasheet says so.
