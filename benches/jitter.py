import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from dhole import blocks, jitter, linear, loop, tuning  # noqa: E402
from dhole.blocks import BlockError  # noqa: E402
from dhole.jitter import JitterError  # noqa: E402
from dhole.linear import LinearError  # noqa: E402
from dhole.tuning import TuningError  # noqa: E402

TARGET = tuning.DIVIDE / tuning.REFERENCE_PERIOD
BRACKET = 0.04

# impulse sensitivity
# tc's phase settles in 15 to 20 cycles after a kick, so the kicks lie 24 cycles apart, and 12 of them
# resolve the ISF to its fifth harmonic
KICKS = 12
SPACING = 24
SETTLE_CYCLES = 12
SPARE_CYCLES = 3
STEPS_A_CYCLE = 200
KICK_WIDTH = 10e-12
KICK_CHARGES = {"tp": 30e-15, "tc": 300e-15}
READ_CYCLES = 2.5
BANK_STEP = 0.05
BANK_START = 3e-9
BANK_STOP = 8e-9

# device noise
FROZEN_PHASES = 16
NOISE_START = 1e3
NOISE_STOP = 3e10
NOISE_POINTS_PER_DECADE = 10
WHITE_FREQUENCY = 1e9
BIAS_DEVICES = ("xbias.", "xvco.xmd.", "xvco.xmsn.", "xvco.xmsp.", "xvco.xmoff.", "xvco.xrx.", "xvco.xmrs.",
                "xref.", "xc2c.")
SUM_TOLERANCE = 0.02

# dump node
DUMP_EVENT = 1e-9
DUMP_STOP = 5e-9
DUMP_READ = 0.5e-9
DUMP_OFFSET = 10e-3
DUMP_OFFSETS = (1e-3, 50e-3)
FOLD_TAIL = 0.05

# edges
LOGIC_SWING = 0.2
SINGLE_ENDED = 0.6
EDGE_STOP = 20e-9
EDGE_STEP = 2.5e-12
REFERENCE_CYCLES = 3
FEEDBACK_LAG = 100e-12
REFERENCE_TAIL = 1.3e-9
COUPLED_CURRENT = 1e-7
EDGE_MARGIN = 5e-12

# series nodes inside a stack are left free, so the lower device's noise reaches the node the stack drives
STACKS = {"tspcdiv": re.compile(r"^(n2|n3|p1)$"), "pfd": re.compile(r"_s\d+$")}

# nodes that no edge is timed on: the inputs, driven by the stage before, nodes that follow their driver
# through a coupling capacitor or an enable switch, bias nodes, the tails and sources of the current-mode
# pairs, and the detector's reset path, which ends both pump pulses together
INPUTS = {"refbuf": ("ref_in",), "pfd": ("ref", "fb", "en"), "cmldiv": ("inp", "inn", "ibias"),
          "cml2cmos": ("inp", "inn", "en", "ibias"), "tspcdiv": ("clk",)}
UNTIMED = {"refbuf": ("bias_in",), "pfd": ("rst", "rstd", "ur", "dr", "enb"), "cmldiv": ("ckp", "ckn", "vcm", "nbias", "tm", "ts", "sm", "hm", "ss", "hs"),
           "cml2cmos": ("xin", "xf", "enb", "tail", "nbias"), "tspcdiv": ()}

ERRORS = (BlockError, JitterError, LinearError, TuningError, loop.LoopError, OSError)


class BenchError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# lock point near 4.0 GHz, trimmed as the calibration would

def lock_point(bench, k):
    low, middle, high = bench.taps()
    bands = blocks.oscillator_points(bench, [(band, middle) for band in range(blocks.BANDS)], name="bands")
    centres = np.array([entry["frequency"] for entry in sorted(bands["points"], key=lambda entry: entry["band"])])
    band = int(np.argmin(np.abs(centres - TARGET)))
    taps = blocks.oscillator_points(bench, [(band, low), (band, high)], name="taps", pilot=bands)["points"]
    difference = round((taps[0]["frequency"] - taps[1]["frequency"]) / tuning.count_step(tuning.TRIM_CYCLES))
    code, held = tuning.trim_code(difference, k)

    curve = {low: taps[0]["frequency"], middle: centres[band], high: taps[1]["frequency"]}
    guess = tuning.voltage_at(list(curve), list(curve.values()), TARGET)
    near = blocks.oscillator_points(bench, [(band, guess - BRACKET), (band, guess + BRACKET)], name="bracket",
                                    pilot=bands)["points"]
    voltages = np.array([entry["vctrl"] for entry in near])
    frequencies = np.array([entry["frequency"] for entry in near])
    kvco = float((frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0]))
    if kvco >= 0:
        raise BenchError(f"band {band}: frequency does not fall with vctrl near {guess:.3f} V")
    vctrl = float(voltages[0] + (TARGET - frequencies[0]) / kvco)
    common_mode = float(np.interp(vctrl, voltages, [entry["common_mode"] for entry in near]))
    return {"band": band, "code": code, "held": held, "vctrl": vctrl, "kvco": -kvco, "common_mode": common_mode,
            "tap_offset": bands["common_mode"][1] - bands["common_mode"][0], "slices": bands["settled_slices"],
            "frequency": TARGET}


# netlist reading

def subcircuit(path, name):
    """Ports and every node that the cell's own devices touch, from a SPICE netlist."""
    lines, inside, ports = [], False, None
    for raw in Path(path).read_text().splitlines():
        line = re.sub(r"'[^']*'", "''", raw.split("$")[0]).rstrip()
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1].lower() == name:
            inside, ports = True, [field.lower() for field in fields[2:] if "=" not in field]
            continue
        if inside and fields[0].lower().startswith(".ends"):
            break
        if inside and not fields[0].startswith("*"):
            lines.append(line)
    if ports is None:
        raise BenchError(f"no subcircuit {name} in {path}")
    nodes = set()
    for line in lines:
        fields = line.lower().split()
        kind = fields[0][0]
        if kind == "x":
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
        elif kind in "rcmd":
            terminals = fields[1:3] if kind != "m" else fields[1:5]
        else:
            continue
        nodes.update(terminals)
    internal = sorted(nodes - set(ports) - {"0"})
    return ports, internal


# noise tables

