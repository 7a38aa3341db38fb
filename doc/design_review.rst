Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand, with no circuit simulation,
and reported only faults that they could show. A second round read the first transistor loop and the
changed parts of the plan (logic, control range over temperature, loop verification), a third read
the finished logic and its flow, a fourth reran the jitter, spur and loop benches with deliberate
errors in their code, a fifth reviewed the first drawing of the pump, and a sixth took the modes that an
integrator expects: output gates, bypass and power-down. The plan was fixed for each fault that held. The tables keep the
result. A bench named in the last column is one of the benches in ``signoff/dhole.toml``, a logic case
is one of the cases of the logic bench (``benches/logic.py``), and a planted patch lies in
``tests/faults/`` and is applied to a copy by a pytest case.

First round
-----------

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
     - vco bench (kvco_min, kvco_max, kvco_chord_error_pct) at every corner, and the model bench's
       bandwidth rows with every band trimmed. The chord error is still about twice the budget's 10 %
       (see the pending list), and the bandwidth rows hold in spite of it.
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
     - vco bench (step_max_mhz, kvco_min). Logic cases band_boundary and second_trim. Model bench
       lock_time at 3.90, 4.00 and 4.10 GHz.
   * - One count of error in each trim count puts the bandwidth sum at 26 to 30 %.
     - serious
     - VCO/16 counting keeps the count difference above 55. The sum is 22.2 %.
     - Model bench rows loop_bandwidth_low and loop_bandwidth_high. The trim takes D from the tap
       counts with a one-count error at each end, and the band, code and lock point are swept.
   * - The pump code formula leaves 0 to 15 at the gain and supply extremes and wraps.
     - serious
     - Pump current Iu (14 + icode), gain held to 95 to 160 MHz/V, code saturates with a status bit.
     - Logic cases code_high_end and code_low_end, and the planted fault icode_wraps. Model bench
       bandwidth rows at ss_hot and ff_cold.
   * - A single-window lock detector cannot see a slow slip with vctrl pinned at a rail.
     - serious
     - The count difference is summed over back-to-back windows, loss of lock at two counts.
     - Logic cases drift_recalibrate and drift_hold (10 MHz drift after lock).
   * - The forced control voltage charges C1 through R with a 0.5 us time constant, so C1 is still
       0.15 V off at release.
     - minor
     - The last middle-tap force lasts 320 cycles, and the model keeps the R-C1 branch.
     - Model bench row lock_time. The real-number vforce drives the filter through its measured
       source resistance.
   * - The closed-loop -3 dB frequency is 1.5 times the crossover, and would fail the upper limit.
     - minor
     - The bandwidth figure is the open-loop unity-gain crossover of the sampled loop.
     - pytest cases of the linear model on loops whose crossover is known in closed form.
   * - An error amplifier with a pfet_01v8 input pair leaves a gap near the middle tap.
     - minor
     - PMOS input pair of pfet_01v8_lvt.
     - pump bench over 0.40 to 1.30 V at ss_hot and at the crossings.
   * - About 0.65 pF of varactor, pump, switch and wire capacitance on vctrl was left out of C2, and
       the worst phase margin drops to 59 degrees.
     - minor
     - C2 of 1.71 pF includes it, and the discrete part is smaller.
     - Model bench row phase_margin, where the filter holds the measured admittance of every cell on
       vctrl.
   * - The first feedback edge of the transistor loop lands anywhere in the reference period, and 40
       cycles absorb only about 0.65 ns of starting error.
     - minor
     - The divider chain starts from initial conditions, so the first feedback edge is known, and the
       reference is placed 200 ps from it.
     - loop bench. A pre-run measures the first feedback edge and the reference buffer's delay, and
       the step is placed from them.
   * - "Bandwidth in every band" was ambiguous, and moving the reference to reach a band changes the
       count difference.
     - minor
     - Each band is forced and trimmed, with the lock point swept over what the search can select
       and the reference at f/32.
     - Model bench rows loop_bandwidth_low and loop_bandwidth_high.
   * - Static phase error samples were said to run at every corner.
     - not taken
     - signoff runs a row with samples and no corner list at the typical corner only.
     - none needed

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A part calibrated at -40 C can lock 0.31 to 0.37 V below the middle tap. Heated to 125 C with
       its codes frozen, vctrl must fall about 0.17 V more and leaves the pump's range.
     - serious
     - Last search window of 512 cycles (3.9 MHz a count). Each varactor slice is biased by a follower
       whose current density makes it track the slice's C-V midpoint over temperature, the fixed tank
       capacitance cancels the pair's own drift, and the tail holds the swing.
     - Model bench rows cross_temperature_low and cross_temperature_high at every corner (calibrate at
       one temperature extreme, move to the other with the codes frozen). vco bench drift figures.
   * - A counter started and stopped by a synchronised gate resolves each window's ends separately,
       so the lock sum random-walks to two counts and flags loss of lock on a locked loop.
     - serious
     - The counter runs freely in the clk_cnt domain and is captured by one synchronised strobe a
       window. The figure is the difference of successive captures, and the sum is cleared at lock.
     - Logic case counter_jitter (clk_cnt edges with jitter on the synchroniser's sampling edge for 64
       windows in lock).
   * - The registers sample APB on an internal 62.5 MHz clock that no master can see, so a write can
       be lost.
     - serious
     - pll_ctrl drives its clock out as pclk and the APB master runs on it.
     - Logic case apb_phase (writes at every phase after reset).
   * - The 40-cycle transistor run ends in the slow tail and shows neither settling nor holding, and
       the model agreement would miss by the start offset alone.
     - serious
     - Two-run form. The settling run lasts as long as the real-number model takes to settle (about
       120 cycles), and ten transistor cycles show the count and the correction. The preset comes
       from fixed-vctrl oscillator runs, and the model's oscillator is fitted the same way.
     - loop bench rows lock, lock_typical and model_agreement. spe bench rows.
   * - pclk from an unreset divide-by-2 flop is unknown in Icarus, and one reset by the synchronously
       released reset never starts.
     - moderate
     - The flop takes its reset through its own synchroniser on clk_ref, and the pclk domain is
       released after pclk runs.
     - Icarus reset test, row logic_reset (no unknown output, pclk included).
   * - With captures one count late at random, a lock rule of a steady sum over two windows misses
       50 us with a probability of about 0.4.
     - moderate
     - Lock when the sum stays within one count of its value at the start of two successive windows.
       The real-number model gives each capture a random one-count error.
     - Model bench row lock_time, and every logic lock case.
   * - With DN held, the pump's admittance at vctrl looks like about -9 pF at 1 MHz, next to C2 of
       1.71 pF.
     - serious
     - The pump's admittance in each state (off, UP held, DN held) is measured from 10 kHz to 100 MHz
       at each corner and fitted into the linear model's filter. The pump now dumps its idle
       current into a node that a class-AB follower holds at vctrl.
     - Model bench row phase_margin.
   * - The 1.0 GHz output reaches 54.85 % duty at ss_hot, 0.15 % inside the limit.
     - minor
     - cml2cmos output inverter and retuned TSPC stack, so every output keeps at least 1 % of margin.
     - loop bench duty rows, div bench duty figures at every corner and crossing.
   * - The schematics were written by a converter from drafts that were not in the repository.
     - minor
     - The .sch files are the source, edited in xschem, and the converter is removed.
     - none needed
   * - The gain falls with heat, so a part trimmed cold and heated with its codes frozen loses about
       half its bandwidth.
     - serious
     - Varactor bias that follows the threshold. The model reports the bandwidth after the move.
     - Stretch rows cross_temperature_bandwidth_low and cross_temperature_bandwidth_high.
   * - The drawn pump needs its own limits.
     - already handled
     - The pump's DRC, LVS and extracted mismatch rows have their own analog configuration, and the
       static phase error runs nominal at every corner.
     - spe bench at every corner. The drawn pump is not built yet.

