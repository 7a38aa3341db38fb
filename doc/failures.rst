Design failures
===============

Each entry is a failure met while the first-cut cells, the loop, the pump's layout and the logic's
place and route were brought up: what failed, its cause and its fix. The runs named here are schematic
runs, except under Pump layout, where they are Magic extractions of the drawn pump, and the entries
under Logic from "Clock tree at the pclk divider" on, which are runs of the OpenROAD flow and its
OpenSTA sessions.

Oscillator
----------

Binned device models
   The kit's binned models refused a pfet with 8 um fingers or L = 0.3 um, and any instance with over
   100 um of total width ("could not find a valid modelname"). An nfet at L = 0.15 um with 5 um fingers and
   nf > 1 stopped BSIM4 at ss and 125 C (negative Pclm). The tail is five 90 um instances at L = 0.5 um, and
   the fingers are 5 or 7 um.

MIM fixed capacitance
   A MIM fixed tank capacitor moved the frequency by -5.8 % at ss_hot and +6.4 % at ff_cold, because the MIM
   spreads by 11 % either way. The fixed capacitance is now lvt MOS capacitors held in inversion, which move
   it by under 1 %. The tank now sees the supply through them.

Stepped tuning curves
   Stepping vctrl point by point could not settle the AC-coupled varactor bias (4 to 5 ns per slice) within
   the bench's time. The bench ramps vctrl in alternating directions and reads the frequency over 12-cycle
   windows. Against fixed-point runs it reads up to 6 MHz off, toward the safe side at the band edges.

Band change disturbance
   A 6 ns hold after the 011 to 100 band change left the next windows disturbed, with the slope reversed.
   The hold is 12 ns.

Oscillator off current
   With en low the bias followers drew 76 uA. The ladder switch moved to the top of the ladder, and the
   off current is 42 nA.

Scratch runs against signoff
   Scratch runs differed from signoff's by up to 14 MHz and 9 MHz/V, because they lacked its ngspice
   settings (ngbehavior=hsa) and used the kit's binned .lib. Scratch decks now use the same settings and
   models.

Fixed capacitors in their transition region
   The lvt MOS capacitors that made up most of the fixed tank capacitance sat in the middle of their C-V
   transition, so they moved with temperature, swing, tank common mode and process. Their drifts cancelled
   only at tt: from -40 to 125 C the bands moved +11, +31 and -51 MHz at tt, ss_hot and ff_cold. The fixed
   capacitance is now thick-oxide native devices that stay inverted over the whole swing, part with the
   gate on the tank and part with the gate on vdd, in the mix that cancels the pair's own drift.

Proportional varactor bias ladder
   The diode at the top of the varactor bias ladder raised each tap in proportion to its height, so the
   slices spread apart when hot and the gain fell. The ladder is now resistors alone, with taps at fixed
   fractions of vdd, and each follower's current density is set so that its output tracks its slice's C-V
   midpoint over temperature.

Constant-gm tail
   The tail followed the constant-gm bias, which rose 55 % from -40 to 125 C, so the swing rose 36 % and
   smeared the C-V curve. A flat current through a res_high_po resistor now joins one core unit of the tail
   reference, and the tail current rises 12.5 % at tt with the swing held.

Slow settling of fixed-vctrl runs
   Fixed-vctrl runs of 40 ns read 2 to 5 MHz low. The tank's common-mode drop at start-up couples into the
   varactor slice bias, whose subthreshold follower recovers with a time constant of about 30 ns. The
   block measurement starts the tank at its running common mode with a kick to full swing, starts the slice
   bias at the settled values of a pilot run, and fits an exponential to three windows.

Slice bias ratchet
   Carrying each fixed-vctrl run's final slice bias into the next run raised the first slice run after run.
   The start is now aimed at the pilot run's settled value, corrected by the offset that the run before
   showed.

Missing tank wire loads
   The fixed-vctrl runs, copied from the vco bench, lacked the level above's tank wire loads and read about
   5 MHz high against the loop. The block measurement adds them.

Gain linearity of evenly spread slices
   The four varactor slices were biased at evenly spread levels (0.05, 0.26, 0.43 and 0.61 V at tt) with
   the outer slices weighted up, and local Kvco was 24.0, 17.1 and 22.6 % off the trim chord at tt, ss_hot
   and ff_cold, with Kvco from 87.4 to 159.1 MHz/V (vco bench, schematic, signoff sim of 2026-12-21).
   Scratch runs of the schematic with the other slices at minimum width showed that the tank swing (0.27 to
   0.61 V peak a side over bands and corners) spreads each slice's C-V over about 0.7 V of control voltage.
   Evenly spread slices therefore sum to a gain that peaks in the middle of the range and falls by 15 to
   20 % at both ends of the trim chord. The first attempt kept slice 0 at the bottom of the ladder and
   moved slices 1 to 3 together near its top (0.61 to 0.77 V at tt), each group holding about half of the
   varactor width. The error fell to 12.4, 9.1 and 16.4 % and Kvco spanned 95.3 to 150.6 MHz/V (vco bench,
   schematic, same day). The low end still fell at ff_cold. Slice 0's bias sat within 25 mV of ground while
   the tank oscillated (scratch run), so its transition could not follow the threshold, and the cold
   threshold moved it into the range. The second attempt started from this one.

