import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from dhole import blocks, linear, loop, rnm, tuning  # noqa: E402
from dhole.blocks import BlockError  # noqa: E402
from dhole.linear import LinearError  # noqa: E402
from dhole.loop import LoopError  # noqa: E402
from dhole.measure import MeasureError  # noqa: E402
from dhole.rnm import ModelError  # noqa: E402
from dhole.tuning import TuningError  # noqa: E402

EXTREMES = (-40.0, 125.0)
TARGETS = (3.90e9, 4.00e9, 4.10e9)
LOCK_POINTS = 9
STEP = loop.STEP
SETTLED_WITHIN = 5e-12
SHORTEST_RUN = 40
LONGEST_RUN = 200
MODEL_RUN = 400
TRANSISTOR_CYCLES = 10
PRESET_BRACKET = 0.04
CORRECTION = 0.25
ERRORS = (BlockError, LinearError, LoopError, MeasureError, ModelError, TuningError, OSError)


class BenchError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# block measurements

def admittance_table(measured):
    """Admittance on vctrl for the linear model: the passive load, with the pump off for the cycle but
    for the reset pulse, when both of its branches are on."""
    parameters = measured["parameters"]
    admittance = measured["admittance"]
    both = parameters["pfd_reset"] / tuning.REFERENCE_PERIOD
    network = linear.Network(parameters["filter_r"], parameters["filter_c1"], parameters["filter_c2"])
    table = linear.AdmittanceTable(
        admittance["frequency"], sum(admittance["load"].values()),
        pump={"off": admittance["pump"]["off"], "both": admittance["pump"]["both"]},
        shares={"off": 1 - both, "both": both},
    )
    return network, table


def loops(parameters, network_table, cases):
    network, table = network_table
    found = {}
    for case in cases:
        icp = tuning.pump_current(parameters, case["code"], case["vctrl"])
        label = (f"band {case['band']} code {case['code']} at {case['target'] * 1e-9:.4f} GHz, "
                 f"{case['vctrl']:.3f} V, {case['kvco'] * 1e-6:.1f} MHz/V, {icp * 1e6:.0f} uA")
        found[label] = linear.Loop(icp, case["kvco"], network, n=tuning.DIVIDE, tref=tuning.REFERENCE_PERIOD,
                                   delay=parameters.get("div_delay", 0.0), table=table)
    return found


# real-number model runs

def compile_model(directory, top):
    sources = rnm.source_list(rnm.MODEL_SOURCES)
    if top == "lock_tb":
        sources = sorted((ROOT / "rtl").glob("*.sv")) + sources + [ROOT / "tb" / "lock_tb.sv"]
    else:
        sources = sources + [ROOT / "model" / f"{top}.sv"]
    return rnm.compile_bench(directory, top, sources)


def lock_times(directory, parameters):
    path = Path(directory).absolute() / "model_parameters.txt"
    blocks.write_parameters(path, parameters)
    image = compile_model(directory, "lock_tb")
    times = {}
    for target in TARGETS:
        output = rnm.run_bench(image, {"params": path, "fref": f"{target / tuning.DIVIDE:.9e}", "seed": 1},
                               f"lock_{target * 1e-9:.2f}")
        times[target] = rnm.figures(output)["lock_time_us"]
    return times


def model_step(directory, parameters, preset, first_feedback, cycles, name):
    """Per-cycle phase error of the real-number model after the 200 ps step from the preset."""
    path = Path(directory).absolute() / f"{name}.txt"
    blocks.write_parameters(path, parameters)
    image = compile_model(directory, "step_tb")
    output = rnm.run_bench(image, {
        "params": path, "band": preset["band"], "icode": preset["icode"], "vc1": f"{preset['vctrl']:.6f}",
        "vc2": f"{preset['vctrl']:.6f}", "first_fb": f"{first_feedback:.6e}", "cycles": cycles,
        "step": f"{STEP:.3e}"}, name)
    return rnm.step_errors(output, cycles)


