#!/usr/bin/env python3
"""Type a mapped sky130_fd_sc_hd netlist of smidge8t_ctrl out as a SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

PORT_ORDER = [
    "CLK", "RST_N", "SLEEP", "RE", "WE",
    *[f"A_{bit}" for bit in range(4)],
    *[f"D_{bit}" for bit in range(16)],
    "CLKD", "WAKE_DONE", "RWL_ACTIVE", "WWL_ACTIVE",
    *[f"ADDR_{bit}" for bit in range(4)],
    *[f"DIN_{bit}" for bit in range(16)],
    "RDEN", "WREN", "PRE_N", "WPRE_N", "WEN", "FOOTER_ON", "READY", "CLKT",
    "VDD", "VSS",
]

SUPPLIES = ["VDD", "VSS"]
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"
KIT_DIR = Path("sky130A/libs.ref/sky130_fd_sc_hd")
KIT_SPICE = KIT_DIR / "spice/sky130_fd_sc_hd.spice"
KIT_BLACKBOX = KIT_DIR / "verilog/sky130_fd_sc_hd__blackbox.v"
NAMES_PER_LINE = 10


class NetlistError(Exception):
    pass


# Kit views

def read_kit_pins(path):
    pins = {}
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


def read_kit_directions(path):
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    directions = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S):
        name, body = match.group(1), match.group(3)
        directions[name] = {
            pin: kind for kind, pin in re.findall(r"\b(input|output|inout)\s+(\w+)\s*;", body)
        }
    if not directions:
        raise NetlistError(f"{path}: no module found")
    return directions


# Verilog reader

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=])
    """,
    re.X | re.S,
)


class Tokens:
    def __init__(self, text, source):
        self.source = source
        self.items = []
        position = 0
        line = 1
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                snippet = text[position:position + 20].split("\n")[0]
                raise NetlistError(f"{source}:{line}: unexpected text '{snippet}'")
            kind = match.lastgroup
            value = match.group()
            if kind not in ("space", "comment"):
                if kind == "escaped":
                    kind, value = "ident", value[1:]
                self.items.append((kind, value, line))
            line += value.count("\n")
            position = match.end()
        self.index = 0

    def peek(self):
        if self.index < len(self.items):
            return self.items[self.index]
        return ("end", "end of file", self.items[-1][2] if self.items else 1)

    def line(self):
        return self.peek()[2]

    def fail(self, message):
        raise NetlistError(f"{self.source}:{self.line()}: {message}")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            self.fail(f"file ends early, expected {value or kind}")
        if (kind and token[0] != kind) or (value and token[1] != value):
            self.fail(f"expected {value or kind}, found '{token[1]}'")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "punct":
            self.index += 1
            return True
        return False


def parse_constant(text, tokens):
    width, _, digits = text.partition("'")
    base = digits.lstrip("sS")[0].lower()
    digits = digits.lstrip("sS")[1:].replace("_", "")
    if base != "b":
        tokens.fail(f"constant {text} is not binary, write it with -nohex -nodec")
    width = int(width) if width else len(digits)
    digits = digits.rjust(width, "0")[-width:]
    return [("const", digit.lower()) for digit in digits]


class Module:
    def __init__(self, name):
        self.name = name
        self.header = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.assigns = []

    def declare(self, name, width_range, tokens):
        known = self.ranges.get(name, width_range)
        if known != width_range:
            tokens.fail(f"'{name}' is declared with two different ranges")
        self.ranges[name] = width_range

    def bits(self, name, tokens, select=None):
        if name not in self.ranges:
            tokens.fail(f"'{name}' is not declared")
        width_range = self.ranges[name]
        if width_range is None:
            if select is not None:
                tokens.fail(f"'{name}' is a scalar and cannot take a bit select")
            return [("net", name)]
        msb, lsb = width_range
        low, high = min(msb, lsb), max(msb, lsb)
        if select is None:
            select = width_range
        first, last = select
        for index in (first, last):
            if not low <= index <= high:
                tokens.fail(f"bit {index} is outside {name}[{msb}:{lsb}]")
        step = -1 if first > last else 1
        return [("net", f"{name}[{index}]") for index in range(first, last + step, step)]


