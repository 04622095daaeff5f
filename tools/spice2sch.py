#!/usr/bin/env python3
"""Type out an xschem schematic from a hand-written SPICE leaf subcircuit.

    tools/spice2sch.py cells/src/NAME.spice cells/NAME.sch

The SPICE source is the hand-written design entry of a leaf cell: one .subckt with `*.ipin`,
`*.opin` and `*.iopin` lines that give the port directions (in port order), kit devices only
(sg13_hv_nmos/pmos, sg13_lv_nmos/pmos, rppd, rhigh, cap_cmim), and the reason for each size in a
comment: a `*` line just above the device, or text after ` ; ` on its line.  The schematic that
this writes connects every device pin by a label (no wires), places the devices on a grid and
prints each comment beside its device.  `make` netlists the schematic with xschem.
"""
import re
import sys

MOS = {"sg13_hv_nmos": "n", "sg13_lv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_pmos": "p"}
# pin offsets of the kit symbols (sg13g2_pr/*.sym)
PINS = {"n": [(20, -30), (-20, 0), (20, 30), (20, 0)],   # D G S B
        "p": [(20, 30), (-20, 0), (20, -30), (20, 0)],   # D G S B
        "r": [(0, -30), (0, 30)],                        # P M (body by property)
        "c": [(0, -30), (0, 30)]}                        # c0 c1


def fail(message):
    sys.exit(f"spice2sch: {message}")


def parse(text):
    name, ports, dirs, devices, note = None, [], {}, [], []
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*."):
            kind, _, pin = line[2:].partition(" ")
            if kind not in ("ipin", "opin", "iopin"):
                fail(f"line {number}: unknown pin direction '{kind}'")
            dirs[pin.strip()] = kind
            continue
        if line.startswith("*"):
            note.append(line.lstrip("* ").strip())
            continue
        body, _, comment = line.partition(" ; ")
        words = body.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
            note = []
        elif words[0].lower() == ".ends":
            break
        elif words[0][0] in "Xx":
            model = next((w for w in words if w in MOS or w in ("rppd", "rhigh", "cap_cmim")), None)
            if model is None:
                fail(f"line {number}: no kit model in '{line}'")
            at = words.index(model)
            params = dict(w.split("=", 1) for w in words[at + 1:])
            if params.get("m", "1") != "1":
                fail(f"line {number}: m={params['m']}: repeat the instance instead")
            kind = MOS.get(model) or ("c" if model == "cap_cmim" else "r")
            nodes = words[1:at]
            if kind == "r":
                nodes, params["body"] = nodes[:2], nodes[2]
            if len(nodes) != len(PINS[kind]):
                fail(f"line {number}: {len(nodes)} nodes for a {model}")
            devices.append((words[0][1:], model, kind, nodes, params, " ".join(note + [comment]).strip()))
            note = []
        else:
            fail(f"line {number}: '{line}' is not a device of this leaf cell")
    if name is None:
        fail("no .subckt")
    if [p for p in ports if p not in dirs] or [p for p in dirs if p not in ports]:
        fail("every port needs one *.ipin/*.opin/*.iopin line, and every such line a port")
    return name, ports, dirs, devices


def schematic(source, name, ports, dirs, devices):
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{name}: typed out by tools/spice2sch.py from {source}; edit that file}} "
           "-400 -300 0 0 0.4 0.4 {}"]
    for index, port in enumerate(ports):
        out.append(f"C {{{dirs[port]}.sym}} -400 {-200 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    label = 0
    for index, (inst, model, kind, nodes, params, comment) in enumerate(devices):
        x, y = 400 * (index % 4), 260 * (index // 4)
        if kind in "np":
            props = f"name={inst} l={params['l']} w={params['w']} ng={params.get('ng', '1')} m=1 model={model} spiceprefix=X"
            symbol = f"sg13g2_pr/{model}.sym"
        elif kind == "r":
            props = (f"name={inst} w={params['w']} l={params['l']} model={model} body={params['body']} "
                     f"spiceprefix=X b={params.get('b', '0')} m=1")
            symbol = f"sg13g2_pr/{model}.sym"
        else:
            props = f"name={inst} model=cap_cmim w={params['w']} l={params['l']} m=1 spiceprefix=X"
            symbol = "sg13g2_pr/cap_cmim.sym"
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{props}}}")
        for (dx, dy), node in zip(PINS[kind], nodes):
            label += 1
            flip = 0 if dx < 0 else 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={node}}}")
        if comment:
            text = comment.replace("{", "(").replace("}", ")")
            out.append(f"T {{{text}}} {x + 60} {y + 40} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        fail("usage: spice2sch.py SOURCE.spice OUT.sch")
    source, target = sys.argv[1:]
    try:
        text = open(source).read()
    except OSError as error:
        fail(str(error))
    name, ports, dirs, devices = parse(text)
    if not devices:
        fail("no devices")
    with open(target, "w") as handle:
        handle.write(schematic(source, name, ports, dirs, devices))


if __name__ == "__main__":
    main()
