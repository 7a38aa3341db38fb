import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from dhole import measure  # noqa: E402
from dhole.measure import MeasureError  # noqa: E402

# the operating point leaves the CML latches balanced, so they are set, and the tank is kicked
TRANSISTOR_DIVIDER = {"xpll.tp": 1.0, "xpll.tn": 0.8, "xpll.xcml.mp": 1.8, "xpll.xcml.mn": 1.4, "xpll.d2p": 1.8, "xpll.d2n": 1.4}

# start of the run at each corner
# vctrl puts the preset band on 4.0 GHz. It is the settled control voltage of an earlier run of this
# bench, because the vco bench's ramped curves read 30 to 40 mV high at the lock point. initial holds
# .ic values that set the divider state and kick the tank, first_feedback_ns is the first rising
# feedback edge at the detector that these give, and refbuf_delay_ps is the reference buffer's delay
# from the active edge at ref_in to the detector. A run fails when its start differs from these by
# more than START_TOLERANCE. With stand-ins, oscillator holds the parameters that the oscillator
# stand-in is fitted to.
TRANSISTOR = {
    "tt": {"band": 2, "icode": 6, "vctrl": 0.893, "initial": TRANSISTOR_DIVIDER, "first_feedback_ns": 7.378, "refbuf_delay_ps": 146.4},
    "ss_hot": {"band": 2, "icode": 6, "vctrl": 0.801, "initial": TRANSISTOR_DIVIDER, "first_feedback_ns": 8.612, "refbuf_delay_ps": 182.6},
    "ff_cold": {"band": 4, "icode": 6, "vctrl": 0.859, "initial": TRANSISTOR_DIVIDER, "first_feedback_ns": 6.702, "refbuf_delay_ps": 118.7},
}

# count 20 of 32 with feedback high, so the first feedback edge follows the 21st oscillator cycle
BEHAVIOURAL_DIVIDER = {
    "xpll.xcml.state": 0, "xpll.xcml.xcore.m": 0,
    "xpll.xt1.state": 0, "xpll.xt1.xcore.m": 1,
    "xpll.xt2.state": 1, "xpll.xt2.xcore.m": 0,
    "xpll.xt3.state": 0, "xpll.xt3.xcore.m": 0,
    "xpll.xt4.state": 1, "xpll.xt4.xcore.m": 0,
}
BEHAVIOURAL_OSCILLATOR = {"fmid": 4e9, "fstep": 45e6, "kvco": -120e6}
BEHAVIOURAL = {
    corner: {"band": 3, "icode": 6, "vctrl": 1.0375, "initial": BEHAVIOURAL_DIVIDER, "oscillator": BEHAVIOURAL_OSCILLATOR,
             "first_feedback_ns": first_feedback, "refbuf_delay_ps": delay}
    for corner, first_feedback, delay in (("tt", 5.3698, 146.4), ("ss_hot", 5.3732, 182.6), ("ff_cold", 5.3668, 118.6))
}

REFERENCE_PERIOD = 8e-9
STEP = 200e-12
CYCLES = 40
SETTLED = 8
EDGE = 50e-12
SOURCE_RESISTANCE = 50
TIME_STEP = 5e-12
START_TOLERANCE = 20e-12
REFBUF_INVERTS = True
# the detector is held in reset until shortly before the first reference edge, because its operating
# point can leave a pump output on and drive vctrl off its preset before the first edges
ENABLE_LEAD = 1e-9
REFERENCE_NODE = "xpll.ref"
CONTROL_NODE = "xpll.vctrl"
OUTPUT_LOADS = {"clk_2g0": "100f", "clk_1g0": "100f", "clk_0g5": "100f"}
BEHAVIOURAL_CELLS = ("vco", "cmldiv", "cml2cmos", "tspcdiv")
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


class LoopError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def behavioural_level(source, target, oscillator):
    """Copy of the level above with oscillator and divider cells swapped for their stand-ins and the coil left out."""
    swapped = set()
    out = []
    for line in logical_lines(source.read_text()):
        fields = line.split()
        if fields and fields[0][0] in "xX":
            cell_index = max(i for i, field in enumerate(fields) if "=" not in field)
            cell = fields[cell_index].lower()
            if cell == "coil":
                continue
            if cell in BEHAVIOURAL_CELLS:
                fields[cell_index] = cell + "_behavioural"
                if cell == "vco":
                    fields += [f"{name}={value:g}" for name, value in oscillator.items()]
                swapped.add(cell)
                line = " ".join(fields)
        elif fields and fields[0].lower() in (".include", ".inc"):
            path = Path(fields[1].strip("'\""))
            if not path.is_absolute():
                line = f".include {ROOT / path}"
        out.append(line)

    missing = set(BEHAVIOURAL_CELLS) - swapped
    if missing:
        raise LoopError(f"{source} instantiates no {', '.join(sorted(missing))}")
    target.write_text("\n".join(out) + "\n")


