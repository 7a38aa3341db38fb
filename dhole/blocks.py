import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).absolute().parents[1]
LEVEL = ROOT / "spice" / "pll.spice"

# ports of the level above, in order
PLL_PORTS = ("ref_in", "clk_2g0", "clk_1g0", "clk_0g5", "clk_cnt", "fb", "band0", "band1", "band2", "icode0", "icode1",
             "icode2", "icode3", "pfd_en", "force_sel0", "force_sel1", "bias_en", "vco_en", "out_gate0", "out_gate1",
             "out_gate2", "bypass", "vdd", "vss")

# every output gate open, the reference bypass off, as in lock
GATE_CONTROLS = {"out_gate0": 1, "out_gate1": 1, "out_gate2": 1, "bypass": 0}

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
ERROR_PATTERNS = (
    r"^[ \t]*error",
    r"failed!",
    r"timestep too small",
    r"aborted",
    r"singular matrix",
    r"non-existent node",
    r"could not find a valid modelname",
    r"unknown subckt",
    # the bias cell has a second operating point that the pseudo-transient search can land on
    r"transient op started",
)

TIME_STEP = 5e-12
TAPS = (0.25, 0.47, 0.69)
CONTROL_RANGE = (0.40, 1.30)
FIXED_VOLTAGES = (0.40, 0.65, 0.75, 0.95, 1.05, 1.30)
TAP_SPACING = 0.03
BANDS = 8
CODES = 16
PUMP_VOLTAGES = (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30)
PRESET_CODE = 6
REFERENCE_PERIOD = 8e-9
TRIM_CYCLES = 1536
COUNTER_DIVIDE = 16

# oscillator start
# the tank starts at its running common mode with a full-swing kick, and the slice bias at its settled
# value, because a slow start drops the common mode into the AC-coupled varactor bias, whose follower
# then needs over 100 ns to recover
KICK_CHARGE = 1.1e-12
KICK_WIDTH = 30e-12
KICK_SWING_TIME = 150e-12
PROBE_STOP = 3e-9
PROBE_WINDOW = 1e-9
WARM_RUNS = 2
COMMON_MODE_GUESS = 0.40
SLICES = 4
PILOT_STOP = 100e-9
PILOT_WINDOW = 10e-9
SLICE_DRIFT = 0.5e-3
SLICE_GAIN = 1.3
SLICE_TOLERANCE = 6e-3
OSCILLATOR_START = 2.5e-9
OSCILLATOR_WINDOW = 2.5e-9
OSCILLATOR_WINDOWS = 3
SETTLED_FLOOR = 100e3
SLOWEST_RATIO = 0.8
LARGEST_CORRECTION = 3e6
CHECK_START = 70e-9
CHECK_WINDOW = 10e-9

# admittance
AC_START = 10e3
AC_STOP = 100e6
AC_POINTS_PER_DECADE = 20
# the fit must hold to five times the loop bandwidth. Above that the pump's off-state admittance has
# a resonance (near 17 MHz at ff_cold) that three parts cannot follow, and the table carries it.
FIT_TOLERANCE = 0.05
FIT_CHECK_STOP = 10e6
# the drawn pump's follower and amplifier tails, coupled to vctrl, give it a negative conductance above
# about 10 MHz (-43 uS at 30 MHz at tt) that three positive parts cannot follow, so the fit stops here
FIT_STOP = 30e6
FIT_FREQUENCIES = (100e3, 1e6, 10e6)

# drive of static logic inputs, about the on resistance of the detector's output gates
LOGIC_SOURCE_RESISTANCE = 500
CONTROL_SOURCE_RESISTANCE = 1000
BIAS_LOAD = "sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"
LOAD_STEP = 5e-6
TAP_TOLERANCE = 0.03

# pump design current, Iu (14 + icode) at 1.8 V
UNIT_CURRENT = 20e-6
UNITS = 14
PUMP_TOLERANCE = 0.3
# ramp and hold of each point of the pump's sweep. After a change of code the current settles over
# milliseconds: it read 5e-5 off its dc value after 1 ms holds, 2e-6 after 10 ms and 3e-7 after 0.1 s,
# which is within the 7e-7 by which gmin and source stepping differ.
PUMP_STEP = 1e-1

# detector edges
EDGE = 50e-12
DETECTOR_OFFSET = 100e-12
DETECTOR_REPEATS = 2
DETECTOR_PERIOD = 4e-9
DETECTOR_GAIN_LIMITS = (0.5, 1.5)


class BlockError(Exception):
    pass


@dataclass
class Bench:
    header: Path
    netlist: Path
    directory: Path
    corner: str
    vdd: float
    temp: float
    jobs: int = 1
    cpu: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls, jobs=1):
        def value(name):
            text = os.environ.get(name)
            if not text:
                raise BlockError(f"{name} is not set")
            return text

        header = Path(value("SIGNOFF_HEADER"))
        netlist = Path(value("SIGNOFF_NETLIST"))
        directory = Path(value("SIGNOFF_DIR"))
        for path in (header, netlist):
            if not path.is_file():
                raise BlockError(f"no file {path}")
        try:
            vdd = float(value("SIGNOFF_VDD"))
            temp = float(value("SIGNOFF_TEMP"))
        except ValueError as error:
            raise BlockError(f"supply or temperature is not a number: {error}") from None
        return cls(header, netlist, directory, value("SIGNOFF_CORNER"), vdd, temp, jobs)

    def taps(self):
        return tuple(fraction * self.vdd for fraction in TAPS)


def number(text):
    try:
        result = float(text)
    except ValueError:
        raise BlockError(f"not a number: {text!r}") from None
    if not math.isfinite(result):
        raise BlockError(f"value not finite: {text!r}")
    return result


# ngspice runs

def deck_head(bench, title, temperature=None):
    lines = [title, f".include {bench.header}"]
    if temperature is not None:
        # a second .temp after the header's own takes effect; every log is checked for it below
        lines.append(f".temp {temperature:g}")
    lines += [f".include {bench.netlist}", ""]
    return lines


def check_log(text, where, temperature):
    for pattern in ERROR_PATTERNS:
        found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if found:
            line = text[found.start():].splitlines()[0].strip()
            raise BlockError(f"ngspice reported {line!r} in {where}")
    analyses = re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.MULTILINE)
    if not analyses:
        raise BlockError(f"no analysis ran in {where}")
    for reported in analyses:
        if abs(number(reported) - temperature) > 1e-6:
            raise BlockError(f"{where} ran at {reported} C, {temperature:g} C intended")
    if "ngspice-" not in text or not re.search(r"done\s*$", text):
        raise BlockError(f"{where} did not finish")


