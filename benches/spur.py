import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from dhole import blocks, loop, measure, spur, tuning  # noqa: E402
from dhole.blocks import BlockError  # noqa: E402
from dhole.loop import LoopError  # noqa: E402
from dhole.measure import MeasureError  # noqa: E402
from dhole.spur import SpurError  # noqa: E402
from dhole.tuning import TuningError  # noqa: E402

PERIOD = tuning.REFERENCE_PERIOD
TARGET = tuning.DIVIDE / PERIOD
FIRST_BANDS = (3, 4)
GAIN_GUESS = -120e6
BRACKET = 0.05

# oscillator pin admittance
PROBE_AMPLITUDE = 20e-3
PROBE_START = 8e-9
PROBE_CYCLES = 2

# ends of the control range, where the static phase error is largest
ENDS = {"low": 0.40, "high": 1.30}
# the stand-in's curve runs this far beyond an end, so the ripple stays on its slope
END_EXTENSION = 0.05

# locked run: the feedback edge is steered to zero net charge, then the loop runs by itself
STEER_CYCLES = 20
CYCLES = 34
WINDOW = 12
# the steered feedback edge moves 1.5 ps a fC of net charge, one unit of the stand-in's integrator being 250 ps
STEER_GAIN = 6000
STEER_SMOOTHING = 2e-9
# the loop bench's 20 ps let the feedback edge jump by a picosecond at ff_cold, which moves the ripple
MAX_STEP = 10e-12
# 0.05 fC a cycle moves C1 by 1 uV a cycle and the 125 MHz component by up to 0.05 fC / (pi 1.2 pF), 13 uV
CHARGE_LIMIT = 0.05e-15
RESIDUAL_LIMIT = 20e-6
SPREAD_LIMIT = 0.1
METER = "vfilter"
METER_CURRENT = f"i(v.xpll.{METER})"

# the buffer's coupling capacitor settles over about 40 cycles from its resting charge, and the delay with it
BUFFER_NODE = "bias_in"
BUFFER_PATH = f"xpll.xref.{BUFFER_NODE}"
BUFFER_SETTLE_CYCLES = 400
BUFFER_SHORT_CYCLES = 3
BUFFER_STEP = 20e-12
BUFFER_TOLERANCE = 0.5e-3
BUFFER_TRIES = 3
ERRORS = (BlockError, LoopError, MeasureError, SpurError, TuningError, OSError)


class BenchError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# oscillator

def lock_point(bench, k):
    """Band and code that calibration picks for 4.0 GHz, the control voltage there and the local gain,
    all from oscillator runs at the corner."""
    taps = blocks.forced_voltage(bench)["taps"]
    low, middle, high = taps

    # the bands fall in frequency with the code, so the search stops once the target lies between two
    # measured neighbours or beyond an end band
    middles = {}
    wanted = list(FIRST_BANDS)
    pilot = None
    while wanted:
        found = blocks.oscillator_points(bench, [(band, middle) for band in wanted], pilot=pilot, name=f"vco_bands{len(middles)}")
        pilot = found
        middles.update({entry["band"]: entry["frequency"] for entry in found["points"]})
        measured = sorted(middles)
        frequencies = np.array([middles[band] for band in measured])
        if np.any(np.diff(frequencies) >= 0):
            raise BenchError(f"middle-tap frequencies {frequencies * 1e-6} MHz of bands {measured} do not fall with the code")
        if frequencies[0] < TARGET and measured[0] > 0:
            wanted = [measured[0] - 1]
        elif frequencies[-1] > TARGET and measured[-1] < tuning.BANDS - 1:
            wanted = [measured[-1] + 1]
        else:
            wanted = []
    band = min(middles, key=lambda code: abs(middles[code] - TARGET))

    guess = middle + (TARGET - middles[band]) / GAIN_GUESS
    points = {low: None, middle: middles[band], high: None}
    around = [guess - BRACKET, guess + BRACKET]
    for _ in range(2):
        # each point starts from its own probe of the tank's common mode, because a start carried over
        # from a distant control voltage settles too slowly at 125 C
        for voltage in [voltage for voltage in [*points, *around] if points.get(voltage) is None]:
            found = blocks.oscillator_points(bench, [(band, voltage)], pilot=pilot, name=f"vco_lock{len(points)}")
            points[voltage] = found["points"][0]["frequency"]
        voltages = np.array(sorted(points))
        frequencies = np.array([points[voltage] for voltage in voltages])
        vctrl = tuning.voltage_at(voltages, frequencies, TARGET)
        if around[0] < vctrl < around[1]:
            break
        around = [vctrl - BRACKET / 2, vctrl + BRACKET / 2]
    else:
        raise BenchError(f"lock point {vctrl:.3f} V lies outside the bracketed voltages {voltages}")

    difference = round((points[low] - points[high]) / tuning.count_step(tuning.TRIM_CYCLES))
    code, held = tuning.trim_code(difference, k)
    kvco = tuning.slope_at(voltages, frequencies, vctrl)
    return {"band": band, "icode": code, "held": held, "difference": difference, "vctrl": vctrl, "kvco": kvco,
            "voltages": voltages, "frequencies": frequencies, "middles": middles, "taps": taps, "pilot": pilot}


