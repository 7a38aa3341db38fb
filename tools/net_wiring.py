"""Wiring capacitance of chosen nets in a flat extracted netlist.

Every capacitor element counts on each of its two nets, so a coupling capacitor adds to both. MIM
capacitors are subcircuit instances and are not wiring, so X lines only name nodes. Node names are
compared without regard to case, as in SPICE.
"""
import argparse
import re
import sys
from pathlib import Path


class WiringError(Exception):
    pass


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.IGNORECASE)

# node count of each element letter, X and M excepted
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "q": 3, "j": 3, "e": 4, "g": 4, "f": 2, "h": 2}


def number(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise WiringError(f"not a capacitance: {text}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"line {index}: continuation with no line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


def nodes_of(words):
    first = words[0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    if first == ".subckt":
        return positional[1:]
    if first.startswith("."):
        return []
    if first[0] in "xm":
        return positional[:-1]
    return positional[:TERMINALS.get(first[0], 0)]


def parse(text):
    """Capacitors as (node, node, farads) and every node named in the netlist."""
    capacitors = []
    nodes = set()
    for line_number, line in logical_lines(text):
        words = line.split()
        nodes.update(node.lower() for node in nodes_of(words))
        if words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise WiringError(f"line {line_number}: capacitor needs two nodes and a value: {line}")
        try:
            value = number(words[3])
        except WiringError as error:
            raise WiringError(f"line {line_number}: {error}") from None
        capacitors.append((words[1].lower(), words[2].lower(), value))
    return capacitors, nodes


def wiring(text, nets):
    capacitors, nodes = parse(text)
    result = {}
    for net in nets:
        name = net.lower()
        if name not in nodes:
            raise WiringError(f"net {net} is not in the netlist")
        result[net] = sum(value for first, second, value in capacitors
                          if (first == name) != (second == name))
    return result


def total(text):
    capacitors, _ = parse(text)
    return sum(value for _, _, value in capacitors)


def load(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of nets in an extracted netlist.")
    parser.add_argument("netlist", help="flat SPICE netlist, e.g. build/extracted/pump.spice")
    parser.add_argument("nets", nargs="+", help="net names, printed in this order")
    parser.add_argument("--total", action="store_true", help="also print the sum of every capacitor")
    arguments = parser.parse_args(argv)

    try:
        text = load(arguments.netlist)
        values = wiring(text, arguments.nets)
        overall = total(text) if arguments.total else None
    except WiringError as error:
        print(f"net_wiring: {error}", file=sys.stderr)
        return 1

    for net in arguments.nets:
        print(f"{net}  {values[net] * 1e15:.1f} fF")
    if overall is not None:
        print(f"total  {overall * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
