import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from dhole import measure
from dhole.blocks import DIVIDER_START, GATE_CONTROLS, check_level_ports, pll_instance, reference_gates

ROOT = Path(__file__).absolute().parents[1]

REFERENCE_PERIOD = 8e-9
STEP = 200e-12
SETTLED = 8
EDGE = 50e-12
SOURCE_RESISTANCE = 50
TIME_STEP = 5e-12
START_TOLERANCE = 20e-12
OUTPUT_LOADS = {"clk_2g0": "100f", "clk_1g0": "100f", "clk_0g5": "100f"}
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

CONTROL_NODE = "xpll.vctrl"
REFERENCE_NODE = "xpll.ref"
WAVES = ("v(ref_in)", f"v({REFERENCE_NODE})", "v(fb)", "v(clk_2g0)", "v(clk_1g0)", "v(clk_0g5)", "v(vdd)", "i(vdd)",
         f"v({CONTROL_NODE})")

# supply groups of the transistor level, each fed through its own 0 V meter
SUPPLY_GROUPS = {
    "bias": "bias", "vforce": "bias",
    "refbuf": "reference", "pfd": "reference",
    "pump": "pump",
    "vco": "oscillator",
    "cmldiv": "divider", "cml2cmos": "divider", "tspcdiv": "divider",
    "outgate": "outputs", "outbuf": "outputs",
}
GROUPS = tuple(dict.fromkeys(SUPPLY_GROUPS.values()))
METERS = tuple(f"i(v.xpll.vmeter_{group})" for group in GROUPS)
METER_TOLERANCE = 0.01

# the oscillator's varactor bias settles with a time constant of about 12 ns after start-up, so the
# detector stays in reset for this many feedback edges and the step is taken at the next one
LEAD_EDGES = 4

# the detector's operating point can leave a pump output on, so it leaves reset only this long
# before the first reference edge
ENABLE_LEAD = 1e-9

# refbuf has three inverting stages, so the falling edge at ref_in is the active one
PRERUN_REFERENCE_EDGE = 4.5e-9

# rising edges of each output in every feedback period
OUTPUT_EDGES = {"clk_2g0": 16, "clk_1g0": 8, "clk_0g5": 4}


class LoopError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def reference_source(first_edge, vdd, cycles):
    """PWL points of a reference whose falling edges at ref_in are the active ones.

    It rests at VDD/2 and steps high half a period ahead of the first active edge. The rest does not
    start the AC-coupled buffer's coupling capacitor at its running charge: it settles over about 40
    cycles and moves the buffer's delay by several ps meanwhile (Design failures, Spur window still
    taking charge), which this run's figures include. first_edge is the midpoint of the first active edge.
    """
    start = first_edge - EDGE / 2
    if start - REFERENCE_PERIOD / 2 <= 0:
        raise LoopError("first reference edge lies within half a period of the start")
    points = [(0.0, vdd / 2), (start - REFERENCE_PERIOD / 2, vdd / 2), (start - REFERENCE_PERIOD / 2 + EDGE, vdd)]
    for k in range(cycles):
        active = start + k * REFERENCE_PERIOD
        back = active + REFERENCE_PERIOD / 2
        points += [(active, vdd), (active + EDGE, 0.0), (back, 0.0), (back + EDGE, vdd)]
    return "\n".join(f"+ {time:.10e} {value:g}" for time, value in points)


