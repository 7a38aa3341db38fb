import argparse
import math
import os
from concurrent.futures import ThreadPoolExecutor
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

from dhole.rnm import ModelError, source_list  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"


class BenchError(Exception):
    pass


# name, kind, plant file, target at the oscillator (Hz)
CASES = [
    *[(f"lock_{plant}_{tag}", "lock", f"plant_{plant}.txt", target)
      for plant in ("95_1v71", "95_1v89", "160_1v71", "160_1v89")
      for tag, target in (("3g90", 3.90e9), ("4g00", 4.00e9), ("4g10", 4.10e9))],
    ("band_boundary", "lock", "plant_95_1v71.txt", 3.9775e9),
    ("top_band", "lock", "plant_nominal.txt", 4.13e9),
    ("bottom_band", "lock", "plant_nominal.txt", 3.825e9),
    ("second_trim", "lock", "plant_second_trim.txt", 4.00e9),
    ("code_high_end", "lock", "plant_gain_low.txt", 4.00e9),
    ("code_low_end", "lock", "plant_gain_high.txt", 4.00e9),
    ("unreachable_high", "unreachable", "plant_nominal.txt", 4.40e9),
    ("unreachable_low", "unreachable", "plant_nominal.txt", 3.60e9),
    ("no_gain", "unreachable", "plant_flat.txt", 4.00e9),
    ("band_gap", "unreachable", "plant_band_gap.txt", 3.935e9),
    ("drift_recalibrate", "drift_recalibrate", "plant_nominal.txt", 4.00e9),
    ("drift_hold", "drift_hold", "plant_nominal.txt", 4.00e9),
    ("counter_jitter", "counter_jitter", "plant_nominal.txt", 4.00e9),
    ("apb_phase", "apb_phase", "plant_nominal.txt", 4.00e9),
    ("manual", "manual", "plant_nominal.txt", 4.00e9),
    ("slip_4mhz", "slip_hold", "plant_nominal.txt", 4.00e9),
    ("slip_0m5", "slip_hold", "plant_nominal.txt", 4.00e9),
    ("slip_recalibrate", "slip_recalibrate", "plant_nominal.txt", 4.00e9),
    *[(f"mode_write_{phase}", "mode_write", "plant_nominal.txt", 4.00e9)
      for phase in ("bias", "search", "trim", "hold", "acquire", "lock")],
    ("mode_clear", "mode_clear", "plant_nominal.txt", 4.00e9),
    ("outputs", "outputs", "plant_nominal.txt", 4.00e9),
    ("bypass", "bypass", "plant_nominal.txt", 4.00e9),
    ("power_down", "power_down", "plant_nominal.txt", 4.00e9),
]

# the flag row is taken from the references that no band reaches
FLAG_CASES = ("unreachable_high", "unreachable_low")

# trims before the failure: none past band 0 or 7, none for a plant with no gain, two across a gap
TRIMS = {"unreachable_high": 1, "unreachable_low": 1, "no_gain": 1, "band_gap": 2}

# the cases that run the model's output clocks, which cost simulation time; the figure passed_offset_pct
# is taken over them
OUTPUT_CASES = ("outputs", "bypass", "power_down", "drift_recalibrate")

# oscillator past the range (Hz) and windows watched for the slip cases, and the phase of each mode write
OPTIONS = {
    "slip_4mhz": ["+past=4e6", "+watch=64"],
    "slip_0m5": ["+past=0.5e6", "+watch=160"],
    "slip_recalibrate": ["+past=4e6", "+watch=32"],
    **{f"mode_write_{phase}": [f"+phase={phase}"] for phase in ("bias", "search", "trim", "hold", "acquire", "lock")},
    **{name: ["+clock_outputs"] for name in OUTPUT_CASES},
}


def figure(text, name):
    """The one integer printed as 'name = N' in text."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def real_figure(text, name):
    """The one finite number printed as 'name = X' in text."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = X' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"'{name} = {values[0]}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"'{name} = {values[0]}' is not a finite offset")
    return value


def passed_offset(results):
    """Largest offset (%) over (periods, offset) pairs of the output cases; fails when none measured a period."""
    measured = [offset for periods, offset in results if periods > 0]
    if not measured:
        raise BenchError("no output period was measured outside bypass")
    return max(measured)


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl bench on the real-number model and its reset test")
    parser.add_argument("--model", default="model/sources.f", help="list of the model sources")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the pll_ctrl sources")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=2, help="cases run side by side")
    args = parser.parse_args()

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH; the logic bench needs Icarus Verilog 13")
        work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")).absolute()
        work.mkdir(parents=True, exist_ok=True)
        rtl = sorted(Path(args.rtl).glob("*.sv"))
        if not rtl:
            raise BenchError(f"no sources in {args.rtl}")

        bench = work / "logic_tb.vvp"
        include = f"-I{ROOT / 'tb'}"
        run(["iverilog", "-g2012", include, "-s", "logic_tb", "-o", str(bench), *map(str, rtl),
             *map(str, source_list(args.model, ROOT)), str(ROOT / "tb" / "logic_tb.sv")], work / "compile_logic.log")
        reset = work / "reset_tb.vvp"
        run(["iverilog", "-g2012", include, "-s", "reset_tb", "-o", str(reset), *map(str, rtl),
             str(ROOT / "tb" / "reset_tb.sv")], work / "compile_reset.log")

        cases = [case for case in CASES if not args.case or case[0] in args.case]
        if args.case and len(cases) != len(args.case):
            raise BenchError(f"unknown case in {args.case}")

        def simulate(case):
            name, kind, plant, target = case
            options = ([f"+trims={TRIMS[name]}"] if name in TRIMS else []) + OPTIONS.get(name, [])
            return run(["vvp", "-n", str(bench), f"+case={kind}", f"+name={name}", f"+params={CASES_DIR / plant}",
                        f"+target={target:.6e}", "+seed=1", *options], work / f"{name}.log")

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            texts = list(pool.map(simulate, cases))

        failures = 0
        flags = []
        outputs = []
        for (name, kind, plant, target), text in zip(cases, texts):
            count = figure(text, "failures")
            failures += count
            lock = re.search(r"lock (\d+\.\d+) us", text)
            print(f"{name}: {count} failed checks" + (f", lock {lock.group(1)} us" if lock else ""))
            if name in FLAG_CASES:
                flags.append(figure(text, "cal_fail_flag"))
            if name in OUTPUT_CASES:
                outputs.append((figure(text, "passed_periods"), real_figure(text, "passed_offset_pct")))
                print(f"{name}: {outputs[-1][0]} output periods, largest offset {outputs[-1][1]:.4f} %")
        offset = passed_offset(outputs) if outputs else None

        text = run(["vvp", "-n", str(reset)], work / "reset.log")
        unknown = figure(text, "unknown_outputs")
        reset_failures = figure(text, "failures")
        failures += reset_failures
        print(f"reset: {reset_failures} failed checks, {unknown} unknown outputs")
    except (BenchError, ModelError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    if flags:
        print(f"cal_fail_flag = {int(all(flag == 1 for flag in flags))}")
    if offset is not None:
        print(f"passed_offset_pct = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
