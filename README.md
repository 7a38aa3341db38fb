# Dhole

Dhole is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the clock generator of a system on
chip. A 125 MHz reference is multiplied by 32 in an LC oscillator, and the divider chain gives the
system clocks at 2.0, 1.0 and 0.5 GHz. The pump's error amplifier holds its source and sink branches at
the output voltage, so UP and DN currents match over the whole 0.40 to 1.30 V control range, and a
4-bit DAC sets the pump current. The calibration logic picks the oscillator band, measures the
oscillator's gain from two forced control voltages and sets the DAC from it, so the 2 MHz loop
bandwidth holds over bands and corners. A glitch-free gate at each output lets the clocks through only
in lock or in bypass, where the buffered reference drives them, and power-down leaves the reference
buffer and the logic's clock running.

```
 ref_in ─► refbuf ─► pfd ─► pump ─┬─► vctrl ─► vco ◄─► coil (pi model)
             │        ▲      ▲    │             │
             │        │     bias lpf   vforce ──┘
             │        │                           │
             │        │                           ▼
             │  fb ◄──┴── tspcdiv ×4 ◄── cml2cmos ◄── cmldiv
             │             │  │  │           │
             │             │  │  └► clk_1g0  └► clk_2g0      (outgate and outbuf each,
             │             │  └► clk_0g5                      the reference in bypass)
             └─► ref ──────┼──────────────────────────────►
                           └► clk_cnt (250 MHz) ─► pll_ctrl ─► band, icode, pfd_en, force_sel,
                                                              out_gate, bypass
```

Every analog block is an xschem cell at transistor level in `cells/`, and the level above is the
hand-written `spice/pll.spice`, which also holds the coil's pi model and the wire loads between cells.
The control logic `pll_ctrl` is synthesisable SystemVerilog in `rtl/`. A real-number SystemVerilog
model of the analog blocks (`model/`) closes the logic's loops, and a linear phase-domain model
(`dhole/linear.py`) gives the loop bandwidth and phase margin. Both take their parameters from block
simulations that the model bench runs at each corner. The pump is drawn in Magic by
`layout/pump.tcl`, and every bench that holds it simulates its extraction.

## Results

The figures below are from the clean-clone `.ci/run` of 2026-12-22 on commit 15c0a7e, whose
`signoff run` of `signoff/dhole.toml` and `signoff/pump.toml` ran every bench at the rows' corners and
samples, with the drawn pump's extraction (junction areas dealt to drain and source by net) and the
other cells as schematics. The
pump rows of the analog configuration simulate the extracted pump alone with bench sources as its
drivers. The last column but one says which parts were extracted. The corners are
tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, passives high) and ff_cold (ff, 1.89 V, -40 °C, passives
low). The pump's drawn layout passes the kit's DRC decks in KLayout and Magic and matches its schematic
(185 devices, 12 ports) in the same run.

