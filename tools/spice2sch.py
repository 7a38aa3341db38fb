#!/usr/bin/env python3
"""Draw a SPICE subcircuit draft as an xschem schematic of labelled devices.

Usage: spice2sch.py DRAFT.spice OUT.sch

The draft holds one .subckt whose device lines may end in '; reason'.
A '* pins in=a,b out=c' line sets pin directions (default inout).
Wire loads are written as 'Cname net gnd value ; reason'.
"""
import re
import sys

SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nmos"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nmos"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pmos"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pmos"),
    "pfet_01v8_hvt": ("sky130_fd_pr/pfet_01v8_hvt.sym", "pmos"),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", "cap"),
    "cap_mim_m3_2": ("sky130_fd_pr/cap_mim_m3_2.sym", "cap"),
}
for width in ("0p35", "0p69", "1p41", "2p85", "5p73"):
    SYMBOLS["res_high_po_" + width] = ("sky130_fd_pr/res_high_po_%s.sym" % width, "res")
    SYMBOLS["res_xhigh_po_" + width] = ("sky130_fd_pr/res_xhigh_po_%s.sym" % width, "res")

# pin offsets of each symbol kind, in netlist order
PINS = {
    "nmos": [(20, -30), (-20, 0), (20, 30), (20, 0)],
    "pmos": [(20, 30), (-20, 0), (20, -30), (20, 0)],
    "res": [(0, 30), (0, -30), (-20, 0)],
    "cap": [(0, -30), (0, 30)],
    "wire": [(0, -10)],
}
MOS_JUNCTIONS = (
    'ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
    'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
    'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0'
)


def fail(message):
    sys.exit("spice2sch: " + message)


def parse(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    name, ports, direction, devices = None, [], {}, []
    for line in lines:
        stripped = line.strip()
        lower = stripped.lower()
        if not stripped:
            continue
        if lower.startswith("* pins"):
            for group in stripped.split()[2:]:
                kind, names = group.split("=")
                for pin in names.split(","):
                    direction[pin] = kind
            continue
        if stripped.startswith("*"):
            continue
        if lower.startswith(".subckt"):
            fields = stripped.split()
            name, ports = fields[1], fields[2:]
            continue
        if lower.startswith(".ends"):
            continue
        code, _, reason = stripped.partition(";")
        fields = code.split()
        if fields[0][0] in "Xx":
            params = [f for f in fields[1:] if "=" in f]
            words = [f for f in fields[1:] if "=" not in f]
            model = words[-1].replace("sky130_fd_pr__", "")
            if model not in SYMBOLS:
                fail("no symbol for %s" % model)
            devices.append(dict(name=fields[0], nets=words[:-1], model=model,
                                params=params, reason=reason.strip()))
        elif fields[0][0] in "Cc":
            devices.append(dict(name=fields[0], nets=[fields[1]], gnd=fields[2],
                                value=fields[3], model="wire", reason=reason.strip()))
        else:
            fail("cannot draw line: " + line)
    if name is None:
        fail("no .subckt")
    return name, ports, direction, devices


def label(x, y, net, flip=False):
    rot = "2 0" if flip else "0 0"
    return "C {lab_pin.sym} %d %d %s {name=l_%d_%d lab=%s}\n" % (x, y, rot, x, y, net)


def draw(name, ports, direction, devices):
    out = ["v {xschem version=3.4.5 file_version=1.2}\n", "G {}\n",
           "K {}\n", "V {}\n", "S {}\n", "E {}\n"]
    for index, port in enumerate(ports):
        kind = {"in": "ipin", "out": "opin"}.get(direction.get(port, "io"), "iopin")
        out.append("C {%s.sym} -300 %d 0 0 {name=p%d lab=%s}\n" % (kind, index * 40, index + 1, port))
    columns = 6
    for index, device in enumerate(devices):
        x = (index % columns) * 360
        y = (index // columns) * 220
        model = device["model"]
        if model == "wire":
            kind = "wire"
            attrs = "name=%s gnd=%s value=%s m=1" % (device["name"], device["gnd"], device["value"])
            symbol = "parax_cap.sym"
        else:
            symbol, kind = SYMBOLS[model]
            params = dict(p.split("=", 1) for p in device["params"])
            params = {k if k in ("W", "L", "nf", "MF") else k: v for k, v in params.items()}
            text = ["name=%s" % device["name"][1:] if device["name"][0] in "Xx" else device["name"]]
            for key, value in params.items():
                if key.lower() == "mult" or key.lower() == "m":
                    fail("%s: no multiplier allowed, repeat the device" % device["name"])
                text.append("%s=%s" % ({"l": "L", "w": "W", "nf": "nf", "mf": "MF"}.get(key.lower(), key), value))
            if kind in ("nmos", "pmos"):
                if not any(t.startswith("nf=") for t in text):
                    text.append("nf=1")
                text.append(MOS_JUNCTIONS)
                text.append("mult=1")
            elif kind == "res":
                text.append("mult=1")
            elif kind == "cap" and not any(t.startswith("MF=") for t in text):
                text.append("MF=1")
            text.append("model=%s spiceprefix=X" % model)
            attrs = "\n".join(text)
        pins = PINS[kind]
        if len(pins) != len(device["nets"]):
            fail("%s: %d nets for %d pins" % (device["name"], len(device["nets"]), len(pins)))
        out.append("C {%s} %d %d 0 0 {%s}\n" % (symbol, x, y, attrs))
        for (dx, dy), net in zip(pins, device["nets"]):
            out.append(label(x + dx, y + dy, net, flip=dx > 0))
        if device["reason"]:
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}\n" % (device["reason"].replace("{", "(").replace("}", ")"),
                                                        x - 40, y + 60))
    return "".join(out)


def main():
    if len(sys.argv) != 3:
        fail("usage: spice2sch.py DRAFT.spice OUT.sch")
    with open(sys.argv[1]) as handle:
        name, ports, direction, devices = parse(handle.read())
    with open(sys.argv[2], "w") as handle:
        handle.write(draw(name, ports, direction, devices))


if __name__ == "__main__":
    main()
