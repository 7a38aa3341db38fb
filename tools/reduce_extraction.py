"""Merges the fingers of Magic's flat extraction back into the schematic's transistors.

Magic extracts every finger as a transistor of its own, so the drawn pump simulates with 509 devices
where its schematic has 185. Fingers with the same model, length, finger width, gate, bulk and channel
ends are pooled, and the pool is dealt out to the schematic's instances of that kind by their finger
counts, each with its share of the extracted junction areas and perimeters. Magic writes a finger's
drain and source in either order, so the areas are summed by the net they sit on, and an instance takes
those of its drain net as ad and pd and those of its source net as as and ps. Every other line of the
extraction (capacitors, resistors, MIM capacitors) is kept as it is. Transistors with all four
terminals on one net are the layout's dummies and are dropped. Any finger left over or missing is an
error, so the result holds exactly the schematic's transistors.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path


class ReduceError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            values[name.lower()] = value
    return values


def number(text):
    suffixes = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text.strip("'\""))
    if not match:
        raise ReduceError(f"not a number: {text}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def is_transistor(words):
    return len(words) >= 6 and "fet" in words[5] and "=" not in words[4]


def key(model, length, finger, drain, gate, source, bulk):
    return (model, round(length, 4), round(finger, 4), frozenset((drain, source)), gate, bulk)


def schematic_transistors(text, cell):
    """Instances of the cell's schematic as (name, key, nf, nodes)."""
    inside = False
    devices = []
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not is_transistor(words):
            continue
        values = parameters(words[6:])
        try:
            width, length = number(values["w"]), number(values["l"])
            fingers = int(number(values.get("nf", "1")))
        except KeyError as missing:
            raise ReduceError(f"{words[0]} has no {missing} in the schematic") from None
        drain, gate, source, bulk = words[1:5]
        devices.append((words[0], key(words[5], length, width / fingers, drain, gate, source, bulk), fingers,
                        (drain, gate, source, bulk)))
    if not devices:
        raise ReduceError(f"no transistor of {cell} in the schematic")
    return devices


def reduce(extracted, schematic):
    lines = logical_lines(extracted)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise ReduceError("the extraction must hold exactly one subcircuit")
    cell = header[0].split()[1]

    pools = defaultdict(list)
    kept = []
    for line in lines:
        words = line.split()
        if words and is_transistor(words):
            values = parameters(words[6:])
            try:
                finger, length = number(values["w"]), number(values["l"])
                areas = [number(values[name]) for name in ("ad", "as", "pd", "ps")]
            except KeyError as missing:
                raise ReduceError(f"{words[0]} has no {missing} in the extraction") from None
            drain, gate, source, bulk = words[1:5]
            if drain == gate == source == bulk:
                continue
            pools[key(words[5], length, finger, drain, gate, source, bulk)].append((drain, source, areas))
        elif not line.lower().startswith(".ends"):
            kept.append(line)

    wanted = defaultdict(list)
    for name, device_key, fingers, nodes in schematic_transistors(schematic, cell):
        wanted[device_key].append((name, fingers, nodes))

    devices = []
    for device_key, instances in wanted.items():
        model, length, finger = device_key[:3]
        pool = pools.pop(device_key, [])
        total = sum(fingers for _, fingers, _ in instances)
        if len(pool) != total:
            names = " ".join(name for name, _, _ in instances)
            raise ReduceError(f"{names}: {total} fingers in the schematic, {len(pool)} in the extraction")
        area = defaultdict(float)
        perimeter = defaultdict(float)
        for finger_drain, finger_source, (ad, as_, pd, ps) in pool:
            area[finger_drain] += ad
            area[finger_source] += as_
            perimeter[finger_drain] += pd
            perimeter[finger_source] += ps
        for name, fingers, (drain, gate, source, bulk) in instances:
            share = fingers / total
            # a drain tied to the source holds both ends, so each side takes half
            if drain == source:
                share /= 2
            ad, pd = area[drain] * share, perimeter[drain] * share
            as_, ps = area[source] * share, perimeter[source] * share
            devices.append(f"{name} {drain} {gate} {source} {bulk} {model} w={finger * fingers:g} l={length:g} "
                           f"nf={fingers} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
    if pools:
        left = "; ".join(f"{len(pool)} x {k[0]} w={k[2]:g} l={k[1]:g} gate {k[4]}" for k, pool in pools.items())
        raise ReduceError(f"fingers with no schematic transistor: {left}")

    body = [line for line in kept if not line.lower().startswith(".subckt")]
    first = [line for line in body if line.startswith("*")]
    rest = [line for line in body if not line.startswith("*")]
    comment = "* transistors merged finger by finger into the schematic's instances by tools/reduce_extraction.py"
    return "\n".join(first + [comment, header[0]] + devices + rest + [f".ends {cell}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    try:
        text = reduce(arguments.extracted.read_text(), arguments.schematic.read_text())
    except (OSError, ReduceError) as error:
        sys.exit(f"reduce_extraction: {error}")
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()