def read_noise(path):
    """Columns of a noise table that wrdata wrote with every vector of the noise1 plot."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no noise table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][:2] != ["frequency", "frequency"] or "onoise_spectrum" not in lines[0]:
        raise BenchError(f"{path}: not a noise table")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: garbled values") from None
    if table.ndim != 2 or table.shape[1] != len(lines[0]):
        raise BenchError(f"{path}: rows differ in length from the header")
    found = {}
    for index, name in enumerate(lines[0]):
        found.setdefault(name, table[:, index])

    # the kit gives the tank's MOS capacitors, drain tied to source, a NaN channel noise term; the
    # device's total stays finite, and every column that is used is checked here
    for name in ("frequency", "onoise_spectrum"):
        if not np.all(np.isfinite(found[name])):
            raise BenchError(f"{path}: {name} is not finite")
    return found


def device_totals(raw, where):
    """Output noise density (V^2/Hz) of each device, checked against the total spectrum."""
    names = {name for name in raw if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = [name for name in names
              if not any(name[:index] in names for index, letter in enumerate(name) if letter in "._" and index > 6)]
    found = {re.sub(r"^onoise[._]", "", name): raw[name] ** 2 for name in totals}
    for name, density in found.items():
        if not np.all(np.isfinite(density)):
            raise BenchError(f"{where}: the noise of {name} is not finite")
    if "onoise_spectrum" not in raw:
        raise BenchError(f"{where}: no onoise_spectrum")
    total = raw["onoise_spectrum"] ** 2
    summed = sum(found.values()) if found else np.zeros_like(total)
    if np.any(np.abs(summed - total) > SUM_TOLERANCE * total + 1e-40):
        raise BenchError(f"{where}: the devices' noise does not add up to the total")
    return found


def grouped(raw, where):
    """Output noise density (V^2/Hz) of the oscillator's bias path and of everything else."""
    bias = np.zeros(raw["frequency"].size)
    other = np.zeros(raw["frequency"].size)
    for name, density in device_totals(raw, where).items():
        path = name.split(".", 1)[1] if "." in name else name
        if any(path.startswith(prefix) for prefix in BIAS_DEVICES):
            bias = bias + density
        else:
            other = other + density
    return {"bias": bias, "oscillator": other}


def at(frequency, density, points):
    """Density at points, linear in log-log between the analysis frequencies."""
    frequency = np.asarray(frequency)
    points = np.atleast_1d(points)
    if points.min() < frequency[0] or points.max() > frequency[-1]:
        raise BenchError("noise wanted outside the analysis range")
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def noise_lines(output, name):
    return [f"noise v({output}) vnoise dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
            "setplot noise1", f"wrdata {name}.txt all", "destroy all"]


def control_lines():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


# oscillator

def oscillator_body(bench, lock):
    lines = blocks.oscillator_circuit(bench, bench.temp, "dhole jitter oscillator")
    body = lines[:lines.index(".control")]
    controls = blocks.point_lines(lock["band"], lock["vctrl"])
    controls += [f"alterparam cm = {lock['common_mode']:.6g}",
                 f"alterparam tcap = {lock['common_mode'] + lock['tap_offset']:.6g}"]
    controls += [f"alterparam vb{index} = {value:.6g}" for index, value in enumerate(lock["slices"])]
    return body, controls