Third round: the logic and its flow
-----------------------------------

The finished logic was tried with cases beyond its bench, and the flow's constraints and reports were
read. Calibration, band boundaries, unreachable references, reset in mid-trim and enable toggles
behaved. The faults below did not.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - After a loss of lock with auto_recal clear, lock rises again while the feedback slips about
       half a count a window (about 4 MHz at the oscillator, vctrl pinned past the floor). A part pushed
       past a rail by heat starts slipping from zero, which eight windows cannot see either.
     - serious
     - After a loss with the loop closed, lock stays low for 3N windows (N windows from the lock to the
       loss, at most 256), each further slip flags a loss and starts a new hold, and the sum is cleared
       when lock returns. A recalibration or an enable clears the hold.
     - Logic cases slip_4mhz and slip_0m5 (lock stays low, then locks again once the drift is
       removed) and slip_recalibrate (auto_recal set during the hold, lock within 50 us of the
       recalibration). Every logic case checks the 3N hold at each relock. pytest case with the planted
       patch relock_two_windows.
   * - CTRL.manual written during the band search moves the band to BAND at once, the trim goes on
       forcing taps on that band, and cal_done is set for codes that the trim never chose.
     - serious
     - The mode is loaded into one register when the sequence starts, and the band and code
       multiplexer, the sequencer's run state and the recalibration condition use it. A write during
       calibration takes effect at the next enable.
     - Logic cases mode_write_bias, _search, _trim, _hold, _acquire and _lock (manual written in each
       phase, then the next enable in manual mode), mode_clear (the reverse) and manual (BAND and ICODE
       written in lock). pytest case with the planted patch mode_live.
   * - The reset test reads no register, so a register without a reset value passes, because prdata
       is 0 whenever psel is low.
     - moderate
     - After each reset release the test reads every address, COUNT_HIGH before COUNT_LOW, and the
       manual codes in manual mode, and counts unknown bits of prdata among the unknown outputs.
     - Icarus reset test (row logic_reset). pytest case with the planted patch count_high_unreset.
   * - The trim's code moves with the target, by about 2.5 % across 3.90 to 4.10 GHz on a plant of
       flat gain, because the count difference is taken over a fixed number of reference cycles.
     - minor
     - Not scaled out, since the reference is the logic's only frequency standard. The bandwidth
       follows the reference, and the datasheet's bandwidth budget carries the term.
     - Model bench rows loop_bandwidth_low and loop_bandwidth_high (reference at f/32 at every lock
       point).
   * - The flow bench passes a design with unclocked registers, since check_setup goes only to a
       file. With the clk_cnt clock removed from a copy of the constraints, 33 registers are unclocked
       and the bench prints a positive slack.
     - serious
     - Unclocked registers, unconstrained endpoints, unannotated nets and unpowered instances are
       figures of the flow bench, and the bench fails on any.
     - Flow bench (project rows on each count). pytest cases of the report readers on the reports of
       a run with the planted patch clk_cnt_unclocked, which printed 33 unclocked registers and failed.
   * - pclk's root buffer has no supply connection in the routed layout. It is set dont_touch before
       the power grid's global connect.
     - serious
     - It is connected after the power grid, and the bench fails on any instance with an unconnected
       supply pin.
     - Flow bench, figure unpowered_instances.
   * - pclk leaves as a port but is no clock there.
     - moderate
     - A forwarded clock, pclk_out, at the pclk port, generated from the reference port, and the APB
       delays count from it. OpenSTA still lists an output without an output delay as unconstrained
       and refuses one against the port's own clock, so the port carries a zero output delay against
       clk_ref, which times no path. No timing exception names the port.
     - Flow bench (APB paths timed from pclk_out, check_setup clean, row logic_unconstrained_endpoints).
   * - clk_cnt is constrained at its nominal 4.0 ns, but the search reaches VCO/16 of the highest band
       edge (3.85 ns), where the counter's carry has -0.005 ns at the slow library with maximum RC.
     - moderate
     - clk_cnt constrained at 3.7 ns. The slow corner is timed with the maximum RC extraction and the
       fast one with the minimum.
     - Flow bench rows logic_setup_slack and logic_hold_slack.
   * - The removal check from rst_ref_n into the pclk reset describes no real edge, since the divider
       holds pclk low then, yet hold repair put seven delay cells into that path.
     - minor
     - A hold false path with its reason beside it.
     - Flow bench (the path's delay cells and hold slack in its report).
   * - The datasheet named the reset recovery check as the worst setup path. It is the counter's
       carry, and the logic's power was not given.
     - minor
     - Corrected from the new run, and the logic's power from the flow's power report is in the power
       table.
     - Datasheet, Logic place and route.

Fourth round: benches that can fail
-----------------------------------

The jitter, spur and loop benches were rerun, and deliberate errors were put into their code and
tests (a factor of two, a reversed check, a dropped term). The figures held up, but several checks
could not fail and several tests passed whatever the figure. Each error below was applied to a
scratch copy after the fix, and the case named in the last column failed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - pytest.approx with its default absolute tolerance of 1e-12 passes any two values in s, s^2,
       A^2/Hz or F. In the jitter tests a doubled rms jitter, a doubled edge variance, a halved kick
       charge, a dropped factor of two for tn and a doubled both-on share all passed. In the other
       test files the worst phase error passed 5 % off, and single-line bad reports of the flow
       failed on missing keys before the check that they were meant to reach.
     - serious
     - Every comparison in ``tests/`` is relative with ``abs=0``, or in ps, fs and dB. Known-answer
       cases were added where a deliberate error went through, among them the impulse-sensitivity and
       frozen-noise chain on an LC tank with a tanh negative resistance (cos(phase)/qmax and the
       Leeson form within 0.2 dB), and the charge of every kick.
     - pytest: ``test_jitter.py`` (each of the five errors fails a case), ``test_measure.py``,
       ``test_tuning.py``, ``test_linear.py``, ``test_flow.py`` and the other files, each tried with
       at least one error per measurement function.
   * - The loop's tests passed with the correction check reversed, with model_error_pct divided by
       100 and with the phase integrator's gain doubled.
     - serious
     - The model agreement and the correction check are functions of their own with known-answer
       cases, and the oscillator and divider stand-in is run alone in ngspice against its known
       feedback period.
     - pytest: ``test_model_bench.py`` (correction and agreement cases), ``test_loop.py`` (stand-in
       cases).
   * - The pump's noise with both switches on was weighted by the duty d (0.028), but its replica
       loop's part lies far below the reference, where gating gives d^2.
     - moderate
     - The both-on noise is gated with the coefficients d sinc(n d). The pump's share fell from 59 %
       to 23 %.
     - pytest gated-spectrum cases; jitter bench at tt.
   * - Noise on the dump node is sampled onto vctrl at every switching event and was left out.
     - moderate
     - The bench measures the charge moved onto vctrl per volt of dump offset (0.357 fC/mV at tt)
       and samples the ``.noise`` of v(dump) - v(vctrl) once a reference period. It takes 20 % of the
       variance (``make cpu`` run of 2026-12-22).
     - pytest sampled-noise cases; jitter bench at tt (dump_fc_per_mv, share_dump_pct).
   * - The kicks were spaced for 4.000 GHz while the oscillator ran at 4.005 GHz, so 32 kicks covered
       1.3 cycles, eight phases were hit twice, and tc had not settled between kicks.
     - moderate
     - Kicks are placed from the unkicked run's own crossings, 24 cycles apart, with alternating
       sign, and the sensitivity is a Fourier series through the samples.
     - pytest kick-timing and LC-tank cases; jitter bench at tt.
   * - The reference's own phase noise was left out.
     - minor
     - A stated crystal oscillator mask (-145, -155 and -160 dBc/Hz at 10 kHz, 100 kHz and 1 MHz and
       above, at 125 MHz) passes through the reference transfer. It takes 3.1 %.
     - pytest crystal-mask cases; jitter bench at tt (share_reference_pct).
   * - The spur's window was not a settled lock. Its figure followed the net charge a cycle, which
       the 2 mV drift limit left seventy times too loose, so a settling artefact near -63 dBc would
       pass. The old 88-cycle window still took about 0.13 fC a cycle, because the reference buffer's
       coupling capacitor started at rest and its delay drifted by 7 ps over 40 cycles.
     - serious
     - A 0 V meter in series with the filter gives the net charge of each cycle, and a window is
       accepted only with at most 0.05 fC a cycle (about 1 uV on C1). The buffer's coupling node starts
       at its running charge, and the feedback edge is steered to zero net charge for 20 cycles before
       the loop runs alone. An unsettled run fails, with no repeat.
     - pytest settled-window cases (0.06 and 0.13 fC fail, 0.049 fC passes); spur bench at every
       corner (every window at most 0.019 fC a cycle).
   * - The spur was measured at one lock point (-2.7 ps of phase error), while the spe bench reads up
       to 14.3 ps at the ends of the control range.
     - moderate
     - The bench also runs locked at vctrl 0.40 and 1.30 V. spur_dbc, the row's figure, is the highest
       of the three points, and spur_worst_dbc is the spur at the largest static phase error.
     - spur bench at every corner; pytest cases of the worst pick in both orders.
   * - The ten-cycle transistor run's count check was a frequency tolerance of 0.2 %, while normal
       pull-in reads 0.18 %.
     - moderate
     - Every whole feedback period of the pre-run and the step run must hold exactly 16, 8 and 4
       rising edges of clk_2g0, clk_1g0 and clk_0g5.
     - pytest cases of a missing edge, an extra edge and a divider off by one count; loop bench at
       every corner.
   * - The correction check did not remove the oscillator's own drift from the preset, so a dead
       pump with an oscillator 0.07 % fast would pass.
     - serious
     - The pre-run holds the loop open over the same ten cycles, and the final phase error must lie
       50 ps below both its start and the open-loop path. With the pump's output cut in a scratch
       copy the bench failed, its error 0.2 ps from the open-loop path.
     - pytest correction cases (a dead pump with a 0.07 % fast oscillator fails); loop bench at every
       corner.
   * - The reduced extraction gave drain and source the average of their junction areas, since Magic
       writes a device's fingers in both orientations. 120 of 175 transistors were more than 5 % off.
     - moderate
     - Each finger's areas are added to the nets on which they lie. The pump's mismatch at tt with the
       drivers fell from 0.340 to 0.260 % in the first run after the change (0.273 % in the ``make cpu``
       run of 2026-12-22), and the static phase error from 10.2 to 9.6 ps.
     - pytest case of a reversed finger whose drain and source areas differ.
   * - The area tool read neither mult nor m.
     - minor
     - Both are counted. Every cell has multiplier 1, so no area changed.
     - pytest multiplier case.
   * - The clean-clone CI took 73 minutes and about 435 CPU minutes on eight cores. The pump's block
       tables came from dc sweeps that ngspice, in its HSPICE compatibility mode, solves from scratch
       with gmin stepping at every point, the pump bench's code counter kept switching through the
       steps that are not read, and the spe bench searched each point from a fixed bracket.
     - serious
     - The block tables come from one slow transient (within 3e-7 of the sweeps), the code bits rest
       outside the measured blocks, and each spe point starts from the zero of the level before. No
       row, corner or sample was dropped. The CPU time of every bench is measured by ``make cpu``. The
       clean-clone CI took 26.3, 27.5 and 30.5 minutes and 159, 169 and 179 CPU minutes on eight cores
       in three runs of 2026-12-22 whose sources differed only in documents.
     - README, CPU time; clean-clone CI.
   * - A point of the spe bench moves by about 0.2 ps for each ps by which its first bracket of
       offsets is moved, so the bench resolves a point to a few tenths of a ps.
     - minor
     - None yet. The worst figure moved by 0.008 ps at tt when the brackets were predicted. A form
       that steers the feedback edge by a metered copy of the pump's charge over 16 cycles a point was
       tried and not kept: at ss_hot its point at 0.40 V and code 6 still took 0.022 fC a cycle after
       three transients and the bench failed, and at tt its point at 1.30 V and code 0 read -1.91 ps in
       the bench but -2.67, -2.67 and -2.55 ps from three starts when cut to that point alone, whose
       first transient already differed (Design failures, Static phase error bench, steered form). The
       cause is not settled, and the redrawn pump is to be judged with the same bench.
     - spe bench at tt with three bracket starts; the steered form's runs at tt and ss_hot.

Fifth round: the drawn pump
---------------------------

A layout review of the first drawing of the pump found what a design review sends back. The pump
was redrawn by a new script, and the runs in the last column were made on the new layout on
2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Four unit rows had lost their right-end dummy: a row's closing dummy had the name of the next
       row's opening one, and the generator moves an existing instance instead of adding one. LVS and
       the reducer both drop dummies, so nothing caught it.
     - serious
     - Every dummy and spare has a name of its own, and the script stops unless the cell holds as many
       instances as it placed (228).
     - ``make layout``; LVS of ``signoff run signoff/pump.toml``.
   * - The up and down switches were about 90 um apart, their gate nets differed (92 against 74 fF,
       the dump gates 62 against 84 fF), and the drivers were sized unevenly to make up for it.
     - serious
     - The switches and their dump twins face each other across one vctrl and dump channel, with
       each driver's output device beside its switch. The drivers are alike again. The gate nets read
       34.7 and 34.4 fF (up and up dump) and 25.3 and 25.4 fF (down and down dump).
     - ``tools/net_wiring.py`` on the extraction; spe bench at tt with its 10 samples.
   * - The guard ring was p-tap and local interconnect only, tied to vss by one contact, and left out
       the amplifier's folding sources and mirrors.
     - moderate
     - The ring is strapped in metal1 all round and encloses the folding sources, the tail, both
       pairs, the cascodes and the sink mirror. It is tied to the vss bus on the left, to the column's
       taps on the right and above, and to the sink array's top tap below.
     - DRC and LVS of ``signoff run signoff/pump.toml`` (LVS fails a tap tied only through the
       substrate, as two tap lines of the new drawing did before they were joined).
   * - The script was a router: it typed the netlist a second time, parsed Magic's files and held a
       general channel router.
     - serious
     - Devices are placed by coordinates, each row's tracks and each net's risers are written for this
       block, and the generator's geometry is computed from its rules and checked against each placed
       instance's bounding box. No file of Magic is read back.
     - ``make layout``.
   * - The area was 146,140 um2, eleven times the device area, mostly routing channels.
     - serious
     - Tracks run over the devices instead of in channels, the unit rows are up to 17 slots wide, and
       the MIM capacitors sit over devices. The area is 31,497 um2, 2.4 times the device area.
     - pump.area_um2 of ``signoff run signoff/pump.toml``.
   * - The switch sources' wiring (ps 259 fF, ns 133 fF) set the static phase error's spread over
       vctrl, and its worst mismatch sample read 19.5 ps against 20 ps.
     - serious
     - ps now carries 142 fF, ns 77 fF and dump 112 fF. The target of half the previous wiring is met
       on dump and missed on ps (129.5 fF) and ns (66.5 fF): about 67 fF of ps is the coupling of the
       source units' own drain strips, which no routing changes. The static phase error at tt reads
       6.5 ps and 14.0 ps in its worst sample.
     - spe bench at tt with its 10 samples (``signoff sim signoff/dhole.toml spe --corner tt``).

Sixth round: modes
------------------

The plan's modes were reviewed before they were built, and the build found more. The first two rows
are the plan's own findings. The runs in the last column were made on 2026-12-22 on the schematic
cells with the extracted pump, and the logic cases on the real-number model.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Power-down at 10 uA is out of reach: the reference buffer and pclk must run for the APB
       master, and cml2cmos is class A with no enable, about 0.8 mA in all.
     - serious
     - cml2cmos has an enable on vco_en that opens its self-bias feedback and holds its nodes, so it
       draws 28 nA with the bias off. The target is 0.5 mA at tt with the reference applied, and the
       whole level draws 0.17, 0.16 and 0.28 mA at tt, ss_hot and ff_cold.
     - powerdown bench, row power_down_current at the three corners.
   * - Outputs at mode changes: power-down cuts the last high phase of clk_2g0, bypass switched while
       locked gives a runt of 0 to 250 ps, the outputs carry the calibration frequencies up to 4 %
       high, and out_en is asynchronous to the outputs.
     - serious
     - A gate at each output passes it only in the run state with lock, or in bypass. The sequencer
       closes the gates before calibration opens the loop and four pclk cycles before power-down
       clears the analog enables, and switches bypass only behind gates closed for four cycles.
     - gates bench, rows output_gate_pulse, output_gate_missed and output_gate_closed at the three
       corners; planted patch gate_retime_bypassed; logic cases outputs, bypass, power_down and
       drift_recalibrate, row logic_passed_offset; planted patches gates_ignore_lock and
       bypass_unguarded.
   * - The plan retimes the enables on the feedback edge. The feedback clock does not run in bypass
       with the loop powered down, and its edge lags clk_2g0 by four TSPC delays, which move with the
       corner against a 500 ps period, so one fixed phase cannot serve every output.
     - serious
     - Each gate retimes its enable on its own clock, on the rising edge and then on the falling
       edge, so the enable changes only while the clock is low. The mux ahead of it makes that clock
       the reference in bypass.
     - gates bench: 16 phases of every output and of the reference, shortest pulse 93.2 % of the half
       period at ss_hot; the planted patch cuts a pulse to 11 %.
   * - With a 0.6 Vpp sine reference the bypass outputs run at 43 to 45 % duty. The reference
       buffer's feedback averaged its clipped first stage, so a slow sine was sliced at the trip
       point, not at its centre.
     - moderate
     - The coupled input is biased from a replica of the first stage, which costs 14 uA at tt.
     - bypass bench with both reference forms, rows bypass_duty_low and bypass_duty_high.
   * - The three gates' reference inputs and their wire slowed the detector's reference edge: the
       static phase error at tt rose from 6.5 to 11.0 ps and its worst sample to 19.4 ps.
     - serious
     - The buffer's output stage is 1.6 times wider. The error reads 6.5 ps at tt and 14.6 ps in its
       worst sample.
     - spe bench with its 10 samples, which holds the gates' reference inputs as device loads.
   * - A part pushed past its range in lock keeps lock high for about three windows, and its outputs
       pass a frequency 0.71 % off meanwhile.
     - minor
     - None in this round: the counter sees the slip only over its windows. Calibration frequencies
       are held back, and the figure is a row.
     - logic case drift_recalibrate, row logic_passed_offset (at most 1 %).
