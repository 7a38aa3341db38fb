import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).absolute().parents[1]
MODEL_SOURCES = "model/sources.f"
FAILURE = re.compile(r"^\s*(error|fatal|.*assert(ion)? fail)", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class ModelError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def source_list(listing, root=ROOT):
    """Files of a .f listing, one a line, whose paths count from the project root."""
    listing = Path(root) / listing
    if not listing.is_file():
        raise ModelError(f"no source list {listing}")
    files = [Path(root) / line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.strip().startswith(("#", "//"))]
    if not files:
        raise ModelError(f"{listing} names no source")
    for path in files:
        if not path.is_file():
            raise ModelError(f"{listing} names {path}, which does not exist")
    return files


def compile_bench(directory, top, sources):
    """Compile top from the given SystemVerilog files with Icarus; returns the image."""
    directory = Path(directory).absolute()
    image = directory / f"{top}.vvp"
    log = directory / f"{top}.compile.log"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in sources]
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed on {top}, see {log}")
    return image


def run_bench(image, plusargs, name):
    """Run a compiled bench with +key=value arguments and return its output; any complaint fails."""
    image = Path(image).absolute()
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run([tool("vvp"), "-n", str(image), *arguments], cwd=image.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (image.parent / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with status {result.returncode} in {name}, see {image.parent / (name + '.log')}")
    found = FAILURE.search(output)
    if found:
        raise ModelError(f"{name} reported {output[found.start():].splitlines()[0].strip()!r}")
    return output


def figures(output):
    """name = value lines of a bench's output, as floats."""
    values = {}
    for name, text in FIGURE.findall(output):
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"figure {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite")
        if name in values:
            raise ModelError(f"figure {name} printed twice")
        values[name] = value
    return values


def step_errors(output, cycles):
    """Per-cycle phase errors (s) from the step harness's 'cycle phase_error_ps' table."""
    lines = output.splitlines()
    try:
        start = lines.index("# cycle phase_error_ps") + 1
    except ValueError:
        raise ModelError("no phase error table in the step run") from None
    rows = []
    for line in lines[start:]:
        fields = line.split()
        if len(fields) != 2:
            break
        try:
            rows.append((int(fields[0]), float(fields[1])))
        except ValueError:
            raise ModelError(f"unreadable phase error row {line!r}") from None
    if [cycle for cycle, _ in rows] != list(range(cycles)):
        raise ModelError(f"phase error table has {len(rows)} rows, cycles 0 to {cycles - 1} expected")
    errors = np.array([error for _, error in rows]) * 1e-12
    if not np.all(np.isfinite(errors)):
        raise ModelError("phase error table is not finite")
    return errors
