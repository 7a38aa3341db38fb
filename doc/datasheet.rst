Dhole datasheet
===============

Dhole multiplies a 125 MHz reference by 32 to 4.0 GHz in an NMOS cross-coupled LC oscillator and divides
it to the system clocks at 2.0, 1.0 and 0.5 GHz. The charge pump holds its source and sink branches at
the output voltage with an error amplifier, and its current is Iu (14 + icode) with Iu = 20 uA at 1.8 V,
taken from a reference that is a fraction of VDD across a res_high_po resistor, so that Icp R tracks the
filter resistor. The loop filter is R = 8.66 kOhm, C1 = 51 pF and C2 = 1.71 pF (including the capacitance
that the cells bring to vctrl). The control logic pll_ctrl picks the band, measures the oscillator's gain
and sets icode, so the loop bandwidth holds near 2 MHz over bands, supply and corners.

Every figure in this datasheet names its source: the schematic, the extracted layout of the pump
(Magic's extraction, capacitance only), or the models fitted to such runs at the same corner. The pump
is the drawn block, and every bench that holds it simulates its extraction. The other cells are
schematics.
The corners are tt (tt, 1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, passives high) and ff_cold (ff,
1.89 V, -40 C, passives low).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - in
     - 125 MHz reference, 0.6 Vpp sine or CMOS square behind 50 Ohm. The falling edge is the active one.
   * - clk_2g0, clk_1g0, clk_0g5
     - out
     - system clocks, each for a 100 fF load. Each is held low while its gate is closed.
   * - clk_cnt
     - out
     - 250 MHz (VCO/16) for the frequency counter
   * - fb
     - out
     - 125 MHz feedback clock
   * - band[2:0]
     - in
     - oscillator band; a higher code is a lower frequency
   * - icode[3:0]
     - in
     - pump current code
   * - pfd_en
     - in
     - low holds the detector in reset and opens the loop
   * - force_sel[1:0]
     - in
     - 00 releases vctrl, 01, 10 and 11 force it to 0.25, 0.47 and 0.69 VDD
   * - bias_en, vco_en
     - in
     - bias and oscillator enables. vco_en also enables cml2cmos.
   * - out_gate0, out_gate1, out_gate2
     - in
     - gate enables of clk_2g0, clk_1g0 and clk_0g5, retimed in each gate on its own clock
   * - bypass
     - in
     - high selects the buffered reference at every gate. It may change only while the gates are
       closed.
   * - vdd, vss
     - supply
     - 1.8 V, 5 % either way

Control logic
-------------

pll_ctrl (``rtl/``) runs on the buffered reference divided by 2 and drives that 62.5 MHz clock out as
pclk, on which the APB master must run. The frequency counter is in the clk_cnt domain (VCO/16) and runs
freely. One strobe a window, synchronised into the clk_cnt domain, captures it, and each figure is the
difference of two successive captures, so adjacent windows share their boundary.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - buffered 125 MHz reference
   * - clk_cnt
     - in
     - VCO/16 for the frequency counter
   * - rst_n
     - in
     - asynchronous reset, released synchronously in each domain
   * - pclk
     - out
     - 62.5 MHz logic and APB clock. It runs while the rest is held in reset.
   * - psel, penable, pwrite, paddr[3:0], pwdata[7:0], prdata[7:0]
     - APB
     - register access on pclk, no wait states
   * - bias_en, vco_en, band[2:0], icode[3:0], pfd_en, force_sel[1:0]
     - out
     - analog controls, registered. Band and code change only with the loop open.
   * - out_gate[2:0], bypass
     - out
     - output gates and bypass select, registered, by the rules under Modes
   * - lock, cal_fail
     - out
     - status, also in STATUS

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x0
     - CTRL
     - 0 enable, 1 auto_recal, 2 manual
     - 0
     - enable starts the sequence and clearing it turns the analog blocks off. auto_recal restarts
       calibration on loss of lock. manual takes band and code from BAND and ICODE and skips calibration.
       The mode is taken once, when enable starts the sequence, so a write of manual while the sequence
       runs takes effect at the next enable. A read returns the bits as written.
   * - 0x1
     - BAND
     - 2:0
     - 4
     - band for manual mode. A read returns the band in use. The band changes only while the loop is
       open, so a write in lock takes effect at the next enable.
   * - 0x2
     - ICODE
     - 3:0
     - 6
     - pump code for manual mode. A read returns the code in use, and a write in lock takes effect at
       the next enable.
   * - 0x3
     - STATUS
     - 0 lock, 1 loss_of_lock, 2 cal_done, 3 cal_fail, 4 trim_saturated
     - 0
     - loss_of_lock is sticky and is cleared by writing 1 to bit 1. A new loss in the same cycle wins.
   * - 0x4
     - COUNT_LOW
     - 7:0
     - 0
     - low byte of the last window's count. A read latches the high byte.
   * - 0x5
     - COUNT_HIGH
     - 5:0
     - 0
     - high byte latched by the last read of COUNT_LOW
   * - 0x6
     - OUTPUTS
     - 0 out_en0, 1 out_en1, 2 out_en2, 3 bypass
     - 0x07
     - out_en0, out_en1 and out_en2 let clk_2g0, clk_1g0 and clk_0g5 pass. bypass puts the buffered
       reference on every enabled output. A write to CTRL never changes this register.

Calibration
-----------

After enable the sequencer turns on the bias and, 128 reference cycles later, the oscillator, and then
calibrates with the detector held in reset. The band search is a three-step binary search with vctrl
forced to the middle tap (0.47 VDD). Each step waits 64 cycles and counts clk_cnt over 256 reference
cycles, and the last step counts over 512, which is 3.9 MHz a count at the oscillator. The search keeps
the band whose middle-tap count lies nearest the target of 1024.

The gain trim then forces the low and high taps (0.25 and 0.69 VDD) in the chosen band and counts each
over 1536 cycles. The count difference D is proportional to the oscillator's gain and to VDD, and so is
the inverse of the pump current that the trim sets, because the pump's reference and the taps are
fractions of VDD. The code is

   icode = floor((2K + D) / 2D) - 14, with K = 1460,

held at 0 or 15 with trim_saturated set when the quotient leaves that range. If the target count lies
outside the two tap counts, the neighbouring band toward it is trimmed once more. Calibration fails
(cal_fail) when the target is still outside, when the search ends at band 0 or 7 with the target beyond
it, or when D is not positive. The loop then stays open with vctrl forced to the middle tap.

The middle tap is forced again for 320 cycles so that C1 settles, and the loop is released. Lock is
declared when the sum of the window counts' differences from the target stays within one count of its
value at the start of two successive windows of 256 cycles, and the sum is then cleared. Loss of lock
is flagged when the sum reaches two counts, one feedback cycle slipped.

After a loss with the loop left closed (auto_recal clear, or manual mode), lock stays low for 3N
windows, where N is the number of windows from the lock to the loss, and for at most 256 windows
(524 us). Two windows cannot see a slip below half a count a window (3.9 MHz at the oscillator), but a
slip that gathered two counts in N windows gathers two again in 3N. The sum goes on over the hold, and
each further slip of two counts flags loss of lock again and starts a new hold, with N counted from the
previous one. Lock returns when a hold ends with the sum still within one count, and the sum is then
cleared. A slip slower than two counts in 256 windows (about 61 kHz at the oscillator) can therefore
raise lock for at least 128 windows between holds of 256. A recalibration or an enable clears the hold,
so the lock after them keeps the two-window rule and the lock-time budget. With auto_recal set, every
loss, including one flagged during a hold, restarts calibration.

.. list-table:: Lock time from enable
   :header-rows: 1

   * - Step
     - Reference cycles
     - us
   * - Bias and oscillator start
     - 128
     - 1.0
   * - Band search, 2 x (64 + 256) + (64 + 512)
     - 1216
     - 9.7
   * - Gain trim, 2 x (64 + 1536), then 320 at the middle tap
     - 3520
     - 28.2
   * - Acquisition after release
     - 190
     - 1.5
   * - Lock detection, 2 x 256
     - 512
     - 4.1
   * - Total
     - 5566
     - 44.5

The trim sets the product of pump current and oscillator gain from counts over a fixed 1536 reference
cycles, so the loop bandwidth it sets is proportional to the reference frequency. Across 3.90 to 4.10
GHz, with the reference at f/32, the code and the bandwidth move by 2.5 % either way of their values at
4.00 GHz. The logic has no frequency standard other than the reference, so this is not scaled out. The
bandwidth budget after trim is summed below, worst case, and the model bench's bandwidth rows include
every term, since they trim each band with the reference at f/32 and take the local gain at every lock
point (see Corner tables).

.. list-table:: Bandwidth after trim
   :header-rows: 1

   * - Term
     - Share (%)
   * - Local gain against the trim chord at the lock point
     - 10
   * - Count quantisation, two counts in a difference of at least 55
     - 3.6
   * - DAC half step at the lowest code
     - 3.6
   * - Pump current droop at the lock point
     - 3
   * - Mirror ratio and resistor matching
     - 2
   * - Reference frequency across 3.90 to 4.10 GHz
     - 2.5
   * - Total
     - 24.7 (limit 25)

The first term is the plan's target. The oscillator's chord error is 17 to 24 % at the three corners
(see Corner tables and the pending list), so the sum does not bound the bandwidth by itself, and the
bandwidth rows of the model bench are what meet the limit.

Modes
-----

The three system clocks pass through a gate ahead of each output buffer. In normal operation a gate
opens one pclk cycle after lock rises in the run state, if its out_en bit in OUTPUTS is set, and the
output then gives whole pulses within about two of its periods. Before lock, during calibration and
after power-down the outputs are held low, so no calibration frequency (up to about 4 % above 4.0 GHz
at the oscillator) reaches the system.

Each gate (outgate) holds a static NAND mux that selects the divider tap, or the buffered reference in
bypass, and two static flops that retime the enable from the logic on the selected clock: the first on
its rising edge, the second on its falling edge. The enable at the buffer therefore changes only while
the clock is low, and a gate can neither cut a pulse nor add one, whatever the phase of the enable. The
buffer's first stage is the NAND of the clock and that enable. Both flops are cleared while neither
vco_en nor bypass is high, which is when the selected clock is stopped, so the gates come up closed.

The sequencer orders every mode change behind closed gates. The counts below are pclk cycles (16 ns).

.. list-table::
   :header-rows: 1

   * - Event
     - Sequence
   * - out_en bit written
     - the gate follows one cycle after the write
   * - Loss of lock with auto_recal set
     - the gates close one cycle after lock falls, and pfd_en falls and forcing starts six cycles
       later. Without auto_recal the gates stay closed until lock returns.
   * - CTRL.enable cleared
     - the gates close one cycle after the write, and bias_en, vco_en, pfd_en and force_sel clear six
       cycles later. With the gates already closed for four cycles, as in calibration, they clear two
       cycles after the write.
   * - OUTPUTS.bypass written
     - the gates close one cycle later, bypass switches five cycles after they close, and they reopen
       five cycles after the switch, so the outputs stay low for 10 cycles (160 ns). With the gates
       already closed, bypass switches one cycle after the write.

In bypass the buffered reference drives every enabled output, through calibration, loss of lock and
power-down alike, for test and for a system that runs before lock. Power-down clears every analog
enable. The reference buffer and the logic's divide-by-2 for pclk stay on, because the APB master runs
on pclk, and cml2cmos, whose self-biased inverter is class A, opens its feedback on vco_en.

A part pushed out of its range while locked keeps lock high until the counter sees the slip, about
three windows, and its outputs pass meanwhile. The logic bench's drift case gives the largest such
offset, 0.71 %, and every other case passes no period more than 0.0004 % off.

.. list-table:: Modes (gates bench: schematic gates, buffers and clock path stepped over 16 phases of
   every output; powerdown and bypass benches: whole transistor level with the extracted pump; logic
   bench: real-number model; clean-clone CI run of 2026-12-22 on commit 15c0a7e)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Shortest output pulse at any mode change, share of its half period (%)
     - at least 90
     - 94.8
     - 93.2
     - 95.8
   * - The same in bypass, share of the reference's half period (%)
     - at least 90
     - 97.0
     - 95.8
     - 97.6
   * - Open windows with a missed pulse, edges while closed
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Supply current in power-down, reference applied (mA)
     - at most 0.5 (target)
     - 0.169
     - 0.162
     - 0.281
   * - of which the reference buffer and detector (mA)
     -
     - 0.060
     - 0.063
     - 0.061
   * - of which the divider chain (mA)
     -
     - 0.109
     - 0.096
     - 0.218
   * - Output frequency in bypass, lowest and highest (MHz)
     - 124.9 to 125.1
     - 124.98, 125.00
     - 124.99, 125.00
     - 125.00, 125.00
   * - Output duty in bypass, lowest and highest, square or 0.6 Vpp sine reference (%)
     - 45 to 55
     - 48.1, 48.3
     - 47.4, 47.7
     - 48.5, 48.7
   * - Largest offset of an output period passed outside bypass (%)
     - at most 1
     - 0.71
     -
     -

The divider chain's power-down current flows in the TSPC stages whose clock rests high: an internal
node is left floating, leaks toward mid-supply and holds a path from supply to ground open, about
42 uA a stage at tt. The other groups (bias, pump, oscillator, output gates) draw under 3 uA each.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Function
   * - bias
     - en nb_vco nb_div nb_c2c iref vdd vss
     - constant-gm core with start-up; sinks 100, 50 and 50 uA from the oscillator, CML divider and
       converter, and 20 uA x VDD/1.8 V from the pump
   * - refbuf
     - ref_in ref_out vdd vss
     - AC-coupled inverter biased at its own trip point by a replica, and two inverters
   * - pfd
     - ref fb en up upb dn dnb vdd vss
     - static tristate detector of NAND flip-flops, 150 ps reset delay
   * - pump
     - up upb dn dnb icode0..3 iref vctrl vdd vss
     - current-steering pump with replica branch, rail-to-rail error amplifier and 4-bit DAC on 14
       fixed units. The switches' idle current goes to a node that a class-AB follower holds at vctrl.
   * - lpf
     - vctrl vss
     - R, C1 and the discrete part of C2
   * - vforce
     - vctrl sel0 sel1 vdd vss
     - 4 kOhm ladder with transmission gates onto vctrl
   * - vco
     - tp tn tc vctrl band0..2 en ibias vdd vss
     - NMOS pair, PMOS tail into the coil's centre tap, AC-coupled nfet_01v8 varactors in four slices
       biased by followers that track each slice's C-V midpoint over temperature, thick-oxide native
       fixed capacitance, 3-bit MIM bank
   * - cmldiv
     - inp inn op on ibias vdd vss
     - CML divide-by-2, AC-coupled from the tank
   * - cml2cmos
     - inp inn en out ibias vdd vss
     - differential stage into a self-biased inverter and an output inverter. With en low the
       feedback opens and the nodes rest, so it draws no class-A current.
   * - tspcdiv
     - clk q qb vdd vss
     - TSPC divide-by-2
   * - outgate
     - pll ref bypass en vco_en clk pass vdd vss
     - static NAND clock mux, and two static flops that retime en on the rising and then the falling
       edge of the selected clock. Both flops are cleared while neither vco_en nor bypass is high.
   * - outbuf
     - in en out vdd vss
     - NAND of the clock and its enable, then a tapered inverter chain into 100 fF

The coil is a pi model of 1.2 nH differential with Q = 11 at 4 GHz and 60 fF to the substrate at each
end. It is not a drawn block.

Pump layout
-----------

The pump is the drawn block. ``layout/pump.tcl`` draws it in Magic, and ``make layout`` writes
``build/layout/pump.gds``. Every device comes from the kit's generator and is placed by the centre of
its diffusion. Its source and drain strips drop by via onto metal2 tracks that run along its row at
offsets written for that row (a few small devices instead run a strip on metal1 to a tap), and its
gate bar goes to a track above or below the row. Metal3 risers, each written for one net, join the
tracks of different rows. Gate contacts of minimum-length
devices alternate between the two ends, so those devices carry a bar at each end joined by a rail
at one side. The script stops if two tracks of different nets, a gate stub and another net's track,
or two risers of different nets come closer than the spacing rules allow, and if the cell holds fewer
instances than it placed.

The block is 189 um by 167 um. The source array fills the top and the sink array the bottom, and
between them stand the error amplifier on the left, the switch column in the middle and the dump
follower below the column.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Source units (W/L 40/3, 48 and 2 spares)
     - five rows of ten, a dummy at each end of every row; every unit has its twin turned about the
       array's centre, and the 14 ps units sit together in the middle of the rows beside the middle one
   * - Sink units (W/L 16/4, 43 and 2 spares)
     - three rows of 15 in the same way, with the bit-0 unit at the centre
   * - Error amplifier
     - folding sources and tail (two rows of pmos units), the pmos pair in ABBA order with lvt
       dummies, the nmos pair in ABBA order with dummies, its cascodes and the sink mirror (one row of
       nmos units), all inside a p-tap ring strapped in metal1 and tied to vss on each side
   * - Switch column
     - the up switch and its dump twin face the down switch and its dump twin across one channel that
       holds vctrl and dump on metal3; each driver's output device stands beside its switch, the up
       drivers' nmos halves in the row above and the down drivers' pmos halves in the row below; the
       DAC bit slices (icb inverter, bit switch, dump switch) and the replica switches lie to the left
   * - Dump follower
     - pmos pair and class AB stage, nmos pair and sinks, bias and output devices in three rows
   * - MIM capacitors
     - the Miller capacitor (four 16 um squares) over the amplifier's pmos pair and folding sources,
       the follower's two 27 um capacitors over the sink array's right half, and the dump decoupling
       beside the column; each bottom plate is wired through the generator's metal4 strip
   * - Ports
     - up, upb, dn, dnb and icode0 to icode3 on metal4 and vdd, vss and iref on metal3 at the top
       edge, vctrl on metal4 at the right edge

The four switch drivers are alike again: each dump driver has the size of the driver of its switch.

``signoff run signoff/pump.toml`` checks the layout against the kit's DRC decks, matches it to the
schematic (185 devices and 12 ports) and simulates the pump bench on the extraction, capacitance only,
at the three corners and 20 mismatch samples each. In that configuration the pump is the only cell,
and its testbench (``benches/pump_alone.sp``) drives it from bench sources in place of the detector and
the bias cell, as listed below. In ``signoff/dhole.toml`` the pump carries its layout, so every bench
that holds it (pump, spe, spur, loop and model) simulates the extraction, and its pump bench
(``benches/pump.sp``) keeps the schematic bias cell and detector as drivers. Both pump testbenches
take their code sequence and measurement from ``benches/pump_measure.inc``.

.. list-table::
   :header-rows: 1

   * - Pump input
     - Bench source
     - Taken from
   * - up, upb, dn, dnb
     - 333 Ohm high and 158 Ohm low, edges of 86 to 94 ps (10 to 90 %) at the pins, 0.24 ns reset
       pulse with up and dn both high
     - detector schematic at tt driving the extracted pump: 333 and 158 Ohm, edges of 75 to 108 ps
   * - iref
     - 0.99 times the current of the bias cell's res_high_po reference resistor at VDD/2, with
       704 kOhm and 18.4 fF
     - bias cell schematic at tt at the pump's mirror voltage (0.567 V)

The bias cell gives 19.49, 15.56 and 24.43 uA into the pump at tt, ss_hot and ff_cold, which is 0.1 %
and 0.8 % more and 0.3 % less than the bench source, because the source follows supply, temperature
and the resistor corner as the bias cell does. The bias cell's own mismatch is not in the samples of
this testbench.

The figures below are from ``signoff run signoff/pump.toml`` of 2026-12-22 (area) and
``python3 tools/net_wiring.py build/extracted/pump.spice`` on the extraction of the same layout
(wiring capacitance, every capacitor that Magic extracts on the net, couplings included). The
previous drawing's area is from ``signoff run signoff/pump.toml`` of 2026-12-21, and its wiring from
the same tool on its extraction, run on 2026-12-22 before the redraw.

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous drawing
     - This drawing
   * - Area (pump.area_um2)
     - 146,139 um2
     - 31,497 um2
   * - Wiring capacitance, all nets
     - 5.75 pF
     - 4.70 pF
   * - ps
     - 259 fF
     - 142 fF
   * - ns
     - 133 fF
     - 77 fF
   * - dump
     - 256 fF
     - 112 fF
   * - vctrl
     - 167 fF
     - 84 fF
   * - up and down switch gates
     - 62 to 93 fF
     - 25 to 35 fF

The area is 2.4 times the device area (10,172 um2 of MOS gate, 2,707 um2 of MIM and 4 um2 of
resistor, ``tools/device_area.py``), with the MIM capacitors over devices. Of the wiring on ps, about
67 fF is the coupling of the 14 source units' own drain strips to their gates and well (a Magic
extraction of one unit gives 4.8 fF a unit), and the same holds for ns.
Magic extracts every finger as a transistor, and ``tools/reduce_extraction.py`` deals the fingers
back to the schematic's 185 transistors with their shares of the extracted junction areas, keeping
every capacitor. That netlist is what the benches simulate (``extracted`` in both configurations).