Slice 0 held at ground
   The second attempt made slice 0 and its follower lvt devices, so that its bias clears ground (0.13 V at
   tt, 0.07 to 0.19 V over corners and temperature) for about the same transition. Slice 0 had 42 um of
   varactor on 26 um MIM squares, slices 1 to 3 had 12.6 um each on 14.26 um squares, and the ladder taps
   sat at 0.43, 0.853, 0.906 and 0.96 of its supply. The followers of slices 0 to 2 were 5 um devices like
   that of slice 3, with 16 to 34 uA loads, so every slice's bias rose 50 to 57 mV from -40 to 125 C at
   ss_hot (operating point), against 78 to 84 mV for slices 1 and 2 in the first attempt. The vco bench
   read 12.7, 8.8 and 14.3 % off the chord and Kvco from 100.6 to 148.4 MHz/V, with every band edge and
   overlap row met (schematic, same day). The model bench at ss_hot read vco_drift_mhz = 6.53 MHz and
   bandwidths of 1.77 to 2.09 MHz (model fitted to the schematic, same day), and the followers added about
   60 uA to the oscillator's supply (4.30 to 4.37 mA at tt, scratch run). At the crossings of the
   specification's ranges the vco bench read 11.6 to 12.4 % at three of them, but 28.6 % with Kvco from
   93.9 to 180.5 MHz/V at ss, 1.71 V and -40 C with passives high, against 17.0 to 20.3 % and at most
   167.2 MHz/V for the evenly spread slices in the earlier crossings run. There the swing is smallest and
   the groups' transitions are narrowest, and the model bench's highest bandwidth after the move from 125
   to -40 C rose from 2.79 to 2.84 MHz. The worst chord error over every point measured rose from 24.0 to
   28.6 %, so the cut was not kept.

Compact high group and faster slice bias
   The third attempt moved slices 1 and 2 up to slice 3 (0.69 to 0.77 V at tt) to flatten the hump that
   remained at ff_cold, and halved the slice bias resistors, because the ramped bench reads each odd band
   low where its ramp starts while the slice bias lags. The vco bench read 13.9, 14.1 and 11.2 % off the
   chord and Kvco from 99.2 to 145.5 MHz/V (schematic, same day). ff_cold improved, but tt and ss_hot
   became worse, and the worst corner moved from ff_cold to ss_hot. Scratch runs at ss_hot and -40 C read
   26 to 32 %, against 25 to 27 % for the first attempt, 18 to 23 % for the second and 10 to 12 % for the
   evenly spread slices. Two groups of slices give a flat sum only while the swing is wide enough to join
   them, so each attempt traded the slow and cold point for the three corners. None of the three is kept,
   and the oscillator keeps its evenly spread slices.

Divider chain
-------------

PMOS bias diodes
   A pfet_01v8 diode at L = 0.5 um needs 1.38 V of source-gate voltage at 50 uA, which left the bias cell no
   headroom. The receiving diodes are pfet_01v8_lvt (about 0.8 V).

Multi-finger bins
   Multi-finger devices are binned on total width, so an nfet_01v8 of W = 6 um and nf = 2 carried a fifth of
   two 3 um fingers, and an nfet_01v8_lvt of W = 4 um and nf = 2 stopped at ff_cold. Every geometry was
   checked against single fingers at three corners, and nf = 1 is used below 7 um.

Weak CML latch
   With 4 um lvt pairs the latch gain was about 0.9 and the outputs stayed equal. The pairs are 12 um wide
   and the clock pair 16 um.

Start-up edge
   A large initial kick on the CML latch left the cml2cmos coupling capacitor off its running charge, so the
   first feedback period was 31.45 input cycles and the tt run read 4.5 GHz. The kick is small, and the bench
   skips 8 input periods and 1 ns before it counts.

TSPC duty
   The first TSPC stage gave 43 % duty at 1 GHz, because node c rises one stage after b but falls directly on
   the clock. The third stage has a strong pull-up and a weak pull-down, and the output inverters were
   resized.

cml2cmos at ss and -40 C
   At ss, 1.71 V and -40 C the cml2cmos output reached only 1.33 V at 2.25 GHz and the first TSPC divided by
   three, because pfet_01v8 conducts 1.6 uA at 0.9 V there. The self-biased inverter and the output inverter
   have lvt pull-ups.

Replica-biased slicer
   A cml2cmos biased from a replica trip point gave 56 to 73 % duty, because the differential stage's
   output is asymmetric. Resistive feedback is kept.

Weak cml2cmos output, slow and cold
   Driven from the tank at ss, 1.71 V and -40 C, the cml2cmos output reached only 1.41 V with edges of
   about 250 ps, because one inverter drove the first TSPC stage, the output buffer and the wire from a 1 V
   swing. The buffer cut the 2 GHz duty to 38.5 % and the first TSPC stage gave 57.4 %. A second inverter
   and a strong output stage with a narrow n device restore full-swing edges, and the outputs stay within
   48.1 to 51.7 % at every corner and crossing.

