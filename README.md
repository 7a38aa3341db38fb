# Dhole

Dhole is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the clock generator of a system on
chip. A 125 MHz reference is multiplied by 32 in an LC oscillator, and the divider chain gives the
system clocks at 2.0, 1.0 and 0.5 GHz. The pump's error amplifier holds its source and sink branches at
the output voltage, so UP and DN currents match over the whole 0.40 to 1.30 V control range, and a
4-bit DAC sets the pump current so that calibration can hold the 2 MHz loop bandwidth over bands and
corners.

```
 ref_in ─► refbuf ─► pfd ─► pump ─┬─► vctrl ─► vco ◄─► coil (pi model)
                      ▲    ▲  ▲   │             │
                      │    │  │  lpf   vforce ──┘
                      │    │  icode[3:0]          │
                      │    bias                   ▼
        fb (125 MHz) ◄┴── tspcdiv ×4 ◄── cml2cmos ◄── cmldiv
                        │  │  │             │
                        │  │  └► clk_1g0    └► clk_2g0      (outbuf each)
                        │  └► clk_0g5
                        └► clk_cnt (250 MHz)
```

Every analog block is an xschem cell at transistor level in `cells/`, and the level above is the
hand-written `spice/pll.spice`, which also holds the coil's pi model and the wire loads between cells.
The calibration logic, the models and the drawn pump are not built yet (see Status).

## Results

Every figure below is from the schematic (no block is drawn yet) and was made by
`signoff run signoff/dhole.toml` at the corners tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C,
passives high) and ff_cold (ff, 1.89 V, -40 °C, passives low).

RESULTS_TABLE

The transistor loop holds every cell as transistors (about 500 MOSFETs) and runs 40 reference cycles at
5 ps steps. CPU_SENTENCE

## Status

The specification's rows and parts that are not met or not built yet are listed in `signoff/pending`,
each with its reason and, where measured, its best figure. CI prints that list. In short: the static
phase error, spur, jitter and model rows have no bench yet, the calibration logic (`pll_ctrl`), the
real-number and linear models, the OpenROAD flow, the drawn pump and the four planted faults are not
built, and the oscillator misses the plan's gain-linearity target.

## Tools

The project needs ngspice, xschem, Python 3 with numpy and pytest, GNU make and the SKY130 PDK under
`$PDK_ROOT` (sky130A). Its sign-off is the `signoff` command that is installed on the machine
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Use

On a fresh machine:

```
make          # netlists the cells, runs the typical-corner transistor loop and prints its figures
make test     # what CI runs: pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what the run needs and then calls `make test`.

## Layout

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | level above (`pll.spice`), coil model, behavioural stand-ins for development |
| `benches/` | ngspice benches (`vco`, `div`, `pump`) and the transistor loop runner (`loop.py`) |
| `dhole/` | waveform measurement used by the loop runner |
| `tests/` | pytest cases of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | signoff configuration, the locked limits and the pending list |
| `tools/` | netlist import into xschem (`spice2sch.py`) and the datasheet plots (`plots.py`) |
| `doc/` | datasheet, design review, design failures |
