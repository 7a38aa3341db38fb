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

CORNER_TABLES

Area
----

No block is drawn yet. The sum of the device areas in the schematic netlists (gate W L, MIM W L and
resistor body, from ``tools/device_area.py build/xschem/*.spice``) is given below. Spacing, wells, guard
rings, wiring and the coil are not in it.

AREA_TABLE

Plots
-----

The plots are made by ``tools/plots.py`` from the signoff run named under Corner tables.

.. image:: plots/tuning_tt.png
.. image:: plots/lock.png