def settling_length(errors):
    """Cycles until the model's error stays within SETTLED_WITHIN of its final value, plus the 8 that
    the lock rows take, and never fewer than SHORTEST_RUN. The last quarter of the run must already be
    settled, so that its end stands for the final value."""
    final = errors[-1]
    outside = np.nonzero(np.abs(errors - final) > SETTLED_WITHIN)[0]
    settled = int(outside[-1]) + 1 if outside.size else 0
    if settled > 0.75 * errors.size:
        raise BenchError(f"the model has not settled within three quarters of its {errors.size} cycles")
    return max(SHORTEST_RUN, settled + loop.SETTLED)


# the two benches

def model_figures(measured, k, extremes=EXTREMES):
    """Bandwidth and phase margin over every band and lock point after trim, and the cross-temperature
    case: calibrated at one extreme of temperature, locked at the other with the codes frozen."""
    parameters = measured["parameters"]
    network_table = admittance_table(measured)
    cases = tuning.lock_cases(parameters, parameters, k, LOCK_POINTS)
    worst = linear.extremes(loops(parameters, network_table, cases))
    say(f"lowest bandwidth: {worst.bandwidth_low.case}")
    say(f"highest bandwidth: {worst.bandwidth_high.case}")
    say(f"lowest phase margin: {worst.margin_low.case}")

    # the other temperature takes its own oscillator table, every other block as measured at the corner
    at = {parameters["temp"]: parameters}
    for temperature, table in measured["cross_temperature"].items():
        at[temperature] = blocks.cross_temperature_parameters(parameters, table)
    missing = [temperature for temperature in extremes if temperature not in at]
    if missing:
        raise BenchError(f"no oscillator table at {missing} C")
    vctrl, crossed, outside = [], {}, 0
    for calibrated, locked in (extremes, extremes[::-1]):
        moved = tuning.lock_cases(at[calibrated], at[locked], k, LOCK_POINTS)
        vctrl += [case["vctrl"] for case in moved]
        within = []
        for case in moved:
            try:
                tuning.pump_current(at[locked], case["code"], case["vctrl"])
            except TuningError:
                outside += 1
                continue
            within.append(case)
        for label, item in loops(at[locked], network_table, within).items():
            crossed[f"calibrated at {calibrated:g} C, locked at {locked:g} C: {label}"] = item
    say(f"cross-temperature lock points outside the pump table: {outside} of {len(vctrl)}")
    after = linear.extremes(crossed)
    say(f"lowest bandwidth after the move: {after.bandwidth_low.case}")
    say(f"highest bandwidth after the move: {after.bandwidth_high.case}")
    drift = tuning.temperature_drift(at[extremes[0]], at[extremes[1]])
    return {
        "vco_drift_mhz": drift * 1e-6,
        "bw_min_mhz": worst.bandwidth_low.value * 1e-6,
        "bw_max_mhz": worst.bandwidth_high.value * 1e-6,
        "pm_min_deg": worst.margin_low.value,
        "vctrl_cross_min_v": min(vctrl),
        "vctrl_cross_max_v": max(vctrl),
        "bw_cross_min_mhz": after.bandwidth_low.value * 1e-6,
        "bw_cross_max_mhz": after.bandwidth_high.value * 1e-6,
        "cross_outside_pump_table": outside,
    }


def model_bench(bench):
    k = tuning.design_constant()
    say(f"trim constant K = {k}")
    others = [temperature for temperature in EXTREMES if temperature != bench.temp]
    measured = blocks.measure_blocks(bench, temperatures=others, divider=True)
    figures = model_figures(measured, k)
    times = lock_times(bench.directory, measured["parameters"])
    for target, value in times.items():
        say(f"lock at {target * 1e-9:.2f} GHz after {value:.2f} us")
    figures["lock_time_us"] = max(times.values())
    figures["model_cpu_s"] = sum(measured["cpu"].values())
    return figures