Divider bench without the level above's loads
   The divider bench lacked the wire loads, the counter pin and the detector input, so it read fmax 4.75 GHz
   slow and cold where the loaded chain divided by 48 at 4.25 GHz, and its duty differed from the loop by up
   to 3 %. The bench now carries the loads of spice/pll.spice, and the slow and cold case is the project
   row divider_fmax_slow_cold.

Cross-coupled averaging latch
   Two complementary slicer paths with a cross-coupled pair held their state for 12 input periods after
   start-up slow and cold and hung ngspice at ff_cold. It was dropped.

Duty offsets that do not track corners
   A wider pull-up in the self-biased inverter moved the duty 4 % cold and 6 to 7 % hot, and a pull-down
   resistor moved ss and -40 C by 12 % against 2 % at tt. The output inverter's n to p ratio moves the duty
   most evenly over the corners and sets it.

Failed meas in the divider bench
   Edge searches by meas failed at tt and ss_hot, and other figures rested on them. Edge times come from
   vector operations on the crossing vectors.

Charge pump
-----------

Detector start state
   With en high at the start, the detector's operating point sat at up = dn = 1.1 V, and a reference edge
   then set nothing. The bench's current check caught it. Every bench and the loop hold en low at the start.

False mismatch from code steps
   One transient stepping the code every 25 ns read 0.3 to 0.5 % of false mismatch, from sink-gate kicks and
   a ringing replica loop. The bench runs once per control voltage, averages late in each code step and
   changes bit 3 eight steps before a measured block.

Replica loop ringing
   The replica loop rang by -260 and +70 mV after a vctrl step with a 2 to 3 pF Miller capacitor, because the
   gate pole sat near crossover. The replica has 10 units and the capacitor is 4 pF.

Measurement windows
   A meas avg over an 18 ns window with a 20 ns maximum step failed with "out of interval". The maximum step
   is 10 ns, the windows are longer, and every meas is checked against a sentinel.

Operating-point method
   A .nodeset on the detector's outputs and latch nodes did not hold its state in an operating point, and a
   DC sweep with behavioural stimuli took 165 s without setting the latch. The bench uses short transients.

Down-dump diode
   A pfet_01v8 diode used as the down-dump load sat at 0.41 V at full current. It is a pfet_01v8_lvt of
   W = 40 um.

Static phase error from the dump nodes
   The settled loop held +22 ps (tt) to +54 ps (ss_hot) with vctrl near its preset, against 20 ps. The up
   and down switches steered their idle current into fixed dump loads, so the source and sink nodes swung
   between the dump voltage and vctrl at every turn-on and gave up charge, and the detector's outputs drove
   loads that differed, so the up and down pulses were 278 and 311 ps wide at tt. The dumps, those of the
   idle DAC units included, now go to one node that a class-AB follower holds at vctrl. The switches have
   local drivers with the same load on every detector output, and the detector is scaled for equal edges.
   The spe bench reads 5.2 ps at tt.

Dump follower headroom
   The follower's stacks on pfet_01v8 and nfet_01v8 did not fit under 1.71 V at -40 C. The floating
   class-AB control and the output devices are lvt.

Static phase error bench convergence
   The bench's first form moved the feedback offset by the slope inside one transient, and four
   transients were not always enough to bracket the zero of the charge. Later moves use the secant
   between transients, with up to six. vctrl was set through 1 GOhm for the operating point only, and the
   pump's few nA of leakage at 125 C moved it. It is held through 1 MOhm, outside the measured current.

Static phase error bench, steered form
   The spe bench's figure moves by about 0.2 ps for each ps by which a point's first offset is moved,
   likely because the pump's charge a cycle settles over 5 to 20 cycles. A form that moved the feedback
   edge within one 16-cycle transient by the charge that a 1 pF meter on a copy of the pump current had
   taken, and ran a point again until its last cycles held at most 0.01 fC, read 9.94 ps at tt (9.65 ps
   for the kept form) in 250 CPU seconds. At ss_hot it failed: the point at 0.40 V and code 6 still took
   0.022 fC a cycle after three transients. Cut to its point at 1.30 V and code 0 and run directly in
   ngspice from three starts 8 ps apart, it read -2.67, -2.67 and -2.55 ps, against -1.91 ps in the
   bench's run, and the first transient of the cut deck already put the reference buffer's coupling node
   4 mV from the bench's. The cause is not found, and the form was not kept (signoff sim of 2026-12-22).

Bias, detector and filter
-------------------------

Phantom off current
   Reading the supply current of the bias cell at one time point picked up integration ringing and showed
   6 uA with en low. The current is averaged over a window, and the true figure is a few nA.

Detector skew and gain near lock
   The first reset loop had five stages and gave 390 ps pulses. The late side's output had not settled when
   reset came, which gave up to 16 ps of fall skew and 1.4 times the gain near zero phase. The reset is a NOR
   with the enable in its last gate, behind a 150 ps delay, and the output gate is stronger.

Detector complement alignment
   upb lagged up by 8 ps after the output gates were enlarged. Pass-gate sizing and weak cross-coupled
   inverters align them.

lvt length
   pfet_01v8_lvt at L = 0.15 um has no model ("could not find a valid modelname"). Its shortest length is
   0.35 um.