| Row of the specification | Limit | tt | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|
| Lowest band edge over 0.40 to 1.30 V (vco) | at most 3.90 GHz | 3.810 | 3.779 | 3.841 | schematic | met |
| Highest band edge over 0.40 to 1.30 V (vco) | at least 4.10 GHz | 4.155 | 4.161 | 4.142 | schematic | met |
| Smallest overlap of adjacent bands (vco) | at least 20 MHz | 72.7 | 73.1 | 68.0 | schematic | met |
| Lowest band edge at ff, 125 °C, 1.71 V, passives low (vco, project row) | at most 3.90 GHz | | | 3.829 | schematic | met |
| Divider chain fmax, divide by 32 (div) | at least 4.5 GHz | ≥ 5.0 | ≥ 5.0 | ≥ 5.0 | schematic | met (the sweep stops at 5.0 GHz) |
| The same at ss, 1.71 V, -40 °C (div, project row) | at least 4.5 GHz | | ≥ 5.0 | | schematic | met |
| UP/DN mismatch, every code, 0.40 to 1.30 V (pump, pump alone) | at most 2 % | 0.377 | 0.510 | 0.359 | extracted pump | met |
| The same with the bias cell and detector as drivers (pump, `dhole.toml`) | at most 2 % | 0.377 | 0.521 | 0.359 | extracted pump | met |
| The same, worst of 20 mismatch samples a corner, pump alone and with the drivers | at most 2 % | 0.747, 0.960 | 0.845, 1.058 | 0.724, 0.966 | extracted pump | met |
| Static phase error, untrimmed, 0.40 to 1.30 V (spe) | at most 20 ps | 6.5 | 10.7 | 7.0 | schematic with the extracted pump | met; at ff_cold also the project row static_phase_error_fast_cold |
| The same, worst of 10 mismatch samples | at most 20 ps | 14.6 | | | schematic with the extracted pump | met |
| Lowest loop bandwidth, every band and lock point (model; at tt also the project row loop_bandwidth_low_typical) | at least 1.5 MHz | 1.91 | 1.86 | 1.99 | model of the schematic and the extracted pump | met |
| Highest loop bandwidth (model) | at most 2.5 MHz | 2.23 | 2.26 | 2.33 | the same | met |
| Lowest phase margin (model) | at least 55° | 67.5 | 66.6 | 66.8 | the same | met |
| Lock time from enable, 3.90 to 4.10 GHz (model) | at most 50 µs | 46.3 | 46.3 | 46.3 | the same | met |
| Lowest vctrl after the temperature move, codes frozen (model) | at least 0.40 V | 0.687 | 0.624 | 0.711 | the same | met |
| Highest vctrl after the temperature move (model) | at most 1.30 V | 1.019 | 1.014 | 1.059 | the same | met |
| Lowest bandwidth after the move (model, stretch) | at least 1.5 MHz | 1.78 | 1.71 | 1.90 | the same | met |
| Highest bandwidth after the move (model, stretch) | at most 2.5 MHz | 2.41 | 2.79 | 2.36 | the same | missed at ss_hot (stretch, pending) |
| Largest phase error, last 8 cycles of the settling run after a 200 ps step (loop) | at most 100 ps | 7.6 | 3.3 | 4.1 | schematic with the extracted pump, settling run | met (lock_typical and lock) |
| Largest difference from the real-number model, share of the step (loop) | at most 20 % | 5.7 | 6.5 | 6.0 | the same and the model | met |
| Supply power in lock (loop) | at most 35 mW at tt | 18.3 | 15.7 | 22.2 | the same, transistor run | met |
| Output duty cycle, lowest and highest of the three outputs (loop) | 45 to 55 % | 48.0, 49.8 | 47.8, 50.0 | 48.5, 50.1 | the same, transistor run | met |
| Reference spur at 4.0 GHz, highest of the lock point, 0.40 and 1.30 V (spur; stretch -45 dBc) | at most -42 dBc | -78.6 | -75.6 | -80.1 | schematic with the extracted pump, oscillator as a fitted phase integrator | met |
| Integrated jitter, 10 kHz to 62.5 MHz (jitter; stretch 1.0 ps) | at most 1.5 ps | 0.231 | | | estimate from `.noise` and the ISF of the schematic with the extracted pump | met |
| Failed cases of the logic bench (logic) | 0 | 0 | | | Icarus on the model | met |
| Unknown outputs after reset (logic) | 0 | 0 | | | Icarus | met |
| cal_fail for an unreachable reference (logic) | 1 | 1 | | | Icarus on the model | met |
| Worst setup slack of the routed logic, slow library with maximum RC and fast with minimum, 5 % derate (flow) | at least 0 ns | 0.247 | | | routed layout in the OpenROAD flow | met |
| Worst hold slack of the same (flow) | at least 0 ns | 0.147 | | | the same | met |
| Routing DRC, antenna and electrical violations of the routed logic (flow) | 0 | 0 | | | the same | met |
| Unclocked registers, unconstrained endpoints, other check_setup findings, loaded nets without parasitics and instances with a supply pin on no net of the routed logic (flow, project rows) | 0 each | 0 | | | the same | met |
| Shortest output pulse across out_en, bypass and power-down steps, 16 phases of every output, share of its half period (gates, project row) | at least 90 % | 94.8 | 93.2 | 95.8 | schematic gates, buffers and clock path | met |
| Open windows with a missed pulse, and edges while a gate is closed (gates, project rows) | 0 each | 0, 0 | 0, 0 | 0, 0 | the same | met |
| Supply current in power-down with the reference running (powerdown, project row; the plan's target is 0.5 mA at tt) | at most 0.5 mA | 0.169 | 0.162 | 0.281 | whole transistor level, extracted pump | met |
| Output frequency in bypass, lowest and highest, square and 0.6 Vpp sine reference (bypass, project rows) | 124.9 to 125.1 MHz | 124.98, 125.00 | 124.99, 125.00 | 125.00, 125.00 | the same | met |
| Output duty in bypass, lowest and highest (bypass, project rows) | 45 to 55 % | 48.1, 48.3 | 47.4, 47.7 | 48.5, 48.7 | the same | met |
| Largest frequency offset of an output period passed outside bypass (logic, project row) | at most 1 % | 0.71 | | | Icarus on the model | met |

The loop bench uses the two-run form of the specification. The settling run holds the detector, pump,
filter, bias and forcing cells as transistors and stands in for the oscillator and dividers with a
phase integrator fitted to fixed-vctrl oscillator runs at the corner. It lasts until the real-number
model has settled, and it gives the lock rows. Ten reference cycles with every cell as transistors,
started at the lock frequency with the same step, give the count, the correction, power and duty.
Every whole feedback period must hold exactly 16, 8 and 4 edges of the three outputs, and the final
phase error must lie 50 ps below both its start and the path of an open-loop pre-run of the same ten
cycles, so that the oscillator's own drift cannot pass for a correction. model_error_pct is the larger
of the two runs' largest per-cycle difference from the real-number model, as a share of the 200 ps
step.

The spur bench runs the loop locked at three points of each corner: the lock point for 4.0 GHz and
vctrl at 0.40 and 1.30 V, where the static phase error is largest. Each run starts near a settled lock
and its 12-cycle window must take at most 0.05 fC a cycle into the filter. The row takes the highest
spur, at 1.30 V at tt and ss_hot and at the lock point at ff_cold; at the lock point it reads -80.8,
-80.7 and -80.1 dBc. The jitter bench
estimates 0.231 ps rms at tt from the oscillator's impulse sensitivity and `.noise` of every block at
its bias points, with the sampled noise of the pump's dump node and a stated crystal reference mask,
shaped by the linear model; it is an estimate, not a noise simulation. The flow bench places and routes pll_ctrl and
times it one corner at a time, the slow library with the maximum RC extraction and the fast one with
the minimum. The datasheet gives each corner's figures and the logic's estimated power.

## Status

The rows and parts that are not met or not built yet are listed in `signoff/pending`, each with its
reason and, where measured, its best figure. CI prints that list. In short, every row of the
specification is met, and so is every row of the modes (output gates, bypass and power-down). The
whole sign-off took 28.2 minutes and 180 CPU minutes on eight cores in the clean-clone run of
2026-12-22 on commit 15c0a7e (user and system time, installs and builds included), where both
configurations ended in SIGNOFF PASS. A second clean-clone run, on commit 78212b7, which changed only
documents and the pending list, took 31.0 minutes and 204 CPU minutes with the same verdicts, on the
same otherwise idle machine. Before the modes the run took 29.7 minutes and 168 CPU minutes. The two
runs lie on either side of the 200 CPU minutes and the 30 minutes that CI aims at, and a machine 2.5
times slower with two cores would still need more than CI's 120 minutes. The oscillator misses the
plan's targets for gain range, gain linearity and drift over temperature after three recorded attempts,
although the rows that depend on them are met, and the stretch row for the bandwidth after a temperature
move misses at ss_hot.

## CPU time

`make cpu` (`tools/cpu_table.py`) runs each bench as its own `signoff sim -j 2` and the pump's layout
checks as `signoff run signoff/pump.toml --only drc,lvs,pex`, three jobs at a time, and takes each
job's CPU time (user and system, every process below it) from the operating system. The table is its
run of 2026-12-22 on this eight-core machine on the redrawn pump, before the output gates, bypass and
power-down were added. Other simulations shared the machine meanwhile, so the wall times are those of a
loaded machine. The table was not retaken after the modes. Single `signoff sim` runs of 2026-12-22 on
the present design give the new benches' CPU: gates 3.1 minutes at tt, powerdown 0.6 to 0.7 and bypass
1.3 to 1.5 a corner, and the loop bench 11.8 minutes at tt, where the gates add 192 devices to its
transistor run.

| Configuration | Bench or check | CPU (min) | Wall (min) |
|---|---|---:|---:|
| dhole | loop | 36.6 | 16.6 |
| dhole | pump | 20.8 | 11.0 |
| dhole | model | 19.7 | 7.2 |
| dhole | spe | 18.1 | 10.2 |
| dhole | spur | 17.8 | 12.2 |
| pump | pump | 11.0 | 5.6 |
| dhole | flow | 9.3 | 5.5 |
| dhole | jitter | 5.0 | 3.6 |
| dhole | vco | 4.5 | 2.3 |
| dhole | div | 2.7 | 1.4 |
| dhole | logic | 2.2 | 1.2 |
| tests | pytest | 0.8 | 0.9 |
| pump | drc lvs pex | 0.4 | 0.2 |
| all benches and checks | | 148.8 | |

The planted faults are not in the table, because `signoff run --only faults` first runs every row
without a fault. In the first two clean-clone runs named under Status, signoff's report gives the faults
check 5.0 and 4.6 minutes of wall time in `dhole` and 0.2 and 0.3 in `pump`, and its log 5.3 and 0.3 in
the third (report.json holds wall time only). Beyond the table, a run's CPU time also holds the faults,
the package installs, the netlists, the layout and its extraction. The loop bench measures every block
at its corner before its two loop runs (about 200 CPU seconds of blocks, 140 to 200 of settling run and
250 to 280 of transistor run at each corner), and the model bench measures the same blocks for the
model; no measurement is shared between benches. Before this table the clean-clone CI took 73 minutes
and about 435 CPU minutes. The block tables now come from one slow transient in place of dc sweeps, the
pump bench's code bits rest outside the measured blocks, the spe bench starts each point from the zero
of the level before, and the spur bench runs three 34-cycle points with no 88-cycle repeat.

## Tools

The project needs GNU make, ngspice, xschem, Magic, Icarus Verilog (iverilog and vvp), Python 3 with
numpy and pytest, and the SKY130 PDK under `$PDK_ROOT` (sky130A). The flow bench (`make flow`) needs
OpenROAD, Yosys with its built-in read_slang and OpenROAD-flow-scripts under `$FLOW_HOME`
(`/opt/orfs/flow` by default). The layout plot also needs KLayout's Python module
(`$PYTHON_EXE tools/layout_png.py`). Its sign-off is the `signoff` command that is installed on the
machine (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Use

On a fresh machine:

```
make          # installs numpy and pytest if missing, netlists the cells and runs the loop bench at tt
make layout   # draws the pump in Magic into build/layout/pump.gds
make flow     # places and routes pll_ctrl with OpenROAD-flow-scripts in build/flow/run and prints its slack
make test     # what CI runs: pytest, then signoff run on every configuration in signoff/, side by side
make cpu      # outside CI: CPU time of every bench and layout check, one signoff sim each (CPU time)
```

Each stops with a message that names a missing tool. `.ci/run` installs the packages that the run needs
and then calls `make test`. `make crossings` runs the block benches at the crossings of the
specification's ranges outside CI, and the datasheet records their results.

## Layout

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `layout/` | the pump's Magic script |
| `spice/` | level above (`pll.spice`) and coil model |
| `rtl/` | pll_ctrl, one module a file |
| `flow/` | pll_ctrl's OpenROAD-flow-scripts configuration, SDC, flow hooks and per-corner timing report |
| `model/` | real-number SystemVerilog models of the analog blocks |
| `tb/` | logic bench, Icarus reset test, lock-time bench on the model |
| `benches/` | ngspice benches (`vco`, `div`, `gates`, `pump`, `spe`), the model and loop bench (`model.py`), the power-down and bypass benches (`modes.py`), the reference spur bench (`spur.py`), the jitter bench (`jitter.py`), the logic bench (`logic.py`), the flow bench (`flow.py`) and the crossing corners |
| `dhole/` | block measurements, model fitting, linear model, jitter budget, loop runs, mode runs and waveform measurement |
| `tests/` | pytest cases with their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | signoff configurations (`dhole.toml` for the whole PLL, `pump.toml` for the drawn pump), the locked limits and the pending list |
| `tools/` | device areas (`device_area.py`), the datasheet plots (`plots.py`, needs matplotlib), the layout plot (`layout_png.py`), the merge of the extraction's fingers (`reduce_extraction.py`), the wiring capacitance of named nets (`net_wiring.py`) and the CPU table (`cpu_table.py`) |
| `doc/` | datasheet, design review, design failures |
