#!/usr/bin/env python3
"""Sum the drawn device area of each netlisted cell: MOS gate W*L, MIM W*L, poly resistor body.

Usage: device_area.py build/xschem/*.spice
The sum leaves out spacing, wells, guard rings and wiring, so a layout is several times larger.
"""
import re
import sys

RESISTOR_WIDTH = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def parameter(line, name, default=None):
    match = re.search(r"\b%s=([0-9.eE+-]+)" % name, line, re.IGNORECASE)
    if not match:
        if default is not None:
            return default
        sys.exit(f"device_area: no {name} in: {line.strip()}")
    return float(match.group(1))


def copies(line):
    # the kit's subcircuits scale by mult, and ngspice scales the instance by m
    return parameter(line, "mult", 1.0) * parameter(line, "m", 1.0)


def cell_area(path):
    area = {"mos": 0.0, "mim": 0.0, "res": 0.0}
    for line in open(path):
        if not line.startswith("X"):
            continue
        if "fet_01v8" in line or "fet_03v3" in line:
            area["mos"] += parameter(line, "W") * parameter(line, "L") * copies(line)
        elif "cap_mim" in line:
            area["mim"] += parameter(line, "W") * parameter(line, "L") * copies(line)
        elif "res_high_po" in line:
            width = RESISTOR_WIDTH[re.search(r"res_high_po_(\d+p\d+)", line).group(1)]
            area["res"] += width * parameter(line, "L") * copies(line)
        else:
            sys.exit(f"device_area: unknown device in {path}: {line.strip()}")
    return area


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: device_area.py NETLIST...")
    print("| Cell | MOS gate (um2) | MIM (um2) | Resistor (um2) |")
    print("|---|---|---|---|")
    for path in sys.argv[1:]:
        area = cell_area(path)
        name = path.rsplit("/", 1)[-1].removesuffix(".spice")
        print(f"| {name} | {area['mos']:.0f} | {area['mim']:.0f} | {area['res']:.0f} |")


if __name__ == "__main__":
    main()