.. image:: plots/pump_layout.png

The plot is drawn by ``tools/layout_png.py`` from ``build/layout/pump.gds`` with KLayout.

Models
------

The model bench (``benches/model.py``) first measures the blocks at its corner from the schematic
netlists and the pump's extraction: the oscillator's frequency in every band at fixed control voltages, the pump's source and sink
current at every code over 0.40 to 1.30 V, the pump's output admittance with the switches off, UP held
and DN held from 10 kHz to 100 MHz, the filter and every other cell's admittance on vctrl, the forcing
taps and their source resistance, the detector's reset pulse and gain, and the divider's delay. Both
models take their parameters from these runs, and no result is shared between benches or corners.

The real-number model (``model/``) holds each analog block in SystemVerilog. Between detector edges the
pump current is constant, so the filter is advanced in closed form and the oscillator's next edge is
found from its phase. It asserts that vctrl stays within 0.40 to 1.30 V in lock, that band and code
change only with the loop open, and that UP and DN are never both high for longer than the reset pulse.
Each counter capture carries a random one-count error from a fixed seed. A calibration of 50 us runs in
about two seconds.

The linear model (``dhole/linear.py``) is the sampled loop in the phase domain: the pump current at the
lock point, the filter with the pump's measured admittance in parallel, the oscillator's local gain, the
divider delay and the sample-and-hold of the detector. The bandwidth is the open-loop unity-gain
crossover and the phase margin is read there. Every band is forced and trimmed as calibration would trim
it, with the count difference at its true value and up to two counts either way, and the lock point is
swept over the part of the band that the search can select. The cross-temperature figures calibrate at
one end of the temperature range with the other blocks at the corner's temperature, move the oscillator
to the other end with the codes frozen, and read the control voltage at lock and the bandwidth there.