def deck(title, preset, vdd, reference, enable_at, stop, waves, level, max_step=TIME_STEP, settling=False):
    """Loop from the preset band, code and control voltage: the whole metered transistor level with the
    divider state set, or the settling level."""
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), level]
    subckt = "pll_settle" if settling else "pll_metered"
    saved = WAVES if settling else WAVES + METERS
    controls = {f"band{bit}": (preset["band"] >> bit) & 1 for bit in range(3)}
    controls.update({f"icode{bit}": (preset["icode"] >> bit) & 1 for bit in range(4)})
    controls.update({"force_sel0": 0, "force_sel1": 0, "bias_en": 1, "vco_en": 1, **GATE_CONTROLS})
    initial = {CONTROL_NODE: preset["vctrl"], **({} if settling else DIVIDER_START)}
    enable = f"PWL(0 0 {enable_at:.6e} 0 {enable_at + EDGE:.6e} {vdd})" if enable_at is not None else "0"

    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        f"Vdd vdd 0 {vdd}",
        f"Vref ref_source 0 PWL(\n{reference} )",
        f"Rref ref_source ref_in {SOURCE_RESISTANCE}",
    ]
    lines += [f"V{name} {name} 0 {vdd * value:g}" for name, value in controls.items()]
    lines += [f"Vpfd_en pfd_en 0 {enable}"]
    lines += [pll_instance(subckt)]
    if not settling:
        lines += [f"Cload_{name} {name} 0 {value}" for name, value in OUTPUT_LOADS.items()]
    lines += [".ic " + " ".join(f"v({node})={value:g}" for node, value in initial.items())]
    return "\n".join(lines + transient_control(saved, stop, max_step, waves)) + "\n"


def transient_control(saved, stop, max_step, waves):
    """Closing lines of a deck: one transient to stop, its saved vectors written to waves."""
    return [
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran {TIME_STEP:g} {stop:.10e} 0 {max_step:g}",
        f"wrdata {waves} {' '.join(saved)}",
        "rusage time",
        "quit",
        ".endc",
        ".end",
    ]


def simulate(directory, name, text):
    """Run one deck in directory and return its CPU time; any ngspice complaint is a failure."""
    directory = Path(directory)
    (directory / ".spiceinit").write_text("\n".join(SPICEINIT + (f"setcs sourcepath = ( $sourcepath '{ROOT}' )",)) + "\n")
    (directory / f"{name}.sp").write_text(text)
    log_path = directory / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    output = log_path.read_text()
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with status {result.returncode}, see {log_path}")
    for pattern in (r"^\s*error", r"timestep too small", r"aborted", r"singular matrix", r"non-existent node"):
        found = re.search(pattern, output, re.IGNORECASE | re.MULTILINE)
        if found:
            line = output[found.start():].splitlines()[0].strip()
            raise LoopError(f"ngspice reported {line!r}, see {log_path}")
    cpu = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", output, re.MULTILINE)
    if len(cpu) != 1:
        raise LoopError(f"no CPU time in {log_path}")
    return float(cpu[0])


def check_stop(time, stop, step, run):
    """The run must reach its stop time. One time step of slack covers the precision that wrdata prints."""
    if time[-1] < stop - step:
        raise LoopError(f"the {run} stopped at {time[-1]:.6g} s of {stop:.6g} s")


def check_counts(time, waves, feedback, vdd, run):
    """Every whole feedback period must hold exactly OUTPUT_EDGES rising edges of each output."""
    if feedback.size < 2:
        raise LoopError(f"{feedback.size} feedback edges in the {run}, at least 2 needed")
    for name, expected in OUTPUT_EDGES.items():
        rising = measure.crossings(time, measure.column(waves, f"v({name})"), vdd / 2)
        counts = np.diff(np.searchsorted(rising, feedback))
        wrong = np.nonzero(counts != expected)[0]
        if wrong.size:
            index = wrong[0]
            raise LoopError(f"{counts[index]} rising edges of {name} in the feedback period from "
                            f"{feedback[index] * 1e9:.4f} ns of the {run}, {expected} expected")