vforce leakage
   With the ladder off its taps float to vdd, so the pass-gate PMOS sat at zero source-gate voltage and
   leaked 0.3 to 26 uA into vctrl at 125 C. The low and middle taps use lvt NMOS switches, and the high tap
   uses two PMOS devices in series with their middle node pulled down while off.

iref overshoot
   With the compensation capacitor to vdd, the iref loop overshot by 39 % on a step. Miller compensation
   brings the sense node to 9 %.

Icp R tracking
   A 0p35 reference resistor against the 1p41 filter resistor tracked only to 2 %. Both are 1p41.

Loop bench
----------

Transistor loop over 30 CPU minutes
   A settled run of 120 reference cycles with every block as transistors took 2880 CPU seconds at tt, at
   about 18 ms for each 5 ps time point, far beyond the 30 minutes that a corner may take. The loop bench
   uses the two-run form of the specification: a settling run with a stand-in for the oscillator and the
   divider chain, fitted to the fixed-vctrl runs, and ten reference cycles on transistors alone.

Oscillator start-up in the first cycles
   After a start at its preset vctrl the feedback fell a further 19 ps behind in the first cycle, because
   the oscillator's varactor bias still settled from start-up and ran about 10 MHz low. The detector stays
   in reset for four feedback edges, and the step is taken at the fifth.

Unloaded nets of the settling level
   The settling run's level above kept the wire loads of the cells that the stand-in replaces, and ngspice
   reported a singular matrix at the output nets. Wire loads now stay only on nets that a kept cell reaches.

Detector start state in the loop
   The detector's operating point left DN on, which drove vctrl from 0.98 V to 1.7 V before the first edges
   and made the loop slip by a whole cycle. The loop holds pfd_en low until 1 ns before the first reference
   edge.

Initial conditions on port names
   An .ic on a subcircuit node named by its port was ignored with only a warning ("IC on non-existent
   node"). The runner names the parent net and fails on that warning.

Balanced CML latch
   The operating point leaves the CML latches balanced, and a noiseless run never starts dividing. The tank
   and the latch nodes get a small initial kick.

Inverting reference buffer
   The reference buffer has three inverting stages, so the opening half-step of the reference counted as its
   first edge. The falling edge at ref_in is the active one, and the runner places it so that the buffered
   edge leads the first feedback edge by 200 ps.

Include path in the run folder
   ngspice could not find the coil model from the level above when run from the bench's own folder. The run
   folder's .spiceinit names the project root as the source path.

Stale start table
   The reference buffer was redesigned twice, which moved its delay from 181 to 146 ps and tripped the
   runner's start check. The check prints the measured start, and the table is updated from it whenever a
   cell's timing changes.

Behavioural stand-ins
   B-source latch stand-ins stuck at their midpoint and forced 2,500 steps per 0.3 ns, because both latches
   were transparent at once. They have non-overlapping gates and restore their input. Their edges also
   snapped to the 5 ps time step, so the gates and edges now span several steps. In B-sources u(0) is 0.5,
   so the stand-in oscillator's phase started at 2e12 V, and the phase is now held at zero until time zero
   has passed.

Oscillator at the fast, hot, low-supply crossing
   At ff, 125 C and 1.71 V with low passives the bands reached only down to 3.973 GHz, against the
   specification's 3.90 GHz, because the whole tuning range moved up by about 130 MHz from -40 C. The
   gate-on-vdd MOS capacitors, then half of the tank, lose capacitance near the top of the swing as the
   supply falls, the device warms and the swing grows. Most of that fixed capacitance is now gate-on-tank
   MOS capacitors, whose drift runs the other way, and the two cancel to 8 MHz. The band reaches 3.850 GHz
   there, and the case is kept as the row vco_low_edge_fast_hot.

Fixed capacitance sizing
   Raising the fixed capacitor widths by 10 % lowered the band edges by 140 to 170 MHz, not the 76 MHz
   estimated from a capacitance per micron, so the final widths were set from two measured points.

Loop presets from the tuning curves
   With vctrl preset from the vco bench's curves the loop ended 40 cycles at 78 ps (tt) and 145 ps
   (ss_hot), because C1 still had 30 to 40 mV to travel. The ramped curves read that much high at the lock
   point. The presets were then taken from the settled control voltage of an earlier loop run. They now
   come from fixed-vctrl oscillator runs 0.04 V either side of the lock point in the chosen band, and the
   model's oscillator is fitted from the same runs.

Model agreement held off by a static error
   The first comparison of the two-run loop with the real-number model at tt missed by 35.5 % of the
   step. The loop settled about 50 ps late, which the model had no cause for, and with that offset taken
   out the two agreed within about 10 %. The offset was the pump's static phase error (see Charge pump).
   With the pump mended the loop settles at 4.1 ps and agrees within 4.4 %.

Stop time of the decks
   The runner wrote the stop time and the reference edges with seven digits and then required the
   waveform to reach the unrounded stop, so a run that ended exactly where its deck said was refused.
   Times are written with eleven digits.

Supply meters and the spur bench's level
   When the loop bench's transistor runs moved to a copy of the level above with a 0 V meter on each
   supply group, the loop's deck took that copy by default, and the spur bench, which shares the deck,
   stopped at every corner with "unknown subckt" for its settling level. The deck now names the
   settling level explicitly, and a test checks which level each kind of run instantiates.

Logic
-----

Reset held from power-up
   In Icarus the pclk-domain outputs stayed unknown when rst_n was low from time zero, because pclk stops
   during reset and the flops saw no reset edge. Those domains take their reset from the clk_ref
   synchroniser, and the reset test holds rst_n low from time zero.

High tap after a failed calibration
   When calibration failed, the high tap stayed forced for one pclk cycle after cal_fail rose. The middle
   tap is now forced at the failure itself.

Manual codes with the loop closed
   ICODE writes reached the pump with the loop closed, which the model flags. Manual codes change only
   while the loop is open.

Lock windows at release
   With the lock windows starting at release, the first window took the phase pull-in and lock took two or
   three windows at random. The windows start 190 cycles after release, as the lock-time budget plans.

Lock after a loss with the loop closed
   With auto_recal clear, lock rose again two windows after a loss while the feedback still slipped
   about half a count a window, because the sum was cleared at every lock and two windows cannot hold
   two counts of such a slip. Lock now stays low for 3N windows after a loss, N being the windows the
   loss took, and each further slip starts the hold again.

Manual mode during calibration
   A write of CTRL.manual during the band search switched the band and code outputs to BAND and ICODE
   at once while the trim went on counting, and cal_done was set for codes it never chose. The output
   multiplexer and the sequencer read the live register bit. The mode is now taken once as the
   sequence starts.

Clock tree at the pclk divider
   With pclk defined on the divide-by-2 register's output, clock tree synthesis in OpenROAD stopped
   with a segmentation fault. After synthesis the flow now moves the pclk registers behind a buffer
   and the SDC defines pclk on its output. A clock buffer (clkbuf_4) in that place made the tree
   builder take the net as already buffered, and it left 268 clock pins on that cell with a slew of
   3.8 ns at the slow corner. The root is a buf_4, and the tree is built after it.

Clock on the pclk port
   A generated clock on the pclk output port, as a forwarded clock, kept the floorplan's check_setup
   running for more than 10 minutes. With its -source on the divider register's own output (by
   -divide_by 1 or -combinational), a pin that carries no clock and sits in the divider's loop,
   check_setup's check of generated clocks still ran after a minute on the synthesised netlist, in
   OpenSTA's search for the master clock backward from that pin. The port's clock, pclk_out, now
   takes the reference port as its source and divides by 2, as pclk does, and check_setup takes
   0.2 s. OpenSTA times no data into the pin a clock is defined on, and check_setup then listed the
   port as an unconstrained endpoint without an output delay; it refuses one against the port's own
   clock (STA-0441). A zero output delay against clk_ref, which times no path, marks the port, and
   the APB delays count from pclk_out.