Corner tables
-------------

The figures in these tables were made by the clean-clone ``.ci/run`` of 2026-12-22 on commit 15c0a7e,
whose ``signoff run`` of ``signoff/dhole.toml`` and ``signoff/pump.toml`` ran every bench at the rows'
corners and samples, with the drawn pump's extraction (junction areas dealt to drain and source by net)
and the other cells as schematics. The pump alone (``signoff/pump.toml``) figures other than its
rows were not retaken from that run's logs and are from ``make cpu`` of the same day, before the output
gates were added. That bench holds no cell that the gates changed. The oscillator and divider benches hold no
drawn cell; their rows read the same as in the runs of 2026-12-21 that the oscillator's figures below
come from. Limits are the specification's, and a target is the plan's figure for a block that the
specification does not bound.

Oscillator (vco bench, schematic, with the bias cell and the CML divider as load)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Lowest band edge (GHz)
     - at most 3.90
     - 3.810
     - 3.779
     - 3.841
   * - Highest band edge (GHz)
     - at least 4.10
     - 4.155
     - 4.161
     - 4.142
   * - Smallest band overlap (MHz)
     - at least 20
     - 72.7
     - 73.1
     - 68.0
   * - Kvco magnitude, lowest and highest (MHz/V)
     - 95 to 160 (target)
     - 94.1, 153.6
     - 109.1, 159.1
     - 87.4, 143.0
   * - Local Kvco against the trim chord (%)
     - 10 (target)
     - 24.0
     - 17.1
     - 22.6
   * - Largest band step (MHz)
     - 50 (target)
     - 41.2
     - 46.3
     - 35.5