def reference_source(first_crossing, vdd):
    """PWL points of the reference, whose active edges reach the detector as rising edges.

    It rests at VDD/2 so an AC-coupled input starts at its average, then steps to the level before an
    active edge half a period ahead of the first one.
    """
    before, after = (vdd, 0.0) if REFBUF_INVERTS else (0.0, vdd)
    start = first_crossing - EDGE / 2
    points = [(0.0, vdd / 2), (start - REFERENCE_PERIOD / 2, vdd / 2), (start - REFERENCE_PERIOD / 2 + EDGE, before)]
    for k in range(CYCLES):
        active = start + k * REFERENCE_PERIOD
        back = active + REFERENCE_PERIOD / 2
        points += [(active, before), (active + EDGE, after), (back, after), (back + EDGE, before)]
    if points[1][0] <= 0:
        raise LoopError("first reference edge lies within half a period of the start")
    return "\n".join(f"+ {time:.6e} {value:g}" for time, value in points)


def deck(start, vdd, corner, level, behavioural, waves, stop):
    level_files = [level]
    if behavioural:
        level_files.insert(0, ROOT / "spice" / "behavioural.spice")
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")] + [str(path) for path in level_files]

    first_crossing = start["first_feedback_ns"] * 1e-9 - STEP - start["refbuf_delay_ps"] * 1e-12
    band = [(start["band"] >> bit) & 1 for bit in range(3)]
    icode = [(start["icode"] >> bit) & 1 for bit in range(4)]
    controls = {f"band{bit}": value for bit, value in enumerate(band)}
    controls.update({f"icode{bit}": value for bit, value in enumerate(icode)})
    controls.update({"force_sel0": 0, "force_sel1": 0, "bias_en": 1, "vco_en": 1})
    release = start["first_feedback_ns"] * 1e-9 - STEP - ENABLE_LEAD
    initial = {CONTROL_NODE: start["vctrl"], **start["initial"]}

    lines = [f"dhole loop, {'behavioural oscillator and dividers' if behavioural else 'transistors'}, {corner}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        f"Vdd vdd 0 {vdd}",
        f"Vref ref_source 0 PWL(\n{reference_source(first_crossing, vdd)} )",
        f"Rref ref_source ref_in {SOURCE_RESISTANCE}",
    ]
    lines += [f"V{name} {name} 0 {vdd * value:g}" for name, value in controls.items()]
    lines += [f"Vpfd_en pfd_en 0 PWL(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})"]
    lines += [
        "xpll ref_in clk_2g0 clk_1g0 clk_0g5 clk_cnt fb band0 band1 band2 icode0 icode1 icode2 icode3 pfd_en"
        " force_sel0 force_sel1 bias_en vco_en vdd 0 pll",
    ]
    lines += [f"Cload_{name} {name} 0 {value}" for name, value in OUTPUT_LOADS.items()]
    lines += [".ic " + " ".join(f"v({node})={value:g}" for node, value in initial.items())]
    lines += [
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TIME_STEP:g} {stop:.6e} 0 {TIME_STEP:g}",
        f"wrdata {waves} v({REFERENCE_NODE}) v(fb) v(clk_2g0) v(clk_1g0) v(clk_0g5) v(vdd) i(vdd) v({CONTROL_NODE})",
        "rusage time",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(directory, text):
    (directory / ".spiceinit").write_text(
        "\n".join(SPICEINIT + (f"setcs sourcepath = ( $sourcepath '{ROOT}' )",)) + "\n"
    )
    (directory / "loop.sp").write_text(text)
    with open(directory / "loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    output = (directory / "loop.log").read_text()
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with status {result.returncode}, see {directory / 'loop.log'}")
    for pattern in (r"^\s*error", r"timestep too small", r"aborted", r"singular matrix", r"non-existent node"):
        found = re.search(pattern, output, re.IGNORECASE | re.MULTILINE)
        if found:
            line = output[found.start():].splitlines()[0].strip()
            raise LoopError(f"ngspice reported {line!r}, see {directory / 'loop.log'}")
    cpu = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", output, re.MULTILINE)
    if len(cpu) != 1:
        raise LoopError(f"no CPU time in {directory / 'loop.log'}")
    return float(cpu[0])


def figures(waves, vdd, start, stop):
    time = measure.column(waves, "time")
    if time[-1] < stop * (1 - 1e-9):
        raise LoopError(f"the run stopped at {time[-1]:.6g} s of {stop:.6g} s")

    reference = measure.crossings(time, measure.column(waves, f"v({REFERENCE_NODE})"), vdd / 2)
    feedback = measure.crossings(time, measure.column(waves, "v(fb)"), vdd / 2)
    if reference.size != CYCLES:
        raise LoopError(f"{reference.size} reference edges at the detector, {CYCLES} expected")
    if feedback.size == 0:
        raise LoopError("no feedback edge")

    first_feedback = start["first_feedback_ns"] * 1e-9
    if abs(feedback[0] - first_feedback) > START_TOLERANCE or abs(reference[0] - first_feedback + STEP) > START_TOLERANCE:
        delay = reference[0] - first_feedback + STEP + start["refbuf_delay_ps"] * 1e-12
        raise LoopError(
            f"start differs from the settings: first feedback edge at {feedback[0] * 1e9:.4f} ns "
            f"(table {first_feedback * 1e9:.4f} ns), reference buffer delay {delay * 1e12:.1f} ps "
            f"(table {start['refbuf_delay_ps']:.1f} ps)"
        )
    errors = measure.phase_errors(reference, feedback)

    window = (reference[-SETTLED - 1], reference[-1])
    power = measure.supply_power(time, measure.column(waves, "v(vdd)"), measure.column(waves, "i(vdd)"), *window)
    duties = {name: measure.duty_range(time, measure.column(waves, f"v({name})"), vdd / 2, *window) for name in OUTPUT_LOADS}
    control = measure.column(waves, f"v({CONTROL_NODE})")
    settled = (time >= window[0]) & (time <= window[1])
    return {
        "duties": duties,
        "vctrl_v": float(np.trapezoid(control[settled], time[settled]) / np.ptp(time[settled])),
        "errors": errors,
        "phase_error_ps": measure.worst_phase_error(errors, SETTLED) * 1e12,
        "power_mw": power * 1e3,
        "duty_min_pct": min(low for low, _ in duties.values()) * 100,
        "duty_max_pct": max(high for _, high in duties.values()) * 100,
        "feedback_mhz": measure.frequency(feedback[-SETTLED - 1:]) * 1e-6,
    }


def main():
    parser = argparse.ArgumentParser(description="Closed loop after a phase step, from preset band, code and vctrl.")
    parser.add_argument("--behavioural", action="store_true", help="oscillator and divider cells as stand-ins")
    arguments = parser.parse_args()

    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    directory = Path(environment("SIGNOFF_DIR"))
    table = BEHAVIOURAL if arguments.behavioural else TRANSISTOR
    if corner not in table:
        raise LoopError(f"no start settings for corner {corner}")
    start = table[corner]
    missing = [key for key, value in start.items() if value is None]
    if missing:
        raise LoopError(f"start settings for corner {corner} lack {', '.join(missing)}")

    level = ROOT / "spice" / "pll.spice"
    if not level.is_file():
        raise LoopError(f"no {level}")
    if arguments.behavioural:
        behavioural_level(level, directory / "pll_behavioural.spice", start["oscillator"])
        level = directory / "pll_behavioural.spice"

    first_reference = start["first_feedback_ns"] * 1e-9 - STEP
    stop = first_reference + (CYCLES - 0.5) * REFERENCE_PERIOD
    waves_file = directory / "loop.txt"
    waves_file.unlink(missing_ok=True)
    cpu = simulate(directory, deck(start, vdd, corner, level, arguments.behavioural, waves_file.name, stop))

    result = figures(measure.read_wrdata(waves_file), vdd, start, stop)
    np.savetxt(directory / "phase_error.txt", np.column_stack((np.arange(CYCLES), result["errors"] * 1e12)),
               fmt=("%d", "%.3f"), header="cycle phase_error_ps")
    print(f"feedback over the last {SETTLED} cycles: {result['feedback_mhz']:.4f} MHz", file=sys.stderr)
    for name in ("phase_error_ps", "power_mw", "duty_min_pct", "duty_max_pct"):
        print(f"{name} = {result[name]:.4g}")
    for name, (low, high) in result["duties"].items():
        print(f"duty_{name.removeprefix('clk_')}_min_pct = {low * 100:.4g}")
        print(f"duty_{name.removeprefix('clk_')}_max_pct = {high * 100:.4g}")
    print(f"vctrl_v = {result['vctrl_v']:.4g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