def start_edges(waves, vdd, cycles):
    """Reference buffer delay, the step's feedback edge and the feedback edges that follow it with the
    loop open, from a run with the detector in reset."""
    time = measure.column(waves, "time")
    source_level = measure.column(waves, "v(ref_in)")
    source = measure.crossings(time, source_level, vdd / 2, "falling")
    # the source rests at the threshold until it steps high, and nanovolts coupled back from the running
    # circuit can cross it there, so only edges after the step count
    high = time[source_level > 0.75 * vdd]
    source = source[source > high[0]] if high.size else source[:0]
    reference = measure.crossings(time, measure.column(waves, f"v({REFERENCE_NODE})"), vdd / 2)
    feedback = measure.crossings(time, measure.column(waves, "v(fb)"), vdd / 2)
    if source.size != 1:
        raise LoopError(f"{source.size} active reference edges at ref_in in the pre-run, 1 expected")
    reference = reference[reference > source[0]]
    if reference.size == 0:
        raise LoopError("the reference edge did not reach the detector in the pre-run")
    if feedback.size < LEAD_EDGES + cycles:
        raise LoopError(f"{feedback.size} feedback edges in the pre-run, {LEAD_EDGES + cycles} needed")
    periods = np.diff(feedback[: LEAD_EDGES + 1])
    if np.any(np.abs(periods - REFERENCE_PERIOD) > 0.02 * REFERENCE_PERIOD):
        raise LoopError(f"feedback periods {periods * 1e9} ns in the pre-run, not near the reference period")
    check_counts(time, waves, feedback, vdd, "pre-run")
    return reference[0] - source[0], feedback[LEAD_EDGES:LEAD_EDGES + cycles]


def open_loop_errors(open_loop, reference):
    """Phase errors that the step would leave with the loop open: the pre-run's feedback edges from the
    step on, against the reference edges of the transistor run."""
    if len(open_loop) != len(reference):
        raise LoopError(f"{len(open_loop)} open-loop feedback edges for {len(reference)} reference edges")
    return measure.phase_errors(reference, open_loop)


def prerun(directory, preset, vdd, corner, cycles):
    """Whole loop with the detector held in reset, to find the start of the step run and the path of
    the open-loop oscillator over the same cycles."""
    waves = Path(directory) / "prerun.txt"
    waves.unlink(missing_ok=True)
    level = write_metered_level(directory)
    reference = reference_source(PRERUN_REFERENCE_EDGE, vdd, 1)
    stop = (LEAD_EDGES + cycles + 1) * REFERENCE_PERIOD
    text = deck(f"dhole loop pre-run, transistors, {corner}", preset, vdd, reference, None, stop, waves.name, level)
    cpu = simulate(directory, "prerun", text)
    delay, open_loop = start_edges(measure.read_wrdata(waves), vdd, cycles)
    return {"refbuf_delay": delay, "step_feedback": open_loop[0], "open_loop": open_loop, "cpu_s": cpu}


def step_run(directory, preset, vdd, corner, start, cycles):
    """Closed loop from the preset, with the reference placed STEP ahead of the known feedback edge."""
    first_reference = start["step_feedback"] - STEP
    first_edge = first_reference - start["refbuf_delay"]
    stop = first_reference + (cycles - 0.5) * REFERENCE_PERIOD
    waves = Path(directory) / "loop.txt"
    waves.unlink(missing_ok=True)
    level = write_metered_level(directory)
    reference = reference_source(first_edge, vdd, cycles)
    text = deck(f"dhole loop, transistors, {corner}", preset, vdd, reference, first_reference - ENABLE_LEAD, stop,
                waves.name, level)
    cpu = simulate(directory, "loop", text)
    result = figures(measure.read_wrdata(waves), vdd, start, stop, cycles)
    result["cpu_s"] = cpu
    return result