At ff, 125 C and 1.71 V with low passives the lowest band edge is 3.829 GHz (the project's row
vco_low_edge_fast_hot in the same run).

Divider chain (div bench, schematic) and pump (pump bench of ``signoff/pump.toml``, extracted pump
driven by bench sources, and of ``signoff/dhole.toml``, the same pump driven by the schematic bias cell
and detector)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Divide-by-32 fmax (GHz)
     - at least 4.5
     - 5.0 or more
     - 5.0 or more
     - 5.0 or more
   * - Duty of 2.0 GHz, lowest and highest (%)
     - 45 to 55
     - 48.3, 48.7
     - 47.9, 48.4
     - 49.2, 49.4
   * - Duty of 1.0 GHz (%)
     - 45 to 55
     - 49.5, 49.7
     - 49.7, 50.0
     - 50.0, 50.2
   * - Duty of 0.5 GHz (%)
     - 45 to 55
     - 49.8, 49.9
     - 49.8, 50.0
     - 50.1, 50.1
   * - UP/DN mismatch, every code, 0.40 to 1.30 V, pump alone (%)
     - at most 2
     - 0.377
     - 0.510
     - 0.359
   * - Worst of 20 mismatch samples, pump alone (%)
     - at most 2
     - 0.747
     - 0.845
     - 0.724
   * - UP/DN mismatch, with the bias cell and detector as drivers (%)
     - at most 2
     - 0.377
     - 0.521
     - 0.359
   * - Worst of 20 mismatch samples, with the drivers (%)
     - at most 2
     - 0.960
     - 1.058
     - 0.966
   * - UP current at code 0, 8 and 15, vctrl 0.70 V, pump alone (uA)
     -
     - 271, 427, 559
     - 215, 339, 444
     - 341, 537, 704

