Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand, with no circuit simulation,
and reported only faults that they could show. A second reading of the plan against the specification
added three cases. The plan was fixed for each fault that held. The table keeps the result. A run named
in the last column is one of the benches in the signoff configuration; "not run yet" means that the
part that would show the case is not built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Varactors tied straight between tank and vctrl stop tuning above about 0.6 V, and the local
       gain against the trim chord spreads from 0.1 to 8 times.
     - serious
     - Varactors AC-coupled to the tank through MIM capacitors, sources and drains biased at staggered
       levels, gates on vctrl. The gain is negative.
     - vco bench (kvco_min, kvco_max, kvco_chord_error_pct) at every corner. The bandwidth rows of the
       model are not run yet.
   * - A pump sized for 0.6 % per side passes 20 samples at all three corners with a probability of
       about 0.25.
     - serious
     - Output, replica and DAC devices sized for 0.35 % per side including the amplifier offset, so the
       2 % limit is 4 sigma.
     - pump bench, rows pump_mismatch and pump_mismatch_samples (20 samples at each corner).
   * - Band search counting the 125 MHz feedback over 256 cycles leaves the chosen band out of the
       taps' reach, and a reachable reference raises cal_fail.
     - serious
     - Count VCO/16, band step at most 50 MHz, Kvco at least 95 MHz/V, and a second trim one band
       toward the target.
     - vco bench (step_max_mhz, kvco_min). Logic bench and model rows are not run yet.
   * - One count of error in each trim count puts the bandwidth sum at 26 to 30 %.
     - serious
     - VCO/16 counting keeps the count difference above 55. The sum is 22.2 %.
     - Model bandwidth rows, not run yet.
   * - The pump code formula leaves 0 to 15 at the gain and supply extremes and wraps.
     - serious
     - Pump current Iu (14 + icode), gain held to 95 to 160 MHz/V, code saturates with a status bit.
     - vco bench (kvco_min, kvco_max). Logic bench and model rows are not run yet.
   * - A single-window lock detector cannot see a slow slip with vctrl pinned at a rail.
     - serious
     - The count difference is summed over back-to-back windows, loss of lock at two counts.
     - Logic bench, not run yet.
   * - The forced control voltage charges C1 through R with a 0.5 us time constant, so C1 is still
       0.15 V off at release.
     - minor
     - The last middle-tap force lasts 320 cycles, and the model keeps the R-C1 branch.
     - Model lock-time row, not run yet.
   * - The closed-loop -3 dB frequency is 1.5 times the crossover, and would fail the upper limit.
     - minor
     - The bandwidth figure is the open-loop unity-gain crossover of the sampled loop.
     - Model, not built yet.
   * - An error amplifier with a pfet_01v8 input pair leaves a gap near the middle tap.
     - minor
     - PMOS input pair of pfet_01v8_lvt.
     - pump bench over 0.40 to 1.30 V at ss_hot.
   * - About 0.65 pF of varactor, pump, switch and wire capacitance on vctrl was left out of C2, and
       the worst phase margin drops to 59 degrees.
     - minor
     - C2 of 1.71 pF includes it, and the discrete part is smaller.
     - loop bench, where the cells bring their own capacitance. Model phase-margin row not run yet.
   * - The first feedback edge of the transistor loop lands anywhere in the reference period, and 40
       cycles absorb only about 0.65 ns of starting error.
     - minor
     - The divider chain starts from initial conditions, so the first feedback edge is known, and the
       reference is placed 200 ps from it.
     - loop bench, row lock_typical.
   * - "Bandwidth in every band" was ambiguous, and moving the reference to reach a band changes the
       count difference.
     - minor
     - Each band is forced and trimmed, with the lock point swept over what the search can select
       and the reference at f/32.
     - Model bandwidth rows, not run yet.
   * - Static phase error samples were said to run at every corner.
     - not taken
     - signoff runs a row with samples and no corner list at the typical corner only.
     - none needed
   * - A part calibrated at -40 C and locked near vctrl = 0.43 V needs vctrl to fall about 0.15 V when
       heated to 125 C, below the pump's range, because the varactor threshold falls with temperature.
     - serious
     - Varactor bias levels that rise with temperature. A model case that calibrates at one
       temperature extreme and moves to the other with the codes frozen.
     - Not covered yet. The varactor bias followers track the threshold in part, and the model case is
       not built.
   * - A counter gated by a synchronised start and stop resolves each window's ends separately, so the
       lock sum random-walks and flags loss of lock on a locked loop.
     - serious
     - The counter runs freely during lock detection and is captured once a window, so adjacent
       windows share a boundary. The sum is cleared when lock is declared.
     - Logic, not built yet.
   * - The register block samples APB on an internal 62.5 MHz clock that the bus master cannot see, so
       a write can be lost.
     - serious
     - The divided clock leaves the block as pclk, and the APB master runs on it.
     - Logic, not built yet.
