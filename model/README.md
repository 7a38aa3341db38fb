# Real-number model

The model replaces every analog block of Dhole with a SystemVerilog module that is fitted from the
block benches through a parameter file. It surrounds `pll_ctrl` in the logic benches and is compared
with the transistor loop after a phase step. It runs in Icarus 13 with `-g2012` and is event driven.
Nothing in it advances on a fixed time step.

Between two events the pump current and the forced tap are constant, so the filter is a linear system
with a constant input and its state is known in closed form at any time. The oscillator integrates its
frequency over that closed-form control voltage, and the time of its next divided edge is solved from
the phase integral. An event is a detector or pump change, a tap change, a code or enable change, or an
oscillator edge every 16 cycles.

## Blocks

| Module | Block | Model |
|---|---|---|
| `pfd_model` | pfd | Tristate detector. A rising `ref_clk` sets up and a rising `fb` sets dn, both clear `pfd_reset` after the second edge, and `pfd_en` low holds both clear. |
| `pump_model` | pump | Sources `pump_source<code>(vctrl)` while its up input is high and sinks `pump_sink<code>(vctrl)` while its dn input is high. The current is taken at the input change and held until the next one. |
| `vforce_model` | vforce | Tap voltage of `vforce_tap` behind `vforce_r` for `force_sel` 1 to 3, open for 0. |
| `lpf_model` | lpf, C2 | R, C1 and C2 on vctrl, with the pump current and the forced tap as inputs. |
| `vco_model` | vco | Frequency linear in vctrl between the points of the band's table, extrapolated from the end intervals, plus any `shift_frequency`. |
| `divider_model` | cmldiv to tspcdiv | `fb` and `clk_cnt` from the oscillator phase, delayed by `div_delay`, and on request VCO/2, VCO/4 and VCO/8. |
| `outgate_model` | outgate | Reference or divided clock by `bypass`, with the gate enable retimed by two flops. |
| `dhole_model` | level above | Wiring as `spice/pll.spice`, the parameter file reader and the checks. |

The detector's up output drives the pump's dn input, as in the level above. When the reference edge
comes first the pump sinks, vctrl falls and the frequency rises.

## Ports and tasks

| Port | Direction | Meaning |
|---|---|---|
| `ref_clk` | in | reference at the detector, rising edge active |
| `bias_en` | in | enables the pump and, with `vco_en`, the oscillator |
| `vco_en` | in | oscillator enable |
| `band[2:0]`, `icode[3:0]` | in | oscillator band and pump code |
| `pfd_en` | in | low holds the detector in reset |
| `force_sel[1:0]` | in | forced tap, 00 off |
| `lock` | in | from `pll_ctrl`, used by the checks only |
| `out_gate[2:0]` | in | gate enables of `clk_2g0`, `clk_1g0` and `clk_0g5` |
| `bypass` | in | high puts the reference on the three outputs |
| `clk_cnt` | out | VCO/16 |
| `fb` | out | VCO/32, rising edge at the detector |
| `clk_2g0`, `clk_1g0`, `clk_0g5` | out | VCO/2, VCO/4 and VCO/8 through their gates, low until `enable_outputs` |
| `vctrl` | out | control voltage (real), refreshed at every filter event and every rising `ref_clk` and `fb` |

| Task | Action |
|---|---|
| `load(path)` | Reads the parameter file. An unknown or repeated key, a missing key (only `div_delay` is optional), a line with too few or too many values, a value that is not a finite number, a vctrl axis that does not increase, or a tuning table that does not cover 0.40 to 1.30 V ends the run with `$fatal`. |
| `enable_outputs()` | Starts the three output clocks. They cost about 28 events for every 16 oscillator cycles, so they are off by default. |
| `shift_frequency(hz)` | Adds `hz` to every band from the present time on. |
| `preset(v_c1, vctrl, first_fb_time)` | Sets both capacitor voltages and places a rising `fb` at `first_fb_time` (s, absolute), with the oscillator phase before it following the new control voltage. Earlier rising edges occur when `first_fb_time` lies more than 32 cycles ahead. The oscillator must be running. |

The model sources are listed in `model/sources.f`, relative to the project root:
`iverilog -g2012 -c model/sources.f BENCH.sv`.

## Filter

With x1 the voltage on C1, x2 = vctrl, pump current i and tap conductance G (0 when not forced):

    C1 dx1/dt = (x2 - x1) / R
    C2 dx2/dt = i + G (v_tap - x2) - (x2 - x1) / R

