Dhole datasheet
===============

Dhole multiplies a 125 MHz reference by 32 to 4.0 GHz in an NMOS cross-coupled LC oscillator and divides
it to the system clocks at 2.0, 1.0 and 0.5 GHz. The charge pump holds its source and sink branches at
the output voltage with an error amplifier, and its current is Iu (14 + icode) with Iu = 20 uA at 1.8 V,
taken from a reference that is a fraction of VDD across a res_high_po resistor, so that Icp R tracks the
filter resistor. The loop filter is R = 8.66 kOhm, C1 = 51 pF and C2 = 1.71 pF (including the capacitance
that the cells bring to vctrl).

Every figure in this datasheet is from the schematic. No block is drawn yet, so none is from an
extracted layout, and no figure is from a model. The corners are tt (tt, 1.8 V, 27 C), ss_hot (ss,
1.71 V, 125 C, passives high) and ff_cold (ff, 1.89 V, -40 C, passives low).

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
     - system clocks, each for a 100 fF load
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
     - bias and oscillator enables
   * - vdd, vss
     - supply
     - 1.8 V, 5 % either way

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
     - AC-coupled self-biased inverter and two inverters
   * - pfd
     - ref fb en up upb dn dnb vdd vss
     - static tristate detector of NAND flip-flops, 150 ps reset delay
   * - pump
     - up upb dn dnb icode0..3 iref vctrl vdd vss
     - current-steering pump with replica branch, rail-to-rail error amplifier and 4-bit DAC on 14
       fixed units
   * - lpf
     - vctrl vss
     - R, C1 and the discrete part of C2
   * - vforce
     - vctrl sel0 sel1 vdd vss
     - 4 kOhm ladder with transmission gates onto vctrl
   * - vco
     - tp tn tc vctrl band0..2 en ibias vdd vss
     - NMOS pair, PMOS tail into the coil's centre tap, AC-coupled nfet_01v8 varactors at four bias
       levels, 3-bit MIM bank
   * - cmldiv
     - inp inn op on ibias vdd vss
     - CML divide-by-2, AC-coupled from the tank
   * - cml2cmos
     - inp inn out ibias vdd vss
     - differential stage into a self-biased inverter
   * - tspcdiv
     - clk q qb vdd vss
     - TSPC divide-by-2
   * - outbuf
     - in out vdd vss
     - tapered inverter chain into 100 fF

The coil is a pi model of 1.2 nH differential with Q = 11 at 4 GHz and 60 fF to the substrate at each
end. It is not a drawn block.

Corner tables
-------------

All figures in these tables were made by ``signoff run signoff/dhole.toml`` on 2026-12-20, from the
schematic. Limits are the specification's.

Oscillator (vco bench, with the bias cell and the CML divider as load)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Lowest band edge (GHz)
     - at most 3.90
     - 3.780
     - 3.754
     - 3.859
   * - Highest band edge (GHz)
     - at least 4.10
     - 4.154
     - 4.148
     - 4.203
   * - Smallest band overlap (MHz)
     - at least 20
     - 72.8
     - 65.0
     - 77.9
   * - Kvco magnitude, lowest and highest (MHz/V)
     - 95 to 160 (target)
     - 98.3, 161.9
     - 100.3, 155.8
     - 105.8, 162.5
   * - Local Kvco against the trim chord (%)
     - 10 (target)
     - 22.5
     - 17.2
     - 19.8
   * - Largest band step (MHz)
     - 50 (target)
     - 46.0
     - 48.6
     - 41.9

At ff, 125 C and 1.71 V with low passives the lowest band edge is 3.850 GHz (the project's row
vco_low_edge_fast_hot in the same run).

Divider chain (div bench) and pump (pump bench)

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
   * - Duty of 2.0, 1.0, 0.5 GHz at 4.0 GHz input (%)
     - 45 to 55
     - 51.0, 51.5, 50.4
     - 50.0, 53.2, 50.9
     - 52.5, 51.0, 50.1
   * - UP/DN mismatch, every code, 0.40 to 1.30 V (%)
     - at most 2
     - 0.156
     - 0.258
     - 0.122
   * - Worst of 20 mismatch samples (%)
     - at most 2
     - 0.694
     - 0.688
     - 0.744

Closed loop on transistors (loop bench, 40 reference cycles after a 200 ps step)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Preset band and vctrl (V)
     -
     - 2, 0.893
     - 2, 0.801
     - 4, 0.859
   * - Largest phase error, last 8 cycles (ps)
     - at most 100
     - 22.2
     - 57.9
     - 28.0
   * - Supply power in lock (mW)
     - at most 35 at tt
     - 17.2
     - 16.3
     - 19.1
   * - Duty of clk_2g0, lowest and highest (%)
     - 45 to 55
     - 49.1, 49.5
     - 46.9, 47.4
     - 51.4, 51.8
   * - Duty of clk_1g0 (%)
     - 45 to 55
     - 51.9, 52.1
     - 54.6, 54.9
     - 51.2, 51.4
   * - Duty of clk_0g5 (%)
     - 45 to 55
     - 50.4, 50.5
     - 50.9, 51.1
     - 50.2, 50.3
   * - CPU time of the run (s)
     -
     - 303
     - 302
     - 357

The pump's icode is 6 in every loop run, which is 20 units of Iu, or 400 uA at 1.8 V by design. The
current follows VDD/R, so it is lower at ss_hot and higher at ff_cold.

Area
----

No block is drawn yet. The sum of the device areas in the schematic netlists (gate W L, MIM W L and
resistor body, from ``tools/device_area.py build/xschem/*.spice``) is given below. Spacing, wells, guard
rings, wiring and the coil are not in it.

.. list-table::
   :header-rows: 1

   * - Cell
     - MOS gate (um2)
     - MIM (um2)
     - Resistor (um2)
   * - bias
     - 473
     - 400
     - 405
   * - cml2cmos
     - 20
     - 49
     - 29
   * - cmldiv
     - 60
     - 425
     - 75
   * - lpf
     - 0
     - 25835
     - 51
   * - outbuf
     - 8
     - 0
     - 0
   * - pfd
     - 17
     - 0
     - 0
   * - pump
     - 8916
     - 2025
     - 0
   * - refbuf
     - 6
     - 1490
     - 35
   * - tspcdiv
     - 5
     - 0
     - 0
   * - vco
     - 851
     - 2417
     - 181
   * - vforce
     - 60
     - 0
     - 85

The tspcdiv and outbuf rows count one instance. The loop uses four and three of them.

Plots
-----

The plots are made by ``tools/plots.py`` from the signoff run named under Corner tables.

.. image:: plots/tuning_tt.png
.. image:: plots/lock.png