Divided clocks in the flow's two-corner session
   The flow repairs with both libraries in one session, where pclk and pclk_out take the slow
   corner's latency up to the divider at the fast corner too. With the APB delays counted from
   pclk_out, its repair in the run of the datasheet's figures saw prdata setup misses of up to
   -0.28 ns after global routing and hold misses of up to -1.19 ns on APB inputs at the tree, which
   the one-corner reports of the routed layout do not show (prdata keeps 1.75 ns of setup slack at
   the slow corner with the maximum RC, and no hold slack is below 0.147 ns). The bench judges the
   divided clocks one corner at a time.

Unclocked registers with a positive slack
   With the clk_cnt clock removed from a copy of the SDC, the 33 registers of the counting domain were
   unclocked and the bench still printed a positive slack, because check_setup went only to a file.
   The corner report now counts check_setup's findings, and the bench fails on any.

pclk_root without supplies
   The pclk root buffer is set dont_touch after synthesis, and the grid's global connect skips such
   an instance (ODB-0383 in the floorplan's grid log), so its VPWR, VGND, VPB and VNB were on no net
   in the routed layout. A hook after the grid (POST_PDN_TCL) connects it and sets dont_touch again;
   the warning still shows in that log, ahead of the hook. The bench counts instances with a supply
   pin on no net.

Removal check into the pclk reset synchroniser
   Hold repair put seven delay cells, 2.5 ns at the fast corner, between rst_ref_n and the pclk reset
   synchroniser, for a removal check at the reference edge that releases rst_ref_n. The divider holds
   pclk low while rst_ref_n is low and samples its rise one reference edge later, so no pclk edge
   comes with that release. The check has a hold false path, and the recovery check stays.

Drivers without parasitics
   report_parasitic_annotation lists 41 drivers without parasitics on the routed layout of the
   datasheet's run: four pwdata inputs that nothing reads, three tie cells' unused outputs and 34
   dummy loads of the clock trees, none of them with a load. The count of unannotated nets takes only
   the loaded ones.

Counter at 250 MHz
   With the platform's adder map, the 14-bit clk_cnt counter was a ripple of half adders, 5.8 ns at the
   slow corner against its 4 ns period. The flow leaves the adders to ABC with a 2 ns target.

Pump layout
-----------

Gate contacts among the strips
   At L = 0.15 um the kit's device generator puts every other gate contact above the diffusion, where the
   source and drain strips leave for their tracks. The first extraction merged vctrl, ps, dump and the
   supply into one net. Each finger of a minimum-length device is now drawn as a device of its own, which
   LVS merges again, and the layout script stops on any generated device with a gate contact above its
   strips.

Resistor wired across its body
   A resistor's two contacts lie at the same x, and ordering them by x sent the upper contact down across
   the body to the lower one's track. Both ends landed on one net and LVS found no resistor. The contacts
   are ordered by height.

Miller capacitor over the generator's size
   The kit's MIM generator draws at most 30 um a side and drew the 32 um Miller capacitor at 30 um without
   an error. The schematic holds four 16 um squares of the same area.

Tracks across the whole block
   With the trunks right of the widest unit rows every track crossed the block, and extraction gave 8.2 pF
   of wiring, 0.32 pF of it on the switch source ps and 0.30 pF on vctrl. The trunks now lie left of the
   rows, and nets that are neither ports nor capacitor plates take a jumper among their own pins.

Static phase error of the first extraction
   With the first drawn pump the spe bench read 139 ps at tt (1.30 V, code 0), against 5.2 ps on the
   schematic. Runs of the one worst point with parts of the extracted capacitance removed traced it to
   the first-stage outputs of the switch drivers (up_gate_b and its three twins): without their
   capacitors the error was 4.2 ps. The same capacitance put to ground, or 250 fF more on ps, ns and
   dump, left the schematic's 8 ps unchanged, and doubling or tripling the first stages helped little.
   The harm was coupling of 2 to 5 fF from those nets into vrep, vbnc, the DAC switch gates and the
   follower's bias, through metal3 jumpers 1 um apart that ran beside each other through the switch
   rows. The jumpers are now 2 um apart, the drivers sit next to the detector's trunks, and the DAC
   and replica switches have rows of their own. The same point reads 2.7 ps.

Static phase error over the control range on the drawn pump
   With the jumpers apart the whole spe bench read -37 ps at 0.40 V and +2 ps at 1.30 V at tt, and -48
   and +11 ps at ss_hot. The switch sources ps and ns carry 250 and 130 fF of array wiring, and the
   first-cut drivers' slow edges under the drawn loads let the make and break of each switch pair
   depend on vctrl. One-point runs (code 0, ss_hot and tt) of the extraction with the drivers scaled
   showed the spread across vctrl falling with stronger second stages and the whole curve moving with
   the dump drivers' strength. The drivers' first stages are now twice and their second stages three
   times the first cut, the down dump driver pulls down with two thirds of the down switch driver's
   width and the up dump driver pulls up with half of the up switch driver's. Spacing vctrl's tracks
   and more dump decoupling (up to 1.8 pF) changed the error by less than 2 ps.

Switch gate edges under the drawn wiring
   After the drivers were resized the spe bench still read -10.9 to 28.1 ps at ss_hot, -6.9 to 19.5 ps
   at tt and -2.4 to 16.0 ps at ff_cold, worst at 1.30 V and code 0. The spe bench's deck was run by
   hand at ss_hot, code 0, at 0.40 and 1.30 V with single parts of the extraction changed (three
   offsets a point, the zero from a parabola, within 1 ps of the bench), and the charge through each
   switch was integrated over a locked cycle. The error (ps) at the two control voltages was:

   .. list-table::
      :header-rows: 1

      * - Change to the extraction
        - 0.40 V
        - 1.30 V
      * - none
        - -11.5
        - 27.8
      * - dump node held at vctrl by an ideal source
        - -11.7
        - 26.9
      * - every wiring capacitor removed
        - 6.6
        - 8.6
      * - schematic pump in its place
        - 7.9
        - 7.4
      * - wiring of ps and ns removed
        - 0.7
        - 20.8
      * - couplings of ps and ns moved to ground
        - -8.5
        - 28.8
      * - wiring of the four switch gates and the drivers' first-stage outputs removed
        - 1.4
        - 12.4
      * - couplings of those nets moved to ground
        - -7.9
        - 17.3
      * - wiring of dump and vctrl removed
        - -10.9
        - 25.7
      * - down switches and their dump twins lvt
        - -13.3
        - 26.3
      * - every switch lvt, the pmos ones at L = 0.35 um
        - -16.8
        - 49.8
      * - dump gates made by a NOR and a NAND of the detector output and the main gate
        - 57.7
        - 37.8
      * - drivers' second stages twice and first stages 1.5 times larger
        - -3.3
        - 19.4
      * - drivers' second stages three times and first stages twice larger
        - -1.7
        - 16.0

   The follower is not the cause, and the error comes from the wiring on the switch gates together
   with the wiring on ps and ns. Between 0.40 and 1.30 V the up switch's charge in a cycle rose from
   55.8 to 59.6 fC and the down switch's fell from 59.6 to 55.0 fC. At the ends of the range a switch
   conducts only near the end of its gate swing, because its source sits close to the gate's rail:
   at 1.30 V ns rests at 0.80 V under a 1.71 V gate, and at 0.40 V ps rests at 0.91 V. The gate wiring,
   about a third of each gate's load, slowed the edges so much that each pair broke before it made, by
   up to 40 ps, and meanwhile the unit current went onto ps or ns and on to whichever switch closed
   first. The gate nets' couplings add to this, because they drive a gate up to 0.1 V past its rail
   just before its edge. The make-before-break gates removed part of the spread but moved the whole
   curve by 40 ps, and lvt switches did not help.

   The drivers' second stages are now three times and their first stages twice the sizes of the
   previous entry, which under the longer drawn gate nets (62 to 93 fF of wiring each) still gives
   faster edges. The dump drivers were centred again on the bench: the up dump driver pulls up with a
   third of the up switch driver's width and the down dump driver pulls down with 16 of the down
   switch driver's 18 um. The spe bench reads -12.8 to 14.3 ps at ss_hot, -10.2 to 9.9 ps at tt and
   -7.1 to 8.7 ps at ff_cold (signoff sim of 2026-12-21). The larger drivers alone, with the dump
   drivers as before, read -9.1 to 21.1, -6.0 to 15.0 and -2.9 to 12.7 ps. The 10 mismatch samples
   at tt read 9.1 to 19.5 ps. The error now rises with the code, and code 15 at 1.30 V is the worst
   point at ss_hot and ff_cold. The UP currents are unchanged, the pump bench's mismatch reads 0.340,
   0.358 and 0.288 %, and the idle admittance on vctrl moved by under 2 % from 1 kHz to 100 MHz.

Filter fit on the extracted pump
   The model and loop benches stopped at tt with "filter fit drove a part to zero or below". The
   extracted pump's admittance on vctrl turns negative above a few MHz (-43 uS at 30 MHz at tt), because
   its amplifier and follower tails are coupled to vctrl, and the fit ran over the whole table to
   100 MHz. The fit now stops at 30 MHz, and its check up to 10 MHz is unchanged.

Spur run still settling at tt
   With the extracted pump the spur bench's 44-cycle locked run at tt failed its own settling check (the
   125 MHz part fell from 67 to 56 uV over the window). The bench repeats such a run once at 88 cycles,
   which settles (-91.3 dBc). Under a fully loaded CI machine the repeat ran past the bench's 20-minute
   limit, which was raised to 45 minutes. That settling check later proved too loose and the repeat was
   removed (next entry).