def preset_for(bench, measured, k):
    """Band, code and control voltage of a part calibrated for 4.0 GHz, and the parameter set with every
    band measured at two more control voltages around that lock point."""
    parameters = measured["parameters"]
    target = tuning.DIVIDE / tuning.REFERENCE_PERIOD
    band = int(np.argmin(np.abs(tuning.middle_frequencies(parameters) - target)))
    low, _, high = parameters["vforce_tap"]
    voltages, frequencies = tuning.curve(parameters, band)
    difference = round((tuning.frequency_at(voltages, frequencies, low) - tuning.frequency_at(voltages, frequencies, high))
                       / tuning.count_step(tuning.TRIM_CYCLES))
    code, _ = tuning.trim_code(difference, k)

    guess = tuning.voltage_at(voltages, frequencies, target)
    bracket = [guess - PRESET_BRACKET, guess + PRESET_BRACKET]
    if np.min(np.abs(np.subtract.outer(bracket, voltages))) < 0.01:
        bracket = [guess - 1.5 * PRESET_BRACKET, guess + 1.5 * PRESET_BRACKET]
    near = blocks.oscillator_table(bench, voltages=bracket, name="preset")
    merged = dict(parameters)
    grid = np.concatenate((voltages, bracket))
    order = np.argsort(grid)
    merged["vco_vctrl"] = grid[order]
    for index in range(tuning.BANDS):
        merged[f"vco_band{index}"] = np.concatenate((parameters[f"vco_band{index}"], near["bands"][index]))[order]
    merged = blocks.check_parameters(merged)
    vctrl = tuning.voltage_at(*tuning.curve(merged, band), target)
    return {"band": band, "icode": code, "vctrl": vctrl}, merged