def kick_times(edges, start):
    """One kick every SPACING cycles of the unkicked run from its first rising crossing after start,
    each a KICKS-th of its cycle later in phase than the one before."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    cycles = np.arange(KICKS) * SPACING
    if edges.size < cycles[-1] + SPACING + 1:
        raise BenchError(f"{edges.size} crossings after {start:.4g} s, {cycles[-1] + SPACING + 1} needed")
    return edges[cycles] + np.arange(KICKS) / KICKS * (edges[cycles + 1] - edges[cycles])


def kick_charges(charge):
    """Kick charges of alternating sign, so that the slow drift that each kick leaves is undone by the next."""
    return charge * (-1.0) ** np.arange(KICKS)


def kick_source(node, charges, times):
    points = [(0.0, 0.0)]
    for time, charge in zip(times, charges):
        points += [(time - KICK_WIDTH / 2, 0.0), (time, 2 * charge / KICK_WIDTH), (time + KICK_WIDTH / 2, 0.0)]
    text = " ".join(f"{time:.9e} {value:.6g}" for time, value in points)
    return f"iisf 0 {node} pwl({text})"


def isf_stop(lock):
    return (SETTLE_CYCLES + KICKS * SPACING + SPARE_CYCLES) / lock["frequency"]


def isf_deck(bench, lock, node=None, charges=None, times=None):
    """The oscillator at the lock point, unkicked or with kicks into node, saving the tank and tc."""
    step = 1 / lock["frequency"] / STEPS_A_CYCLE
    body, controls = oscillator_body(bench, lock)
    lines = list(body)
    if node is not None:
        lines.append(kick_source(node, charges, times))
    lines += control_lines() + controls
    lines += ["reset", f"tran {step:.4g} {isf_stop(lock):.6e} 0 {step:.4g}", "let diff = v(tp) - v(tn)",
              "wrdata isf.txt diff v(tp) v(tn) v(tc)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_shifts(base, kicked, times):
    """Phase left by each kick (rad, an advance positive) and the kick's phase in the kicked run's cycle,
    both read against the unkicked run's own cycle.

    The delay of the kicked run's crossings is read in a window that ends just before each kick and
    after the last. The kicked run's crossing is the nearest one, because a kick near a crossing can
    add one, and the kick's phase is taken from the unkicked crossing before it and the delay read
    before it.
    """
    reference = blocks.crossings(base["time"], base["diff"])
    moved = blocks.crossings(kicked["time"], kicked["diff"])
    times = np.asarray(times, dtype=float)
    if np.count_nonzero(reference < times[0]) < 4 or moved.size < 2:
        raise BenchError("too few crossings before the first kick")
    inside = reference[(reference > times[0]) & (reference < times[-1])]
    if inside.size < 2:
        raise BenchError("no crossings between the first and last kick")
    period = float(np.mean(np.diff(inside)))

    settled = []
    for end in list(times) + [times[-1] + SPACING * period]:
        window = reference[(reference > end - READ_CYCLES * period) & (reference < end - 0.2 * period)]
        if window.size < 2:
            raise BenchError(f"no crossings to read before {end:.4g} s")
        later = np.clip(np.searchsorted(moved, window), 1, moved.size - 1)
        earlier = later - 1
        closer = np.abs(moved[later] - window) < np.abs(moved[earlier] - window)
        nearest = np.where(closer, moved[later], moved[earlier])
        delay = nearest - window
        if np.max(np.abs(delay)) > period / 4:
            raise BenchError("the kicks moved the phase by more than a quarter period, too large to be small")
        settled.append(float(np.mean(delay)))
    shifts = -2 * math.pi * np.diff(settled) / period

    phases = []
    for time, delay in zip(times, settled):
        before, after = reference[reference <= time], reference[reference > time]
        if before.size == 0 or after.size == 0:
            raise BenchError("a kick lies outside the crossings")
        phases.append(2 * math.pi * (time - before[-1] - delay) / (after[0] - before[-1]))
    return np.array(phases), shifts


def frozen_states(base, times, period):
    """tp, tn and tc at evenly spaced phases of the cycle before the first kick, and those phases."""
    reference = blocks.crossings(base["time"], base["diff"])
    before = reference[reference < times[0] - period]
    if before.size < 2:
        raise BenchError("no whole cycle before the first kick")
    start, end = before[-2], before[-1]
    phases = np.arange(FROZEN_PHASES) * 2 * math.pi / FROZEN_PHASES
    instants = start + phases / (2 * math.pi) * (end - start)
    states = [{node: float(np.interp(instant, base["time"], base[f"v({node})"])) for node in ("tp", "tn", "tc")}
              for instant in instants]
    return phases, states


def frozen_deck(bench, lock, states):
    body, controls = oscillator_body(bench, lock)
    # the tank nodes are held by sources, so the start-up kick and initial conditions go
    body = [line for line in body if not line.startswith(("ikick", ".ic", ".save"))]
    body += ["vfp tp 0 dc 0", "vfn tn 0 dc 0", "vfc tc 0 dc 0", "hprobe_tp probe_tp 0 vfp 1", "hprobe_tc probe_tc 0 vfc 1",
             "vnoise noise_in 0 dc 0 ac 1", "rnoise noise_in 0 1k"]
    lines = body + control_lines() + controls + ["reset"]
    for index, state in enumerate(states):
        lines += [f"alter vf{key} dc = {state[node]:.6g}" for key, node in (("p", "tp"), ("n", "tn"), ("c", "tc"))]
        lines += noise_lines("probe_tp", f"tp_{index}") + noise_lines("probe_tc", f"tc_{index}")
    lines += [f"alter vf{key} dc = {states[0][node]:.6g}" for key, node in (("p", "tp"), ("n", "tn"), ("c", "tc"))]
    for bank in range(4):
        lines += noise_lines(f"xvco.xp{bank}", f"varactor_{bank}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def free_running(offsets, isf, densities):
    """Free-running phase density of each noise group: the tank nodes, tn adding what tp adds with its
    phase turned by half a cycle because the tank is symmetric, and the tail node tc."""
    free = {}
    for group in sorted({group for _, group in densities}):
        tank = 2 * jitter.injected_phase_density(offsets, isf["tp"], *densities["tp", group])
        tail = jitter.injected_phase_density(offsets, isf["tc"], *densities["tc", group])
        free[group] = tank + tail
        free[f"{group}_tank"], free[f"{group}_tail"] = tank, tail
    return free


def oscillator_noise(bench, lock, offsets):
    _, folders = blocks.simulate(bench, "isf_base", [isf_deck(bench, lock)])
    names = ("time", "diff", "v(tp)", "v(tn)", "v(tc)")
    measured = blocks.read_table(folders[0] / "isf.txt", names)
    edges = blocks.crossings(measured["time"], measured["diff"])
    times = kick_times(edges, SETTLE_CYCLES / lock["frequency"])
    period = float(np.mean(np.diff(edges[(edges > times[0]) & (edges < times[-1])])))
    say(f"oscillator runs at {1e-9 / period:.4f} GHz in the kick runs, {lock['frequency'] * 1e-9:.4f} GHz intended")

    decks = [isf_deck(bench, lock, node, kick_charges(charge), times) for node, charge in KICK_CHARGES.items()]
    _, folders = blocks.simulate(bench, "isf", decks)
    grid = None
    isf = {}
    for (node, charge), folder in zip(KICK_CHARGES.items(), folders):
        phases, shifts = kick_shifts(measured, blocks.read_table(folder / "isf.txt", names), times)
        grid, isf[node] = jitter.fourier_fit(phases, jitter.isf_from_kicks(phases, shifts, kick_charges(charge)))
        dc, rms = jitter.isf_figures(isf[node])
        say(f"ISF at {node}: dc {dc:.4g} rad/C, rms {rms:.4g} rad/C, kicks from {np.min(phases):.3f} to "
            f"{np.max(phases):.3f} rad")

    phases, states = frozen_states(measured, times, period)
    _, folders = blocks.simulate(bench, "frozen", [frozen_deck(bench, lock, states)])
    harmonics = lock["frequency"] * np.arange(1, jitter.HARMONICS + 1)
    densities = {}
    for node in ("tp", "tc"):
        parts = {"oscillator": ([], []), "bias": ([], [])}
        for index in range(FROZEN_PHASES):
            raw = read_noise(folders[0] / f"{node}_{index}.txt")
            for group, density in grouped(raw, f"{node} at phase {index}").items():
                parts[group][0].append(at(raw["frequency"], density, offsets))
                parts[group][1].append(at(raw["frequency"], density, harmonics))
        for group, (low, high) in parts.items():
            densities[node, group] = (resample(phases, np.array(low)), resample(phases, np.array(high)))
    free = free_running(offsets, isf, densities)

    gains = bank_gains(bench, lock)
    free["varactor_bias"] = sum(
        jitter.frequency_noise_phase_density(offsets, gain, device_sum(read_noise(folders[0] / f"varactor_{bank}.txt"), offsets))
        for bank, gain in enumerate(gains))
    return {"free": free, "isf": isf, "grid": grid, "running": 1 / period, "bank_gains": gains}


def bank_gains(bench, lock):
    """Frequency per volt on each varactor bank's bias node (Hz/V), the node held a step either side of
    its settled value. The banks' gains add up to Kvco with the opposite sign, since each varactor sees
    vctrl less its bias."""
    body, controls = oscillator_body(bench, lock)
    step = 1 / lock["frequency"] / STEPS_A_CYCLE
    decks = []
    for bank in range(4):
        for sign in (-1, 1):
            lines = [re.sub(rf" v\(xvco\.vb{bank}\)=\{{vb{bank}\}}", "", line) if line.startswith(".ic") else line
                     for line in body]
            lines.append(f"vbank xvco.vb{bank} 0 dc {lock['slices'][bank] + sign * BANK_STEP:.6g}")
            lines += control_lines() + controls + ["reset", f"tran {step:.4g} {BANK_STOP:.6e} 0 {step:.4g}",
                                                    "let diff = v(tp) - v(tn)", "wrdata bank.txt diff", "quit", ".endc",
                                                    ".end"]
            decks.append("\n".join(lines) + "\n")
    _, folders = blocks.simulate(bench, "banks", decks)
    frequencies = []
    for folder in folders:
        waves = blocks.read_table(folder / "bank.txt", ("time", "diff"))
        edges = blocks.crossings(waves["time"], waves["diff"])
        edges = edges[edges > BANK_START]
        if edges.size < 10:
            raise BenchError(f"{edges.size} oscillator edges after {BANK_START:g} s in {folder}")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    gains = [(frequencies[2 * bank + 1] - frequencies[2 * bank]) / (2 * BANK_STEP) for bank in range(4)]
    say("varactor bank gains " + ", ".join(f"{gain * 1e-6:.1f}" for gain in gains) + f" MHz/V, sum {sum(gains) * 1e-6:.1f} "
        f"against Kvco {lock['kvco'] * 1e-6:.1f} MHz/V")
    return gains


def device_sum(raw, offsets):
    return at(raw["frequency"], raw["onoise_spectrum"] ** 2, offsets)


def resample(phases, values):
    """Rows at the frozen phases onto the ISF's uniform grid, each column on its own."""
    columns = [jitter.periodic(phases, np.sqrt(values[:, column]))[1] ** 2 for column in range(values.shape[1])]
    return np.column_stack(columns)


