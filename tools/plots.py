#!/usr/bin/env python3
"""Draw the datasheet plots from a finished `signoff run signoff/dhole.toml`.

Usage: plots.py [RUN_FOLDER]   (default build/signoff/dhole)
Writes doc/plots/tuning_tt.png and doc/plots/lock.png.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CYCLES_A_WINDOW = 12
WINDOW = re.compile(r"va\s+=\s+(\S+) from=\s+(\S+) to=\s+(\S+)")


def tuning_curves(log):
    bands = []
    for line in log.read_text().splitlines():
        if line.startswith("ta "):
            bands.append([])
        match = WINDOW.match(line)
        if match and bands:
            volts, start, stop = map(float, match.groups())
            bands[-1].append((volts, CYCLES_A_WINDOW / (stop - start) / 1e9))
    if len(bands) != 8 or any(len(points) < 4 for points in bands):
        sys.exit(f"plots: {log} does not hold eight tuning curves")
    return [sorted(points) for points in bands]


def phase_errors(path):
    rows = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(rows) < 8:
        sys.exit(f"plots: {path} holds too few cycles")
    return [int(row[0]) for row in rows], [float(row[1]) for row in rows]


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dhole")
    out = Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for band, points in enumerate(tuning_curves(run / "spec/vco/tt/run.log")):
        axes.plot([p[0] for p in points], [p[1] for p in points], label=f"band {band}")
    axes.axvspan(0.40, 1.30, color="0.92", zorder=0)
    axes.axhline(3.90, color="0.5", linestyle=":")
    axes.axhline(4.10, color="0.5", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("vco tuning curves, tt, schematic")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "tuning_tt.png")

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for corner in ("tt", "ss_hot", "ff_cold"):
        cycles, errors = phase_errors(run / f"spec/loop/{corner}/phase_error.txt")
        axes.plot(cycles, errors, marker=".", label=corner)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.axvspan(32, 39, color="0.92", zorder=0)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("transistor loop after a 200 ps step, schematic")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "lock.png")


if __name__ == "__main__":
    main()