def parse_range(tokens):
    if not tokens.accept("["):
        return None
    msb = int(tokens.take("number"))
    tokens.take("punct", ":")
    lsb = int(tokens.take("number"))
    tokens.take("punct", "]")
    return (msb, lsb)


def parse_expression(tokens, module):
    kind, value, _ = tokens.peek()
    if kind == "constant":
        tokens.take()
        return parse_constant(value, tokens)
    if kind == "punct" and value == "{":
        tokens.take()
        bits = parse_expression(tokens, module)
        while tokens.accept(","):
            bits += parse_expression(tokens, module)
        tokens.take("punct", "}")
        return bits
    if kind == "ident":
        name = tokens.take()
        if tokens.accept("["):
            first = int(tokens.take("number"))
            last = first
            if tokens.accept(":"):
                last = int(tokens.take("number"))
            tokens.take("punct", "]")
            return module.bits(name, tokens, (first, last))
        return module.bits(name, tokens)
    tokens.fail(f"expected a net, found '{value}'")


def parse_declaration(tokens, module, keyword):
    width_range = parse_range(tokens)
    while True:
        name = tokens.take("ident")
        module.declare(name, width_range, tokens)
        if keyword != "wire":
            if name not in module.header:
                tokens.fail(f"'{name}' is declared {keyword} but is not in the port list")
            module.directions[name] = keyword
        if not tokens.accept(","):
            break
    tokens.take("punct", ";")


def parse_instance(tokens, module, cell_type):
    line = tokens.line()
    name = tokens.take("ident")
    tokens.take("punct", "(")
    connections = {}
    if not tokens.accept(")"):
        while True:
            if tokens.peek()[1] != ".":
                tokens.fail(f"instance {name} needs named connections (.PIN(net))")
            tokens.take("punct", ".")
            pin = tokens.take("ident")
            tokens.take("punct", "(")
            bits = [] if tokens.peek()[1] == ")" else parse_expression(tokens, module)
            tokens.take("punct", ")")
            if pin in connections:
                tokens.fail(f"pin {pin} of instance {name} is connected twice")
            if len(bits) > 1:
                tokens.fail(f"pin {pin} of instance {name} gets {len(bits)} bits, expected one")
            connections[pin] = bits[0] if bits else None
            if not tokens.accept(","):
                break
        tokens.take("punct", ")")
    tokens.take("punct", ";")
    module.instances.append((cell_type, name, connections, line))


def parse_verilog(text, source):
    tokens = Tokens(text, source)
    modules = {}
    while tokens.peek()[0] != "end":
        tokens.take("ident", "module")
        module = Module(tokens.take("ident"))
        if module.name in modules:
            tokens.fail(f"module {module.name} is defined twice")
        tokens.take("punct", "(")
        if not tokens.accept(")"):
            while True:
                module.header.append(tokens.take("ident"))
                if not tokens.accept(","):
                    break
            tokens.take("punct", ")")
        tokens.take("punct", ";")
        while True:
            kind, value, line = tokens.peek()
            if kind == "end":
                tokens.fail(f"module {module.name} has no endmodule")
            if kind != "ident":
                tokens.fail(f"unexpected '{value}'")
            tokens.take()
            if value == "endmodule":
                break
            if value in ("input", "output", "inout", "wire"):
                parse_declaration(tokens, module, value)
            elif value == "assign":
                target = parse_expression(tokens, module)
                tokens.take("punct", "=")
                driver = parse_expression(tokens, module)
                tokens.take("punct", ";")
                if len(target) != len(driver):
                    raise NetlistError(f"{source}:{line}: assign of {len(driver)} bits to {len(target)}")
                module.assigns += [(left, right, line) for left, right in zip(target, driver)]
            elif value in ("module", "reg", "always", "initial", "parameter", "localparam"):
                raise NetlistError(f"{source}:{line}: '{value}' does not belong in a mapped netlist")
            else:
                parse_instance(tokens, module, value)
        missing = [name for name in module.header if name not in module.directions]
        if missing:
            raise NetlistError(f"{source}: module {module.name} gives no direction for {', '.join(missing)}")
        modules[module.name] = module
    if not modules:
        raise NetlistError(f"{source}: no module found")
    return modules


