#!/usr/bin/env python3
"""Type out an xschem schematic from a leaf cell's device list.

The device list (cells/NAME.cir) is a SPICE subcircuit in which every device
carries its sizing reason after a semicolon. Each device becomes the kit's
xschem symbol with a net label on every pin, and its reason is placed beside
it as text, so xschem netlists the cell with the kit's junction areas.
"""

import re
import sys
from pathlib import Path

# symbol, pin offsets (x, y) in the symbol's own order of SPICE nodes
SYMBOLS = {
    "sky130_fd_pr__nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sky130_fd_pr__pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "sky130_fd_pr__cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", [(0, -30), (0, 30)]),
    "sky130_fd_pr__res_high_po": ("sky130_fd_pr/res_high_po.sym", [(0, 30), (0, -30), (-20, 0)]),
}
WIRE_LOAD = ("capa.sym", [(0, -30), (0, 30)])
KEYS = {
    "sky130_fd_pr__nfet_01v8": ("w", "l", "nf"),
    "sky130_fd_pr__pfet_01v8": ("w", "l", "nf"),
    "sky130_fd_pr__cap_mim_m3_1": ("w", "l"),
    "sky130_fd_pr__res_high_po": ("w", "l"),
}
COLUMNS = 4
PITCH_X = 700
PITCH_Y = 220


class CellError(Exception):
    pass


def read_cell(text, source="cell"):
    """Return (name, ports, devices, notes); each device is (name, nodes, model, params, reason)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise CellError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))

    name, ports, devices, notes, ended = None, [], [], [], False
    for number, raw in lines:
        body, _, reason = raw.partition(";")
        body, reason = body.strip(), reason.strip()
        if not body:
            continue
        if body.startswith("*"):
            if name and not ended:
                notes.append(body.lstrip("* ").strip())
            continue
        words = body.split()
        head = words[0].lower()
        if head == ".subckt":
            if name:
                raise CellError(f"{source}:{number}: one subcircuit a file")
            if len(words) < 3:
                raise CellError(f"{source}:{number}: .subckt needs a name and ports")
            name, ports = words[1], words[2:]
            continue
        if head == ".ends":
            if not name:
                raise CellError(f"{source}:{number}: .ends before .subckt")
            ended = True
            continue
        if not name or ended:
            raise CellError(f"{source}:{number}: device outside the subcircuit: {body}")
        devices.append(_device(words, reason, f"{source}:{number}"))

    if not name:
        raise CellError(f"{source}: no .subckt")
    if not ended:
        raise CellError(f"{source}: .subckt {name} has no .ends")
    if not devices:
        raise CellError(f"{source}: .subckt {name} has no devices")
    used = {node for device in devices for node in device[1]}
    for port in ports:
        if port not in used:
            raise CellError(f"{source}: port {port} connects to nothing")
    names = [device[0].lower() for device in devices]
    for device in names:
        if names.count(device) > 1:
            raise CellError(f"{source}: device {device} is named twice")
    return name, ports, devices, notes


def _device(words, reason, where):
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    letter = name[0].lower()
    if letter == "c" and len(positional) == 3 and not params:
        if not reason:
            raise CellError(f"{where}: {name} needs its reason after ';'")
        return name, positional[:2], None, {"value": positional[2]}, reason
    if letter != "x" or not positional:
        raise CellError(f"{where}: not a kit device or a wire load: {' '.join(words)}")
    model = positional[-1].lower()
    if model not in SYMBOLS:
        raise CellError(f"{where}: {name} uses {model}, which has no symbol here")
    nodes = positional[:-1]
    if len(nodes) != len(SYMBOLS[model][1]):
        raise CellError(f"{where}: {name} has {len(nodes)} nodes, {model} takes {len(SYMBOLS[model][1])}")
    for key in KEYS[model]:
        if key == "nf":
            params.setdefault("nf", "1")
        elif key not in params:
            raise CellError(f"{where}: {name} has no {key}")
    unknown = set(params) - set(KEYS[model]) - {"mult"}
    if unknown:
        raise CellError(f"{where}: {name} has parameters this generator does not carry: {sorted(unknown)}")
    if params.get("mult", "1") != "1":
        raise CellError(f"{where}: {name}: repeat the device or use nf, not mult")
    if not reason:
        raise CellError(f"{where}: {name} needs its reason after ';'")
    return name, nodes, model, params, reason


def _escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def write_schematic(name, ports, devices, notes, source_name):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    header = f"{name}: typed out by tools/cir2sch.py from {source_name}; edit that file, not this one"
    out.append(f"T {{{_escape(header)}}} 0 -160 0 0 0.4 0.4 {{}}")
    for index, note in enumerate(notes):
        out.append(f"T {{{_escape(note)}}} 0 {-120 + 20 * index} 0 0 0.25 0.25 {{}}")
    top = max(40, -120 + 20 * len(notes) + 40)

    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -200 {top + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    labels = 0
    for index, (device, nodes, model, params, reason) in enumerate(devices):
        x = 200 + (index % COLUMNS) * PITCH_X
        y = top + 60 + (index // COLUMNS) * PITCH_Y
        label = device[1:] if model else device
        if model is None:
            symbol, pins = WIRE_LOAD
            attributes = f"name={device} m=1 value={params['value']}"
        else:
            symbol, pins = SYMBOLS[model]
            sizes = " ".join(f"{key if key == 'nf' else key.upper()}={params[key]}" for key in KEYS[model])
            kind = model.replace("sky130_fd_pr__", "")
            if kind.startswith(("nfet", "pfet")):
                attributes = f"name={label} {sizes} mult=1 model={kind} spiceprefix=X"
            elif kind.startswith("cap"):
                attributes = f"name={label} {sizes} MF=1 model={kind} spiceprefix=X"
            else:
                attributes = f"name={label} {sizes} mult=1 model={kind} spiceprefix=X"
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for (dx, dy), node in zip(pins, nodes):
            labels += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {0 if dx >= 0 else 1} {{name=l{labels} lab={node}}}")
        out.append(f"T {{{_escape(reason)}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: cir2sch.py cells/NAME.cir xschem/NAME.sch", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        name, ports, devices, notes = read_cell(source.read_text(), str(source))
    except (OSError, CellError) as error:
        print(f"cir2sch: {error}", file=sys.stderr)
        return 1
    if name != target.stem:
        print(f"cir2sch: {source} holds {name}, not {target.stem}", file=sys.stderr)
        return 1
    target.write_text(write_schematic(name, ports, devices, notes, f"cells/{source.name}"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