def figures(waves, vdd, start, stop, cycles):
    time = measure.column(waves, "time")
    check_stop(time, stop, TIME_STEP, "run")

    reference = measure.crossings(time, measure.column(waves, f"v({REFERENCE_NODE})"), vdd / 2)
    feedback = measure.crossings(time, measure.column(waves, "v(fb)"), vdd / 2)
    check_counts(time, waves, feedback, vdd, "run")
    reference = reference[reference > start["step_feedback"] - REFERENCE_PERIOD / 2]
    if reference.size != cycles:
        raise LoopError(f"{reference.size} reference edges at the detector, {cycles} expected")
    feedback = feedback[feedback > start["step_feedback"] - REFERENCE_PERIOD / 2]

    expected = start["step_feedback"] - STEP
    if abs(reference[0] - expected) > START_TOLERANCE or abs(feedback[0] - start["step_feedback"]) > START_TOLERANCE:
        raise LoopError(
            f"start differs from the pre-run: reference edge at {reference[0] * 1e9:.4f} ns (expected "
            f"{expected * 1e9:.4f} ns), feedback edge at {feedback[0] * 1e9:.4f} ns "
            f"(expected {start['step_feedback'] * 1e9:.4f} ns)"
        )
    errors = measure.phase_errors(reference, feedback)

    window = (reference[-SETTLED - 1], reference[-1])
    power = measure.supply_power(time, measure.column(waves, "v(vdd)"), measure.column(waves, "i(vdd)"), *window)
    supply = measure.column(waves, "v(vdd)")
    blocks = {group: measure.supply_power(time, supply, -measure.column(waves, meter), *window)
              for group, meter in zip(GROUPS, METERS)}
    if abs(sum(blocks.values()) - power) > METER_TOLERANCE * power:
        raise LoopError(f"the supply groups draw {sum(blocks.values()) * 1e3:.3f} mW, the supply gives {power * 1e3:.3f} mW")
    duties = {name: measure.duty_range(time, measure.column(waves, f"v({name})"), vdd / 2, *window) for name in OUTPUT_LOADS}
    outputs = {}
    for name in OUTPUT_LOADS:
        rising = measure.crossings(time, measure.column(waves, f"v({name})"), vdd / 2)
        outputs[name] = measure.frequency(rising[(rising >= window[0]) & (rising <= window[1])])
    control = measure.column(waves, f"v({CONTROL_NODE})")
    settled = (time >= window[0]) & (time <= window[1])
    return {
        "reference": reference,
        "errors": errors,
        "duties": duties,
        "block_power_mw": {group: value * 1e3 for group, value in blocks.items()},
        "output_mhz": {name: value * 1e-6 for name, value in outputs.items()},
        "vctrl_v": float(np.trapezoid(control[settled], time[settled]) / np.ptp(time[settled])),
        "phase_error_ps": measure.worst_phase_error(errors, SETTLED) * 1e12,
        "power_mw": power * 1e3,
        "duty_min_pct": min(low for low, _ in duties.values()) * 100,
        "duty_max_pct": max(high for _, high in duties.values()) * 100,
    }


def pll_level(path=ROOT / "spice" / "pll.spice"):
    """Lines of the level above: those ahead of subcircuit pll, its header with its continuation lines,
    and those inside it."""
    check_level_ports(path)
    ahead = []
    header = None
    inside = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if header is None:
            if fields[:1] == [".subckt"] and len(fields) > 1 and fields[1] == "pll":
                header = [line]
            else:
                ahead.append(line)
            continue
        if line.startswith("+") and not inside:
            header.append(line)
            continue
        if fields[:1] == [".ends"]:
            return ahead, header, inside
        if fields and not line.startswith("+") and not fields[0].startswith("*") and fields[0][0] not in "xXcC":
            raise LoopError(f"{path}: unexpected line {line!r} in the level above")
        inside.append(line)
    raise LoopError(f"{path} holds no whole subcircuit pll")