# control voltage

def both_share(detector):
    """Fraction of a reference period that the pump spends with both switches on."""
    return detector["reset"] / tuning.REFERENCE_PERIOD


def control_sources(raw, share, offsets, rate):
    """Short-circuit noise current density on vctrl (A^2/Hz) of the pump, the filter and the forcing cell,
    from the noise tables of the pump off and both on, each source weighted by its time in each state.

    The pump's own noise with both switches on reaches vctrl only during the reset pulse. Its replica
    loop's part lies far below the reference and passes with share^2, its white part with share, so it
    is taken as gated (see jitter.gated_density). The filter and the forcing cell are in circuit
    throughout, so their two states are weighted by time.
    """
    found = {"pump": 0.0, "filter": 0.0, "vforce": 0.0}
    for state, weight in (("off", 1 - share), ("both", share)):
        if state not in raw:
            raise BenchError(f"no control noise table with the pump {state}")
        for name, density in device_totals(raw[state], f"control noise, pump {state}").items():
            path = name.split(".", 1)[1] if "." in name else name
            group = "filter" if path.startswith("xlpf.") else "vforce" if path.startswith("xvf.") else "pump"
            if group == "pump" and state == "both":
                found[group] = found[group] + jitter.gated_density(offsets, raw[state]["frequency"], density, rate,
                                                                   share)
            else:
                found[group] = found[group] + weight * at(raw[state]["frequency"], density, offsets)
    return found


def control_noise(bench, lock, share, offsets):
    """Noise current densities on vctrl (A^2/Hz): the pump, the filter and the forcing cell, and the dump
    node's noise that each turn-on of the switches moves onto vctrl."""
    lines = blocks.pump_circuit(bench, "dhole jitter control voltage noise")
    split = lines.index(".control")
    extra = ["xlpf vctrl 0 lpf", "vsel sel 0 0", f"rsel0 sel sel0 {blocks.CONTROL_SOURCE_RESISTANCE}",
             f"rsel1 sel sel1 {blocks.CONTROL_SOURCE_RESISTANCE}", "xvf vctrl sel0 sel1 vdd 0 vforce",
             "hprobe probe 0 vctl 1", "vnoise noise_in 0 dc 0 ac 1", "rnoise noise_in 0 1k"]
    lines = lines[:split] + extra + lines[split:] + [f"alter vctl dc = {lock['vctrl']:.6g}"]
    for state in ("both", "off"):
        lines += blocks.pump_state_lines(bench, state, lock["code"]) + noise_lines("probe", f"control_{state}")
    # the dump is sampled as the switches turn on, so its noise is taken with the pump off
    lines += noise_lines("xpump.dump,vctrl", "dump")
    lines += ["quit", ".endc", ".end"]
    _, folders = blocks.simulate(bench, "control", ["\n".join(lines) + "\n"])
    rate = 1 / tuning.REFERENCE_PERIOD
    raw = {state: read_noise(folders[0] / f"control_{state}.txt") for state in ("off", "both")}
    found = control_sources(raw, share, offsets, rate)

    sensitivity, offset = dump_sensitivity(bench, lock, share * tuning.REFERENCE_PERIOD)
    table = read_noise(folders[0] / "dump.txt")
    found["dump"], tail = jitter.sampled_density(offsets, table["frequency"], table["onoise_spectrum"] ** 2, rate,
                                                 sensitivity)
    if tail > FOLD_TAIL:
        raise BenchError(f"the dump noise folded from the top tenth of the analysis range is {100 * tail:.1f} % of "
                         "the total, so the sum has not converged")
    level = math.sqrt(float(at(table["frequency"], table["onoise_spectrum"] ** 2, 1e6)[0]))
    say(f"dump node: {sensitivity * 1e12:.3f} fC/mV onto vctrl at each turn-on ({offset * 1e3:.1f} mV offset), "
        f"noise {level * 1e9:.1f} nV/rtHz at 1 MHz, {100 * tail:.2f} % of it folded from the top tenth")
    found["dump_sensitivity"] = sensitivity
    return found