Spur window still taking charge
   The 88-cycle spur run at tt passed its settling checks while its window still took about 0.13 fC a
   cycle (2.5 uV a cycle on the cycle means) and read -98.2 dBc; the settled lock point reads -95.2 dBc.
   The reference buffer's coupling capacitor started at rest and settled over about 40 cycles, moving the
   buffer's delay by 7 ps, and the pump's charge a cycle takes 5 to 20 cycles to settle, which the loop's
   slow pole then carried through the run. The buffer now starts at its running charge, the feedback edge
   is steered by the net charge for the first 20 cycles, the window must take at most 0.05 fC a cycle, and
   the 88-cycle repeat is gone.

Mismatch rows of the analog configuration
   signoff counts a row of the analog configuration only as met on the schematic while its bench holds
   cells with no layout, and the pump bench's bias and detector are not drawn. The analog configuration
   now has a testbench of the pump alone, whose bench sources take the detector's output resistance and
   edges and the bias cell's current and output impedance, so both rows count on the extraction.

Shorts that pass DRC
   The first extraction of the redrawn pump held vdd, vss, nb and vbnc in one net, and DRC was clean:
   shapes of two nets on one layer merge, so DRC sees no spacing to check. A quad's vdd track ran
   under the drops from the up switches to the channel, the amplifier's vdd track passed a via of
   the ring's vss tie, a bias link crossed a tap's via, and two risers 0.35 um apart overlapped. The
   script now stops if two tracks, a gate stub and a track, or two risers of different nets come
   closer than the spacing rules.

