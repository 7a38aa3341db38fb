#!/usr/bin/env python3
"""Draw the datasheet plots from a finished `signoff run signoff/dhole.toml`.

Usage: plots.py [RUN_FOLDER]   (default build/signoff/dhole)
       plots.py --jitter RUN_FOLDER   (a signoff sim of the jitter bench at tt)
Writes doc/plots/tuning_tt.png and doc/plots/lock.png, or doc/plots/phase_noise.png.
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
    """Cycle, settling-run and model phase error (ps) from the loop bench's phase_error.txt."""
    rows = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(rows) < 40 or any(len(row) != 3 for row in rows):
        sys.exit(f"plots: {path} does not hold 40 or more cycles of three columns")
    return ([int(row[0]) for row in rows], [float(row[1]) for row in rows], [float(row[2]) for row in rows])


def transistor_errors(path):
    """Cycle and phase error (ps) of the loop bench's ten-cycle transistor run, transistor_error.txt."""
    rows = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(rows) < 2 or any(len(row) != 2 for row in rows):
        sys.exit(f"plots: {path} does not hold cycles of two columns")
    return [int(row[0]) for row in rows], [float(row[1]) for row in rows]


def phase_noise(path):
    """Offset (Hz) and L (dBc/Hz) of each column of the jitter bench's phase_noise.txt."""
    lines = [line for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    if len(lines) < 10 or not lines[0].startswith("# offset_hz"):
        sys.exit(f"plots: {path} is not the jitter bench's phase noise table")
    names = lines[0][1:].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        sys.exit(f"plots: {path} has rows of the wrong length")
    columns = {name.removesuffix("_dbc"): [row[index] for row in rows] for index, name in enumerate(names)}
    return columns.pop("offset_hz"), columns


def jitter_plot(run, out):
    offsets, columns = phase_noise(run / "spec/jitter/tt/phase_noise.txt")
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    axes.semilogx(offsets, columns.pop("free_running"), color="0.6", linestyle="--", label="oscillator, free-running")
    # eleven sources outrun the default cycle of ten colours
    colours = plt.get_cmap("tab20").colors
    for index, (name, values) in enumerate(columns.items()):
        axes.semilogx(offsets, values, color=colours[(2 * index) % 20 + (2 * index) // 20], label=name.replace("_", " "))
    axes.set_ylim(-170, -80)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("phase noise by source at tt, estimate")
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png")


def main():
    out = Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    if len(sys.argv) == 3 and sys.argv[1] == "--jitter":
        jitter_plot(Path(sys.argv[2]), out)
        return
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dhole")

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
    for corner, colour in (("tt", "C0"), ("ss_hot", "C1"), ("ff_cold", "C2")):
        cycles, settled, model = phase_errors(run / f"spec/loop/{corner}/phase_error.txt")
        axes.plot(cycles, settled, color=colour, label=f"{corner} settling run")
        axes.plot(cycles, model, color=colour, linestyle="--", label=f"{corner} real-number model")
        cycles, errors = transistor_errors(run / f"spec/loop/{corner}/transistor_error.txt")
        axes.plot(cycles, errors, color=colour, linestyle="none", marker="o", markersize=3,
                  label=f"{corner} transistor run")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("loop after a 200 ps step, extracted pump, and model")
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "lock.png")


if __name__ == "__main__":
    main()