def dump_sensitivity(bench, lock, width):
    """Charge onto vctrl at one turn-on of both switches per volt of offset between dump and vctrl (C/V).

    The dump follower's output is near 1 ohm, so the dump is held by a source at vctrl and then at vctrl
    plus an offset, and the charge is the difference of the two runs.
    """
    lines = blocks.pump_circuit(bench, "dhole jitter dump sensitivity")
    split = lines.index(".control")
    edges = (DUMP_EVENT - loop.EDGE / 2, DUMP_EVENT + loop.EDGE / 2, DUMP_EVENT + width - loop.EDGE / 2,
             DUMP_EVENT + width + loop.EDGE / 2)
    levels = {"up": (0.0, bench.vdd), "dn": (0.0, bench.vdd), "upb": (bench.vdd, 0.0), "dnb": (bench.vdd, 0.0)}
    body = []
    for line in lines[:split]:
        fields = line.split()
        name = fields[0][1:] if fields else ""
        if len(fields) == 4 and fields[0][0] == "v" and name in levels and fields[1] == f"{name}_source":
            rest, active = levels[name]
            values = (rest, rest, active, active, rest)
            line = f"{fields[0]} {fields[1]} 0 pwl(" + " ".join(
                f"{time:.6e} {value:g}" for time, value in zip((0.0,) + edges, values)) + ")"
        body.append(line)
    if sum(line.startswith(("vup ", "vupb ", "vdn ", "vdnb ")) and "pwl" in line for line in body) != 4:
        raise BenchError("the pump deck's switch sources were not found")
    body.append(f"vdump xpump.dump 0 dc {lock['vctrl']:.6g}")
    controls = [f"alter vctl dc = {lock['vctrl']:.6g}"]
    controls += [f"alter vcode{bit} dc = {((lock['code'] >> bit) & 1) * bench.vdd:g}" for bit in range(4)]
    for index, offset in enumerate((0.0, DUMP_OFFSET)):
        controls += [f"alter vdump dc = {lock['vctrl'] + offset:.6g}",
                     f"tran {blocks.TIME_STEP:g} {DUMP_STOP:.6e} 0 {blocks.TIME_STEP:g}",
                     f"wrdata dump_{index}.txt i(vctl) v(xpump.dump)", "destroy all"]
    deck = body + lines[split:] + controls + ["quit", ".endc", ".end"]
    _, folders = blocks.simulate(bench, "dump", ["\n".join(deck) + "\n"])
    names = ("time", "i(vctl)", "v(xpump.dump)")
    runs = [blocks.read_table(folders[0] / f"dump_{index}.txt", names) for index in range(2)]
    return charge_per_volt(runs, DUMP_EVENT - DUMP_READ, DUMP_EVENT)


def charge_per_volt(runs, start, event):
    """Charge per volt (C/V) and offset (V) of the second run against the first. The charge into vctrl
    counts from start to the end of each run, and the dump's level is its mean from start to the event."""
    charges, levels = [], []
    for run in runs:
        time = run["time"]
        if time[0] > start or time[-1] <= event:
            raise BenchError("the dump runs do not span the turn-on")
        after = time >= start
        charges.append(float(np.trapezoid(run["i(vctl)"][after], time[after])))
        before = (time >= start) & (time < event)
        if np.count_nonzero(before) < 2:
            raise BenchError("no samples of the dump node before the turn-on")
        levels.append(float(np.mean(run["v(xpump.dump)"][before])))
    offset = levels[1] - levels[0]
    if not DUMP_OFFSETS[0] <= abs(offset) <= DUMP_OFFSETS[1]:
        raise BenchError(f"the dump offset of {offset * 1e3:.2f} mV lies outside {DUMP_OFFSETS[0] * 1e3:g} to "
                         f"{DUMP_OFFSETS[1] * 1e3:g} mV")
    return (charges[1] - charges[0]) / offset, offset


# edges on the reference side

def node_crossings(waves, node, low, high):
    values = waves[f"v({node})"]
    swing = float(np.ptp(values))
    if swing < LOGIC_SWING:
        return []
    middle = float(np.min(values) + swing / 2)
    found = []
    for edge in ("rising", "falling"):
        for time in blocks.crossings(waves["time"], values, middle, edge):
            if low < time <= high:
                slope = float(np.interp(time, waves["time"], np.gradient(values, waves["time"])))
                found.append({"node": node, "time": float(time), "slew": abs(slope), "swing": swing})
    return found


def freeze_lines(instance, cell, ports, internal, nets):
    """The cell alone with every node but the stacks' series nodes held by a source."""
    lines = [f"x{instance} " + " ".join(f"n_{port}" if port not in ("vss",) else "0" for port in ports) + f" {cell}"]
    held = {}
    for port, net in zip(ports, nets):
        if port == "vss":
            continue
        held[f"n_{port}"] = net
    for node in internal:
        if cell in STACKS and STACKS[cell].search(node):
            continue
        held[f"x{instance}.{node}"] = f"x{instance}.{node}"
    for index, node in enumerate(held):
        lines.append(f"vh{index} {node} 0 dc 0")
    return lines, held