def simulate(bench, name, decks, temperature=None):
    """Run each deck text in its own folder under the run folder, up to bench.jobs at once.

    Returns the log texts and folders in the order of decks, and adds the CPU time of the runs
    to bench.cpu[name].
    """
    temperature = bench.temp if temperature is None else temperature
    folders = []
    for index, text in enumerate(decks):
        folder = bench.directory / "blocks" / (name if len(decks) == 1 else f"{name}_{index}")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            "\n".join(SPICEINIT + (f"setcs sourcepath = ( $sourcepath '{ROOT}' )",)) + "\n"
        )
        (folder / "run.sp").write_text(text)
        for stale in folder.glob("*.txt"):
            stale.unlink()
        folders.append(folder)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    running = []
    pending = list(range(len(decks)))
    codes = {}
    while pending or running:
        while pending and len(running) < max(1, bench.jobs):
            index = pending.pop(0)
            log = open(folders[index] / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folders[index], stdout=log,
                                       stderr=subprocess.STDOUT)
            running.append((index, process, log))
        index, process, log = running.pop(0)
        codes[index] = process.wait()
        log.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.cpu[name] = bench.cpu.get(name, 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    logs = []
    for index, folder in enumerate(folders):
        where = folder / "run.log"
        if codes[index] != 0:
            raise BlockError(f"ngspice exited with status {codes[index]}, see {where}")
        text = where.read_text()
        check_log(text, where, temperature)
        logs.append(text)
    return logs, folders


def results(log, where="log"):
    """Values that a deck printed as 'result NAME VALUE'."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == "result":
            if len(fields) != 3:
                raise BlockError(f"{where}: garbled result line {line.strip()!r}")
            if fields[1] in found:
                raise BlockError(f"{where}: result {fields[1]} printed twice")
            found[fields[1]] = number(fields[2])
    return found


def result(values, name, where="log"):
    if name not in values:
        raise BlockError(f"{where}: no result {name}")
    return values[name]


def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) whose header must be exactly names."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BlockError(f"{path}: empty")
    header = lines[0].split()
    if header != list(names):
        raise BlockError(f"{path}: columns {header}, expected {list(names)}")
    rows = []
    for number_of_line, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BlockError(f"{path}:{number_of_line}: {len(fields)} fields, header has {len(header)}")
        rows.append([number(field) for field in fields])
    if len(rows) < 2:
        raise BlockError(f"{path}: fewer than two rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(header)}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def level_capacitance(path, net):
    """Sum of the plain capacitors that the level above places from net to ground."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise BlockError(f"{path}: short capacitor line {line.strip()!r}")
        nodes = {fields[1].lower(), fields[2].lower()}
        if net in nodes:
            if not nodes & {"0", "vss", "gnd"}:
                raise BlockError(f"{path}: capacitor {fields[0]} on {net} does not go to ground")
            total += spice_number(fields[3])
    return total


# level above

def check_level_ports(path=LEVEL):
    """Every deck wires the level above by position, so its ports must be exactly PLL_PORTS."""
    ports = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if ports is None:
            if fields[:2] == [".subckt", "pll"]:
                ports = fields[2:]
        elif line.startswith("+"):
            ports += fields[1:]
        else:
            break
    if ports is None:
        raise BlockError(f"{path} holds no subcircuit pll")
    if tuple(ports) != PLL_PORTS:
        raise BlockError(f"{path}: pll has ports {' '.join(ports)}, {' '.join(PLL_PORTS)} expected")


def pll_instance(subckt):
    """Instance line of the level above, or of a subcircuit with its ports, with vss on ground."""
    return "xpll " + " ".join("0" if port == "vss" else port for port in PLL_PORTS) + f" {subckt}"


# the reference half of each output gate's clock mux, as outgate draws it: with bypass low its
# pull-up holds the nand's output high, so ref sees the gates of these devices alone
GATE_REFERENCE_DEVICES = (
    ("n", "gate_sel{index} ref gate_mid{index} {vss}", "sky130_fd_pr__nfet_01v8", 0.6),
    ("b", "gate_mid{index} {vss} {vss} {vss}", "sky130_fd_pr__nfet_01v8", 0.6),
    ("p", "gate_sel{index} ref {vdd} {vdd}", "sky130_fd_pr__pfet_01v8", 0.8),
    ("h", "gate_sel{index} {vss} {vdd} {vdd}", "sky130_fd_pr__pfet_01v8", 0.42),
)


def reference_gates(vss="0", vdd="vdd"):
    """The three output gates' loads on ref as in lock, for decks and levels that drive ref without the gates."""
    lines = []
    for index in range(3):
        for tag, nodes, model, width in GATE_REFERENCE_DEVICES:
            area = width * 0.29
            perimeter = 2 * (width + 0.29)
            lines.append(f"xgate{index}{tag} {nodes.format(index=index, vss=vss, vdd=vdd)} {model} L=0.15 W={width:g}"
                         f" nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return lines


# edges and windows

def crossings(time, values, threshold=0.0, edge="rising"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise BlockError("time and values differ in shape")
    if np.any(np.diff(time) <= 0):
        raise BlockError("time axis is not strictly increasing")
    before, after = values[:-1], values[1:]
    if edge == "rising":
        found = (before < threshold) & (after >= threshold)
    elif edge == "falling":
        found = (before > threshold) & (after <= threshold)
    else:
        raise BlockError(f"unknown edge {edge!r}")
    index = np.nonzero(found)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_frequencies(edges, start, width, count):
    """Frequency in each of count adjacent windows from start, from the first and last edge inside."""
    edges = np.asarray(edges, dtype=float)
    frequencies = []
    for index in range(count):
        low = start + index * width
        inside = edges[(edges >= low) & (edges < low + width)]
        if inside.size < 3:
            raise BlockError(f"{inside.size} edges in the window from {low:.4g} s")
        periods = np.diff(inside)
        if periods.max() > 1.5 * periods.min():
            raise BlockError(f"edge spacing varies from {periods.min():.4g} to {periods.max():.4g} s in the window from {low:.4g} s")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def settled_value(values, floor=SETTLED_FLOOR, slowest=SLOWEST_RATIO, largest=LARGEST_CORRECTION):
    """Limit of window values that settle geometrically, x_k = L + A r^k.

    Values whose steps all lie within floor count as settled and give the last value. Otherwise the
    steps must keep their sign and shrink by a ratio between 0 and slowest, the fit must hold to floor,
    and the correction to the last value must stay within largest.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise BlockError(f"{values.size} windows, at least 3 needed")
    if not np.all(np.isfinite(values)):
        raise BlockError("window value not finite")
    steps = np.diff(values)
    if np.all(np.abs(steps) <= floor):
        return float(values[-1])

    large = steps[np.abs(steps) > floor]
    if np.any(np.sign(large) != np.sign(large[0])):
        raise BlockError(f"window steps {steps} change sign, not a settling exponential")

    index = np.arange(values.size)

    def fit(ratio):
        basis = np.column_stack((np.ones(values.size), ratio ** index))
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return np.max(np.abs(basis @ coefficients - values)), ratio, coefficients

    # coarse scan of the ratio, then narrower scans around the best
    low, high = 0.01, slowest
    for _ in range(4):
        ratios = np.linspace(low, high, 200)
        error, ratio, coefficients = min((fit(ratio) for ratio in ratios), key=lambda found: found[0])
        spacing = ratios[1] - ratios[0]
        low, high = max(0.01, ratio - spacing), min(slowest, ratio + spacing)
    if ratio >= slowest * 0.999:
        raise BlockError(f"window steps {steps} shrink too slowly to extrapolate")
    if error > floor:
        raise BlockError(f"window values {values} miss an exponential by {error:.4g}")
    limit = float(coefficients[0])
    if abs(limit - values[-1]) > largest:
        raise BlockError(f"extrapolation moves the last window by {limit - values[-1]:.4g}, more than {largest:.4g}")
    return limit


# oscillator

def control_voltages(bench, fixed=FIXED_VOLTAGES):
    """The fixed control voltages with the corner's taps put in, each fixed point near a tap dropped.

    A range end is only dropped where the tap lies beyond it, so the list still spans the control range.
    """
    taps = bench.taps()
    low, high = CONTROL_RANGE
    kept = []
    for voltage in fixed:
        near = [tap for tap in taps if abs(tap - voltage) < TAP_SPACING]
        if near:
            tap = near[0]
            end = (voltage <= low and tap < voltage) or (voltage >= high and tap > voltage)
            interior = low < voltage < high
            if interior or end:
                continue
        kept.append(voltage)
    voltages = sorted(set(round(value, 6) for value in kept + list(taps)))
    if voltages[0] > low + 1e-9 or voltages[-1] < high - 1e-9:
        raise BlockError(f"control voltages {voltages} do not span {low} to {high} V")
    return np.array(voltages)


def oscillator_circuit(bench, temperature, title):
    """Deck head of the oscillator bench, with every start value a parameter."""
    lines = deck_head(bench, title, temperature)
    lines += [
        f".include {ROOT / 'spice' / 'coil.spice'}",
        f".param vctl={CONTROL_RANGE[0]} b0=0 b1=0 b2=0",
        ".param " + " ".join(f"{name}=0" for name in ["cm", "tcap"] + [f"vb{slice}" for slice in range(SLICES)]),
        f".param kick={KICK_CHARGE / KICK_WIDTH:.4g}",
        "",
        "vsup vdd 0 {vdd}",
        "ven ens 0 {vdd}",
        f"ren ens en {CONTROL_SOURCE_RESISTANCE}",
        "",
        "* bias and the loads on its other outputs",
        "xbias en ibias nb_div nb_c2c iref vdd 0 bias",
        f"xc2c nb_c2c nb_c2c vdd vdd {BIAS_LOAD}",
        f"xref iref iref vdd vdd {BIAS_LOAD}",
        "",
        "* oscillator, coil, the divider and the level above's wire loads on the tank",
        "xvco tp tn tc vctrl band0 band1 band2 en ibias vdd 0 vco",
        "xcoil tp tn tc coil",
        "xdiv tp tn dp dn nb_div vdd 0 cmldiv",
        f"cw_tp tp 0 {level_capacitance(LEVEL, 'tp'):.4g}",
        f"cw_tn tn 0 {level_capacitance(LEVEL, 'tn'):.4g}",
        "",
        "* start at the running common mode and slice bias, with a kick to full swing at time zero",
        ".ic v(tp)={cm} v(tn)={cm} v(tc)={tcap} " + " ".join(f"v(xvco.vb{slice})={{vb{slice}}}" for slice in range(SLICES)),
        f"ikick tp tn pulse(0 {{kick}} 0 10p 10p {KICK_WIDTH - 10e-12:.4g})",
        "",
        "vctl vctrl 0 {vctl}",
    ]
    for bit in range(3):
        lines += [f"vb{bit} bs{bit} 0 {{b{bit}*vdd}}", f"rb{bit} bs{bit} band{bit} {CONTROL_SOURCE_RESISTANCE}"]
    saved = " ".join(["v(tp)", "v(tn)", "v(tc)"] + [f"v(xvco.vb{slice})" for slice in range(SLICES)])
    lines += [f".save {saved}", "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    return lines


def point_lines(band, voltage):
    lines = [f"alterparam vctl = {voltage:.6g}"]
    lines += [f"alterparam b{bit} = {(band >> bit) & 1}" for bit in range(3)]
    return lines


def common_mode_lines(name, start, stop):
    lines = [
        f"meas tran cmp avg v(tp) from={start:.6g} to={stop:.6g}",
        f"meas tran cmn avg v(tn) from={start:.6g} to={stop:.6g}",
        f"meas tran tcap avg v(tc) from={start:.6g} to={stop:.6g}",
        "let cm = (cmp + cmn) / 2",
        "let tapoffset = tcap - cm",
    ]
    for vector in ("cm", "tcap"):
        lines += [f"echo result {vector}_{name} $&{vector}", f"alterparam {vector} = $&{vector}"]
    return lines


def pilot_deck(bench, point, temperature, stop, pilot_stop, window):
    """Two runs at one point: a short one for the common mode, then a long one for the slice bias."""
    band, voltage = point
    guess = COMMON_MODE_GUESS * bench.vdd
    lines = oscillator_circuit(bench, temperature, "dhole oscillator pilot")
    lines += point_lines(band, voltage)
    lines += [f"alterparam cm = {guess:.4f}", f"alterparam tcap = {guess:.4f}", "reset", "op"]
    for slice in range(SLICES):
        lines += [f"let vb{slice} = v(xvco.vb{slice})", f"alterparam vb{slice} = $&vb{slice}"]
    lines += ["reset", f"tran {TIME_STEP:g} {stop:.6g} 0 {TIME_STEP:g}"]
    lines += common_mode_lines("short", stop - window, stop)
    lines += ["destroy all", "reset", f"tran {TIME_STEP:g} {pilot_stop:.6g} 0 {TIME_STEP:g}"]
    lines += common_mode_lines("long", pilot_stop - window, pilot_stop)
    lines += ["let diff = v(tp) - v(tn)"]
    lines += ["wrdata pilot.txt diff " + " ".join(f"v(xvco.vb{slice})" for slice in range(SLICES)), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_deck(bench, points, temperature, start, stop, settled, common_mode):
    """One run per point, started at the predicted common mode and the corrected slice bias.

    A short probe run gives the common mode at the first point of each band, and later points
    extrapolate it from the two points before. The slice bias starts below its settled value by the
    rise that the run before showed, so the slow bias nodes sit at their settled values while the
    windows are read.
    """
    lines = oscillator_circuit(bench, temperature, "dhole oscillator at fixed control voltages")
    lines += [f"alterparam cm = {common_mode[0]:.6g}", f"alterparam tcap = {common_mode[1]:.6g}"]
    for slice in range(SLICES):
        lines += [f"set {name}{slice} = {settled[slice]:.6g}" for name in ("start", "newer")]
    lines += [f"set kick = {KICK_CHARGE / KICK_WIDTH:.4g}", f"set cmnewer = {common_mode[0]:.6g}", "set tapoffset = 0"]

    runs = []
    for index, (band, voltage) in enumerate(points):
        name = f"{band}_{voltage:.4f}"
        if index == 0 or band != points[index - 1][0]:
            runs.append(("probe", name, band, voltage))
            if index == 0:
                runs += [("warm", f"warm{count}", band, voltage) for count in range(WARM_RUNS)]
        elif index >= 2 and band == points[index - 2][0]:
            runs.append(("predict", name, band, voltage))
        runs.append(("point", name, band, voltage))

    previous = []
    for kind, name, band, voltage in runs:
        if kind == "predict":
            (_, older), (_, newer) = previous[-2:]
            # held to one step ahead, so an uneven spacing does not magnify the scatter of the two points
            weight = float(np.clip((voltage - newer) / (newer - older), -1.0, 1.0))
            lines += [
                f"let cm = $cmnewer + {weight:.6g} * ($cmnewer - $cmolder)",
                "let tcap = cm + $tapoffset",
                "alterparam cm = $&cm",
                "alterparam tcap = $&tcap",
            ]
            for slice in range(SLICES):
                lines += [
                    f"let next{slice} = $newer{slice} + {weight:.6g} * ($newer{slice} - $older{slice})",
                    f"set start{slice} = \"$&next{slice}\"",
                ]
            continue

        end = PROBE_STOP if kind == "probe" else stop
        lines += point_lines(band, voltage)
        lines += [f"alterparam vb{slice} = $start{slice}" for slice in range(SLICES)]
        lines += ["alterparam kick = $kick", "reset", f"tran {TIME_STEP:g} {end:.6g} 0 {TIME_STEP:g}"]
        if kind == "probe":
            lines += common_mode_lines(f"probe_{name}", end - PROBE_WINDOW, end)
            lines += ["destroy all"]
            continue

        lines += ["let diff = v(tp) - v(tn)"]
        if kind == "point":
            lines += [f"wrdata vco_{name}.txt diff"]

        # the kick is scaled toward the running swing, so the start disturbs the bias as little as it can
        lines += [
            f"meas tran first min diff from=0 to={KICK_SWING_TIME:.4g}",
            f"meas tran swing max diff from={stop - OSCILLATOR_WINDOW:.6g} to={stop:.6g}",
            "let nextkick = $kick * swing / abs(first)",
            "set kick = \"$&nextkick\"",
        ]
        for slice in range(SLICES):
            lines += [
                f"meas tran late{slice} avg v(xvco.vb{slice}) from={start:.6g} to={stop:.6g}",
                f"let next{slice} = $start{slice} + {SLICE_GAIN:g} * ({settled[slice]:.6g} - late{slice})",
                f"set start{slice} = \"$&next{slice}\"",
                f"echo result vb{slice}_{name} $&late{slice}",
            ]
            if kind == "point":
                lines += [f"set older{slice} = $newer{slice}", f"set newer{slice} = \"$&next{slice}\""]
        lines += common_mode_lines(name, stop - OSCILLATOR_WINDOW, stop)
        if kind == "point":
            if previous and previous[-1][0] != band:
                previous = []
            previous.append((band, voltage))
            lines += ["set cmolder = $cmnewer", "set cmnewer = \"$&cm\"", "set tapoffset = \"$&tapoffset\""]
        lines += ["destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slice_bias(waves, stop, window):
    """Average of each slice bias node over the last window of the pilot run, which must have stopped drifting."""
    time = waves["time"]
    settled = []
    for slice in range(SLICES):
        values = waves[f"v(xvco.vb{slice})"]
        averages = []
        for low in (stop - 2 * window, stop - window):
            inside = (time >= low) & (time <= low + window)
            if np.count_nonzero(inside) < 10:
                raise BlockError(f"pilot run holds too few points from {low:.4g} s")
            averages.append(np.trapezoid(values[inside], time[inside]) / np.ptp(time[inside]))
        if abs(averages[1] - averages[0]) > SLICE_DRIFT:
            raise BlockError(f"slice bias vb{slice} still drifts by {(averages[1] - averages[0]) * 1e3:.2f} mV "
                             f"a window at the end of the pilot run")
        settled.append(float(averages[1]))
    return settled


def slice_offset(late, settled):
    """The slice bias that lies furthest from its settled value, as a signed offset."""
    offsets = np.asarray(late, dtype=float) - np.asarray(settled, dtype=float)
    return float(offsets[np.argmax(np.abs(offsets))])


def serpentine(bands, voltages):
    """Every band at every voltage, each band swept the other way from the one before."""
    points = []
    for index, band in enumerate(bands):
        ordered = voltages if index % 2 == 0 else voltages[::-1]
        points += [(band, voltage) for voltage in ordered]
    return points


def split(items, parts):
    parts = max(1, min(parts, len(items)))
    size = math.ceil(len(items) / parts)
    return [items[start:start + size] for start in range(0, len(items), size)]


def oscillator_points(bench, points, temperature=None, windows=OSCILLATOR_WINDOWS, window=OSCILLATOR_WINDOW,
                      start=OSCILLATOR_START, name="vco", pilot=None):
    """Settled frequency at each (band, vctrl) point, with the window frequencies it came from.

    pilot, the result of an earlier call at the same corner and temperature, saves the pilot run.
    """
    points = [(int(band), float(voltage)) for band, voltage in points]
    if not points:
        raise BlockError("no oscillator points")
    for band, voltage in points:
        if not 0 <= band < BANDS:
            raise BlockError(f"band {band} outside 0 to {BANDS - 1}")
    temperature = bench.temp if temperature is None else temperature
    stop = start + windows * window

    if pilot is None:
        pilot_point = points[len(points) // 2]
        logs, folders = simulate(bench, f"{name}_pilot", [pilot_deck(bench, pilot_point, temperature, stop, PILOT_STOP,
                                                                     PILOT_WINDOW)], temperature)
        printed = results(logs[0], folders[0] / "run.log")
        common_mode = (result(printed, "cm_long"), result(printed, "tcap_long"))
        waves = read_table(folders[0] / "pilot.txt", ["time", "diff"] + [f"v(xvco.vb{slice})" for slice in range(SLICES)])
        settled = slice_bias(waves, PILOT_STOP, PILOT_WINDOW)
    else:
        pilot_point, common_mode, settled = pilot["pilot"], pilot["common_mode"], pilot["settled_slices"]

    groups = split(points, bench.jobs)
    decks = [oscillator_deck(bench, group, temperature, start, stop, settled, common_mode) for group in groups]
    logs, folders = simulate(bench, name, decks, temperature)

    found = []
    for group, log, folder in zip(groups, logs, folders):
        printed = results(log, folder / "run.log")
        for band, voltage in group:
            label = f"{band}_{voltage:.4f}"
            waves = read_table(folder / f"vco_{label}.txt", ("time", "diff"))
            edges = crossings(waves["time"], waves["diff"])
            frequencies = window_frequencies(edges, start, window, windows)
            late = [result(printed, f"vb{slice}_{label}", folder / "run.log") for slice in range(SLICES)]
            try:
                offset = slice_offset(late, settled)
                if abs(offset) > SLICE_TOLERANCE:
                    raise BlockError(f"slice bias {offset * 1e3:+.2f} mV off its settled value")
                frequency = settled_value(frequencies)
            except BlockError as error:
                raise BlockError(f"band {band} at {voltage:.4f} V: {error}") from None
            found.append({
                "band": band,
                "vctrl": voltage,
                "frequency": frequency,
                "windows": frequencies,
                "common_mode": result(printed, f"cm_{label}", folder / "run.log"),
                "slice_offset": np.array(late) - np.array(settled),
            })
    return {"points": found, "settled_slices": settled, "pilot": pilot_point, "common_mode": common_mode}


def oscillator_table(bench, voltages=None, bands=range(BANDS), temperature=None, name="vco"):
    """Settled frequency of every band at every control voltage, as vctrl and an array per band."""
    voltages = control_voltages(bench) if voltages is None else np.asarray(voltages, dtype=float)
    if np.any(np.diff(voltages) <= 0):
        raise BlockError("control voltages must increase")
    bands = list(bands)
    measured = oscillator_points(bench, serpentine(bands, list(voltages)), temperature, name=name)
    table = {}
    for band in bands:
        entries = sorted((entry for entry in measured["points"] if entry["band"] == band), key=lambda entry: entry["vctrl"])
        table[band] = np.array([entry["frequency"] for entry in entries])
    offsets = [abs(slice_offset(entry["slice_offset"], np.zeros(SLICES))) for entry in measured["points"]]
    return {"vctrl": voltages, "bands": table, "points": measured["points"], "settled_slices": measured["settled_slices"],
            "slice_offset_max": max(offsets), "temperature": bench.temp if temperature is None else temperature}


def interpolate(voltages, values, at):
    """Linear between points, extrapolated from the end segment outside them."""
    voltages = np.asarray(voltages, dtype=float)
    values = np.asarray(values, dtype=float)
    at = np.asarray(at, dtype=float)
    index = np.clip(np.searchsorted(voltages, at) - 1, 0, voltages.size - 2)
    slope = (values[index + 1] - values[index]) / (voltages[index + 1] - voltages[index])
    return values[index] + slope * (at - voltages[index])


def local_gain(voltages, frequencies, at):
    """Slope over the two points that bracket at (Hz/V, negative for this oscillator)."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    below = np.nonzero(voltages < at - 1e-9)[0]
    above = np.nonzero(voltages > at + 1e-9)[0]
    if below.size == 0 or above.size == 0:
        raise BlockError(f"no points on both sides of {at:.4g} V")
    low, high = below[-1], above[0]
    return float((frequencies[high] - frequencies[low]) / (voltages[high] - voltages[low]))


def trim_difference(voltages, frequencies, low_tap, high_tap, cycles=TRIM_CYCLES):
    """Count at the low tap minus the count at the high tap over cycles reference cycles."""
    low, high = interpolate(voltages, frequencies, [low_tap, high_tap])
    return float((low - high) * cycles * REFERENCE_PERIOD / COUNTER_DIVIDE)


# pump

def pump_circuit(bench, title, waves=None):
    """Pump deck head, its input sources at zero and vctrl at the middle tap, or each source that waves
    names on its piecewise-linear wave."""
    middle = TAPS[1] * bench.vdd
    waves = waves or {}

    def source(name, level):
        return waves.get(name, level)

    lines = deck_head(bench, title)
    lines += [
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias en nb_vco nb_div nb_c2c iref vdd 0 bias",
        "",
        "* diode loads in place of the oscillator, divider and converter bias pins",
        "xload_vco nb_vco nb_vco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "xload_div nb_div nb_div vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "xload_c2c nb_c2c nb_c2c vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "",
    ]
    for name in ("up", "upb", "dn", "dnb"):
        lines += [f"v{name} {name}_source 0 {source(name, '0')}",
                  f"r{name} {name}_source {name} {LOGIC_SOURCE_RESISTANCE}"]
    for bit in range(4):
        lines += [f"vcode{bit} code{bit}_source 0 {source(f'code{bit}', '0')}",
                  f"rcode{bit} code{bit}_source icode{bit} {CONTROL_SOURCE_RESISTANCE}"]
    lines += [
        f"vctl vctrl 0 {source('ctl', f'dc {middle:.6g} ac 1')}",
        "xpump up upb dn dnb icode0 icode1 icode2 icode3 iref vctrl vdd 0 pump",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    return lines


PUMP_STATES = {"off": (0, 0), "up": (1, 0), "dn": (0, 1), "both": (1, 1)}


def pump_state_lines(bench, state, code=None):
    up, dn = PUMP_STATES[state]
    levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn}
    lines = [f"alter v{name} dc = {level * bench.vdd:g}" for name, level in levels.items()]
    if code is not None:
        lines += [f"alter vcode{bit} dc = {((code >> bit) & 1) * bench.vdd:g}" for bit in range(4)]
    return lines


def ac_lines(name, source):
    return [
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        f"let y_re = real(-i({source}))",
        f"let y_im = imag(-i({source}))",
        f"wrdata {name}.txt y_re y_im",
        "destroy all",
    ]


def read_admittance(path):
    table = read_table(path, ("frequency", "y_re", "y_im"))
    expected = AC_START * 10 ** (np.arange(table["frequency"].size) / AC_POINTS_PER_DECADE)
    if table["frequency"].size < AC_POINTS_PER_DECADE * math.log10(AC_STOP / AC_START) or \
            not np.allclose(table["frequency"], expected, rtol=1e-6):
        raise BlockError(f"{path}: frequency points are not {AC_POINTS_PER_DECADE} a decade from {AC_START:g} Hz")
    return table["frequency"], table["y_re"] + 1j * table["y_im"]


def pump_levels(vdd, state, code, voltage):
    """Input source levels of the pump at one point of the sweep."""
    up, dn = PUMP_STATES[state]
    levels = {"up": up * vdd, "upb": (1 - up) * vdd, "dn": dn * vdd, "dnb": (1 - dn) * vdd, "ctl": voltage}
    levels.update({f"code{bit}": ((code >> bit) & 1) * vdd for bit in range(4)})
    return levels


def pump_schedule(vdd, voltages, codes, step=PUMP_STEP):
    """Waves of the quasi-static sweep and the points read on them.

    Every code is swept up then down, vctrl turning at the ends of its range. Each point is reached by a
    ramp of one step from the point before and read at the end of a hold of one step. Returns the
    corners of each source's wave and the points as (state, code, voltage, read time).
    """
    points = []
    for code in codes:
        for state in ("up", "dn"):
            ordered = voltages if len(points) % (2 * len(voltages)) == 0 else voltages[::-1]
            points += [(state, code, float(voltage)) for voltage in ordered]
    if not points:
        raise BlockError("no pump points")

    previous = pump_levels(vdd, *points[0])
    corners = {name: [(0.0, level)] for name, level in previous.items()}
    for index, point in enumerate(points[1:], start=1):
        levels = pump_levels(vdd, *point)
        for name, level in levels.items():
            if level != previous[name]:
                corners[name] += [((2 * index - 1) * step, previous[name]), (2 * index * step, level)]
        previous = levels
    return corners, [(state, code, voltage, (2 * index + 1) * step) for index, (state, code, voltage) in enumerate(points)]


def pwl(corners):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in corners) + ")"


def held_values(path, points):
    """vctrl's source current at the read time of each point, which the transient must have hit exactly."""
    table = read_table(path, ("time", "i(vctl)"))
    values = []
    for state, code, voltage, time in points:
        index = np.nonzero(np.abs(table["time"] - time) <= 1e-9 * time)[0]
        if index.size != 1:
            raise BlockError(f"{path}: {index.size} time points at {time:.6g} s, the end of the hold of {state} "
                             f"code {code} at {voltage:g} V")
        values.append(float(table["i(vctl)"][index[0]]))
    return values


def pump_tables(readings, voltages, codes, vdd):
    """Source and sink current of each code over voltages, from (point, current of vctl's source) pairs.

    In the up state the pump sources current into vctrl, so into the positive terminal of its source.
    """
    found = {}
    for (state, code, voltage, _), current in readings:
        key = (state, code, round(voltage, 9))
        if key in found:
            raise BlockError(f"pump {state} code {code} at {voltage:g} V read twice")
        found[key] = current if state == "up" else -current
    source, sink = {}, {}
    for code in codes:
        nominal = UNIT_CURRENT * (UNITS + code) * vdd / 1.8
        for state, table in (("up", source), ("dn", sink)):
            missing = [voltage for voltage in voltages if (state, code, round(float(voltage), 9)) not in found]
            if missing:
                raise BlockError(f"pump {state} code {code} not read at {missing} V")
            current = np.array([found[state, code, round(float(voltage), 9)] for voltage in voltages])
            if np.any(np.abs(current / nominal - 1) > PUMP_TOLERANCE):
                raise BlockError(f"pump {state} current at code {code} reads {current * 1e6} uA, "
                                 f"design value {nominal * 1e6:.1f} uA")
            table[code] = current
    return source, sink


def pump_currents(bench, voltages=PUMP_VOLTAGES, codes=range(CODES), code=PRESET_CODE):
    """Source and sink current at each code and control voltage, and the pump's admittance at the middle
    tap in each state at one code."""
    voltages = np.asarray(voltages, dtype=float)
    if voltages.size < 2 or np.any(np.diff(voltages) <= 0):
        raise BlockError("pump voltages must increase")
    codes = list(codes)

    # in the HSPICE compatibility mode ngspice solves every point of a dc sweep afresh with gmin stepping,
    # about 1000 Newton iterations a point, so the points are read instead at the ends of the slow ramps
    # and holds of one transient, which starts each point from the one before
    decks, schedules = [], []
    groups = split(codes, bench.jobs)
    for group in groups:
        waves, points = pump_schedule(bench.vdd, voltages, group)
        lines = pump_circuit(bench, "dhole pump currents", {name: pwl(corners) for name, corners in waves.items()})
        lines += [f"tran {PUMP_STEP:g} {points[-1][3]:.9g} 0 {PUMP_STEP:g}", "wrdata pump_sweep.txt i(vctl)"]
        decks.append("\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
        schedules.append(points)
    lines = pump_circuit(bench, "dhole pump output admittance")
    for state in PUMP_STATES:
        lines += pump_state_lines(bench, state, code) + ac_lines(f"pump_ac_{state}", "vctl")
    decks.append("\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
    _, folders = simulate(bench, "pump", decks)

    readings = []
    for points, folder in zip(schedules, folders):
        readings += zip(points, held_values(folder / "pump_sweep.txt", points))
    source, sink = pump_tables(readings, voltages, codes, bench.vdd)
    admittance = {}
    for state in PUMP_STATES:
        frequency, admittance[state] = read_admittance(folders[-1] / f"pump_ac_{state}.txt")
    return {"vctrl": voltages, "source": source, "sink": sink, "frequency": frequency, "admittance": admittance,
            "code": code}


def mismatch(source, sink):
    """UP/DN mismatch as the difference over the mean."""
    source = np.asarray(source, dtype=float)
    sink = np.asarray(sink, dtype=float)
    return np.abs(source - sink) / (0.5 * (source + sink))


def worst_mismatch(voltages, source, sink):
    """Largest mismatch over every code and control voltage, with the code and voltage where it lies."""
    worst = None
    for code in source:
        values = mismatch(source[code], sink[code])
        index = int(np.argmax(values))
        if worst is None or values[index] > worst[0]:
            worst = (float(values[index]), code, float(voltages[index]))
    if worst is None:
        raise BlockError("no pump currents")
    return worst


# passive load on vctrl and the forced voltage

def load_admittance(bench, band=3):
    """Admittance at the middle tap of the filter, of vforce with force_sel 00 and of the oscillator's
    control pin at its operating point with the oscillator enabled."""
    middle = TAPS[1] * bench.vdd
    lines = deck_head(bench, "dhole passive load on vctrl")
    lines += [
        f".include {ROOT / 'spice' / 'coil.spice'}",
        "vsup vdd 0 {vdd}",
        "",
        "* filter",
        f"vlpf lpf_pin 0 dc {middle:.6g} ac 1",
        "xlpf lpf_pin 0 lpf",
        "",
        "* vforce off",
        f"vforce force_pin 0 dc {middle:.6g} ac 1",
        "vsel sel_source 0 0",
        f"rsel0 sel_source sel0 {CONTROL_SOURCE_RESISTANCE}",
        f"rsel1 sel_source sel1 {CONTROL_SOURCE_RESISTANCE}",
        "xvf force_pin sel0 sel1 vdd 0 vforce",
        "",
        "* oscillator enabled, with its bias and the divider on the tank",
        "ven ens 0 {vdd}",
        f"ren ens en {CONTROL_SOURCE_RESISTANCE}",
        "xbias en ibias nb_div nb_c2c iref vdd 0 bias",
        f"xc2c nb_c2c nb_c2c vdd vdd {BIAS_LOAD}",
        f"xref iref iref vdd vdd {BIAS_LOAD}",
        f"vosc oscillator_pin 0 dc {middle:.6g} ac 1",
        "xvco tp tn tc oscillator_pin band0 band1 band2 en ibias vdd 0 vco",
        "xcoil tp tn tc coil",
        "xdiv tp tn dp dn nb_div vdd 0 cmldiv",
    ]
    for bit in range(3):
        lines += [f"vb{bit} bs{bit} 0 {((band >> bit) & 1) * bench.vdd:g}", f"rb{bit} bs{bit} band{bit} {CONTROL_SOURCE_RESISTANCE}"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}",
    ]
    for name, source in (("lpf", "vlpf"), ("vforce", "vforce"), ("oscillator", "vosc")):
        lines += [f"let y_re = real(-i({source}))", f"let y_im = imag(-i({source}))", f"wrdata load_{name}.txt y_re y_im"]
    lines += ["quit", ".endc", ".end"]
    _, folders = simulate(bench, "load", ["\n".join(lines) + "\n"])
    found = {}
    for name in ("lpf", "vforce", "oscillator"):
        frequency, found[name] = read_admittance(folders[0] / f"load_{name}.txt")
    return {"frequency": frequency, "admittance": found}


def fit_filter(frequency, admittance):
    """R, C1 and C2 of Y = s C2 + s C1 / (1 + s R C1) fitted up to FIT_STOP, with the largest relative
    error of the fit up to FIT_CHECK_STOP and over the whole table."""
    table_frequency = np.asarray(frequency, dtype=float)
    table_admittance = np.asarray(admittance, dtype=complex)
    if table_frequency.shape != table_admittance.shape:
        raise BlockError("admittance table misshaped")
    fitted = table_frequency <= FIT_STOP
    frequency, admittance = table_frequency[fitted], table_admittance[fitted]
    if frequency.size < 6:
        raise BlockError("admittance table too short")
    if not np.all(np.isfinite(table_admittance)):
        raise BlockError("admittance not finite")
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(admittance)

    # Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in a = C1 + C2, b = R C1 C2, c = R C1
    basis = np.column_stack((s, s ** 2, -s * admittance)) * weight[:, None]
    target = admittance * weight
    stacked = np.vstack((basis.real, basis.imag))
    scale = np.linalg.norm(stacked, axis=0)
    coefficients, *_ = np.linalg.lstsq(stacked / scale, np.concatenate((target.real, target.imag)), rcond=None)
    coefficients = coefficients / scale
    total, product, time_constant = coefficients
    if total <= 0 or product <= 0 or time_constant <= 0:
        raise BlockError(f"admittance does not fit a filter of positive parts ({coefficients})")
    c2 = product / time_constant
    c1 = total - c2
    if c1 <= 0:
        raise BlockError("admittance fits a negative C1")
    parameters = np.array([time_constant / c1, c1, c2])

    # Gauss-Newton on the relative error, from the linear start
    def model(values):
        r, first, second = values
        return s * second + s * first / (1 + s * r * first)

    for _ in range(20):
        residual = (model(parameters) - admittance) * weight
        jacobian = np.empty((frequency.size, 3), dtype=complex)
        for index in range(3):
            delta = parameters.copy()
            delta[index] *= 1 + 1e-6
            jacobian[:, index] = (model(delta) - model(parameters)) * weight / (parameters[index] * 1e-6)
        stacked = np.vstack((jacobian.real, jacobian.imag))
        scale = np.linalg.norm(stacked, axis=0)
        step, *_ = np.linalg.lstsq(stacked / scale, -np.concatenate((residual.real, residual.imag)), rcond=None)
        step = step / scale
        parameters = parameters + step
        if np.any(parameters <= 0):
            raise BlockError("filter fit drove a part to zero or below")
        if np.all(np.abs(step / parameters) < 1e-10):
            break
    s = 2j * np.pi * table_frequency
    error = np.abs(model(parameters) - table_admittance) / np.abs(table_admittance)
    inside = table_frequency <= FIT_CHECK_STOP
    if not np.any(inside):
        raise BlockError(f"no admittance point up to {FIT_CHECK_STOP:g} Hz")
    return {"r": float(parameters[0]), "c1": float(parameters[1]), "c2": float(parameters[2]),
            "error": float(np.max(error[inside])), "error_full": float(np.max(error))}


def total_off_admittance(pump, load, level):
    """Every cell's admittance on vctrl with the pump off, plus the level above's own capacitance."""
    frequency = load["frequency"]
    if not np.allclose(frequency, pump["frequency"], rtol=1e-9):
        raise BlockError("pump and load admittance use different frequencies")
    total = pump["admittance"]["off"] + sum(load["admittance"].values()) + 2j * np.pi * frequency * level
    return frequency, total


def filter_parameters(pump, load, level_path=LEVEL, tolerance=FIT_TOLERANCE):
    level = level_capacitance(level_path, "vctrl")
    frequency, total = total_off_admittance(pump, load, level)
    fit = fit_filter(frequency, total)
    if fit["error"] > tolerance:
        raise BlockError(f"filter fit misses the admittance by {fit['error'] * 100:.2f} %, more than {tolerance * 100:g} %")
    fit["level_capacitance"] = level
    return fit


def conductance_and_capacitance(frequency, admittance, at):
    """G and C at each frequency in at, by log interpolation of the real and imaginary parts."""
    frequency = np.asarray(frequency, dtype=float)
    if min(at) < frequency[0] or max(at) > frequency[-1]:
        raise BlockError("frequency outside the table")
    logs = np.log(frequency)
    found = []
    for point in at:
        conductance = np.interp(np.log(point), logs, np.asarray(admittance).real)
        susceptance = np.interp(np.log(point), logs, np.asarray(admittance).imag)
        found.append((float(conductance), float(susceptance / (2 * np.pi * point))))
    return found


def forced_voltage(bench):
    """The forced voltage at each tap with the filter attached, and its source resistance from a DC load step."""
    lines = deck_head(bench, "dhole forced control voltage")
    lines += [
        "vsup vdd 0 {vdd}",
        "vsel0 sel0_source 0 0",
        "vsel1 sel1_source 0 0",
        f"rsel0 sel0_source sel0 {CONTROL_SOURCE_RESISTANCE}",
        f"rsel1 sel1_source sel1 {CONTROL_SOURCE_RESISTANCE}",
        "xvf vctrl sel0 sel1 vdd 0 vforce",
        "xlpf vctrl 0 lpf",
        "iload vctrl 0 dc 0",
        "",
        ".control",
        "set num_threads=1",
    ]
    for select in (1, 2, 3):
        lines += [f"alter vsel0 dc = {(select & 1) * bench.vdd:g}", f"alter vsel1 dc = {(select >> 1) * bench.vdd:g}"]
        for label, current in (("none", 0.0), ("sink", LOAD_STEP), ("source", -LOAD_STEP)):
            lines += [f"alter iload dc = {current:g}", "op", f"echo result tap{select}_{label} $&v(vctrl)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    logs, folders = simulate(bench, "vforce", ["\n".join(lines) + "\n"])
    printed = results(logs[0], folders[0] / "run.log")
    taps, resistance = [], []
    for select in (1, 2, 3):
        level = result(printed, f"tap{select}_none")
        drop = result(printed, f"tap{select}_source") - result(printed, f"tap{select}_sink")
        taps.append(level)
        resistance.append(drop / (2 * LOAD_STEP))
    taps = np.array(taps)
    expected = np.array(TAPS) * bench.vdd
    if np.any(np.abs(taps - expected) > TAP_TOLERANCE * bench.vdd):
        raise BlockError(f"forced voltages {taps} V, design values {expected} V")
    if np.any(np.array(resistance) <= 0):
        raise BlockError(f"forced voltage source resistance {resistance} ohm is not positive")
    return {"taps": taps, "resistance": np.array(resistance)}


# detector

def detector_widths(bench, offsets=(0.0, DETECTOR_OFFSET, -DETECTOR_OFFSET)):
    """UP and DN widths at each offset of the feedback edge after the reference edge, with the pump as load.

    UP is read on up and DN on dnb, the outputs that gate the pump's switches onto vctrl. The dn output
    drives the pump's dump switch, and under that load its pulse can stay below VDD/2.
    """
    middle = TAPS[1] * bench.vdd
    first = 2e-9
    cycles = [offset for offset in offsets for _ in range(DETECTOR_REPEATS)]
    reference, feedback = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, offset in enumerate(cycles):
        edge = first + index * DETECTOR_PERIOD
        for points, at in ((reference, edge), (feedback, edge + offset)):
            points += [(at - EDGE / 2, 0.0), (at + EDGE / 2, bench.vdd),
                       (at + DETECTOR_PERIOD / 2 - EDGE / 2, bench.vdd), (at + DETECTOR_PERIOD / 2 + EDGE / 2, 0.0)]
    stop = first + len(cycles) * DETECTOR_PERIOD - 1e-9

    def pwl(points):
        return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"

    lines = deck_head(bench, "dhole detector widths")
    lines += [
        "vsup vdd 0 {vdd}",
        f"vref ref_source 0 {pwl(reference)}",
        f"rref ref_source ref {LOGIC_SOURCE_RESISTANCE}",
        f"vfb fb_source 0 {pwl(feedback)}",
        f"rfb fb_source fb {LOGIC_SOURCE_RESISTANCE}",
        "* the detector leaves reset 1 ns before the first edges",
        f"ven en_source 0 pwl(0 0 {first - 1e-9:.6e} 0 {first - 1e-9 + EDGE:.6e} {bench.vdd:g})",
        f"ren en_source en {LOGIC_SOURCE_RESISTANCE}",
        "xpfd ref fb en up upb dn dnb vdd 0 pfd",
        "",
        "* the pump as load, its dn input on the detector's up output as in the loop",
        "ven_bias bias_en 0 {vdd}",
        "xbias bias_en nb_vco nb_div nb_c2c iref vdd 0 bias",
        "xload_vco nb_vco nb_vco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "xload_div nb_div nb_div vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "xload_c2c nb_c2c nb_c2c vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58",
    ]
    lines += [f"vcode{bit} icode{bit} 0 {((PRESET_CODE >> bit) & 1) * bench.vdd:g}" for bit in range(4)]
    lines += [
        f"vctl vctrl 0 {middle:.6g}",
        "xpump dn dnb up upb icode0 icode1 icode2 icode3 iref vctrl vdd 0 pump",
    ]
    for net in ("up", "upb", "dn", "dnb", "ref", "fb"):
        capacitance = level_capacitance(LEVEL, net)
        if capacitance > 0:
            lines += [f"cw_{net} {net} 0 {capacitance:.6g}"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TIME_STEP:g} {stop:.6e} 0 {TIME_STEP:g}",
        "wrdata detector.txt v(ref) v(fb) v(up) v(dnb)",
        "quit",
        ".endc",
        ".end",
    ]
    _, folders = simulate(bench, "detector", ["\n".join(lines) + "\n"])
    waves = read_table(folders[0] / "detector.txt", ("time", "v(ref)", "v(fb)", "v(up)", "v(dnb)"))
    return pulse_widths(waves, bench.vdd, first, cycles)


def pulse_widths(waves, vdd, first, cycles, signals=(("v(up)", "rising"), ("v(dnb)", "falling"))):
    """Width of the pulse on each signal, which starts with the given edge, for each cycle.

    A later cycle of the same offset overwrites an earlier one.
    """
    time = waves["time"]
    found = {}
    for index, offset in enumerate(cycles):
        low = first + index * DETECTOR_PERIOD - DETECTOR_PERIOD / 4
        high = low + DETECTOR_PERIOD / 2
        widths = []
        for name, leading in signals:
            trailing = "falling" if leading == "rising" else "rising"
            start = crossings(time, waves[name], vdd / 2, leading)
            end = crossings(time, waves[name], vdd / 2, trailing)
            start = start[(start > low) & (start < high)]
            end = end[(end > low) & (end < high)]
            if start.size != 1 or end.size != 1 or end[0] <= start[0]:
                raise BlockError(f"{name} has {start.size} {leading} and {end.size} {trailing} edges in cycle {index}")
            widths.append(float(end[0] - start[0]))
        found[offset] = tuple(widths)
    return found


def detector_figures(widths):
    if 0.0 not in widths or DETECTOR_OFFSET not in widths or -DETECTOR_OFFSET not in widths:
        raise BlockError("detector widths lack an offset")
    up, dn = widths[0.0]
    late = widths[DETECTOR_OFFSET][0] - widths[DETECTOR_OFFSET][1]
    early = widths[-DETECTOR_OFFSET][0] - widths[-DETECTOR_OFFSET][1]
    gain = (late - early) / (2 * DETECTOR_OFFSET)
    if not DETECTOR_GAIN_LIMITS[0] <= gain <= DETECTOR_GAIN_LIMITS[1]:
        raise BlockError(f"detector gain {gain:.3f}: UP minus DN reads {late * 1e12:.1f} ps late and "
                         f"{early * 1e12:.1f} ps early for {DETECTOR_OFFSET * 1e12:.0f} ps")
    return {"reset": 0.5 * (up + dn), "up": up, "dn": dn, "gain": gain, "late": late, "early": early}


# divider delay

DIVIDER_START = {"xpll.tp": 1.0, "xpll.tn": 0.8, "xpll.xcml.mp": 1.8, "xpll.xcml.mn": 1.4, "xpll.d2p": 1.8, "xpll.d2n": 1.4}
DIVIDER_STOP = 10e-9


def divider_delay(bench, band=3):
    """Tank crossing to the feedback edge at the detector, in the whole loop held open at the middle tap."""
    check_level_ports()
    lines = deck_head(bench, "dhole divider delay")
    lines += [f".include {LEVEL}", "", "vsup vdd 0 {vdd}", "vref ref_in 0 0"]
    controls = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    controls.update({f"icode{bit}": (PRESET_CODE >> bit) & 1 for bit in range(4)})
    controls.update({"pfd_en": 0, "force_sel0": 0, "force_sel1": 1, "bias_en": 1, "vco_en": 1, **GATE_CONTROLS})
    lines += [f"v{name} {name} 0 {value * bench.vdd:g}" for name, value in controls.items()]
    lines += [
        pll_instance("pll"),
        "cload_2g0 clk_2g0 0 100f",
        "cload_1g0 clk_1g0 0 100f",
        "cload_0g5 clk_0g5 0 100f",
        "* the latches rest balanced at the operating point, so they and the tank are set off it",
        ".ic " + " ".join(f"v({node})={value:g}" for node, value in DIVIDER_START.items()),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TIME_STEP:g} {DIVIDER_STOP:.6e} 0 {TIME_STEP:g}",
        "let tank = v(xpll.tp) - v(xpll.tn)",
        "let stage1 = v(xpll.d2p) - v(xpll.d2n)",
        "wrdata divider.txt tank stage1 v(xpll.c2g) v(xpll.q1) v(xpll.q2) v(clk_cnt) v(fb)",
        "quit",
        ".endc",
        ".end",
    ]
    _, folders = simulate(bench, "divider", ["\n".join(lines) + "\n"])
    names = ("time", "tank", "stage1", "v(xpll.c2g)", "v(xpll.q1)", "v(xpll.q2)", "v(clk_cnt)", "v(fb)")
    return chain_delay(read_table(folders[0] / "divider.txt", names), bench.vdd)


def chain_delay(waves, vdd):
    """Last feedback edge minus the tank crossing that started it, traced back stage by stage."""
    time = waves["time"]
    feedback = crossings(time, waves["v(fb)"], vdd / 2)
    if feedback.size == 0:
        raise BlockError("no feedback edge")
    edge = feedback[-1]
    stages = [("v(clk_cnt)", vdd / 2, "rising"), ("v(xpll.q2)", vdd / 2, "rising"), ("v(xpll.q1)", vdd / 2, "rising"),
              ("v(xpll.c2g)", vdd / 2, "rising"), ("stage1", 0.0, "rising")]
    trace = [edge]
    for name, threshold, direction in stages:
        before = crossings(time, waves[name], threshold, direction)
        before = before[before < trace[-1]]
        if before.size == 0:
            raise BlockError(f"no {name} edge before {trace[-1]:.6g} s")
        trace.append(before[-1])

    tank = np.sort(np.concatenate((crossings(time, waves["tank"], 0.0, "rising"), crossings(time, waves["tank"], 0.0, "falling"))))
    before = tank[tank < trace[-1]]
    if before.size < 2:
        raise BlockError("no tank crossing before the first divider's edge")
    half_period = float(np.median(np.diff(tank[-40:])))
    gap = trace[-1] - before[-1]
    if gap > 0.8 * half_period:
        raise BlockError(f"first divider edge follows the tank by {gap * 1e12:.1f} ps of a {half_period * 1e12:.1f} ps half period, "
                         "so its tank crossing is ambiguous")
    trace.append(before[-1])
    steps = -np.diff(trace)
    return {"delay": float(edge - before[-1]), "stages": steps[::-1]}


# parameter file

PARAMETER_KEYS = (
    ["vdd", "temp", "vco_vctrl"] + [f"vco_band{band}" for band in range(BANDS)] + ["pump_vctrl"]
    + [f"pump_source{code}" for code in range(CODES)] + [f"pump_sink{code}" for code in range(CODES)]
    + ["filter_r", "filter_c1", "filter_c2", "vforce_tap", "vforce_r", "pfd_reset", "div_delay"]
)
OPTIONAL_KEYS = ("div_delay",)
SCALAR_KEYS = ("vdd", "temp", "filter_r", "filter_c1", "filter_c2", "vforce_r", "pfd_reset", "div_delay")


def check_parameters(parameters):
    for key in parameters:
        if key not in PARAMETER_KEYS:
            raise BlockError(f"unknown parameter {key}")
    for key in PARAMETER_KEYS:
        if key not in parameters and key not in OPTIONAL_KEYS:
            raise BlockError(f"missing parameter {key}")
    values = {key: np.atleast_1d(np.asarray(value, dtype=float)) for key, value in parameters.items()}
    for key, value in values.items():
        if value.ndim != 1 or value.size == 0:
            raise BlockError(f"parameter {key} holds no numbers")
        if not np.all(np.isfinite(value)):
            raise BlockError(f"parameter {key} is not finite")
        if key in SCALAR_KEYS and value.size != 1:
            raise BlockError(f"parameter {key} holds {value.size} numbers, one expected")
    for axis, prefix, count in (("vco_vctrl", "vco_band", BANDS), ("pump_vctrl", "pump_source", CODES), ("pump_vctrl", "pump_sink", CODES)):
        grid = values[axis]
        if grid.size < 2 or np.any(np.diff(grid) <= 0):
            raise BlockError(f"{axis} must increase")
        for index in range(count):
            if values[f"{prefix}{index}"].size != grid.size:
                raise BlockError(f"{prefix}{index} holds {values[f'{prefix}{index}'].size} numbers, {axis} {grid.size}")
    low, high = CONTROL_RANGE
    if values["vco_vctrl"][0] > low + 1e-9 or values["vco_vctrl"][-1] < high - 1e-9:
        raise BlockError(f"vco_vctrl does not cover {low} to {high} V")
    for code in range(CODES):
        for prefix in ("pump_source", "pump_sink"):
            if np.any(values[f"{prefix}{code}"] <= 0):
                raise BlockError(f"{prefix}{code} must be positive")
    if values["vforce_tap"].size != 3:
        raise BlockError("vforce_tap holds three taps")
    for key in ("vdd", "filter_r", "filter_c1", "filter_c2", "vforce_r", "pfd_reset"):
        if values[key][0] <= 0:
            raise BlockError(f"{key} must be positive")
    return {key: (float(value[0]) if key in SCALAR_KEYS else value) for key, value in values.items()}


def write_parameters(path, parameters, comments=()):
    checked = check_parameters(parameters)
    lines = [f"# {comment}" for comment in comments]
    width = max(len(key) for key in PARAMETER_KEYS)
    for key in PARAMETER_KEYS:
        if key in checked:
            value = np.atleast_1d(checked[key])
            lines.append(f"{key:<{width}} " + " ".join(f"{number:.10g}" for number in value))
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no parameter file {path}")
    parameters = {}
    for number_of_line, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key = fields[0]
        if key in parameters:
            raise BlockError(f"{path}:{number_of_line}: {key} given twice")
        if len(fields) < 2:
            raise BlockError(f"{path}:{number_of_line}: {key} holds no numbers")
        try:
            parameters[key] = np.array([number(field) for field in fields[1:]])
        except BlockError as error:
            raise BlockError(f"{path}:{number_of_line}: {error}") from None
    try:
        return check_parameters(parameters)
    except BlockError as error:
        raise BlockError(f"{path}: {error}") from None


def parameters_from(bench, oscillator, pump, fit, forced, detector, divider=None):
    parameters = {
        "vdd": bench.vdd,
        "temp": oscillator["temperature"],
        "vco_vctrl": oscillator["vctrl"],
        "pump_vctrl": pump["vctrl"],
        "filter_r": fit["r"],
        "filter_c1": fit["c1"],
        "filter_c2": fit["c2"],
        "vforce_tap": forced["taps"],
        "vforce_r": float(np.max(forced["resistance"])),
        "pfd_reset": detector["reset"],
    }
    for band in range(BANDS):
        parameters[f"vco_band{band}"] = oscillator["bands"][band]
    for code in range(CODES):
        parameters[f"pump_source{code}"] = pump["source"][code]
        parameters[f"pump_sink{code}"] = pump["sink"][code]
    if divider is not None:
        parameters["div_delay"] = divider["delay"]
    return check_parameters(parameters)


def cross_temperature_parameters(parameters, table):
    """The parameter set with the oscillator and temperature of another table, every other block as measured."""
    changed = dict(parameters)
    changed["temp"] = table["temperature"]
    changed["vco_vctrl"] = table["vctrl"]
    for band in range(BANDS):
        changed[f"vco_band{band}"] = table["bands"][band]
    return check_parameters(changed)


def measure_blocks(bench, temperatures=(), divider=False):
    """Every block measurement at the bench's corner, with the parameter set of both models."""
    oscillator = oscillator_table(bench)
    pump = pump_currents(bench)
    load = load_admittance(bench)
    fit = filter_parameters(pump, load)
    forced = forced_voltage(bench)
    detector = detector_figures(detector_widths(bench))
    delay = divider_delay(bench) if divider else None
    cross = {}
    for temperature in temperatures:
        cross[temperature] = oscillator_table(bench, voltages=oscillator["vctrl"], temperature=temperature,
                                              name=f"vco_{temperature:g}C")
    return {
        "parameters": parameters_from(bench, oscillator, pump, fit, forced, detector, delay),
        "oscillator": oscillator,
        "pump": pump,
        "filter": fit,
        "forced": forced,
        "detector": detector,
        "divider": delay,
        "cross_temperature": cross,
        "admittance": {
            "frequency": load["frequency"],
            "pump": pump["admittance"],
            "load": dict(load["admittance"], wire=2j * np.pi * load["frequency"] * fit["level_capacitance"]),
        },
        "cpu": dict(bench.cpu),
    }


# development entry

def oscillator_figures(table, taps, label=""):
    figures = {}
    voltages = table["vctrl"]
    for band, frequencies in table["bands"].items():
        low, middle, high = interpolate(voltages, frequencies, taps)
        figures[f"vco{label}_band{band}_low_mhz"] = low / 1e6
        figures[f"vco{label}_band{band}_mid_mhz"] = middle / 1e6
        figures[f"vco{label}_band{band}_high_mhz"] = high / 1e6
        figures[f"vco{label}_band{band}_kvco_mhz_per_v"] = abs(local_gain(voltages, frequencies, taps[1])) / 1e6
        figures[f"vco{label}_band{band}_trim_counts"] = trim_difference(voltages, frequencies, taps[0], taps[2])
    figures[f"vco{label}_slice_offset_max_mv"] = table["slice_offset_max"] * 1e3
    return figures


def figures_of(measured):
    taps = measured["forced"]["taps"]
    figures = oscillator_figures(measured["oscillator"], taps)
    for temperature, table in measured["cross_temperature"].items():
        figures.update(oscillator_figures(table, taps, f"_{temperature:g}c".replace("-", "m")))

    pump = measured["pump"]
    middle = int(np.argmin(np.abs(pump["vctrl"] - 0.85)))
    code = pump["code"]
    figures[f"pump_source_code{code}_ua"] = pump["source"][code][middle] * 1e6
    figures[f"pump_sink_code{code}_ua"] = pump["sink"][code][middle] * 1e6
    figures[f"pump_mismatch_code{code}_pct"] = mismatch(pump["source"][code], pump["sink"][code])[middle] * 100
    worst, worst_code, worst_voltage = worst_mismatch(pump["vctrl"], pump["source"], pump["sink"])
    figures["pump_mismatch_max_pct"] = worst * 100
    figures["pump_mismatch_max_code"] = worst_code
    figures["pump_mismatch_max_vctrl"] = worst_voltage

    fit = measured["filter"]
    figures["filter_r_kohm"] = fit["r"] / 1e3
    figures["filter_c1_pf"] = fit["c1"] * 1e12
    figures["filter_c2_pf"] = fit["c2"] * 1e12
    figures["filter_fit_error_pct"] = fit["error"] * 100
    figures["filter_fit_error_full_pct"] = fit["error_full"] * 100
    admittance = measured["admittance"]
    for state, values in admittance["pump"].items():
        for frequency, (conductance, capacitance) in zip(FIT_FREQUENCIES, conductance_and_capacitance(
                admittance["frequency"], values, FIT_FREQUENCIES)):
            tag = f"{frequency / 1e6:g}mhz".replace("0.1mhz", "100khz")
            figures[f"pump_{state}_g_us_{tag}"] = conductance * 1e6
            figures[f"pump_{state}_c_pf_{tag}"] = capacitance * 1e12

    for index, (tap, resistance) in enumerate(zip(measured["forced"]["taps"], measured["forced"]["resistance"]), start=1):
        figures[f"vforce_tap{index}_v"] = tap
        figures[f"vforce_r{index}_ohm"] = resistance

    detector = measured["detector"]
    figures["pfd_reset_ps"] = detector["reset"] * 1e12
    figures["pfd_up_ps"] = detector["up"] * 1e12
    figures["pfd_dn_ps"] = detector["dn"] * 1e12
    figures["pfd_gain"] = detector["gain"]
    if measured["divider"] is not None:
        figures["div_delay_ps"] = measured["divider"]["delay"] * 1e12
    for name, seconds in measured["cpu"].items():
        figures[f"cpu_{name}_s".replace("-", "m")] = seconds
    return figures


def main():
    parser = argparse.ArgumentParser(description="Block measurements for the real-number and linear models, "
                                                 "run inside a signoff command bench.")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--temperatures", default="", help="other temperatures for the oscillator, such as -40,125")
    parser.add_argument("--divider", action="store_true", help="also measure the divider delay")
    parser.add_argument("--parameters", help="write the parameter file here")
    parser.add_argument("--preset", help="only the oscillator at BAND:V1,V2,... and stop")
    parser.add_argument("--check", help="oscillator points BAND:V,BAND:V,... over 100 ns runs against a table")
    parser.add_argument("--against", help="parameter file whose oscillator table --check compares")
    arguments = parser.parse_args()
    bench = Bench.from_environment(arguments.jobs)
    started = time.time()

    if arguments.preset:
        band, voltages = arguments.preset.split(":")
        points = [(int(band), float(voltage)) for voltage in voltages.split(",")]
        for entry in oscillator_points(bench, points, name="vco_preset")["points"]:
            print(f"vco_preset_band{entry['band']}_{entry['vctrl']:.4f}v_mhz = {entry['frequency'] / 1e6:.4f}")
        print(f"cpu_vco_preset_s = {sum(bench.cpu.values()):.1f}")
        return

    if arguments.check:
        if not arguments.against:
            raise BlockError("--check needs --against, the parameter file of a run at this corner")
        table = read_parameters(arguments.against)
        points = [(int(band), float(voltage)) for band, voltage in (item.split(":") for item in arguments.check.split(","))]
        long = oscillator_points(bench, points, start=CHECK_START, window=CHECK_WINDOW, windows=3, name="vco_long")["points"]
        worst = 0.0
        for entry in long:
            grid = table["vco_vctrl"]
            match = np.nonzero(np.abs(grid - entry["vctrl"]) < 1e-6)[0]
            if match.size != 1:
                raise BlockError(f"{entry['vctrl']} V is not a point of the table")
            short = table[f"vco_band{entry['band']}"][match[0]]
            error = short - entry["frequency"]
            worst = max(worst, abs(error))
            print(f"band {entry['band']} at {entry['vctrl']:.4f} V: table {short / 1e6:.4f} MHz, "
                  f"100 ns {entry['frequency'] / 1e6:.4f} MHz (last window {entry['windows'][-1] / 1e6:.4f}), "
                  f"error {error / 1e6:+.4f} MHz", file=sys.stderr)
        print(f"vco_check_error_max_mhz = {worst / 1e6:.4f}")
        for name, seconds in bench.cpu.items():
            print(f"cpu_{name}_s = {seconds:.1f}")
        return

    # the bench's own temperature is already the main table
    temperatures = [float(value) for value in arguments.temperatures.split(",") if value.strip()]
    temperatures = [value for value in temperatures if abs(value - bench.temp) > 1e-6]
    measured = measure_blocks(bench, temperatures, arguments.divider)
    if arguments.parameters:
        write_parameters(arguments.parameters, measured["parameters"],
                         [f"dhole block parameters, corner {bench.corner}, {bench.vdd:g} V, {bench.temp:g} C"])
    for name, value in figures_of(measured).items():
        print(f"{name} = {value:.6g}")
    print(f"blocks: {time.time() - started:.0f} s wall", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