The pump current follows VDD over the reference resistor, so it is lower at ss_hot (1.71 V, passives
high) and higher at ff_cold. The samples with the drivers also hold the bias cell's and detector's own
mismatch, and each testbench draws the pump's devices in its own order. On the previous drawing of the
pump, before its extraction's junction areas were dealt by net, the pump alone read 0.339, 0.348 and
0.280 % (signoff run of 2026-12-21). On the schematic pump the mismatch was 0.103, 0.265 and 0.124 % and
the worst samples 0.708, 0.716 and 0.717 %. The divider sweep stops at 5.0 GHz. At ss, 1.71 V and -40 C
(the project's row divider_fmax_slow_cold) the chain also divides at 5.0 GHz, and its duty cycles are
46.8 to 49.4 %. The duty figures are taken at the buffers' outputs through the output gates.

Static phase error (spe bench: schematic reference buffer, detector, filter and bias with the extracted
pump in lock, the offset found where the net charge a cycle is zero, at codes 0, 6 and 15 and at 0.40,
0.85 and 1.30 V)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Worst static phase error (ps)
     - at most 20
     - 6.5
     - 10.7
     - 7.0
   * - Range over vctrl and code, lowest and highest (ps)
     -
     - -3.5, 6.5
     - -6.9, 10.7
     - 0.7, 7.0
   * - Worst of 10 mismatch samples (ps)
     - at most 20
     - 14.6
     -
     -

The error rises with vctrl and with the code at every corner, except that it falls by a few tenths of a
ps from 0.40 to 0.85 V at code 0 at tt and ff_cold, and from code 6 to code 15 at 1.30 V at ss_hot. At
tt and ff_cold the worst point is 1.30 V at code 15, and at ss_hot it is 1.30 V at code 6. The worst of
the 10 samples at tt reads 14.6 ps, which meets the row by 5.4 ps. The output gates' reference inputs
load the detector's reference node in this bench as in the level above. A point's figure moves by about 0.2 ps for each ps
by which its first bracket of offsets is moved (Design failures, Static phase error bench, steered
form), so the bench resolves a point to a few tenths of a ps. On the previous drawing of the pump,
before its extraction's junction areas were dealt by net, the figures were 10.2, 14.3 and 8.7 ps and
19.5 ps over the samples (2026-12-21). On the schematic, with the earlier driver sizes, the worst
figures were 5.2, 12.0 and 6.8 ps and 14.0 ps over the samples. The drawn wiring on the switch gates
slows their edges, and near the ends of the control range a switch pair then breaks before it makes and
leaves the unit current on ps or ns. The switch drivers are sized to keep that gap short (Design
failures, Switch gate edges under the drawn wiring).

Loop dynamics and calibration (model bench: block measurements at the corner from the schematic
cells and the extracted pump, then the linear model and the real-number model)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Lowest loop bandwidth, every band trimmed (MHz)
     - at least 1.5
     - 1.91
     - 1.86
     - 1.99
   * - Highest loop bandwidth (MHz)
     - at most 2.5
     - 2.23
     - 2.26
     - 2.33
   * - Lowest phase margin (degrees)
     - at least 55
     - 67.5
     - 66.6
     - 66.8
   * - Lock time from enable, worst of 3.90, 4.00 and 4.10 GHz (us)
     - at most 50
     - 46.3
     - 46.3
     - 46.3
   * - Control voltage at lock after the temperature move, lowest (V)
     - at least 0.40
     - 0.687
     - 0.624
     - 0.711
   * - The same, highest (V)
     - at most 1.30
     - 1.019
     - 1.014
     - 1.059
   * - Loop bandwidth after the move, lowest (MHz)
     - at least 1.5 (stretch)
     - 1.78
     - 1.71
     - 1.90
   * - Loop bandwidth after the move, highest (MHz)
     - at most 2.5 (stretch)
     - 2.41
     - 2.79 (missed)
     - 2.36
   * - Oscillator drift at fixed codes, -40 to 125 C, 0.40 to 1.30 V (MHz)
     - 7 (target)
     - 5.1
     - 12.5 (missed)
     - 4.9

Lock takes 44.1 us at 4.10 GHz, 45.2 us at 4.00 GHz and 46.3 us at 3.90 GHz at every corner. The
pump's output admittance is measured with the switches off, UP held, DN held and both on. The bandwidth
and phase-margin figures put the off and both-on admittances in parallel with the filter, weighted by
the share of the cycle that each lasts in lock (the reset pulse for both on, about 3 % of the reference
period). With the weighted admittance the phase margin is at least 66.6 degrees, so the error amplifier
has no compensation beyond its own.

On the schematic the pump looked like 0.38 pF at 1 MHz with the switches off. The extracted pump looks
like 0.41 pF, and its conductance is negative and grows large above a few MHz (-6 uS at 10 MHz and
-35 uS at 30 MHz at tt), because its amplifier and follower tails are coupled to vctrl. The filter fit
stops at 30 MHz for that reason, and the fitted C2 is about 2.0 pF against the filter's 1.71 pF design
value.

Closed loop (loop bench, schematic cells with the extracted pump, two-run form after a 200 ps step)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Preset band, icode and vctrl (V)
     -
     - 3, 4, 0.742
     - 2, 4, 0.916
     - 3, 5, 0.812
   * - Settling run length (reference cycles)
     -
     - 124
     - 137
     - 105
   * - Largest phase error, last 8 cycles of the settling run (ps)
     - at most 100
     - 7.6
     - 3.3
     - 4.1
   * - Largest difference from the real-number model, share of the step (%)
     - at most 20
     - 5.7
     - 6.5
     - 6.0
   * - Transistor run: phase error's fall over the ten cycles, its move in the open-loop pre-run (ps)
     - fall at least 50 more than the move (bench)
     - 117.6, 5.8
     - 110.6, 10.5
     - 122.2, -4.3
   * - Supply power in lock, transistor run (mW)
     - at most 35 at tt
     - 18.3
     - 15.7
     - 22.2
   * - Duty of the three outputs, lowest and highest, transistor run (%)
     - 45 to 55
     - 48.0, 49.8
     - 47.8, 50.0
     - 48.5, 50.1
   * - CPU time: blocks, settling run, transistor run (s)
     -
     - 176, 195, 464
     - 174, 181, 370
     - 192, 136, 412

The preset comes from fixed-vctrl oscillator runs near the lock point of the band and code that
calibration would choose. The settling run lasts until the real-number model from the same start is
within 5 ps of its final value, plus the 8 cycles that the lock rows read. Before the ten-cycle
transistor run, a pre-run of the same cells from the same preset holds the loop open for ten cycles. In
both runs every whole feedback period must hold exactly 16, 8 and 4 rising edges of clk_2g0, clk_1g0
and clk_0g5. The closed loop's final phase error must lie at least 50 ps below both its start and the
open-loop path at the same time, so that the oscillator's own drift from the preset cannot pass for a
correction. The figures of this table and the next are from the loop bench of the CI run named above, and its
CPU times are those of a machine loaded by the whole sign-off.

Outputs and power (loop bench, the ten-cycle transistor run of every cell, the pump extracted, each
output loaded by 100 fF)

.. list-table::
   :header-rows: 1

   * - Output
     - Figure
     - tt
     - ss_hot
     - ff_cold
   * - clk_2g0
     - Frequency (MHz), duty (%)
     - 2003.6, 48.0 to 48.3
     - 2003.4, 47.8 to 48.4
     - 2003.6, 48.5 to 48.8
   * - clk_1g0
     - Frequency (MHz), duty (%)
     - 1001.8, 49.4 to 49.6
     - 1001.7, 49.6 to 50.0
     - 1001.8, 49.9 to 50.1
   * - clk_0g5
     - Frequency (MHz), duty (%)
     - 500.9, 49.7 to 49.8
     - 500.9, 49.8 to 49.9
     - 500.9, 50.0 to 50.1
   * - all three
     - Integrated jitter, 10 kHz to 62.5 MHz (ps rms, estimate)
     - 0.231
     -
     -

The frequencies are means over the last 8 of the ten cycles, while the loop pulls in the 200 ps step,
so they sit about 0.18 % above 32, 16 and 8 times the reference. In lock they are those multiples exactly,
since the transistor run keeps the count of 32. The duty range covers every cycle of the same window.
The jitter estimate is taken at the oscillator (see Jitter) and is only given at tt. The outputs carry
it through their dividers; the edge noise of their own dividers and buffers is not in the estimate.

.. list-table::
   :header-rows: 1

   * - Supply group
     - Cells
     - tt (mW)
     - ss_hot (mW)
     - ff_cold (mW)
   * - Oscillator
     - vco
     - 7.61
     - 6.01
     - 10.11
   * - Divider chain
     - cmldiv, cml2cmos, four tspcdiv
     - 4.30
     - 4.10
     - 4.62
   * - Output gates and buffers
     - three outgate, three outbuf into 100 fF
     - 3.27
     - 3.00
     - 3.57
   * - Pump
     - pump (extracted)
     - 2.54
     - 2.03
     - 3.24
   * - Reference and detector
     - refbuf, pfd
     - 0.46
     - 0.44
     - 0.50
   * - Bias
     - bias, vforce
     - 0.13
     - 0.11
     - 0.15
   * - Total of the transistor run
     -
     - 18.31
     - 15.67
     - 22.20
   * - Control logic, estimated, not in the total above
     - pll_ctrl (routed layout, flow's power report)
     - 1.39
     - not run
     - not run
   * - Total with the control logic's estimate
     -
     - 19.70
     - not run
     - not run

Each group's supply pins are fed through a 0 V meter in a copy of the level above that the loop bench
writes, and the groups add up to the supply's power within 1 %. pll_ctrl is not in the transistor
run. Its row is the flow bench's estimate from OpenROAD's report_power on the routed layout at the
typical library (tt_025C_1v80, 1.80 V and 25 C, nominal RC extraction), with the clocks as in lock:
clk_ref 125 MHz, pclk 62.5 MHz and clk_cnt 250 MHz. The activity is OpenSTA's default: 0.1 transition
a period of the fastest clock (4 ns) with a duty of 0.5 at every data input, carried through the
logic and its registers, and the clocks at their own rates. Leakage is 0.01 uW of it, and the clock
trees and registers take most of the rest. The same report gives 1.11 mW at the slow library
(ss_100C_1v60) and 1.61 mW at the fast one (ff_n40C_1v95), which are not the ss_hot and ff_cold
corners. The figures are from the flow bench of the CI run named under Corner tables.

Logic (logic bench, Icarus with the real-number model; no corner bears on it)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Failed cases of the self-checking bench
     - 0
     - 0
   * - Unknown outputs after reset, pclk included
     - 0
     - 0
   * - cal_fail raised for a reference that no band reaches
     - 1
     - 1
   * - Largest frequency offset of an output period passed outside bypass (%)
     - at most 1 (project row)
     - 0.71

The figures are from the logic bench of the CI run named under Corner tables. The bench runs 40 cases
around the real-number model and the Icarus reset test. After a loss with the loop left closed, lock
stayed low over 64 windows with the oscillator 4 MHz past the range and over 160 windows at 0.5 MHz,
and it returned 42 windows after the 0.5 MHz drift was removed (case slip_0m5). With auto_recal set
during such a hold, the next slip recalibrated and lock followed 44.1 us later. A write of CTRL.manual
in any phase of a calibrated sequence left the calibration's codes in place until the next enable. The
reset test reads every address after each of its three reset releases. The cases outputs, bypass and
power_down and the drift case run the model's gated output clocks (see Modes) and check every pulse.

Logic place and route
~~~~~~~~~~~~~~~~~~~~~

pll_ctrl is placed and routed on sky130hd by the stock OpenROAD-flow-scripts from ``flow/config.mk``.
The flow bench extracts the routed layout afresh with the kit's OpenRCX rules for each corner and times
it one library corner at a time against ``flow/pll_ctrl.sdc``: the slow corner is ss_100C_1v60 with the
maximum RC extraction and the fast corner ff_n40C_1v95 with the minimum. Every cell and net delay
carries a 5 % derate, early and late, and clocks have 0.2 ns of setup and 0.05 ns of hold uncertainty.

clk_ref is 8 ns, and pclk is generated from it at 16 ns behind its root buffer. clk_cnt is timed at
3.7 ns: it is 4.0 ns in lock, but the band search takes it to VCO/16 of the highest band edge, about
4.16 GHz (3.85 ns). pclk also leaves at its port as a forwarded clock, pclk_out, generated from clk_ref
through the divider and the port's buffer, and the APB delays count from it: psel, penable, pwrite,
paddr and pwdata arrive 0.5 to 5.0 ns after its edge, and prdata must be valid 5.0 ns before the next
one and hold for 0 ns. The control outputs count their 4.0 ns from the mean pclk arrival at the
registers. The mark toggle and the capture bus cross between pclk and clk_cnt under a maximum delay of
one period of the receiving clock, as does the release of the clk_cnt reset synchroniser. The release
of rst_ref_n into the pclk reset synchroniser keeps its recovery check and has no removal check,
because the divider holds pclk low while rst_ref_n is low and as it rises. The bench counts check_setup's
findings (unclocked registers, unconstrained endpoints and the rest), loaded nets without parasitics
and instances with a supply pin on no net at the slow, fast and typical corners, and fails on any. The
figures are from the flow bench of the CI run named under Corner tables, on the routed layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast
   * - Worst setup slack (ns)
     - at least 0
     - 0.247
     - 2.474
   * - Worst hold slack (ns)
     - at least 0
     - 0.476
     - 0.147
   * - Slew, capacitance and fanout violations
     - 0
     - 0
     - 0
   * - Antenna violations
     - 0
     - 0
     - 0
   * - Unclocked registers, unconstrained endpoints, other check_setup findings
     - 0
     - 0, 0, 0
     - 0, 0, 0
   * - Loaded nets without parasitics
     - 0
     - 0
     - 0
   * - Instances with a supply pin on no net
     - 0
     - 0
     - 0

The detailed router ends with no DRC violation, so flow.violations is 0. The typical corner
(tt_025C_1v80, nominal RC), which gives the power estimate, reads 1.871 ns of setup and 0.243 ns of
hold slack and no finding. The block holds 2512 cells, fill and tap cells aside, in a core of 57,916
um2 at 40.0 % utilisation, with the output gates' control and the OUTPUTS register. The paths with the
least slack were named on the run before that addition: the counter's carry at the slow corner, from
cycles[0] through eight gates to cycles[13], for setup, and the read pipeline's step from read_pipe[2]
to read_pipe[3] on pclk at the fast corner, for hold. They were not traced again. The flow took 7.1
minutes on two cores (12.2 CPU minutes) in that earlier run, and the three corner reports 14 seconds
more.

Reference spur
--------------

The spur bench (``benches/spur.py``) finds the lock point for 4.0 GHz at its corner from oscillator runs
of the oscillator's schematic, with the bias cell and the CML divider as load: the band whose middle-tap frequency
lies nearest 4.0 GHz, the pump code that the gain trim sets from the frequencies at the two outer taps,
and the control voltage at 4.0 GHz, bracketed by two runs 50 mV either side. The oscillator's gain is
the local slope there, from a parabola through the three measured points nearest the lock point.

The same band and code are also run with vctrl at each end of the control range, 0.40 and 1.30 V, where
the static phase error is largest. One more oscillator run gives the band's frequency at the end, and
the band's curve is moved in frequency so that it reaches 4.0 GHz there, as after the oscillator has
drifted since calibration. The gain is the local slope at the end. At each of the three points an
oscillator run puts a 20 mV sine at 125 MHz on the control pin, and the pin's capacitance is read from
its current while the tank oscillates.

The locked run holds the reference buffer, detector, pump, filter, forcing cell and bias as transistors
at the point's band, code and control voltage. The oscillator and dividers are the phase integrator of
the loop bench's settling run, fitted to the oscillator runs above, with the measured pin capacitance on
vctrl, and a 0 V source in series with the filter meters the filter's current. The run starts close to
a settled lock in three ways:

- The reference buffer's coupling capacitor starts at its running charge, taken from a 400-cycle run of
  the buffer alone. From rest it settles over about 40 cycles and moves the buffer's delay by 7 ps, and
  the loop follows that drift with a net charge.
- A short run before the locked run gives the buffer's delay and the first feedback edge, so the
  reference edge reaches the detector with the feedback edge.
- For the first 20 cycles the phase integrator steers the feedback edge by the net charge into the
  filter, 1.5 ps a fC, so the pump settles at the offset where its net charge a cycle is zero. The
  pump's charge a cycle at a fixed offset takes 5 to 20 cycles to settle, and from a fixed start the
  loop's slow pole near the filter zero (R C1) carried that charge through the whole run. After 20
  cycles the integrator takes the mean vctrl of the last cycle as its 4.0 GHz point, and the loop runs by
  itself for 14 more cycles.

The run lasts 34 reference cycles with steps of at most 10 ps. With the 20 ps of the loop bench's
settling run the feedback edge jumped by up to 1.4 ps from cycle to cycle at ff_cold, and the ripple
with it.

The 125 MHz component A1 of vctrl is taken over the last 12 whole reference cycles before the final one.
The waveform is linear between the simulator's time points and is integrated exactly, so a switching
spike narrower than the step keeps its area. A straight line fitted to the cycle means is removed first,
because a periodic waveform on a ramp has cycle means that lie exactly on a line. The run fails when the
mean net charge into the filter over the window exceeds 0.05 fC a cycle (1 uV a cycle on C1), when a
cycle mean lies more than 20 uV off the line, or when the fundamental of any one cycle, cleared of the
local slope, differs from the window's by more than 10 %. A net charge q a cycle adds up to
q / (pi Cv) to A1, where Cv is the capacitance on vctrl, at least 1.2 pF, so the charge limit holds A1
within 13 uV.
A run that fails these checks fails the bench and is not repeated.

The spur is the narrow-band FM sideband 20 log10(\|Kvco\| A1 / (2 fref)). The row's figure
(spur.spur_dbc) is the highest of the three points, and the bench also prints the spur at the point with
the largest static phase error (spur_worst_dbc, with worst_phase_error_ps and worst_vctrl_v).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Reference spur at 4.0 GHz, highest of the three points (dBc)
     - at most -42 (-45 stretch)
     - -78.6
     - -75.6
     - -80.1
   * - Point of the highest spur (vctrl, V)
     -
     - 1.30
     - 1.30
     - 0.81 (lock point)
   * - Spur at the lock point, 0.40 V, 1.30 V (dBc)
     -
     - -80.8, -88.9, -78.6
     - -80.7, -87.6, -75.6
     - -80.1, -91.0, -80.5
   * - Static phase error at the lock point, 0.40 V, 1.30 V (ps)
     -
     - -2.6, -3.6, 4.0
     - 0.5, -3.7, 12.6
     - -0.2, -2.4, 2.9
   * - Spur at the largest static phase error (dBc)
     -
     - -78.6 (1.30 V)
     - -75.6 (1.30 V)
     - -80.5 (1.30 V)
   * - Band, icode, vctrl at the lock point (V)
     -
     - 3, 4, 0.743
     - 2, 4, 0.916
     - 3, 5, 0.812
   * - Local oscillator gain at the lock point, 0.40 V, 1.30 V (MHz/V)
     -
     - 142.6, 101.2, 102.5
     - 148.5, 118.7, 97.8
     - 132.5, 86.7, 95.9
   * - 125 MHz component of vctrl at the lock point, 0.40 V, 1.30 V (uV)
     -
     - 160.2, 87.2, 287.6
     - 154.1, 87.4, 422.2
     - 176.5, 95.8, 244.7
   * - vctrl ripple, peak to peak, at the lock point, 0.40 V, 1.30 V (mV)
     -
     - 3.6, 3.1, 8.3
     - 4.4, 2.3, 9.4
     - 4.7, 4.3, 8.4
   * - Net charge into the filter over the window, lock point, 0.40 V, 1.30 V (fC a cycle)
     - at most 0.05 (bench)
     - 0.004, 0.017, 0.027
     - 0.005, 0.004, -0.007
     - 0.016, 0.008, 0.042
   * - Largest difference of one cycle's fundamental from the window's (%)
     - at most 10 (bench)
     - 0.1, 0.1, 0.1
     - 0.1, 0.1, 0.1
     - 0.1, 0.2, 0.1
   * - Oscillator control pin at 125 MHz, lock point, 0.40 V, 1.30 V (fF)
     -
     - 286, 401, 479
     - 332, 127, 335
     - 326, 523, 450
   * - CPU time: oscillator runs, buffer runs, locked runs (s)
     -
     - 71, 8, 243
     - 71, 8, 246
     - 87, 10, 295

The spur and static phase error rows of this table are from the CI run named under Corner tables, and
the other rows from the spur bench of the ``make cpu`` run of 2026-12-22, before the output gates were
added to the reference node, with the drawn pump's extraction and the other cells as schematics. The ripple is a spike at the detector's reset
pulse, so its fundamental is small against its peak-to-peak value and the harmonics up to the fifth are
of the same size. At tt and ss_hot the highest spur is at 1.30 V, where the fundamental is 1.4 to 2.7
times that at the lock point, and at ff_cold the lock point reads 0.4 dB above 1.30 V, and the largest static phase error is not always the highest spur. One
cycle's fundamental differs from the window's by at most 0.2 % (ff_cold, 0.40 V), and the window's mean
charge is at most 0.042 fC a cycle (ff_cold, 1.30 V).

The earlier bench ran the lock point alone for 44 cycles and, with its window still settling, for 88.
At tt it read -98.2 dBc, with the window still taking about 0.13 fC a cycle (2.5 uV a cycle on the
cycle means) while the reference buffer settled. The settled lock point read -94.5 dBc on the previous
drawing of the pump and reads -80.8 dBc on the present one. The bench's ngspice runs took 392 CPU
seconds at tt then and take 322 now, for three points in place of one.

Jitter
------

The integrated jitter is an estimate from simulated sensitivities and device noise, not a noise
simulation. ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter bench (``benches/jitter.py``) measures how each node responds to a small charge and what noise
each device puts there from ``.noise`` at frozen bias points, and the budget (``dhole/jitter.py``)
shapes each source's phase noise at the oscillator by the linear model's transfer functions. The
figure is the absolute jitter at the 4.0 GHz oscillator, integrated over both sidebands from 10 kHz to
62.5 MHz, sigma_t = sqrt(2 integral L df) / (2 pi f0).

The bench first finds the lock point for 4.0 GHz from oscillator runs: the band whose middle-tap
frequency lies nearest, the code that the gain trim sets from the two outer taps, and the control
voltage between two runs 40 mV either side, whose chord gives the local gain. It then measures the pump
current at that code, the filter fit and admittance on vctrl, the detector's reset pulse and the
divider's delay, and builds the loop from them. The oscillator sources are then taken as follows.

- Impulse sensitivity. An unkicked transient of the oscillator at the lock point, at 200 steps a
  cycle, places the kicks by its own zero crossings, so they follow the cycle the oscillator runs at
  (4.005 GHz at tt) and not the intended one. After 12 cycles of settling there are 12 kicks, one every
  24 cycles, each a twelfth of a cycle later in phase than the one before and of the opposite sign.
  Two more runs put these kicks into tp (30 fC) and into the centre tap tc (300 fC). The phase left
  by each kick is read from the zero crossings of the tank against the unkicked run just before the
  next kick, since tc's phase takes 15 to 20 cycles to settle. The alternating sign keeps the slow
  drift that each kick leaves from adding up over the run. A Fourier series to the fifth harmonic
  through the 12 samples gives the ISF. The ISF of tn is that of tp half a cycle later.
- Device noise. With tp, tn and tc held by sources at 16 phases of one cycle of the unkicked run,
  ``.noise`` gives the short-circuit noise current into tp and into tc, device by device, at the
  offsets and at the first four harmonics. The devices of the bias cell and of the tail mirror's input
  form the bias source, every other device the oscillator source.
- Phase noise. For each held node, g(x) = h(x) sqrt(S(x)), with h the ISF and S the noise density at
  phase x, gives S_phi(f) = (c0(f)^2 + 2 sum abs(cn)^2) / (2 pi f)^2 over its Fourier coefficients cn
  (Hajimiri and Lee). Flicker noise enters through c0.
- Varactor bias. Each bank's coupling node carries the noise of its follower and bias resistor into
  the varactor. Its density from ``.noise`` is multiplied by the bank's gain, measured by holding the
  bank's bias node 50 mV either side of its settled value.

The pump, filter and forcing cell are held at the lock point's control voltage, and their
short-circuit noise current on vctrl is shaped by the pump's transfer function. The filter and the
forcing cell are weighted by their time in the off and reset states. The pump's own noise with both
switches on reaches vctrl only during the reset pulse, a share d of the reference period, so its
density is taken as gated. The gate's Fourier coefficients d sinc(n d) fold the noise near every
multiple of 125 MHz onto the offset, so white noise passes with d and the replica loop's noise, which
lies well below the reference, with d^2.

The dump node holds each source and sink node while its switch is off, and at every turn-on the charge
between the two moves onto vctrl. With the dump held 10 mV above vctrl, a turn-on of both switches
moves 3.14 fC more onto vctrl than with the two equal, so k = 0.314 fC/mV. The noise of v(dump) -
v(vctrl), from ``.noise`` with the pump off, is sampled once a period and enters as a current on vctrl
of density (k fref)^2 sum S_v(abs(f - n fref)), summed over every band up to 30 GHz. The bench fails if
the top tenth of those bands holds more than 5 % of the sum.

The reference is taken as a crystal oscillator at 125 MHz with L = -145, -155 and -160 dBc/Hz at
10 kHz, 100 kHz and 1 MHz and above, straight in log f between those points. This is a stated mask, not
a measured part. Its phase noise passes the reference transfer N G / (1 + L), which is N times the
closed-loop low-pass.

The reference buffer, detector and divider chain are each frozen at the crossing of every node that
times their edge, from one transient with real edges (the buffer and detector with the pump as load,
the chain driven by the oscillator). The edge jitter of a node is sigma^2 = S_w t_w / (2 I^2), with
S_w the short-circuit white noise density into the node, I the device current that slews it at the
crossing and t_w the time it has slewed before crossing. The flicker above S_w moves each edge by
t_w dI / I. A single-ended node of a current-mode pair counts a quarter. Edges are taken as independent
from cycle to cycle, so the white part spreads over 0 to 62.5 MHz at the detector, and the
reference-side sources pass N G / (1 + G) in the model.

.. list-table::
   :header-rows: 1

   * - Source
     - Shaping
     - Jitter (ps rms)
     - Share of the variance (%)
   * - Pump (drawn, extraction)
     - pump current into vctrl
     - 0.114
     - 24.5
   * - Divider chain
     - reference side
     - 0.105
     - 20.8
   * - Dump node, sampled at each turn-on
     - pump current into vctrl
     - 0.095
     - 17.1
   * - Varactor bias
     - oscillator
     - 0.090
     - 15.5
   * - Filter
     - pump current into vctrl
     - 0.059
     - 6.6
   * - Oscillator tank and tail
     - oscillator
     - 0.052
     - 5.1
   * - Detector
     - reference side
     - 0.049
     - 4.5
   * - Crystal reference (stated mask)
     - reference
     - 0.041
     - 3.2
   * - Bias into the tail
     - oscillator
     - 0.032
     - 2.0
   * - Reference buffer
     - reference side
     - 0.019
     - 0.7
   * - Forcing cell, off
     - pump current into vctrl
     - 0.0001
     - 0.0
   * - Total
     - at most 1.5 (1.0 stretch)
     - 0.230 (0.231 in the CI run)
     - 100

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Value
   * - Lock point: band, icode, vctrl (V)
     - 3, 4, 0.743
   * - Local oscillator gain (MHz/V)
     - 142.4
   * - Pump current (uA)
     - 349.1
   * - Loop bandwidth (MHz), phase margin (degrees)
     - 2.07, 67.6
   * - Both switches on, share of the period (%)
     - 2.88
   * - Charge onto vctrl per dump offset (fC/mV)
     - 0.314
   * - Oscillator frequency in the kick runs (GHz)
     - 4.0052
   * - Free-running L at 1 MHz: every oscillator source, tank and tail, varactor bias (dBc/Hz)
     - -113.0, -120.3, -114.5
   * - Varactor bank gains, sum (MHz/V)
     - 202.1
   * - ISF of tp: rms, dc (rad/C)
     - 3.00e11, 1.33e10
   * - ISF of tc: rms, dc (rad/C)
     - 2.76e10, 1.50e10
   * - Edge jitter, white: reference buffer, detector, divider chain (fs rms)
     - 59, 175, 394
   * - CPU time of the bench: ngspice runs, whole ``signoff sim`` (min)
     - 4.8, 5.0

These figures are from the jitter bench of the ``make cpu`` run of 2026-12-22, before the output gates
were added, with the drawn pump's extraction and the other cells as schematics. The CI run named under
Corner tables reads 0.231 ps in all. On the extraction of the previous drawing of
the pump, before its junction areas were dealt by net, ``signoff sim -j 2 signoff/dhole.toml
jitter --corner tt`` of 2026-12-21 read 0.235 ps and 0.376 fC/mV. The same command before the method was mended
read 0.260 ps, with the pump at 59 % of the variance. That run timed the kicks for 4.000 GHz while the
oscillator ran at 4.005 GHz, so its 32 kicks covered 1.3 cycles, read each kick 8 cycles later, weighted
the pump's whole noise with both switches on by d, and had neither the dump node nor the reference. Its
whole ``signoff sim`` took 4.8 CPU minutes. The tc ISF now repeats every half cycle, as a tail node's
should, and the tp ISF's dc of 4 % of its rms (against -0.3 % before) raises the bias source, whose
flicker enters through c0, from 0.011 to 0.032 ps.

The reference buffer's white edge jitter of 59 fs meets the 100 fs that the jitter budget gives it.
The varactor banks' bias (followers and bias resistors) sets the free-running phase noise near 1 MHz,
and the whole oscillator meets the budget's -112 dBc/Hz there. The four bank gains add up to 202 MHz/V,
where they would add up to the oscillator's 142 MHz/V if each varactor saw only vctrl less its bias, so
that source is likely overstated.

The estimate leaves out the correlation between the noise into tp and into tc (the coil's series
resistance feeds both), holds the coil's resistance as a source across held nodes, and counts every
node that switches between a cell's input and output edge, including some of the next state's, so
the divider chain's figure is high rather than low. It also leaves out the slow part of a kick's
response. In a hand run of the bench's deck on 2026-12-21 with a single kick followed for 80 cycles,
the phase after a tp kick went on moving by about 0.6 fs a cycle, a quarter of the kick's step over 75
cycles, and after a tc kick by about 0.5 fs a cycle, two fifths of its step by the 80th cycle.

The plot is made by ``tools/plots.py --jitter build/cpu/dhole/jitter`` from the run above.

.. image:: plots/phase_noise.png

Crossing runs
-------------

Each block's shortest bench was run once at the crossings of the specification's ranges by
``make crossings`` (``benches/crossings.toml``, nominal devices, no mismatch samples) on 2026-12-21,
from the schematic. No row missed. These corners are outside CI, apart from the oscillator's low band
edge at ff, 125 C and 1.71 V with low passives, which is the project's row vco_low_edge_fast_hot at
ff_cold, and the divider at ss, 1.71 V and -40 C, which is the project's row divider_fmax_slow_cold at
ss_hot. The pump and spe figures below were run again on the drawn pump's extraction, with its enlarged
switch drivers, by ``signoff sim benches/crossings.toml`` on 2026-12-21. These crossing figures were
taken on the previous drawing of the pump, before its redraw on 2026-12-22, and were not rerun on the
new drawing. The other figures are from the schematic runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - Corner
     -
     - ss, 1.71 V, -40 C, passives high
     - ff, 1.71 V, 125 C, passives low
     - ss, 1.71 V, 125 C, passives low
     - ff, 1.89 V, -40 C, passives high
   * - Lowest band edge (GHz)
     - at most 3.90
     - 3.768
     - 3.829
     - 3.849
     - 3.776
   * - Highest band edge (GHz)
     - at least 4.10
     - 4.157
     - 4.137
     - 4.162
     - 4.146
   * - Smallest band overlap (MHz)
     - at least 20
     - 84.7
     - 73.7
     - 75.6
     - 63.9
   * - Kvco magnitude, lowest and highest (MHz/V)
     - 95 to 160 (target)
     - 118.6, 167.2
     - 97.0, 147.2
     - 98.6, 153.0
     - 98.3, 149.2
   * - Divide-by-32 fmax (GHz)
     - at least 4.5
     - 5.0 or more
     - 5.0 or more
     - 5.0 or more
     - 5.0 or more
   * - Duty of 2.0, 1.0, 0.5 GHz, lowest (%)
     - 45 to 55
     - 48.1, 48.6, 49.3
     - 51.3, 50.7, 50.4
     - 50.7, 50.7, 50.3
     - 49.1, 49.7, 49.9
   * - Duty of 2.0, 1.0, 0.5 GHz, highest (%)
     - 45 to 55
     - 48.4, 48.8, 49.4
     - 51.6, 51.0, 50.5
     - 51.0, 51.0, 50.4
     - 49.5, 49.9, 50.0
   * - UP/DN mismatch, every code, 0.40 to 1.30 V, extracted pump (%)
     - at most 2
     - 0.286
     - 0.362
     - 0.553
     - 0.263
   * - Static phase error, worst of codes 0, 6, 15 at 0.40, 0.85, 1.30 V, extracted pump (ps)
     - at most 20
     - 13.9
     - 14.0
     - 16.8
     - 13.8

The static phase error at ss_passives_low, 16.8 ps at 1.30 V and code 15, has the least margin of any
crossing figure. On the schematic pump the same crossings read 6.2, 16.5, 12.1 and 6.5 ps.

Area
----

The drawn pump takes 31,497 um2 (189 um by 167 um, pump.area_um2 from ``signoff run
signoff/pump.toml`` on 2026-12-22). The other cells are not drawn. The control logic's routed core is
57,916 um2 (flow bench, see Logic place and route). The sum of the device areas in the
schematic netlists (gate W L, MIM W L and resistor body, from ``tools/device_area.py
build/xschem/*.spice``) is given below for every cell. Spacing, wells, guard rings, wiring and the coil
are not in it, and the pump's drawn area is about 2.4 times its device area.

.. list-table::
   :header-rows: 1

   * - Cell
     - MOS gate (um2)
     - MIM (um2)
     - Resistor (um2)
   * - bias
     - 401
     - 400
     - 405
   * - cml2cmos
     - 23
     - 49
     - 34
   * - cmldiv
     - 60
     - 425
     - 75
   * - lpf
     - 0
     - 25835
     - 51
   * - outbuf
     - 9
     - 0
     - 0
   * - outgate
     - 10
     - 0
     - 0
   * - pfd
     - 50
     - 0
     - 0
   * - pump
     - 10172
     - 2707
     - 4
   * - refbuf
     - 11
     - 1490
     - 35
   * - tspcdiv
     - 5
     - 0
     - 0
   * - vco
     - 1522
     - 2417
     - 220
   * - vforce
     - 60
     - 0
     - 85

The tspcdiv, outgate and outbuf rows count one instance. The loop uses four, three and three of them.

The drawn and routed parts take 89,413 um2 together (the pump and the logic's core). The undrawn
cells' devices add up to 33,725 um2 with the loop's four tspcdiv, three outgate and three outbuf, three quarters of it
the filter's MIM capacitors. Their drawn area is not known yet, and the coil, a pi model here, has no
area in this total.

Plots
-----

The plots are made by ``tools/plots.py RUN`` from the vco and loop benches of the ``make cpu`` run named
under Corner tables, where RUN is a folder whose ``spec/vco`` and ``spec/loop`` are those of
``build/cpu/dhole/vco/spec`` and ``build/cpu/dhole/loop/spec``. The lock plot overlays the settling run
of the loop bench, the real-number model from the same start and the ten-cycle transistor run.

.. image:: plots/tuning_tt.png
.. image:: plots/lock.png

The phase-noise plot under Jitter is made by ``tools/plots.py --jitter build/cpu/dhole/jitter`` from the
jitter bench of the same run.