def edge_crossings(bench, label, cell, instance, nets, waves, low, high, netlist):
    """The last crossing of each of the cell's timed nodes between low and high, with its frozen noise."""
    ports, internal = subcircuit(netlist, cell)
    lines, held = freeze_lines(instance, cell, ports, internal, nets)
    sources = {node: f"vh{index}" for index, node in enumerate(held)}
    untimed = {f"n_{port}" for port in INPUTS[cell]} | {f"x{instance}.{node}" for node in UNTIMED[cell]}
    found = []
    for node, net in held.items():
        if net == "vdd" or node in untimed:
            continue
        if f"v({net})" not in waves:
            raise BenchError(f"{label}: node {net} was not saved")
        crossings = node_crossings(waves, net, low, high + EDGE_MARGIN)
        if crossings:
            found.append(dict(max(crossings, key=lambda crossing: crossing["time"]), held=node))
    if not found:
        raise BenchError(f"{label}: no node of {instance} switches between {low:.4g} and {high:.4g} s")

    deck = blocks.deck_head(bench, f"dhole jitter {label} crossings") + lines
    deck += ["vnoise noise_in 0 dc 0 ac 1", "rnoise noise_in 0 1k"]
    for index, crossing in enumerate(found):
        deck.append(f"hprobe{index} probe{index} 0 {sources[crossing['held']]} 1")
    deck += control_lines()
    for index, crossing in enumerate(found):
        for node, net in held.items():
            value = bench.vdd if net == "vdd" else float(np.interp(crossing["time"], waves["time"], waves[f"v({net})"]))
            deck.append(f"alter {sources[node]} dc = {value:.6g}")
        deck += ["op", f"echo result current{index} $&i({sources[crossing['held']]})", "destroy all"]
        deck += noise_lines(f"probe{index}", f"crossing_{index}")
    deck += ["quit", ".endc", ".end"]
    logs, folders = blocks.simulate(bench, f"edges_{label}", ["\n".join(deck) + "\n"])
    printed = blocks.results(logs[0], folders[0] / "run.log")

    result = []
    for index, crossing in enumerate(found):
        raw = read_noise(folders[0] / f"crossing_{index}.txt")
        density = raw["onoise_spectrum"] ** 2
        current = abs(blocks.result(printed, f"current{index}", folders[0]))
        if current < COUPLED_CURRENT:
            say(f"{label}: {crossing['node']} slews through a coupling capacitor, so its edge is the stage's before")
            continue
        weight = 0.25 if crossing["swing"] < SINGLE_ENDED * bench.vdd else 1.0
        result.append(jitter.Crossing(
            white=float(at(raw["frequency"], density, WHITE_FREQUENCY)[0]),
            frequency=tuple(raw["frequency"]), density=tuple(density), current=current,
            window=crossing["swing"] / 2 / crossing["slew"], weight=weight))
        say(f"{label}: {crossing['node']} crosses at {crossing['time'] * 1e9:.4f} ns, "
            f"{result[-1].variance ** 0.5 * 1e15:.1f} fs")
    return result


def reference_side(bench, netlist):
    """Refbuf and detector edges from one transient with the pump as load."""
    first = 4.5e-9
    stop = first + (REFERENCE_CYCLES - 1) * tuning.REFERENCE_PERIOD + REFERENCE_TAIL
    reference = loop.reference_source(first, bench.vdd, REFERENCE_CYCLES)
    feedback = [(0.0, 0.0)]
    for cycle in range(REFERENCE_CYCLES):
        edge = first + cycle * tuning.REFERENCE_PERIOD + FEEDBACK_LAG
        feedback += [(edge - loop.EDGE / 2, 0.0), (edge + loop.EDGE / 2, bench.vdd),
                     (edge + tuning.REFERENCE_PERIOD / 2 - loop.EDGE / 2, bench.vdd),
                     (edge + tuning.REFERENCE_PERIOD / 2 + loop.EDGE / 2, 0.0)]
    pwl = " ".join(f"{time:.6e} {value:g}" for time, value in feedback)
    ref_internal = subcircuit(netlist, "refbuf")[1]
    pfd_internal = subcircuit(netlist, "pfd")[1]
    saved = ["ref_in", "ref", "fb", "en", "up", "upb", "dn", "dnb", "vdd"]
    saved += [f"xref.{node}" for node in ref_internal] + [f"xpfd.{node}" for node in pfd_internal]

    lines = blocks.deck_head(bench, "dhole jitter reference edges")
    lines += [
        "vsup vdd 0 {vdd}",
        f"vref ref_source 0 pwl(\n{reference} )",
        f"rref ref_source ref_in {loop.SOURCE_RESISTANCE}",
        "xref ref_in ref vdd 0 refbuf",
        f"vfb fb_source 0 pwl({pwl})",
        f"rfb fb_source fb {blocks.LOGIC_SOURCE_RESISTANCE}",
        f"ven en_source 0 pwl(0 0 {first - 2e-9:.6e} 0 {first - 2e-9 + loop.EDGE:.6e} {bench.vdd:g})",
        f"ren en_source en {blocks.LOGIC_SOURCE_RESISTANCE}",
        "xpfd ref fb en up upb dn dnb vdd 0 pfd",
        *blocks.reference_gates(),
        "ven_bias bias_en 0 {vdd}",
        "xbias bias_en nb_vco nb_div nb_c2c iref vdd 0 bias",
        "xload_vco nb_vco nb_vco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "xload_div nb_div nb_div vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "xload_c2c nb_c2c nb_c2c vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        f"vctl vctrl 0 {blocks.TAPS[1] * bench.vdd:.6g}",
        "xpump dn dnb up upb " + " ".join(f"icode{bit}" for bit in range(4)) + " iref vctrl vdd 0 pump",
    ]
    lines += [f"vcode{bit} icode{bit} 0 {((blocks.PRESET_CODE >> bit) & 1) * bench.vdd:g}" for bit in range(4)]
    for net in ("ref", "up", "upb", "dn", "dnb", "fb"):
        capacitance = blocks.level_capacitance(blocks.LEVEL, net)
        if capacitance > 0:
            lines.append(f"cw_{net} {net} 0 {capacitance:.6g}")
    lines += control_lines()
    lines += [f"save {' '.join(f'v({node})' for node in saved)}",
              f"tran {blocks.TIME_STEP:g} {stop:.6e} 0 {EDGE_STEP:g}",
              f"wrdata edges.txt {' '.join(f'v({node})' for node in saved)}", "quit", ".endc", ".end"]
    _, folders = blocks.simulate(bench, "reference_edges", ["\n".join(lines) + "\n"])
    waves = blocks.read_table(folders[0] / "edges.txt", ["time"] + [f"v({node})" for node in saved])

    # the last cycle: refbuf from the falling input edge to ref, the detector from ref and fb to the
    # leading edges of its outputs
    active = first + (REFERENCE_CYCLES - 1) * tuning.REFERENCE_PERIOD
    time = waves["time"]
    source = blocks.crossings(time, waves["v(ref_in)"], bench.vdd / 2, "falling")
    source = source[source > active - 1e-9]
    buffered = blocks.crossings(time, waves["v(ref)"], bench.vdd / 2, "rising")
    buffered = buffered[buffered > source[0]] if source.size else buffered[:0]
    up = blocks.crossings(time, waves["v(up)"], bench.vdd / 2, "rising")
    down = blocks.crossings(time, waves["v(dnb)"], bench.vdd / 2, "falling")
    if buffered.size == 0 or up[up > buffered[0]].size == 0 or down[down > buffered[0]].size == 0:
        raise BenchError("the reference run shows no edge through refbuf and the detector in its last cycle")
    lead = max(up[up > buffered[0]][0], down[down > buffered[0]][0])
    say(f"refbuf delay {(buffered[0] - source[0]) * 1e12:.1f} ps, detector leading edges "
        f"{(lead - buffered[0]) * 1e12:.1f} ps after ref")

    feedback = blocks.crossings(time, waves["v(fb)"], bench.vdd / 2, "rising")
    feedback = feedback[np.abs(feedback - buffered[0]) < 1e-9]
    if feedback.size != 1:
        raise BenchError(f"{feedback.size} feedback edges within 1 ns of the buffered reference edge")
    refbuf = edge_crossings(bench, "refbuf", "refbuf", "ref", ["ref_in", "ref", "vdd", "vss"], waves,
                            source[0], buffered[0], netlist)
    detector = edge_crossings(bench, "pfd", "pfd", "pfd", ["ref", "fb", "en", "up", "upb", "dn", "dnb", "vdd", "vss"],
                              waves, min(buffered[0], feedback[0]) - 1e-12, lead, netlist)
    return refbuf, detector