The two eigenvalues are real and negative, and the slow one is exactly 0 when not forced. At each
event the state is projected onto the two modes, and until the next event

    x(t) = sum over k of P_k x0 e^(r_k t) + P_k u (e^(r_k t) - 1) / r_k

with the series form where r_k t is small. Unforced, the difference vctrl - v_C1 settles with
tau = R C1 C2 / (C1 + C2) (14.3 ns nominal) while the charge ramps on C1 + C2. Forced, C1 follows the
tap through R and the source resistance with a time constant of about (R + Rs) C1 (0.50 us nominal).

## Oscillator and divider

The phase is the integral of f(vctrl(t)). Inside one table interval f is linear in vctrl, so the
integral is exact from the closed form of the integral of vctrl. The slope of vctrl changes sign at
most once in a segment, and each monotonic part is split where vctrl crosses a table point. The next
edge is found by Newton steps on the phase, bounded by count and kept inside a bracket. The search
stops when a step is below 1 fs, and the phase error of that last step is carried into the next edge,
so no error accumulates. While the pump is on the edge is searched at most 250 ps ahead and the search
is repeated there, because the pulse nearly always ends first.

The oscillator gives one event every 16 cycles. `fb` follows it after `div_delay`, and `clk_cnt`
rises on each event, as the last TSPC stage toggles `fb` on a rising `clk_cnt`. Each rising `clk_cnt`
edge is moved by a random time, uniform over ±50 ps, drawn with `$urandom` from the seed given as
`+seed=N` (1 when absent). Edges stay in order. An edge near the synchroniser's sampling instant then
lands on either side from run to run, so a counter capture can be one count off. The falling edge of
`clk_cnt` comes half the last period after its undelayed rising edge and is not moved.

The output clocks are laid out from the phase as well. At each phase edge all three rise together,
after `div_delay`, and the 16 cycles up to the next edge are spread evenly over the length of the
segment just ended, since the next edge is not known yet. A segment longer than 16 ns means that the
oscillator was stopped, and it gives no cycles. Every output then passes a model of the outgate cell:
its clock is the reference while `bypass` is high and the divided clock otherwise, a flop on the
clock's rising edge samples the gate enable, a second flop on its falling edge samples the first, and
the output is the clock AND the second flop. Both flops are cleared while neither `vco_en` nor `bypass`
is high. The enable therefore changes only while the clock is low, and every pulse is whole.

## Checks

Each failed check prints an `$error` with the time and the values and adds one to `errors`, which
benches read as `DUT.errors`.

| Check | Evaluated at |
|---|---|
| vctrl stays within 0.40 to 1.30 V while `lock` is high | every vctrl refresh and `lock` change, with one error for each excursion |
| `band` and `icode` change only while `pfd_en` is low | 1 fs after the change, so that opening the loop on the same clock edge counts as open |
| UP and DN are both high no longer than the reset pulse plus 1 ps | `pfd_reset` plus 1 ps after both went high |

## Benches

`model/step_tb.sv` repeats the start of the transistor loop bench. It takes `+params=FILE +band=B
+icode=C +vc1=V +vc2=V +first_fb=SECONDS +cycles=N` and optionally `+step=SECONDS` (200e-12). It holds
the detector in reset until 1 ns before the first reference edge, raises `lock` with `pfd_en` so that
the control-voltage check applies, places the first reference edge `step` ahead of the first feedback
edge, and prints one line a reference cycle, `cycle phase_error_ps`, with the phase
error as the feedback edge time minus the nearest reference edge time. The reference period is 8 ns.
The run fails when no feedback edge lies within a quarter period of a reference edge or when the model
counted an error.

`model/unit_tb.sv` holds the known-answer cases of each block (`+case=NAME` runs one of them, and
`outputs` steps the gates, bypass and the oscillator enable at 4.0 GHz), and
`tests/test_model_sv.py` compiles and runs it and the step bench, including the reader's rejection of
bad files. The nominal parameter file `tests/cases/model_nominal.txt` carries the architecture's design
values, not a block run.

Step response of the nominal file, from `vvp step_tb.vvp +params=tests/cases/model_nominal.txt +band=3
+icode=6 +vc1=1.0375 +vc2=1.0375 +first_fb=5.3698e-9 +cycles=200` (model):

| Cycle | Phase error (ps) |
|---|---|
| 0 | 200.0 |
| 10 | 61.8 |
| 19 | -0.02, the first negative cycle |
| 40 | -24.5, with the lowest value of -24.7 at cycle 38 |
| 118 | within 5 ps of zero from here on |
| 158 | within 2 ps of zero from here on |