def metered_level(path=ROOT / "spice" / "pll.spice"):
    """The level above as subcircuit pll_metered, with each cell's supply pin behind its group's meter."""
    ahead, header, inside = pll_level(path)
    body = ahead + [header[0].replace(" pll ", " pll_metered ", 1)] + header[1:]
    body += [f"vmeter_{group} vdd vdd_{group} 0" for group in GROUPS]
    used = set()
    for line in inside:
        fields = line.split()
        if fields and fields[0][0] in "xX" and "vdd" in fields[1:-1]:
            cell = fields[-1]
            if cell not in SUPPLY_GROUPS:
                raise LoopError(f"{path}: cell {cell} has no supply group")
            group = SUPPLY_GROUPS[cell]
            used.add(group)
            line = " ".join(f"vdd_{group}" if field == "vdd" else field for field in fields)
        body.append(line)
    if used != set(GROUPS):
        raise LoopError(f"{path}: no cell in supply groups {sorted(set(GROUPS) - used)}")
    return "\n".join(body + [".ends pll_metered"]) + "\n"


def write_metered_level(directory):
    path = Path(directory) / "pll_metered.spice"
    path.write_text(metered_level())
    return path


# settling run: the oscillator and the divider chain are a stand-in, every other block is transistors
SETTLE_CELLS = ("bias", "refbuf", "pfd", "pump", "lpf", "vforce")
NOMINAL = 32 / REFERENCE_PERIOD
SETTLE_STEP_EDGE = 12e-9
SETTLE_MAX_STEP = 20e-12
FEEDBACK_SHARPNESS = 50
FEEDBACK_RESISTANCE = 200

# the cells' own input diodes on the bias outputs
BIAS_LOADS = (
    "xload_vco nb_vco nb_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16",
    "xload_div nb_div nb_div vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16",
    "xload_c2c nb_c2c nb_c2c vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16",
)


def stand_in(voltages, frequencies, vctrl_capacitance, first_edge, preset_vctrl, integrator=None):
    """Oscillator and divider stand-in between vctrl and fb.

    It carries only the phase deviation from 32 fref, in oscillator cycles on a 1 nF capacitor, so the
    phase keeps its precision over the run. The feedback rises when the divided phase crosses a whole
    cycle. integrator, if given, takes the frequency table's pwl text and returns the lines that drive
    the deviation node in place of the free-running integrator.
    """
    table = ", ".join(f"{volts:.6g}, {(frequency - NOMINAL) * 1e-6:.6g}" for volts, frequency in zip(voltages, frequencies))
    preset = float(np.interp(preset_vctrl, voltages, frequencies))
    # first rising feedback edge at first_edge while vctrl rests at its preset
    offset = -math.fmod(preset * first_edge / 32, 1.0)
    if integrator is None:
        deviation = [f"Bdeviation vss deviation I = time > 0 ? 1e-3*pwl(v(vctrl,vss), {table}) : 0"]
    else:
        deviation = integrator(table)
    return [
        f"Cvco vctrl vss {vctrl_capacitance:.6g}",
        *deviation,
        "Cdeviation deviation vss 1n",
        "Rdeviation deviation vss 1e15",
        f"Bfeedback fbi vss V = v(vdd,vss)*(0.5 + 0.5*tanh({FEEDBACK_SHARPNESS}"
        f"*sin(6.283185307179586*(time*{NOMINAL / 32:.9g} + v(deviation,vss)/32 + {offset:.12g}))))",
        f"Rfeedback fbi fb {FEEDBACK_RESISTANCE}",
        "Rcount clk_cnt vss 1meg",
        *(f"Rrest_{name} {name} vss 1meg" for name in ("clk_2g0", "clk_1g0", "clk_0g5")),
    ]


