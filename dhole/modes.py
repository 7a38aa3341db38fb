from pathlib import Path

import numpy as np

from dhole import blocks, loop, measure

PERIOD = loop.REFERENCE_PERIOD
FIRST_EDGE = loop.PRERUN_REFERENCE_EDGE
OUTPUTS = tuple(loop.OUTPUT_LOADS)
CONTROLS = tuple(port for port in blocks.PLL_PORTS if port not in ("ref_in", *OUTPUTS, "clk_cnt", "fb", "vdd", "vss"))

# every control low after reset, as CTRL.enable = 0 leaves them
POWER_DOWN = dict.fromkeys(CONTROLS, 0)
BYPASS = {**POWER_DOWN, "out_gate0": 1, "out_gate1": 1, "out_gate2": 1, "bypass": 1}

# the reference buffer takes a full CMOS square or a small sine, both behind the source resistance
SINE_SWING = 0.6
MAX_STEP = 100e-12

# Both forms start the buffer's coupling capacitor from the source's rest at VDD/2, which is the
# sine's running charge because the replica holds the input's bias. The supply current and the duty
# settle within about 20 cycles at the three corners, and the drift checks below reject a window that
# has not. A 100 ps step limit reads the duty within 0.15 % of a 50 ps one at a third of the CPU time.
POWERDOWN_SETTLE = 20
POWERDOWN_CYCLES = 16
POWERDOWN_DRIFT = 0.01

BYPASS_SETTLE = 24
BYPASS_CYCLES = 8
BYPASS_DRIFT = 0.002


class ModesError(Exception):
    pass


def square_source(vdd, cycles):
    return f"Vref ref_source 0 PWL(\n{loop.reference_source(FIRST_EDGE, vdd, cycles)} )"


def sine_source(vdd, cycles):
    return f"Vref ref_source 0 SIN({vdd / 2:g} {SINE_SWING / 2:g} {1 / PERIOD:.9g})"


FORMS = {"square": square_source, "sine": sine_source}


def deck(title, controls, source, stop, waves, saved, header, netlist, level, vdd):
    """The whole metered transistor level with its controls held and the reference from source."""
    lines = [title, f".include {header}", f".include {netlist}", f".include {level}", ""]
    lines += [f"Vdd vdd 0 {vdd}", source, f"Rref ref_source ref_in {loop.SOURCE_RESISTANCE}"]
    lines += [f"V{name} {name} 0 {vdd * controls[name]:g}" for name in CONTROLS]
    lines += [blocks.pll_instance("pll_metered")]
    lines += [f"Cload_{name} {name} 0 {value}" for name, value in loop.OUTPUT_LOADS.items()]
    return "\n".join(lines + loop.transient_control(saved, stop, MAX_STEP, waves)) + "\n"


def run(bench, name, controls, form, settle, cycles, saved):
    """One transient of the whole level, long enough for settle cycles and a window of cycles after them.
    Returns the path of its waves and its CPU time."""
    directory = Path(bench.directory)
    waves = directory / f"{name}.txt"
    waves.unlink(missing_ok=True)
    level = loop.write_metered_level(directory)
    total = settle + cycles + 2
    stop = FIRST_EDGE + (total - 0.5) * PERIOD
    text = deck(f"dhole {name}, transistors, {bench.corner}", controls, FORMS[form](bench.vdd, total), stop,
                waves.name, saved, bench.header, bench.netlist, level, bench.vdd)
    cpu = loop.simulate(directory, name, text)
    return waves, cpu


def window_start(settle):
    return FIRST_EDGE + settle * PERIOD


# power-down

POWERDOWN_WAVES = ("v(ref_in)", "i(vdd)", *loop.METERS)


