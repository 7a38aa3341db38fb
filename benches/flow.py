import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
# the slow and fast corners time the logic; the typical one gives its power
TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typical"
CORNERS = TIMING_CORNERS + (POWER_CORNER,)
CORES = 2

SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations", "antenna_violations", "cells")
# counts that must be zero at every corner: check_setup's findings, loaded nets without parasitics
# and instances with a supply pin on no net
CHECKS = ("unclocked_registers", "unconstrained_endpoints", "other_constraint_warnings", "unannotated_nets",
          "unpowered_instances")
SIZES = ("core_area_um2", "utilisation_pct")
POWERS = ("power_mw", "leakage_power_uw")
NAMES = ("corner", "liberty", "rcx_rules")

# worst_slack gives 1e30 where no path is constrained
LARGEST_SLACK_NS = 1e3


class BenchError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def parse_corner(text, source="report"):
    """The values of one corner's report from flow/report.tcl."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{source}:{number}: expected 'key value', read '{line}'")
        key, word = words
        if key in values:
            raise BenchError(f"{source}:{number}: {key} is given twice")
        if key in NAMES:
            values[key] = word
        elif key in COUNTS or key in CHECKS:
            if not re.fullmatch(r"\d+", word):
                raise BenchError(f"{source}:{number}: {key} '{word}' is not a count")
            values[key] = int(word)
        elif key in SLACKS or key in SIZES or key in POWERS:
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{source}:{number}: {key} '{word}' is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{source}:{number}: {key} is {word}")
            if key in SLACKS and abs(value) > LARGEST_SLACK_NS:
                raise BenchError(f"{source}:{number}: {key} {word} means that no path is constrained")
            if key in POWERS and value <= 0:
                raise BenchError(f"{source}:{number}: {key} {word} is no power")
            values[key] = value
        else:
            raise BenchError(f"{source}:{number}: unknown key {key}")
    missing = [key for key in NAMES + SLACKS + COUNTS + CHECKS + SIZES + POWERS if key not in values]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return values


def route_violations(text, source="route log"):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)
    if not counts:
        raise BenchError(f"{source}: no 'Number of violations' line from the detailed router")
    return int(counts[-1])


def worst(reports, key):
    """The lowest value of key over the corners, with its corner."""
    if not reports:
        raise BenchError("no corner reports")
    corner = min(reports, key=lambda name: reports[name][key])
    return reports[corner][key], corner


def violations(reports, drc):
    """Routing DRC, antenna and the electrical limits of every corner."""
    antenna = max(report["antenna_violations"] for report in reports.values())
    electrical = sum(report[key] for report in reports.values()
                     for key in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"))
    return drc + antenna + electrical


def largest(reports, key):
    """The highest value of key over the corners, with its corner."""
    if not reports:
        raise BenchError("no corner reports")
    corner = max(reports, key=lambda name: reports[name][key])
    return reports[corner][key], corner


def check_failures(reports):
    """Each count of CHECKS that is not zero, as 'key N at corner'."""
    if not reports:
        raise BenchError("no corner reports")
    return [f"{key} {report[key]} at {corner}" for key in CHECKS for corner, report in reports.items() if report[key]]


def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True, env=env)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} failed with exit code {result.returncode}, see {log}")


def flow_settings(make, names, log):
    """Variables of the flow as its Makefile resolves them."""
    run(make + [f"print-{name}" for name in names], log)
    settings = {}
    for line in read_text(log).splitlines():
        key, separator, value = line.partition(": ")
        if separator and key in names:
            settings[key] = value.split()
    missing = [name for name in names if not settings.get(name)]
    if missing:
        raise BenchError(f"the flow does not set {', '.join(missing)}, see {log}")
    return settings


def finish(reports, drc):
    """Prints each corner's figures and the bench's, then judges the checks: 0 when every count of
    CHECKS is zero at every corner, else 1 with the counts that are not on stderr."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise BenchError(f"no report for the corners {', '.join(missing)}")
    for corner, report in reports.items():
        print(f"{corner} ({report['liberty']}, {report['rcx_rules']}): setup {report['setup_slack_ns']:.3f} ns, "
              f"hold {report['hold_slack_ns']:.3f} ns, slew {report['max_slew_violations']}, "
              f"capacitance {report['max_capacitance_violations']}, fanout {report['max_fanout_violations']}, "
              f"antenna {report['antenna_violations']}, "
              + ", ".join(f"{key.replace('_', ' ')} {report[key]}" for key in CHECKS)
              + f", power {report['power_mw']:.3f} mW")
    size = reports[TIMING_CORNERS[0]]
    print(f"cells {size['cells']}, core {size['core_area_um2']:.0f} um2, utilisation {size['utilisation_pct']:.1f} %, "
          f"routing DRC {drc}")

    timing = {corner: reports[corner] for corner in TIMING_CORNERS}
    setup, setup_corner = worst(timing, "setup_slack_ns")
    hold, hold_corner = worst(timing, "hold_slack_ns")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations(timing, drc)}")
    for key in CHECKS:
        print(f"{key} = {largest(reports, key)[0]}")
    power = reports[POWER_CORNER]
    print(f"power_mw = {power['power_mw']:.4f}")
    print(f"leakage_power_uw = {power['leakage_power_uw']:.3f}")

    failures = check_failures(reports)
    if failures:
        print(f"flow bench: the routed logic fails its checks: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl through OpenROAD-flow-scripts, timed at the slow and fast corners")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow" / "run"), help="run folder, emptied first")
    args = parser.parse_args()

    try:
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH; the flow bench needs OpenROAD-flow-scripts and its tools")
        flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        if not (flow_home / "Makefile").is_file():
            raise BenchError(f"no OpenROAD-flow-scripts Makefile under FLOW_HOME={flow_home}")

        work = Path(args.work).absolute()
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
        corner_settings = tuple(f"{corner.upper()}_{kind}" for corner in CORNERS for kind in ("LIB_FILES", "RCX_RULES"))
        settings = flow_settings(make, ("RESULTS_DIR", "LOG_DIR") + corner_settings, work / "settings.log")

        start = time.monotonic()
        run(make, work / "flow.log")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow run: {(time.monotonic() - start) / 60:.1f} min wall, "
              f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} min CPU")

        results = settings["RESULTS_DIR"][0]
        reports = {}
        for corner in CORNERS:
            libraries = settings[f"{corner.upper()}_LIB_FILES"]
            if len(libraries) != 1:
                raise BenchError(f"{corner} corner: expected one Liberty file, the flow has {len(libraries)}")
            rules = settings[f"{corner.upper()}_RCX_RULES"]
            if len(rules) != 1 or not Path(rules[0]).is_file():
                raise BenchError(f"{corner} corner: no OpenRCX rules file at {' '.join(rules)}")
            report = work / f"timing_{corner}.rpt"
            env = dict(os.environ, FLOW_RESULTS=results, FLOW_LIBERTY=libraries[0], FLOW_RCX_RULES=rules[0],
                       FLOW_SPEF=str(work / f"{corner}.spef"), FLOW_CORNER=corner, FLOW_REPORT=str(report),
                       FLOW_PATHS=str(work / f"paths_{corner}.rpt"), PLL_CTRL_SDC=str(SDC))
            run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), str(REPORT_SCRIPT)],
                work / f"report_{corner}.log", env)
            reports[corner] = parse_corner(read_text(report), report.name)
            if reports[corner]["corner"] != corner:
                raise BenchError(f"{report.name} is for corner {reports[corner]['corner']}")
            for key, path in (("liberty", libraries[0]), ("rcx_rules", rules[0])):
                if reports[corner][key] != Path(path).name:
                    raise BenchError(f"{report.name} names {key} {reports[corner][key]}, not {Path(path).name}")

        route_log = Path(settings["LOG_DIR"][0]) / "5_2_route.log"
        drc = route_violations(read_text(route_log), route_log.name)
        return finish(reports, drc)
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