def settle_level(voltages, frequencies, vctrl_capacitance, first_edge, preset_vctrl, filter_meter=None,
                 integrator=None):
    """Level above for the settling run: the transistor cells of spice/pll.spice that the stand-in
    does not replace, with their wire loads, and the stand-in itself. filter_meter, if given, names a
    0 V source put between vctrl and the filter; integrator is passed to stand_in."""
    _, header, inside = pll_level()
    body = [header[0].replace(" pll ", " pll_settle ", 1)] + header[1:]
    loads = []
    for line in inside:
        fields = line.split()
        if line.startswith("+") or not fields or fields[0].startswith("*"):
            body.append(line)
        elif fields[0][0] in "xX":
            if fields[-1] in SETTLE_CELLS:
                body.append(line)
        else:
            loads.append(line)

    # wire loads stay on the nets that a kept cell or the stand-in reaches
    reached = {"fb", "vctrl", "nb_vco", "nb_div", "nb_c2c"}
    for line in body:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            reached.update(fields[1:-1])
    body += [line for line in loads if line.split()[1] in reached]

    if filter_meter is not None:
        found = [index for index, line in enumerate(body) if line.split()[:1] and line.split()[0][0] in "xX"
                 and line.split()[-1] == "lpf"]
        if len(found) != 1 or body[found[0]].split()[1] != "vctrl":
            raise LoopError("the settling level has no single filter instance on vctrl")
        fields = body[found[0]].split()
        body[found[0]:found[0] + 1] = [f"{filter_meter} vctrl filter_in 0",
                                       " ".join([fields[0], "filter_in", *fields[2:]])]

    body += [
        "* oscillator and divider stand-in",
        *BIAS_LOADS,
        *reference_gates("vss"),
        *stand_in(voltages, frequencies, vctrl_capacitance, first_edge, preset_vctrl, integrator),
        ".ends pll_settle",
    ]
    return "\n".join(body) + "\n"


def settle_run(directory, preset, vdd, corner, table, vctrl_capacitance, refbuf_delay, cycles):
    """Settling run after the 200 ps step, with the oscillator and divider stand-in fitted to table."""
    directory = Path(directory)
    voltages, frequencies = table
    level = directory / "pll_settle.spice"
    level.write_text(settle_level(voltages, frequencies, vctrl_capacitance, SETTLE_STEP_EDGE, preset["vctrl"]))
    start = {"step_feedback": SETTLE_STEP_EDGE, "refbuf_delay": refbuf_delay}
    first_reference = SETTLE_STEP_EDGE - STEP
    stop = first_reference + (cycles - 0.5) * REFERENCE_PERIOD
    waves = directory / "settle.txt"
    waves.unlink(missing_ok=True)
    reference = reference_source(first_reference - refbuf_delay, vdd, cycles)
    text = deck(f"dhole loop settling run, stand-in oscillator and dividers, {corner}", preset, vdd, reference,
                first_reference - ENABLE_LEAD, stop, waves.name, level, max_step=SETTLE_MAX_STEP, settling=True)
    cpu = simulate(directory, "settle", text)
    time = None
    data = measure.read_wrdata(waves)
    time = measure.column(data, "time")
    check_stop(time, stop, SETTLE_MAX_STEP, "settling run")
    reference_edges = measure.crossings(time, measure.column(data, f"v({REFERENCE_NODE})"), vdd / 2)
    feedback = measure.crossings(time, measure.column(data, "v(fb)"), vdd / 2)
    reference_edges = reference_edges[reference_edges > SETTLE_STEP_EDGE - REFERENCE_PERIOD / 2]
    feedback = feedback[feedback > SETTLE_STEP_EDGE - REFERENCE_PERIOD / 2]
    if reference_edges.size != cycles:
        raise LoopError(f"{reference_edges.size} reference edges at the detector in the settling run, {cycles} expected")
    if abs(feedback[0] - SETTLE_STEP_EDGE) > START_TOLERANCE or abs(reference_edges[0] - first_reference) > START_TOLERANCE:
        raise LoopError(f"settling run starts at reference {reference_edges[0] * 1e9:.4f} ns and feedback "
                        f"{feedback[0] * 1e9:.4f} ns, expected {first_reference * 1e9:.4f} and {SETTLE_STEP_EDGE * 1e9:.4f} ns")
    errors = measure.phase_errors(reference_edges, feedback)
    return {"errors": errors, "phase_error_ps": measure.worst_phase_error(errors, SETTLED) * 1e12, "cpu_s": cpu}