def divider_side(bench, lock, netlist):
    """Divider edges from the oscillator at the lock point into the whole chain."""
    body, controls = oscillator_body(bench, lock)
    body = [line for line in body if not line.startswith(("xc2c ", ".save"))]
    # the oscillator's enable en stands for vco_en, and the output gates pass as in lock
    body += ["xconv dp dn en c2g nb_c2c vdd 0 cml2cmos", "xt1 c2g q1 q1b vdd 0 tspcdiv", "xt2 q1 q2 q2b vdd 0 tspcdiv",
             "xt3 q2 clk_cnt q3b vdd 0 tspcdiv", "xt4 clk_cnt fb q4b vdd 0 tspcdiv"]
    for pll, output in (("c2g", "2g0"), ("q1", "1g0"), ("q2", "0g5")):
        body += [f"xg{output} {pll} 0 0 en en mux_{output} pass_{output} vdd 0 outgate",
                 f"xo{output} mux_{output} pass_{output} clk_{output} vdd 0 outbuf", f"cl_{output} clk_{output} 0 100f"]
    level = {"dp": "d2p", "dn": "d2n", "c2g": "c2g", "q1": "q1", "q2": "q2", "clk_cnt": "clk_cnt", "fb": "fb"}
    level.update({f"{kind}_{output}": f"{kind}_{output}" for kind in ("mux", "pass") for output in ("2g0", "1g0", "0g5")})
    for net, name in level.items():
        capacitance = blocks.level_capacitance(blocks.LEVEL, name)
        if capacitance > 0:
            body.append(f"cw_{net} {net} 0 {capacitance:.6g}")
    cells = {"div": ("cmldiv", ["tp", "tn", "dp", "dn", "nb_div", "vdd", "vss"]),
             "conv": ("cml2cmos", ["dp", "dn", "en", "c2g", "nb_c2c", "vdd", "vss"]),
             "t1": ("tspcdiv", ["c2g", "q1", "q1b", "vdd", "vss"]), "t2": ("tspcdiv", ["q1", "q2", "q2b", "vdd", "vss"]),
             "t3": ("tspcdiv", ["q2", "clk_cnt", "q3b", "vdd", "vss"]),
             "t4": ("tspcdiv", ["clk_cnt", "fb", "q4b", "vdd", "vss"])}
    saved = {"tp", "tn", "dp", "dn", "en", "c2g", "q1", "q2", "clk_cnt", "fb", "q1b", "q2b", "q3b", "q4b", "nb_div", "nb_c2c"}
    for instance, (cell, _) in cells.items():
        saved.update(f"x{instance}.{node}" for node in subcircuit(netlist, cell)[1])
    saved = sorted(saved)
    step = 1 / lock["frequency"] / STEPS_A_CYCLE
    lines = body + control_lines() + controls
    lines += ["reset", f"save {' '.join(f'v({node})' for node in saved)}", f"tran {step:.4g} {EDGE_STOP:.6e} 0 {step:.4g}",
              f"wrdata chain.txt {' '.join(f'v({node})' for node in saved)}", "quit", ".endc", ".end"]
    _, folders = blocks.simulate(bench, "divider_edges", ["\n".join(lines) + "\n"])
    waves = blocks.read_table(folders[0] / "chain.txt", ["time"] + [f"v({node})" for node in saved])
    waves["tank"] = waves["v(tp)"] - waves["v(tn)"]
    waves["stage1"] = waves["v(dp)"] - waves["v(dn)"]

    # trace the last feedback edge back through the chain
    time = waves["time"]
    path = [("fb", "v(fb)", bench.vdd / 2), ("t4", "v(clk_cnt)", bench.vdd / 2), ("t3", "v(q2)", bench.vdd / 2),
            ("t2", "v(q1)", bench.vdd / 2), ("t1", "v(c2g)", bench.vdd / 2), ("conv", "stage1", 0.0),
            ("div", "tank", 0.0)]
    edges = []
    for _, name, threshold in path:
        found = blocks.crossings(time, waves[name], threshold, "rising")
        if edges:
            found = found[found < edges[-1]]
        if found.size == 0:
            raise BenchError(f"no rising edge of {name} on the divider path")
        edges.append(float(found[-1]))
    say(f"divider delay {(edges[0] - edges[-1]) * 1e12:.1f} ps from the tank to fb")

    found = []

    # each cell switches between the edge at its input and the edge at its output
    spans = {"t4": (edges[1], edges[0]), "t3": (edges[2], edges[1]), "t2": (edges[3], edges[2]),
             "t1": (edges[4], edges[3]), "conv": (edges[5], edges[4]), "div": (edges[6], edges[5])}
    for instance, (low, high) in spans.items():
        cell, ports = cells[instance]
        nets = [port if port != "vss" else "0" for port in ports]
        found += edge_crossings(bench, f"divider_{instance}", cell, instance, nets, waves, low - 1e-12, high, netlist)
    return found, edges[0] - edges[-1]


# the budget