# Nets

def spice_name(bit_name):
    match = re.fullmatch(r"(.*)\[(\d+)\]", bit_name)
    if match:
        bit_name = f"{match.group(1)}_{match.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", bit_name)


class Names:
    def __init__(self):
        self.taken = set()

    def claim(self, name):
        candidate = name
        suffix = 1
        # ngspice folds case, so we compare names in lower case.
        while candidate.lower() in self.taken:
            suffix += 1
            candidate = f"{name}_{suffix}"
        self.taken.add(candidate.lower())
        return candidate


def port_bits(module):
    bits = {}
    for name in module.header:
        for _, bit in module.bits(name, None):
            bits[bit] = module.directions[name]
    return bits


class Union:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def build_subckt(module, kit_pins, kit_directions, source):
    ports = port_bits(module)
    expected = [name for name in PORT_ORDER if name not in SUPPLIES]
    by_spice = {spice_name(bit): bit for bit in ports}
    if len({name.lower() for name in by_spice}) != len(ports):
        raise NetlistError(f"{source}: two ports of {module.name} share one SPICE name")
    missing = [name for name in expected if name not in by_spice]
    extra = sorted(name for name in by_spice if name not in expected)
    if missing or extra:
        details = []
        if missing:
            details.append("missing " + " ".join(missing))
        if extra:
            details.append("unexpected " + " ".join(extra))
        raise NetlistError(f"{source}: ports of {module.name} differ from the fixed port list, " + ", ".join(details))

    # Assign aliases
    groups = Union()
    for target, driver, line in module.assigns:
        if target[0] == "const" or driver[0] == "const":
            raise NetlistError(
                f"{source}:{line}: assign with a constant, map constants to "
                f"{CELL_PREFIX}conb_1 (hilomap) before writing SPICE"
            )
        groups.join(target[1], driver[1])

    names = Names()
    for name in PORT_ORDER:
        names.claim(name)
    net_names = {}
    for bit in ports:
        root = groups.find(bit)
        if root in net_names:
            raise NetlistError(
                f"{source}: assign joins ports {net_names[root]} and {spice_name(bit)}, "
                "put a buffer between them"
            )
        net_names[root] = spice_name(bit)

    def net(bit):
        root = groups.find(bit)
        if root not in net_names:
            net_names[root] = names.claim(spice_name(root))
        return net_names[root]

    # Instances
    instance_names = Names()
    drivers = {}
    loads = {}
    for bit, direction in ports.items():
        if direction == "input":
            drivers.setdefault(net(bit), []).append(f"port {spice_name(bit)}")
        elif direction == "output":
            loads.setdefault(net(bit), []).append(f"port {spice_name(bit)}")
    lines = []
    for cell_type, name, connections, line in module.instances:
        where = f"{source}:{line}: instance {name}"
        if cell_type not in kit_pins:
            raise NetlistError(f"{where}: cell {cell_type} is not in the kit SPICE")
        if cell_type not in kit_directions:
            raise NetlistError(f"{where}: {cell_type} has no pin directions in the kit Verilog")
        pins = kit_pins[cell_type]
        unknown = [pin for pin in connections if pin not in pins]
        if unknown:
            raise NetlistError(f"{where}: {cell_type} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise NetlistError(f"{where}: supply pin {pin} is connected, expected an unpowered netlist")
                nodes.append(SUPPLY_PINS[pin])
                continue
            direction = kit_directions[cell_type].get(pin)
            if direction is None:
                raise NetlistError(f"{where}: {cell_type} pin {pin} has no direction in the kit Verilog")
            bit = connections.get(pin)
            if bit is None:
                if direction != "output":
                    raise NetlistError(f"{where}: {direction} pin {pin} is unconnected")
                nodes.append(names.claim(f"{spice_name(name)}_{pin}_nc"))
                continue
            if bit[0] == "const":
                raise NetlistError(
                    f"{where}: pin {pin} is tied to a constant, map constants to "
                    f"{CELL_PREFIX}conb_1 (hilomap) before writing SPICE"
                )
            node = net(bit[1])
            nodes.append(node)
            role = drivers if direction == "output" else loads
            role.setdefault(node, []).append(f"{name}.{pin}")
        label = instance_names.claim("X" + spice_name(name))
        lines.append(" ".join([label, *nodes, cell_type]))

    # Connectivity
    for node, sinks in loads.items():
        if node not in drivers:
            raise NetlistError(f"{source}: net {node} has no driver, it feeds {', '.join(sinks)}")
    for node, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"{source}: net {node} has {len(sources)} drivers, {', '.join(sources)}")

    return lines


