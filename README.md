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
`signoff run signoff/dhole.toml` on 2026-12-20 (SIGNOFF OPEN, every failure on the pending list) at the
corners tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C,
passives high) and ff_cold (ff, 1.89 V, -40 °C, passives low).

| Row of the specification | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Lowest band edge over 0.40 to 1.30 V (vco bench) | at most 3.90 GHz | 3.780 | 3.754 | 3.859 | met |
| Highest band edge over 0.40 to 1.30 V (vco bench) | at least 4.10 GHz | 4.154 | 4.148 | 4.203 | met |
| Smallest overlap of adjacent bands (vco bench) | at least 20 MHz | 72.8 | 65.0 | 77.9 | met |
| Lowest band edge at ff, 125 °C, 1.71 V, passives low (vco bench, the project's own row) | at most 3.90 GHz | | | 3.850 | met |
| Divider chain fmax, divide by 32 (div bench) | at least 4.5 GHz | 5.0 or more | 5.0 or more | 5.0 or more | met (the sweep stops at 5.0 GHz) |
| UP/DN mismatch, every code, 0.40 to 1.30 V (pump bench) | at most 2 % | 0.156 | 0.258 | 0.122 | met |
| The same, worst of 20 mismatch samples a corner | at most 2 % | 0.694 | 0.688 | 0.744 | met |
| Largest phase error over the last 8 of 40 cycles after a 200 ps step (loop bench) | at most 100 ps | 22.2 | 57.9 | 28.0 | met (lock_typical and lock) |
| Supply power of the loop in lock (loop bench) | at most 35 mW at tt | 17.2 | 16.3 | 19.1 | met |
| Output duty cycle, lowest and highest of the three outputs (loop bench) | 45 to 55 % | 49.1, 52.1 | 46.9, 54.9 | 50.2, 51.8 | met |

Static phase error, reference spur, bandwidth, phase margin, lock time, jitter, the model's agreement
with the transistors and the logic rows are not measured yet (see Status).

The transistor loop holds every cell as transistors (435 MOSFETs) and runs 40 reference cycles at
5 ps steps. Its CPU time in that run was 303 s at tt, 302 s at ss_hot and 357 s at ff_cold, so every corner
runs on transistors alone, well inside 30 minutes, and the two-run form with behavioural stand-ins is not
needed. The whole `signoff run` took 11 minutes on eight cores.

## Status

The specification's rows and parts that are not met or not built yet are listed in `signoff/pending`,
each with its reason and, where measured, its best figure. CI prints that list. In short: the static
phase error, spur, jitter and model rows have no bench yet, the calibration logic (`pll_ctrl`), the
real-number and linear models, the OpenROAD flow, the drawn pump and the four planted faults are not
built, and the oscillator misses the architecture's targets for gain linearity and range.

Two figures of the loop runs want attention before the rows that judge them land. The phase error
settles at +22 ps (tt), +54 ps (ss_hot) and +28 ps (ff_cold) with the control voltage near its preset,
which points to a static phase error above the specification's 20 ps from charge imbalance in the pump's
switching. The 1.0 GHz output's duty cycle reaches 54.85 % at ss_hot, 0.15 % inside its limit.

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
| `tools/` | device areas (`device_area.py`) and the datasheet plots (`plots.py`) |
| `doc/` | datasheet, design review, design failures |