Taps tied through the substrate
   LVS reported devices that reached their net only through the substrate: the follower's p-tap line
   and the amplifier's inner tap line had no metal to vss, and the amplifier's tap ended 0.17 um short
   of the ring. Both are joined in metal1.

Strips taken past a gate contact
   The amplifier's nmos dummies and its cascode bias diode took their strips down in metal1 to the
   tap, past the bottom gate contacts, which lie 0.05 um from the strips. Those devices are drawn
   without bottom contacts.

Wiring near the MIM capacitors
   Bottom plates joined on metal3 and a via 0.6 um from a capacitor failed the rule that keeps other
   metal3 1.34 um from a MIM top plate, and the Miller capacitor's squares stood 1.0 um apart. The
   bottom plates are now wired through the generator's metal4 strips, the vias stand clear, and the
   squares are 1.4 um apart.

Switch source wiring after the redraw
   The first clean extraction carried 151 fF on ps and 103 fF on ns, against half of the previous
   drawing's 259 and 133 fF. Grouping the ps and ns units in the middle of their rows and narrowing
   the tracks to 0.2 um gave 143 and 77 fF, and moving the ps and ns tracks to the edge of their rows'
   track bands, with the tracks at 0.26 um, 142 and 77 fF. A Magic extraction of
   one source unit alone gives 4.8 fF on its two drain strips, so about 67 fF of ps is the units' own
   coupling to their gates and well. Dump, which had no such share, fell from 256 to 112 fF.

Models
------

Slow real-number model
   The first model took 33 CPU seconds for a 50 us run. Newton's last step fell below the precision of time
   and dropped into bisection, and edges were solved again across table kinks while the pump was on. The
   search stops on small steps and carries the phase remainder, and one event is taken every 16 oscillator
   cycles. The run takes under 2 s.