def wrap(words):
    rows = [words[start:start + NAMES_PER_LINE] for start in range(0, len(words), NAMES_PER_LINE)]
    return [" ".join(rows[0])] + ["+ " + " ".join(row) for row in rows[1:]]


def write_spice(module_name, cell_lines, source, output):
    text = [
        f"* Generated by netlist_spice.py from {Path(source).name}, do not edit",
        "* Kit cell subcircuits of sky130_fd_sc_hd come from the caller",
        "",
        *wrap([".subckt", module_name, *PORT_ORDER]),
        *cell_lines,
        f".ends {module_name}",
        "",
    ]
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text("\n".join(text))
    partial.replace(output)


def kit_file(argument, relative):
    if argument:
        path = Path(argument)
    elif os.environ.get("PDK_ROOT"):
        path = Path(os.environ["PDK_ROOT"]) / relative
    else:
        raise NetlistError(f"PDK_ROOT is not set, give the path of {relative.name}")
    if not path.is_file():
        raise NetlistError(f"kit file {path} not found")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", help="mapped Verilog netlist")
    parser.add_argument("-o", "--output", help="SPICE file to write")
    parser.add_argument("--top", default="smidge8t_ctrl")
    parser.add_argument("--cells", help="kit cell SPICE, by default from PDK_ROOT")
    parser.add_argument("--cell-verilog", help="kit blackbox Verilog for pin directions, by default from PDK_ROOT")
    parser.add_argument("--ports", action="store_true", help="print the subcircuit port order and stop")
    args = parser.parse_args(argv)

    if args.ports:
        print(" ".join(PORT_ORDER))
        return 0
    if not args.netlist or not args.output:
        parser.error("a netlist and --output are needed")

    try:
        source = Path(args.netlist)
        if not source.is_file():
            raise NetlistError(f"netlist {source} not found")
        kit_pins = read_kit_pins(kit_file(args.cells, KIT_SPICE))
        kit_directions = read_kit_directions(kit_file(args.cell_verilog, KIT_BLACKBOX))
        modules = parse_verilog(source.read_text(), str(source))
        if args.top not in modules:
            raise NetlistError(f"{source}: module {args.top} not found")
        if len(modules) > 1:
            others = ", ".join(name for name in modules if name != args.top)
            raise NetlistError(f"{source}: netlist is not flat, it also defines {others}")
        lines = build_subckt(modules[args.top], kit_pins, kit_directions, str(source))
        write_spice(args.top, lines, source, Path(args.output))
    except NetlistError as error:
        print(f"netlist_spice.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
