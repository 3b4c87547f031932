#!/usr/bin/env python3
"""Convert a Yosys gate-level Verilog netlist into a SPICE subcircuit of kit cells.

usage: netlist_to_spice.py NETLIST.v KIT.spice OUT.spice
"""

import re
import sys
from pathlib import Path

POWER_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_PORTS = ["vdd", "vss"]

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.=:])
    """,
    re.VERBOSE,
)


class ConvertError(Exception):
    pass


def strip_comments(text):
    def blank(match):
        return " " + "\n" * match.group().count("\n")

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ConvertError(f"line {line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
                kind = "name"
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise ConvertError("unexpected end of netlist")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = value if value is not None else kind
            raise ConvertError(f"line {token[2]}: expected {wanted!r}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.aliases = []
        self.cells = []


def parse_range(parser):
    if not parser.accept("["):
        return None
    high = int(parser.take(kind="number"))
    parser.take(":")
    low = int(parser.take(kind="number"))
    parser.take("]")
    return (high, low)


def bits_of_range(name, span):
    high, low = span
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def parse_expression(parser, module):
    kind, value, line = parser.peek()
    if kind == "number":
        raise ConvertError(f"line {line}: constant {value} in netlist, map constants with hilomap")
    if parser.accept("{"):
        bits = parse_expression(parser, module)
        while parser.accept(","):
            bits += parse_expression(parser, module)
        parser.take("}")
        return bits
    name = parser.take(kind="name")
    if name not in module.ranges:
        raise ConvertError(f"line {line}: undeclared net {name!r}")
    span = module.ranges[name]
    if parser.accept("["):
        high = int(parser.take(kind="number"))
        low = int(parser.take(kind="number")) if parser.accept(":") else high
        parser.take("]")
        if span is None:
            raise ConvertError(f"line {line}: bit select on scalar net {name!r}")
        if not all(min(span) <= index <= max(span) for index in (high, low)):
            raise ConvertError(f"line {line}: {name}[{high}:{low}] is outside the declared range")
        return bits_of_range(name, (high, low))
    if span is None:
        return [(name, None)]
    return bits_of_range(name, span)


def parse_module(parser):
    parser.take("module")
    module = Module(parser.take(kind="name"))
    if parser.accept("("):
        if not parser.accept(")"):
            module.ports.append(parser.take(kind="name"))
            while parser.accept(","):
                module.ports.append(parser.take(kind="name"))
            parser.take(")")
    parser.take(";")

    while True:
        kind, word, line = parser.peek()
        if word == "endmodule":
            parser.take()
            return module
        if kind != "name":
            raise ConvertError(f"line {line}: unexpected {word!r}")

        if word in ("input", "output", "inout", "wire"):
            parser.take()
            span = parse_range(parser)
            names = [parser.take(kind="name")]
            while parser.accept(","):
                names.append(parser.take(kind="name"))
            parser.take(";")
            for name in names:
                if word != "wire":
                    module.directions[name] = word
                module.ranges[name] = span
            continue

        if word == "assign":
            parser.take()
            left = parse_expression(parser, module)
            parser.take("=")
            right = parse_expression(parser, module)
            parser.take(";")
            if len(left) != len(right):
                raise ConvertError(f"line {line}: assign widths differ")
            module.aliases += list(zip(left, right))
            continue

        cell_type = parser.take()
        instance = parser.take(kind="name")
        connections = {}
        parser.take("(")
        if not parser.accept(")"):
            while True:
                parser.take(".")
                pin = parser.take(kind="name")
                parser.take("(")
                if parser.peek()[1] == ")":
                    raise ConvertError(f"line {line}: {instance} pin {pin} is left open")
                bits = parse_expression(parser, module)
                parser.take(")")
                if len(bits) != 1:
                    raise ConvertError(f"line {line}: {instance} pin {pin} is {len(bits)} bits wide")
                if pin in connections:
                    raise ConvertError(f"line {line}: {instance} pin {pin} connected twice")
                connections[pin] = bits[0]
                if not parser.accept(","):
                    break
            parser.take(")")
        parser.take(";")
        module.cells.append((cell_type, instance, connections, line))


def parse_netlist(text):
    parser = Parser(tokenize(strip_comments(text)))
    modules = []
    while parser.peek()[0] != "end":
        modules.append(parse_module(parser))
    if len(modules) != 1:
        raise ConvertError(f"expected exactly one module, found {len(modules)}")
    module = modules[0]
    for port in module.ports:
        if port not in module.directions:
            raise ConvertError(f"port {port!r} has no direction")
        if module.ranges[port] is not None:
            raise ConvertError(f"port {port!r} is a bus, only scalar ports are handled")
    return module


def read_kit_ports(text):
    subcircuits = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        ports = fields[2:]
        following = number + 1
        while following < len(lines) and lines[following].startswith("+"):
            ports += lines[following][1:].split()
            following += 1
        subcircuits[fields[1]] = [port for port in ports if "=" not in port]
    return subcircuits


def sanitize(name):
    clean = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", clean)


def sanitize_net(net):
    name, index = net
    return sanitize(name if index is None else f"{name}[{index}]")


def resolve_nets(module):
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in module.aliases:
        parent[find(left)] = find(right)

    groups = {}
    for net in list(parent):
        groups.setdefault(find(net), []).append(net)

    # each alias group is named after its first module port, otherwise after its root
    names = {}
    ties = []
    for root, members in groups.items():
        ports = [(port, None) for port in module.ports if (port, None) in members]
        name = ports[0] if ports else root
        for member in members:
            names[member] = name
        ties += [(port, ports[0]) for port in ports[1:]]
    return names, ties


def convert(netlist_path, kit_path):
    module = parse_netlist(Path(netlist_path).read_text())
    kit = read_kit_ports(Path(kit_path).read_text())
    names, ties = resolve_nets(module)

    spice_names = {}

    # SPICE folds case, so names are compared in lower case
    def spice_node(net):
        clean = sanitize_net(net)
        key = clean.lower()
        if spice_names.setdefault(key, net) != net or key in SUPPLY_PORTS or key == "0":
            shown = net[0] if net[1] is None else f"{net[0]}[{net[1]}]"
            raise ConvertError(f"net {shown!r} clashes with another net as {clean!r} in SPICE")
        return clean

    def spice_net(net):
        return spice_node(names.get(net, net))

    header = SUPPLY_PORTS + [spice_node((port, None)) for port in module.ports]
    lines = [
        f"* generated by tools/netlist_to_spice.py from {netlist_path}",
        f".subckt {module.name} {' '.join(header)}",
    ]

    # port-to-port aliases need a real element because a subcircuit port is one node
    for port, kept in ties:
        lines.append(f"V{sanitize_net(port)}_tie {spice_node(port)} {spice_node(kept)} 0")

    instances = set()
    for cell_type, instance, connections, line in module.cells:
        if cell_type not in kit:
            raise ConvertError(f"line {line}: cell {cell_type!r} ({instance}) is not in the kit SPICE")
        pins = kit[cell_type]
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise ConvertError(f"line {line}: {instance} connects {', '.join(unknown)}, not pins of {cell_type}")
        nodes = []
        for pin in pins:
            if pin in POWER_NETS:
                if pin in connections:
                    raise ConvertError(f"line {line}: {instance} connects power pin {pin} in the netlist")
                nodes.append(POWER_NETS[pin])
            elif pin in connections:
                nodes.append(spice_net(connections[pin]))
            else:
                raise ConvertError(f"line {line}: {instance} leaves pin {pin} of {cell_type} unconnected")
        instance_name = "X" + sanitize(instance)
        if instance_name.lower() in instances:
            raise ConvertError(f"line {line}: instance {instance!r} clashes with another as {instance_name!r}")
        instances.add(instance_name.lower())
        lines.append(f"{instance_name} {' '.join(nodes)} {cell_type}")

    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    netlist_path, kit_path, output_path = arguments
    try:
        text = convert(netlist_path, kit_path)
    except (ConvertError, OSError, ValueError) as error:
        print(f"netlist_to_spice: {netlist_path}: {error}", file=sys.stderr)
        return 1
    Path(output_path).parent.mkdir(parents=True, exist_ok=True)
    Path(output_path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