Icarus traps in the model
   vvp crashed on a queue declared inside an automatic task and on a cast of one character of a task's
   string input, and Icarus read the escape for a carriage return as the letter r. Queues sit at module
   scope, characters go through a byte, and a carriage return is compared as its code.

Second operating point of the bias cell
   ngspice's pseudo-transient operating point landed the bias cell on another solution (277.8 against
   271.9 uA). The block measurement accepts an operating point found by source stepping and fails a log that
   shows the pseudo-transient search.

Ill-conditioned filter fit
   An unscaled least-squares fit of R, C1 and C2 to the admittance on vctrl gave negative parts. The columns
   are scaled.

Runt detector output
   At ss_hot the detector's dn output is a runt pulse that peaks at about 1.0 V, and widths read at VDD/2
   gave a gain of 1.70. Widths are read on up and dnb, the outputs that gate the pump's switches onto vctrl.

Jitter
------

Coupled nodes in the edge estimate
   The first edge estimate of the divider chain read 10.8 ps an edge, 6 ps of it from the CML divider's
   clock inputs. Those nodes follow the tank through coupling capacitors, and a frozen operating point
   holds no capacitor current, so the current that slews them read as the bias resistor's alone. Nodes
   that follow their driver through a capacitor, bias nodes and the pairs' tails and sources are not
   timed, and a node whose slewing current reads under 0.1 uA is reported and left out.

Stack nodes in the edge estimate
   Holding the series node inside each TSPC and detector stack counted it as a timed node of its own at
   150 to 200 fs and kept the lower device's noise from the node that the stack drives. Series nodes are
   left free, and the divider chain reads 394 fs an edge.

Noise of the tank's MOS capacitors
   ``.noise`` gives the channel noise of the lvt MOS capacitors, whose drain and source are one node, as
   NaN. The devices' totals and the output stay finite, so the bench checks those columns only, and a
   device whose total is not finite fails the run.

Per-device noise
   ngspice writes each device's noise contribution only when the noise analysis is given its summary
   count (``noise ... dec 10 1k 30g 1``). Without it the grouping by source found no device. Every noise
   table is checked to add up to the output density within 2 %.

Reference edge run at its stop time
   The buffer and detector run with steps of at most 2 ps stopped with "timestep too small" at exactly
   its stop time, at both stop times tried. With 2.5 ps it finishes.

Output gates and modes
----------------------

Converter enable on the swinging node
   The first cml2cmos enable switch sat between the 42 kOhm feedback resistor and xo, where it saw the
   full swing. Its resistance moved with the swing and shifted the self-bias: at ss, 1.71 V and -40 C the
   2.0 GHz duty read 56.5 % and the chain divided only up to 4.75 GHz (div bench). The switch moved to the
   xin side, where the swing is small, and is lvt. The slow, cold row divides at 5.0 GHz again.

Gate flops too slow at ss_hot
   In the first outgate the falling-edge flop's output rose about 250 ps after the clock fell, inside the
   next high phase, and cut a 2.0 GHz pulse to 64.7 % of its half period at ss_hot (gates bench). The flop
   clock inverters are stronger, the forward path wider, and the outputs are inverters with a clear
   pull-up in place of NOR stacks. The shortest pulse reads 93.2 % there.

Converter start-up in the gate bench
   With the gates opened 4 ns after vco_en rose, the 2.0 GHz output gave a pulse of 79.9 % of its half
   period at tt, because cml2cmos needs about 9 ns before its duty is within 10 %. The bench waits 11 ns
   after power-up. The logic opens the gates only in lock, tens of microseconds after vco_en.

Forced tap after a power-down in trim
   A power-down during the gain trim left the calibration's forced tap at the low tap, so the next
   calibration started with one pclk at the low tap (logic bench, power_down case). The calibration
   holds the middle tap whenever it is inactive.

Sine reference duty in bypass
   With the 0.6 Vpp sine the bypass outputs read 43.8, 45.2 and 43.1 % duty at tt, ss_hot and ff_cold
   (bypass bench). The feedback resistor averaged the first stage's clipped output, so the input settled
   where that average equals the trip point, and a slow sine was sliced at trip point over VDD, about
   45 %. The input is now biased from a replica of the first stage with its input and output joined, and
   the duty reads 47.4 to 48.8 % with either reference form.

Reference rest at the edge threshold
   With the gates in the level above, the loop bench's pre-run stopped on "3 active reference edges at
   ref_in in the pre-run, 1 expected". ref_in rests at VDD/2 for its first 0.475 ns, which is also the
   threshold at which its edges are counted, and a few nanovolts coupled back from the circuit crossed it
   twice. The falling edges are counted only after the source has first risen above 0.75 VDD.

Static phase error from the gates' reference load
   The three gates' reference inputs and their wire added about 18 fF to the detector's reference node,
   which slowed its active edge: the static phase error at tt rose from 6.5 to 11.0 ps and its worst
   mismatch sample to 19.4 ps against 20 ps (spe bench). The buffer's output stage is 1.6 times wider
   (16 and 5 um) with its driver 1.5 times, and the figures read 6.5 ps and 14.6 ps again.