def loop_at(bench, lock, measured_pump, load, detector, delay):
    fit = blocks.filter_parameters(measured_pump, load)
    network = linear.Network(fit["r"], fit["c1"], fit["c2"])
    both = both_share(detector)
    level = 2j * np.pi * load["frequency"] * fit["level_capacitance"]
    table = linear.AdmittanceTable(load["frequency"], sum(load["admittance"].values()) + level,
                                   pump={"off": measured_pump["admittance"]["off"],
                                         "both": measured_pump["admittance"]["both"]},
                                   shares={"off": 1 - both, "both": both})
    voltages = measured_pump["vctrl"]
    code = lock["code"]
    icp = 0.5 * (np.interp(lock["vctrl"], voltages, measured_pump["source"][code])
                 + np.interp(lock["vctrl"], voltages, measured_pump["sink"][code]))
    return linear.Loop(float(icp), lock["kvco"], network, n=tuning.DIVIDE, tref=tuning.REFERENCE_PERIOD,
                       delay=delay, table=table), fit, both


def main():
    parser = argparse.ArgumentParser(description="Jitter budget at the lock point near 4.0 GHz, from .noise and "
                                                 "the oscillator's impulse sensitivity.")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    arguments = parser.parse_args()
    bench = blocks.Bench.from_environment(jobs=arguments.jobs)
    netlist = bench.netlist
    offsets = jitter.offsets()

    lock = lock_point(bench, tuning.design_constant())
    say(f"lock point: band {lock['band']}, code {lock['code']}{' (held)' if lock['held'] else ''}, "
        f"vctrl {lock['vctrl']:.4f} V, Kvco {lock['kvco'] * 1e-6:.1f} MHz/V")
    measured_pump = blocks.pump_currents(bench, codes=[lock["code"]], code=lock["code"])
    load = blocks.load_admittance(bench, band=lock["band"])
    detector = blocks.detector_figures(blocks.detector_widths(bench))
    dividers, delay = divider_side(bench, lock, netlist)
    system, fit, both = loop_at(bench, lock, measured_pump, load, detector, delay)
    bandwidth, margin = system.figures()
    say(f"loop: Icp {system.icp * 1e6:.1f} uA, R {fit['r'] * 1e-3:.2f} kohm, C1 {fit['c1'] * 1e12:.1f} pF, "
        f"C2 {fit['c2'] * 1e12:.2f} pF, bandwidth {bandwidth * 1e-6:.3f} MHz, margin {margin:.1f} deg")

    oscillator = oscillator_noise(bench, lock, offsets)
    control = control_noise(bench, lock, both, offsets)
    refbuf, detector_edges = reference_side(bench, netlist)

    rate = 1 / tuning.REFERENCE_PERIOD
    if abs(jitter.CRYSTAL_FREQUENCY * tuning.REFERENCE_PERIOD - 1) > 1e-9:
        raise BenchError(f"the crystal mask is stated at {jitter.CRYSTAL_FREQUENCY * 1e-6:g} MHz, "
                         f"the reference runs at {rate * 1e-6:g} MHz")
    free = oscillator["free"]
    sources = {
        "oscillator": jitter.through_loop(system, offsets, oscillator=free["oscillator"]),
        "bias": jitter.through_loop(system, offsets, oscillator=free["bias"]),
        "varactor_bias": jitter.through_loop(system, offsets, oscillator=free["varactor_bias"]),
        "pump": jitter.through_loop(system, offsets, control_current=control["pump"]),
        "filter": jitter.through_loop(system, offsets, control_current=control["filter"]),
        "vforce": jitter.through_loop(system, offsets, control_current=control["vforce"]),
        "dump": jitter.through_loop(system, offsets, control_current=control["dump"]),
        "reference": jitter.through_loop(system, offsets,
                                         reference_phase=jitter.crystal_phase_density(offsets)),
        "refbuf": jitter.through_loop(system, offsets, reference_timing=jitter.timing_density(offsets, refbuf, rate)),
        "pfd": jitter.through_loop(system, offsets, reference_timing=jitter.timing_density(offsets, detector_edges, rate)),
        "divider": jitter.through_loop(system, offsets, reference_timing=jitter.timing_density(offsets, dividers, rate)),
    }
    result = jitter.budget(offsets, sources, TARGET)

    rows = np.column_stack([offsets, jitter.single_sideband(free["oscillator"] + free["bias"] + free["varactor_bias"])]
                           + [jitter.single_sideband(np.maximum(sources[name], 1e-300)) for name in sources])
    np.savetxt(bench.directory / "phase_noise.txt", rows, fmt="%.6g",
               header="offset_hz free_running_dbc " + " ".join(f"{name}_dbc" for name in sources))

    def at_1mhz(density):
        return 10 * math.log10(float(np.interp(0.0, np.log(offsets / 1e6), density)) / 2)

    figures = {
        "rms_ps": result["total"] * 1e12,
        "vco_l_1mhz_dbc": at_1mhz(free["oscillator"] + free["bias"] + free["varactor_bias"]),
        "vco_tank_l_1mhz_dbc": at_1mhz(free["oscillator"]),
        "vco_varactor_l_1mhz_dbc": at_1mhz(free["varactor_bias"]),
        "bank_gain_sum_mhz_per_v": sum(oscillator["bank_gains"]) * 1e-6,
        "refbuf_edge_fs": jitter.edge_jitter(refbuf) * 1e15,
        "pfd_edge_fs": jitter.edge_jitter(detector_edges) * 1e15,
        "divider_edge_fs": jitter.edge_jitter(dividers) * 1e15,
        "isf_tp_rms": jitter.isf_figures(oscillator["isf"]["tp"])[1],
        "isf_tp_dc": jitter.isf_figures(oscillator["isf"]["tp"])[0],
        "isf_tc_rms": jitter.isf_figures(oscillator["isf"]["tc"])[1],
        "isf_tc_dc": jitter.isf_figures(oscillator["isf"]["tc"])[0],
        "running_ghz": oscillator["running"] * 1e-9,
        "both_share_pct": both * 100,
        "dump_fc_per_mv": control["dump_sensitivity"] * 1e12,
        "band": lock["band"],
        "code": lock["code"],
        "vctrl_v": lock["vctrl"],
        "kvco_mhz_per_v": lock["kvco"] * 1e-6,
        "icp_ua": system.icp * 1e6,
        "bandwidth_mhz": bandwidth * 1e-6,
        "phase_margin_deg": margin,
        "divider_delay_ps": delay * 1e12,
        "cpu_s": sum(bench.cpu.values()),
    }
    for name in sources:
        figures[f"{name}_ps"] = result["sources"][name] * 1e12
        figures[f"share_{name}_pct"] = result["shares"][name]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, *ERRORS) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