def pin_deck(bench, preset, pilot, stop):
    """The oscillator at a point of its band with a small sine at the reference frequency on its control pin."""
    lines = blocks.oscillator_circuit(bench, bench.temp, f"dhole oscillator control pin at {preset['vctrl']:.3f} V")
    source = "vctl vctrl 0 {vctl}"
    if lines.count(source) != 1:
        raise BenchError("the oscillator deck has no single control voltage source")
    lines[lines.index(source)] = f"vctl vctrl 0 dc {{vctl}} sin({{vctl}} {PROBE_AMPLITUDE:g} {1 / PERIOD:.9g})"
    lines += blocks.point_lines(preset["band"], preset["vctrl"])
    common_mode, tap = pilot["common_mode"]
    lines += [f"alterparam cm = {common_mode:.6g}", f"alterparam tcap = {tap:.6g}"]
    lines += [f"alterparam vb{index} = {value:.6g}" for index, value in enumerate(pilot["settled_slices"])]
    lines += [
        "reset",
        "save i(vctl) v(vctrl)",
        f"tran {blocks.TIME_STEP:g} {stop:.6g} 0 {blocks.TIME_STEP:g}",
        "wrdata pin.txt i(vctl) v(vctrl)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pin_admittance(bench, preset, pilot, name="vco_pin"):
    """Admittance of the oscillating oscillator's control pin at the reference frequency."""
    stop = PROBE_START + PROBE_CYCLES * PERIOD
    _, folders = blocks.simulate(bench, name, [pin_deck(bench, preset, pilot, stop)])
    waves = blocks.read_table(folders[0] / "pin.txt", ("time", "i(vctl)", "v(vctrl)"))
    current = spur.fundamental(waves["time"], -waves["i(vctl)"], PROBE_START, PERIOD, PROBE_CYCLES)
    voltage = spur.fundamental(waves["time"], waves["v(vctrl)"], PROBE_START, PERIOD, PROBE_CYCLES)
    if abs(voltage["amplitude"] / PROBE_AMPLITUDE - 1) > 0.01:
        raise BenchError(f"probe amplitude reads {voltage['amplitude'] * 1e3:.3f} mV of {PROBE_AMPLITUDE * 1e3:g} mV")
    admittance = current["amplitude"] / voltage["amplitude"] * np.exp(1j * (current["phase"] - voltage["phase"]))
    return {"conductance": float(admittance.real), "capacitance": float(admittance.imag * PERIOD / (2 * np.pi))}


def end_point(bench, preset, end):
    """The lock point's band and code with vctrl held at an end of the control range. The stand-in's curve is
    the band's own, moved in frequency to reach 4.0 GHz there, as after a drift of the oscillator since
    calibration."""
    found = blocks.oscillator_points(bench, [(preset["band"], end)], pilot=preset["pilot"], name=f"vco_end_{end:.2f}")
    frequency = found["points"][0]["frequency"]
    voltages = np.append(preset["voltages"], end)
    frequencies = np.append(preset["frequencies"], frequency)
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    kvco = tuning.slope_at(voltages, frequencies, end)
    curve = {voltage: value + TARGET - frequency for voltage, value in zip(voltages, frequencies)}
    # at 1.89 V the outer tap lies beyond 1.30 V, and the curve needs no more
    if end == voltages[-1]:
        curve[end + END_EXTENSION] = TARGET + kvco * END_EXTENSION
    elif end == voltages[0]:
        curve[end - END_EXTENSION] = TARGET - kvco * END_EXTENSION
    table = np.array(sorted(curve))
    shifted = np.array([curve[voltage] for voltage in table])
    if np.any(np.diff(shifted) >= 0):
        raise BenchError(f"the curve moved to {end:.2f} V does not fall with vctrl: {shifted * 1e-6} MHz")
    return {"band": preset["band"], "icode": preset["icode"], "vctrl": end, "kvco": kvco, "frequency": frequency,
            "voltages": table, "frequencies": shifted}


# reference buffer

def buffer_deck(bench, first_edge, cycles, start=None):
    """The reference buffer and its loads on ref behind the loop's reference source, its coupling node
    optionally set at t = 0."""
    lines = blocks.deck_head(bench, f"dhole spur reference buffer, {bench.corner}")
    lines += [
        f"Vdd vdd 0 {bench.vdd}",
        f"Vref ref_source 0 PWL(\n{loop.reference_source(first_edge, bench.vdd, cycles)} )",
        f"Rref ref_source ref_in {loop.SOURCE_RESISTANCE}",
        "xref ref_in ref vdd 0 refbuf",
        f"cref ref 0 {blocks.level_capacitance(blocks.LEVEL, 'ref'):.6g}",
        *blocks.reference_gates(),
    ]
    if start is not None:
        lines.append(f".ic v(xref.{BUFFER_NODE})={start:.9g}")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(ref_in) v(xref.{BUFFER_NODE})",
        f"tran {blocks.TIME_STEP:g} {first_edge + (cycles - 0.5) * PERIOD:.10e} 0 {BUFFER_STEP:g}",
        f"wrdata buffer.txt v(ref_in) v(xref.{BUFFER_NODE})",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def buffer_charges(bench, name, first_edge, cycles, start=None):
    """Voltage across the buffer's coupling capacitor a quarter period ahead of each active edge, and the
    coupling node's voltage at t = 0."""
    _, folders = blocks.simulate(bench, name, [buffer_deck(bench, first_edge, cycles, start)])
    waves = blocks.read_table(folders[0] / "buffer.txt", ("time", "v(ref_in)", f"v(xref.{BUFFER_NODE})"))
    time = waves["time"]
    quiet = first_edge + PERIOD * np.arange(cycles) - PERIOD / 4
    if time[-1] < quiet[-1]:
        raise BenchError(f"{name}: the buffer run stopped at {time[-1]:.6g} s")
    across = np.interp(quiet, time, waves["v(ref_in)"]) - np.interp(quiet, time, waves[f"v(xref.{BUFFER_NODE})"])
    return across, float(waves[f"v(xref.{BUFFER_NODE})"][0])


def buffer_running(bench, first_edge):
    """Voltage across the buffer's coupling capacitor ahead of an active edge once it has settled, and the
    coupling node's voltage at rest."""
    across, rest = buffer_charges(bench, "buffer_settle", first_edge, BUFFER_SETTLE_CYCLES)
    if abs(across[-1] - across[-2]) > BUFFER_TOLERANCE / 10:
        raise BenchError(f"the reference buffer's coupling capacitor still moves by {(across[-1] - across[-2]) * 1e3:.3f} mV "
                         f"a cycle after {BUFFER_SETTLE_CYCLES} cycles")
    return {"running": float(across[-1]), "rest": rest, "first": float(across[0])}


def buffer_start(bench, first_edge, settled):
    """Voltage of the buffer's coupling node at t = 0 for which its coupling capacitor enters the first
    active edge at its running charge."""
    # a higher start on the coupling node leaves less voltage across the capacitor
    start = settled["rest"] + settled["first"] - settled["running"]
    for _ in range(BUFFER_TRIES):
        across, _ = buffer_charges(bench, "buffer_start", first_edge, BUFFER_SHORT_CYCLES, start)
        miss = across[0] - settled["running"]
        if abs(miss) <= BUFFER_TOLERANCE:
            return start
        start += miss
    raise BenchError(f"the reference buffer's coupling capacitor enters the first edge {miss * 1e3:.2f} mV from its "
                     f"running charge after {BUFFER_TRIES} starts")


# locked run

def edges_at_detector(waves, vdd):
    time_axis = measure.column(waves, "time")
    source = measure.crossings(time_axis, measure.column(waves, "v(ref_in)"), vdd / 2, "falling")
    reference = measure.crossings(time_axis, measure.column(waves, f"v({loop.REFERENCE_NODE})"), vdd / 2)
    feedback = measure.crossings(time_axis, measure.column(waves, "v(fb)"), vdd / 2)
    return source, reference, feedback


def amended(text, start, saved=()):
    """The loop deck with the buffer's coupling node set at t = 0, and that node and saved written out."""
    lines = text.splitlines()
    names = " ".join((f"v({BUFFER_PATH})", *saved))
    for prefix, addition in ((".ic ", f" v({BUFFER_PATH})={start:.9g}"), ("save ", f" {names}"), ("wrdata ", f" {names}")):
        found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
        if len(found) != 1:
            raise BenchError(f"the loop deck has {len(found)} lines starting {prefix.strip()!r}, 1 expected")
        lines[found[0]] += addition
    return "\n".join(lines) + "\n"


def check_start(waves, start):
    held = measure.column(waves, f"v({BUFFER_PATH})")[0]
    if abs(held - start) > 1e-6:
        raise BenchError(f"the buffer's coupling node starts at {held:.6f} V, {start:.6f} V set")


def level_file(bench, name, point, capacitance, close=None):
    """The settling level with a meter between vctrl and the filter. Given close, the stand-in first steers
    the feedback edge by the filter's net charge, with vctrl free, and at close takes the mean vctrl of the
    cycle before as its 4.0 GHz point."""
    directory = bench.directory / name
    directory.mkdir(parents=True, exist_ok=True)
    integrator = None
    if close is not None:
        def integrator(table):
            return [
                # the steering current is smoothed over 2 ns: unsmoothed, its pulses moved the feedback edge
                # within each cycle, and the charge a cycle jumped by 0.04 fC when the steering stopped
                f"Bsteer vss steer I = i({METER})",
                f"Csteer steer vss {STEER_SMOOTHING / 1e3:g}",
                "Rsteer steer vss 1e3",
                f"Bdeviation vss deviation I = time < {close:.10e} ? {-STEER_GAIN:g}*v(steer,vss)/1e3 : "
                f"1e-3*(pwl(v(vctrl,vss), {table}) - pwl(v(centre,vss) + {point['vctrl']:.9g}, {table}))",
                # the mean is integrated as its difference from the preset, so a time step across either end of
                # the window errs by microvolts, not millivolts
                f"Bcentre vss centre I = time > {close - PERIOD:.10e} && time < {close:.10e} ? "
                f"v(vctrl,vss) - {point['vctrl']:.9g} : 0",
                f"Ccentre centre vss {PERIOD:g}",
                "Rcentre centre vss 1e15",
            ]
    text = loop.settle_level(point["voltages"], point["frequencies"], capacitance, loop.SETTLE_STEP_EDGE,
                             point["vctrl"], filter_meter=METER, integrator=integrator)
    level = directory / "pll_settle.spice"
    level.write_text(text)
    return directory, level


def prerun(bench, point, capacitance, start):
    """Reference buffer delay and the first feedback edge, with the detector out of reset as in the locked run
    and the reference edge a quarter period after the feedback edge."""
    directory, level = level_file(bench, "prerun", point, capacitance)
    codes = {"band": point["band"], "icode": point["icode"], "vctrl": point["vctrl"]}
    waves = directory / "prerun.txt"
    waves.unlink(missing_ok=True)
    late = loop.SETTLE_STEP_EDGE + PERIOD / 4
    text = loop.deck(f"dhole spur pre-run, {bench.corner}", codes, bench.vdd, loop.reference_source(late, bench.vdd, 1),
                     loop.SETTLE_STEP_EDGE - loop.ENABLE_LEAD, late + PERIOD / 4, waves.name, level,
                     max_step=MAX_STEP, settling=True)
    cpu = loop.simulate(directory, "prerun", amended(text, start))
    data = measure.read_wrdata(waves)
    check_start(data, start)
    source, reference, feedback = edges_at_detector(data, bench.vdd)
    # the source rests at the threshold before its first step
    source = source[source > late - PERIOD / 4]
    reference = reference[reference > late]
    feedback = feedback[(feedback > loop.SETTLE_STEP_EDGE - PERIOD / 4) & (feedback < late)]
    if source.size != 1 or reference.size != 1 or feedback.size != 1:
        raise BenchError(f"pre-run: {source.size} reference edges at ref_in, {reference.size} at the detector and "
                         f"{feedback.size} feedback edges, 1 each expected")
    return {"delay": reference[0] - source[0], "first": feedback[0], "cpu_s": cpu}


def locked_run(bench, name, point, capacitance, timing, start):
    """Detector, pump, filter, forcing cell, reference buffer and bias as transistors, the oscillator and
    dividers as the phase integrator fitted to the oscillator runs, started at point with the reference
    reaching the detector with the feedback edge. The feedback edge is steered for STEER_CYCLES cycles,
    then the loop runs by itself, and the ripple and net charge of the last WINDOW cycles before the final
    one are returned."""
    first = timing["first"]
    close = first + (STEER_CYCLES - 0.25) * PERIOD
    directory, level = level_file(bench, name, point, capacitance, close)
    codes = {"band": point["band"], "icode": point["icode"], "vctrl": point["vctrl"]}
    waves = directory / "locked.txt"
    waves.unlink(missing_ok=True)
    stop = first + (CYCLES - 0.5) * PERIOD
    text = loop.deck(f"dhole spur, locked run at {point['vctrl']:.3f} V, {bench.corner}", codes, bench.vdd,
                     loop.reference_source(first - timing["delay"], bench.vdd, CYCLES), first - loop.ENABLE_LEAD,
                     stop, waves.name, level, max_step=MAX_STEP, settling=True)
    cpu = loop.simulate(directory, "locked", amended(text, start, [METER_CURRENT]))
    data = measure.read_wrdata(waves)
    check_start(data, start)
    time_axis = measure.column(data, "time")
    if time_axis[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{name}: the locked run stopped at {time_axis[-1]:.6g} s of {stop:.6g} s")
    _, reference, feedback = edges_at_detector(data, bench.vdd)
    reference = reference[reference > first - PERIOD / 2]
    if reference.size != CYCLES:
        raise BenchError(f"{name}: {reference.size} reference edges at the detector, {CYCLES} expected")
    errors = measure.phase_errors(reference, feedback[feedback > first - PERIOD / 2])
    bounds = reference - PERIOD / 4
    charges = spur.cycle_charges(time_axis, measure.column(data, METER_CURRENT), bounds)

    control = measure.column(data, f"v({loop.CONTROL_NODE})")
    begin = bounds[CYCLES - WINDOW - 1]
    found = spur.fundamental(time_axis, control, begin, PERIOD, WINDOW)
    inside = (time_axis >= begin) & (time_axis <= begin + WINDOW * PERIOD)
    window = slice(CYCLES - WINDOW - 1, CYCLES - 1)
    return {"found": found, "errors": errors, "charges": charges, "charge": float(np.mean(charges[window])),
            "error": float(np.mean(errors[window])), "peak_to_peak": float(np.ptp(control[inside])), "cpu_s": cpu}


def settled(name, run):
    """A locked run whose window is not settled fails the bench."""
    say(f"{name}: phase error by cycle (ps): {np.array2string(run['errors'] * 1e12, precision=2, max_line_width=200)}")
    say(f"{name}: net charge by cycle (fC): {np.array2string(run['charges'] * 1e15, precision=3, max_line_width=200)}")
    say(f"{name}: fundamental by cycle (uV): "
        f"{np.array2string(run['found']['cycle_amplitudes'] * 1e6, precision=1, max_line_width=200)}")
    try:
        return spur.check_settled(run["found"], run["charge"], CHARGE_LIMIT, RESIDUAL_LIMIT, SPREAD_LIMIT)
    except SpurError as error:
        raise SpurError(f"{name}: {error}") from None


def point_figures(run, point, pin, spread):
    found = run["found"]
    return {
        "spur_dbc": spur.sideband_dbc(point["kvco"], found["amplitude"], 1 / PERIOD),
        "vctrl_v": found["mean"],
        "phase_error_ps": run["error"] * 1e12,
        "kvco_mhz_per_v": abs(point["kvco"]) * 1e-6,
        "ripple_mv": found["amplitude"] * 1e3,
        "ripple_pp_mv": run["peak_to_peak"] * 1e3,
        "ripple_h2_mv": found["harmonics"][1] * 1e3,
        "ripple_h3_mv": found["harmonics"][2] * 1e3,
        "net_charge_fc": run["charge"] * 1e15,
        "drift_mv": found["drift"] * 1e3,
        "trend_residual_mv": found["residual"] * 1e3,
        "cycle_spread_pct": spread / found["amplitude"] * 100,
        "pin_capacitance_ff": pin["capacitance"] * 1e15,
    }


def control_pin(bench, point, pilot, name):
    pin = pin_admittance(bench, point, pilot, name)
    if pin["capacitance"] <= 0:
        raise BenchError(f"the oscillator's control pin reads {pin['capacitance'] * 1e15:.1f} fF at {point['vctrl']:.3f} V")
    say(f"oscillator control pin at {point['vctrl']:.3f} V and {1e-6 / PERIOD:g} MHz: {pin['capacitance'] * 1e15:.1f} fF, "
        f"{pin['conductance'] * 1e6:.2f} uS")
    return pin


def main():
    argparse.ArgumentParser(description="Reference spur at 4.0 GHz in lock at one corner, at the lock point and with "
                                        "vctrl at each end of the control range.").parse_args()
    bench = blocks.Bench.from_environment()
    k = tuning.design_constant()

    # oscillator at the lock point and at the ends of the control range
    preset = lock_point(bench, k)
    say(f"lock point: band {preset['band']}, icode {preset['icode']} (D = {preset['difference']}), "
        f"vctrl {preset['vctrl']:.4f} V, gain {preset['kvco'] * 1e-6:.1f} MHz/V")
    for voltage, frequency in zip(preset["voltages"], preset["frequencies"]):
        say(f"  band {preset['band']} at {voltage:.4f} V: {frequency * 1e-6:.3f} MHz")
    points = {"lock": preset}
    points.update({name: end_point(bench, preset, vctrl) for name, vctrl in ENDS.items()})
    pins = {name: control_pin(bench, point, preset["pilot"], f"vco_pin_{name}") for name, point in points.items()}
    for name in ENDS:
        say(f"{name} end: band {preset['band']} reads {points[name]['frequency'] * 1e-6:.3f} MHz at "
            f"{points[name]['vctrl']:.2f} V, gain {points[name]['kvco'] * 1e-6:.1f} MHz/V")

    # reference buffer at its running charge, for the pre-run's edge and then for the loop's
    late = loop.SETTLE_STEP_EDGE + PERIOD / 4
    running = buffer_running(bench, late)
    timing = prerun(bench, preset, pins["lock"]["capacitance"], buffer_start(bench, late, running))
    start = buffer_start(bench, timing["first"] - timing["delay"], running)
    say(f"reference buffer: {timing['delay'] * 1e12:.2f} ps to the detector, coupling node started at {start:.4f} V "
        f"({running['rest']:.4f} V at rest)")

    figures = {}
    locked_cpu = timing["cpu_s"]
    for name, point in points.items():
        run = locked_run(bench, name, point, pins[name]["capacitance"], timing, start)
        locked_cpu += run["cpu_s"]
        figures[name] = point_figures(run, point, pins[name], settled(name, run))
    worst = spur.worst_point({name: values["phase_error_ps"] for name, values in figures.items()}, magnitude=True)
    highest = spur.worst_point({name: values["spur_dbc"] for name, values in figures.items()})

    printed = {
        "spur_dbc": figures[highest]["spur_dbc"],
        "spur_vctrl_v": points[highest]["vctrl"],
        "spur_lock_dbc": figures["lock"]["spur_dbc"],
        "spur_worst_dbc": figures[worst]["spur_dbc"],
        "worst_phase_error_ps": figures[worst]["phase_error_ps"],
        "worst_vctrl_v": points[worst]["vctrl"],
        "band": preset["band"],
        "icode": preset["icode"],
        "preset_vctrl_v": preset["vctrl"],
    }
    printed.update({name: value for name, value in figures["lock"].items() if name != "spur_dbc"})
    for end in ENDS:
        printed.update({f"{end}_{name}": value for name, value in figures[end].items()})
    printed.update({
        "oscillator_cpu_s": sum(value for name, value in bench.cpu.items() if name.startswith("vco")),
        "buffer_cpu_s": sum(value for name, value in bench.cpu.items() if name.startswith("buffer")),
        "locked_cpu_s": locked_cpu,
        "locked_cycles": CYCLES,
    })
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, *ERRORS) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