def model_agreement(settle, transistors, model):
    """Largest difference of each run from the real-number model, in percent of the step."""
    settle = np.asarray(settle, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if settle.size != model.size or transistors.size > model.size or transistors.size == 0:
        raise BenchError(f"{settle.size} settling and {transistors.size} transistor cycles against {model.size} of the model")
    settle_error = np.max(np.abs(settle - model)) / STEP * 100
    transistor_error = np.max(np.abs(transistors - model[:transistors.size])) / STEP * 100
    return {
        "model_error_pct": max(settle_error, transistor_error),
        "settle_model_error_pct": settle_error,
        "transistor_model_error_pct": transistor_error,
    }


def correction(errors, open_loop):
    """How far the loop pulled the phase in over the transistor run, in seconds: the error must fall by
    CORRECTION of the step from its start and from the path of the open-loop oscillator over the
    same cycles, so that the oscillator's own drift from the preset cannot stand in for the pump."""
    errors = np.asarray(errors, dtype=float)
    open_loop = np.asarray(open_loop, dtype=float)
    if errors.size < 2 or errors.size != open_loop.size:
        raise BenchError(f"transistor run: {errors.size} phase errors against {open_loop.size} open-loop cycles")
    fall = errors[0] - errors[-1]
    against = open_loop[-1] - errors[-1]
    short = []
    if not fall > CORRECTION * STEP:
        short.append(f"fell by {fall * 1e12:.1f} ps over the run")
    if not against > CORRECTION * STEP:
        short.append(f"ends {against * 1e12:.1f} ps below the open-loop oscillator's")
    if short:
        raise BenchError(f"transistor run: the phase error {' and '.join(short)}, "
                         f"{CORRECTION * STEP * 1e12:.0f} ps needed")
    return {"fall": fall, "against_open_loop": against, "open_loop_drift": open_loop[-1] - open_loop[0]}


def loop_bench(bench):
    k = tuning.design_constant()
    measured = blocks.measure_blocks(bench)
    preset, parameters = preset_for(bench, measured, k)
    say(f"preset: band {preset['band']}, icode {preset['icode']}, vctrl {preset['vctrl']:.4f} V")
    frequency = measured["admittance"]["frequency"]
    oscillator = measured["admittance"]["load"]["oscillator"]
    capacitance = float(np.interp(1e6, frequency, oscillator.imag / (2 * np.pi * frequency)))

    # length of the settling run from the model
    probe = model_step(bench.directory, parameters, preset, loop.SETTLE_STEP_EDGE, MODEL_RUN, "model_probe")
    cycles = settling_length(probe)
    if cycles > LONGEST_RUN:
        raise BenchError(f"the model settles after {cycles} cycles, beyond the {LONGEST_RUN} that the bench allows")
    say(f"settling run of {cycles} cycles")

    start = loop.prerun(bench.directory, preset, bench.vdd, bench.corner, TRANSISTOR_CYCLES)
    say(f"pre-run: reference buffer delay {start['refbuf_delay'] * 1e12:.1f} ps, step at "
        f"{start['step_feedback'] * 1e9:.4f} ns, {start['cpu_s']:.0f} s")

    # the settling run takes its own folder, so that it can run beside the transistor run
    folder = bench.directory / "settle"
    folder.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=min(2, max(1, bench.jobs))) as pool:
        settling = pool.submit(loop.settle_run, folder, preset, bench.vdd, bench.corner,
                               tuning.curve(parameters, preset["band"]), capacitance, start["refbuf_delay"], cycles)
        stepping = pool.submit(loop.step_run, bench.directory, preset, bench.vdd, bench.corner, start, TRANSISTOR_CYCLES)
        settle, transistors = settling.result(), stepping.result()

    model = model_step(bench.directory, parameters, preset, loop.SETTLE_STEP_EDGE, cycles, "model_step")
    agreement = model_agreement(settle["errors"], transistors["errors"], model)
    pulled = correction(transistors["errors"], loop.open_loop_errors(start["open_loop"], transistors["reference"]))

    rows = np.column_stack((np.arange(cycles), settle["errors"] * 1e12, model * 1e12))
    np.savetxt(bench.directory / "phase_error.txt", rows, fmt=("%d", "%.3f", "%.3f"),
               header="cycle settling_run_ps model_ps")
    rows = np.column_stack((np.arange(TRANSISTOR_CYCLES), transistors["errors"] * 1e12))
    np.savetxt(bench.directory / "transistor_error.txt", rows, fmt=("%d", "%.3f"), header="cycle transistor_run_ps")

    figures = {
        "phase_error_ps": settle["phase_error_ps"],
        "model_error_pct": agreement["model_error_pct"],
        "power_mw": transistors["power_mw"],
        "duty_min_pct": transistors["duty_min_pct"],
        "duty_max_pct": transistors["duty_max_pct"],
        "settle_model_error_pct": agreement["settle_model_error_pct"],
        "transistor_model_error_pct": agreement["transistor_model_error_pct"],
        "transistor_fall_ps": pulled["fall"] * 1e12,
        "transistor_pull_ps": pulled["against_open_loop"] * 1e12,
        "open_loop_drift_ps": pulled["open_loop_drift"] * 1e12,
        "settle_cycles": cycles,
        "preset_band": preset["band"],
        "preset_icode": preset["icode"],
        "preset_vctrl_v": preset["vctrl"],
        "settle_cpu_s": settle["cpu_s"],
        "transistor_cpu_s": transistors["cpu_s"] + start["cpu_s"],
        "blocks_cpu_s": sum(measured["cpu"].values()),
    }
    for name, (low, high) in transistors["duties"].items():
        figures[f"duty_{name.removeprefix('clk_')}_min_pct"] = low * 100
        figures[f"duty_{name.removeprefix('clk_')}_max_pct"] = high * 100
    for name, value in transistors["output_mhz"].items():
        figures[f"freq_{name.removeprefix('clk_')}_mhz"] = value
    for group, value in transistors["block_power_mw"].items():
        figures[f"power_{group}_mw"] = value
    return figures


def main():
    parser = argparse.ArgumentParser(description="Block measurements, the models and the transistor loop at one corner.")
    parser.add_argument("--loop", action="store_true", help="go on to the transistor loop and the model comparison")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    arguments = parser.parse_args()

    bench = blocks.Bench.from_environment(jobs=arguments.jobs)
    figures = loop_bench(bench) if arguments.loop else model_bench(bench)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, *ERRORS) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