def supply_currents(path, start, cycles):
    """Mean supply current and that of each supply group in mA over cycles whole reference periods from
    start. The window ahead of it, of the same length, must give the same total within POWERDOWN_DRIFT."""
    waves = measure.read_wrdata(path)
    time = measure.column(waves, "time")
    stop = start + cycles * PERIOD
    loop.check_stop(time, stop, loop.TIME_STEP, "run")
    supply = -measure.column(waves, "i(vdd)")
    total = measure.average(time, supply, start, stop)
    groups = {group: measure.average(time, measure.column(waves, meter), start, stop)
              for group, meter in zip(loop.GROUPS, loop.METERS)}
    if abs(sum(groups.values()) - total) > loop.METER_TOLERANCE * abs(total):
        raise ModesError(f"the supply groups draw {sum(groups.values()) * 1e3:.4f} mA, the supply gives {total * 1e3:.4f} mA")
    before = measure.average(time, supply, start - cycles * PERIOD, start)
    if abs(total - before) > POWERDOWN_DRIFT * abs(total):
        raise ModesError(f"the supply current moved from {before * 1e3:.4f} to {total * 1e3:.4f} mA over the last "
                         f"{cycles} cycles, so it has not settled")
    figures = {"idd_ma": total * 1e3}
    figures.update({f"idd_{group}_ma": value * 1e3 for group, value in groups.items()})
    return figures


def powerdown(bench):
    path, cpu = run(bench, "powerdown", POWER_DOWN, "square", POWERDOWN_SETTLE, POWERDOWN_CYCLES, POWERDOWN_WAVES)
    figures = supply_currents(path, window_start(POWERDOWN_SETTLE), POWERDOWN_CYCLES)
    figures["cpu_s"] = cpu
    return figures


# bypass

BYPASS_WAVES = ("v(ref_in)", *(f"v({name})" for name in OUTPUTS))


def output_cycles(waves, name, vdd, start, cycles):
    """Frequency and per-cycle duty of an output over cycles whole periods from its first rising edge
    after start. The duty of the first and second half of the window must agree within BYPASS_DRIFT."""
    time = measure.column(waves, "time")
    values = measure.column(waves, f"v({name})")
    rising = measure.crossings(time, values, vdd / 2)
    rising = rising[rising >= start]
    if rising.size < cycles + 1:
        raise ModesError(f"{rising.size} rising edges of {name} after {start * 1e9:.3f} ns, {cycles + 1} needed")
    edges = rising[:cycles + 1]
    duties = measure.duty_cycles(time, values, vdd / 2, edges[0], edges[-1])
    half = cycles // 2
    drift = np.mean(duties[half:]) - np.mean(duties[:half])
    if abs(drift) > BYPASS_DRIFT:
        raise ModesError(f"the duty of {name} moved by {drift * 100:.3f} % within the window, so it has not settled")
    return measure.frequency(edges), duties


def extremes(values):
    """Lowest and highest of labelled values, each as (label, value)."""
    if not values:
        raise ModesError("no values to compare")
    items = list(values.items())
    return min(items, key=lambda item: item[1]), max(items, key=lambda item: item[1])


def bypass_figures(forms, vdd, start, cycles):
    """Output frequencies and duties for each form of the reference, and the worst over outputs and
    forms with the output and form that gave it. forms maps a form's name to the path of its waves."""
    figures, frequencies, duties = {}, {}, {}
    for form, path in forms.items():
        waves = measure.read_wrdata(path)
        suffix = "" if form == "square" else f"_{form}"
        for name in OUTPUTS:
            frequency, cycle_duties = output_cycles(waves, name, vdd, start, cycles)
            label = f"{name}, {form}"
            frequencies[label] = float(frequency) * 1e-6
            duties[label] = float(np.mean(cycle_duties)) * 100
            short = name.removeprefix("clk_")
            figures[f"freq_{short}{suffix}_mhz"] = frequencies[label]
            figures[f"duty_{short}{suffix}_pct"] = duties[label]
    slow, fast = extremes(frequencies)
    low, high = extremes(duties)
    worst = {"freq_min_mhz": slow, "freq_max_mhz": fast, "duty_min_pct": low, "duty_max_pct": high}
    return {**{name: value for name, (_, value) in worst.items()}, **figures}, {name: label for name, (label, _) in worst.items()}


def bypass(bench, forms=tuple(FORMS)):
    waves, cpu = {}, 0.0
    for form in forms:
        waves[form], seconds = run(bench, f"bypass_{form}", BYPASS, form, BYPASS_SETTLE, BYPASS_CYCLES, BYPASS_WAVES)
        cpu += seconds
    figures, sources = bypass_figures(waves, bench.vdd, window_start(BYPASS_SETTLE), BYPASS_CYCLES)
    figures["cpu_s"] = cpu
    return figures, sources
