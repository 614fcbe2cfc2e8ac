#!/usr/bin/env python3
"""Gate-level Verilog from Yosys to a SPICE subcircuit of ASAP7 kit cells."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
TIE_CELLS = {1: ("TIEHIx1_ASAP7_75t_R", "H"), 0: ("TIELOx1_ASAP7_75t_R", "L")}
WIRE_LOAD = "{cwire*wirescale*cscale}"
RESERVED_NETS = {"0", "gnd", "vdd", "vss", "eq"}
SHORT_RESISTANCE = 1.0
MIN_RESISTANCE = 1.0


class ConversionError(Exception):
    pass


@dataclass
class Port:
    name: str
    direction: str
    msb: int | None = None
    lsb: int | None = None

    def bits(self):
        if self.msb is None:
            return [(self.name, None)]
        step = 1 if self.msb >= self.lsb else -1
        return [(self.name, i) for i in range(self.lsb, self.msb + step, step)]


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    port_order: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


class NetMap:
    """Union-find over net names."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


# Verilog reader

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<ident>[A-Za-z_$][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{};:,.=])
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = TOKEN.match(text, position)
        if not match:
            raise ConversionError(f"unexpected text near {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            value = value[1:]
            kind = "ident"
        tokens.append((kind, value))
        position = match.end()
    return tokens


def literal_bits(text):
    width_text, _, rest = text.partition("'")
    if not rest:
        value = int(text)
        return [("const", (value >> i) & 1) for i in range(32)]
    base = rest.lstrip("sS")[0].lower()
    digits = rest.lstrip("sS")[1:].replace("_", "").lower()
    if any(ch in "xz?" for ch in digits):
        raise ConversionError(f"unknown or floating constant {text}")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(width_text) if width_text else 32
    return [("const", (value >> i) & 1) for i in range(width)]


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise ConversionError("unexpected end of netlist")
        value = self.tokens[self.index][1]
        if expected is not None and value != expected:
            raise ConversionError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def skip_statement(self):
        while self.take() != ";":
            pass

    def range_(self):
        self.take("[")
        msb = int(self.take())
        self.take(":")
        lsb = int(self.take())
        self.take("]")
        return msb, lsb

    def expression(self, module):
        """Bits of an expression, least significant first."""
        if self.peek() == "{":
            self.take("{")
            parts = [self.expression(module)]
            while self.peek() == ",":
                self.take(",")
                parts.append(self.expression(module))
            self.take("}")
            return [bit for part in reversed(parts) for bit in part]
        kind, value = self.tokens[self.index]
        self.index += 1
        if kind == "number":
            return literal_bits(value)
        if self.peek() == "[":
            self.take("[")
            high = int(self.take())
            low = high
            if self.peek() == ":":
                self.take(":")
                low = int(self.take())
            self.take("]")
            step = 1 if high >= low else -1
            return [("net", value, i) for i in range(low, high + step, step)]
        if value in module.ranges:
            msb, lsb = module.ranges[value]
            step = 1 if msb >= lsb else -1
            return [("net", value, i) for i in range(lsb, msb + step, step)]
        return [("net", value, None)]


def fit(bits, width):
    """Zero-extend or truncate an expression the way Verilog assigns it."""
    bits = list(bits[:width])
    return bits + [("const", 0)] * (width - len(bits))


def parse_verilog(text, top=None):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek() is not None:
        if parser.take() != "module":
            continue
        module = Module(parser.take())
        if parser.peek() == "(":
            parser.take("(")
            while parser.peek() != ")":
                value = parser.take()
                if value != ",":
                    module.port_order.append(value)
            parser.take(")")
        parser.take(";")
        parse_body(parser, module)
        modules[module.name] = module
    if not modules:
        raise ConversionError("no module found")
    if top is None:
        if len(modules) > 1:
            raise ConversionError("several modules, name the top one")
        return next(iter(modules.values()))
    if top not in modules:
        raise ConversionError(f"module {top} not found")
    return modules[top]


def parse_body(parser, module):
    while True:
        keyword = parser.take()
        if keyword == "endmodule":
            return
        if keyword in ("input", "output", "inout", "wire"):
            bounds = (None, None)
            if parser.peek() == "[":
                bounds = parser.range_()
            names = [parser.take()]
            while parser.peek() == ",":
                parser.take(",")
                names.append(parser.take())
            parser.take(";")
            for name in names:
                if bounds[0] is not None:
                    module.ranges[name] = bounds
                if keyword != "wire":
                    module.ports[name] = Port(name, keyword, *bounds)
        elif keyword == "assign":
            lhs = parser.expression(module)
            parser.take("=")
            rhs = parser.expression(module)
            parser.take(";")
            module.assigns.append((lhs, fit(rhs, len(lhs))))
        elif keyword in ("reg", "supply0", "supply1", "tri"):
            raise ConversionError(f"{keyword} in a gate-level netlist")
        elif parser.peek() not in (None, ";", "=", "(", "#"):
            instance = Instance(keyword, parser.take())
            parser.take("(")
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.take()
                parser.take("(")
                bits = [] if parser.peek() == ")" else parser.expression(module)
                parser.take(")")
                instance.pins[pin] = bits
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module.instances.append(instance)
        else:
            parser.skip_statement()


# Kit cell library

def logical_lines(text):
    """Join '+' continuations and drop comments and the '$' annotations of the kit."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = [word for word in stripped.split() if not word.startswith("$")]
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + " ".join(words[1:])
            continue
        lines.append(" ".join(words))
    return lines


def spice_number(text):
    units = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ConversionError(f"not a number: {text}")
    return float(match.group(1)) * units.get(match.group(2), 1.0)


@dataclass
class KitCell:
    name: str
    pins: list
    body: list


def read_kit(path):
    cells = {}
    text = Path(path).read_text()
    header = []
    for raw in text.splitlines():
        if not raw.startswith("*"):
            break
        header.append(raw)
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = KitCell(words[1], words[2:], [])
        elif keyword == ".ends":
            cells[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    return cells, header


def node_count(words):
    kind = words[0][0].lower()
    if kind in ("r", "c"):
        return 2
    if kind == "m":
        return 4
    if kind == "x":
        return len(words) - 2
    raise ConversionError(f"unexpected element {words[0]} in the kit netlist")


def short_small_resistors(cell, threshold):
    """Merge the nodes of every resistor under the threshold into one.

    The kit extraction keeps resistors down to 10 micro-ohm, and their huge
    conductances stall Newton at the default abstol (a flop then needs tens of
    iterations a time step). A resistor between two cell pins cannot be merged
    and is kept at MIN_RESISTANCE or above.
    """
    nets = NetMap()
    ports = {pin.lower() for pin in cell.pins}
    elements = [line.split() for line in cell.body]
    for words in elements:
        if words[0][0].lower() != "r" or spice_number(words[3]) >= threshold:
            continue
        first, second = nets.find(words[1].lower()), nets.find(words[2].lower())
        if first in ports and second in ports:
            continue
        if second in ports:
            nets.union(first, second)
        else:
            nets.union(second, first)
    body = []
    for words in elements:
        count = node_count(words)
        nodes = [nets.find(node.lower()) for node in words[1:1 + count]]
        kind = words[0][0].lower()
        if kind in ("r", "c") and nodes[0] == nodes[1]:
            continue
        if kind == "r" and spice_number(words[3]) < MIN_RESISTANCE:
            words[3] = f"{MIN_RESISTANCE:g}"
        body.append(" ".join([words[0]] + nodes + words[1 + count:]))
    return KitCell(cell.name, cell.pins, body)


def merge_parallel_capacitors(cell):
    """Sum the capacitors that share both nodes into the first of them.

    With the resistors shorted, most of a cell's extracted capacitors land in
    parallel on a few nets (1,429 become 197 in the cells ser16to8 uses).
    """
    merged = {}
    body = []
    for line in cell.body:
        words = line.split()
        if words[0][0].lower() != "c" or len(words) != 4:
            body.append(words)
            continue
        key = frozenset((words[1], words[2]))
        if key in merged:
            merged[key][3] += spice_number(words[3])
            continue
        words[3] = spice_number(words[3])
        merged[key] = words
        body.append(words)
    lines = [" ".join(words[:3] + [f"{words[3]:.6g}"]) if words[0][0].lower() == "c" and len(words) == 4
             else " ".join(words) for words in body]
    return KitCell(cell.name, cell.pins, lines)


def convert_element(line):
    """Rename M devices to N for OSDI, drop W and scale parasitics by the corner."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "m":
        words[0] = "N" + words[0][1:]
        words = [word for word in words if not word.lower().startswith("w=")]
    elif kind in ("r", "c") and len(words) == 4:
        scale = "rscale" if kind == "r" else "cscale"
        words[3] = f"{{{spice_number(words[3]):.6g}*{scale}}}"
    return " ".join(words)


def flatten(cells, name):
    """Inline the parasitic subcircuits of a kit cell into the cell itself."""
    cell = cells[name]
    body = []
    for index, line in enumerate(cell.body):
        words = line.split()
        if words[0][0].lower() != "x":
            body.append(line)
            continue
        child = flatten(cells, words[-1])
        mapping = dict(zip((pin.lower() for pin in child.pins), words[1:-1]))
        prefix = f"p{index}_"
        for child_line in child.body:
            parts = child_line.split()
            count = node_count(parts)
            nodes = [mapping.get(node.lower(), prefix + node) for node in parts[1:1 + count]]
            element = parts[0][0] + prefix + parts[0][1:]
            body.append(" ".join([element] + nodes + parts[1 + count:]))
    return KitCell(cell.name, cell.pins, body)


def write_cells(cells, header, names, kit_path, threshold=SHORT_RESISTANCE, merge=False):
    for name in names:
        if name not in cells:
            raise ConversionError(f"cell {name} is not in the kit netlist")
    lines = header + [
        "",
        f"* ASAP7 cells copied from {kit_path}.",
        "* Parasitic subcircuits inlined, M devices renamed to N for the OSDI model,",
        f"* W dropped, resistors under {threshold:g} ohm shorted, R and C scaled by rscale and cscale.",
    ]
    if merge:
        lines.append("* Capacitors in parallel merged into one.")
    lines.append("")
    for name in sorted(names):
        cell = short_small_resistors(flatten(cells, name), threshold)
        if merge:
            cell = merge_parallel_capacitors(cell)
        lines.append(f".subckt {name} {' '.join(cell.pins)}")
        lines.extend(convert_element(line) for line in cell.body)
        lines.append(".ends")
        lines.append("")
    return "\n".join(lines)


def cells_in_deck(text, cells):
    used = set()
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].lower() == "x":
            candidates = [word for word in words[1:] if "=" not in word]
            if candidates and candidates[-1] in cells:
                used.add(candidates[-1])
    return used


# Net naming

def port_base_name(name):
    for suffix, replacement in (("_ni", "_n"), ("_no", "_n"), ("_io", ""), ("_i", ""), ("_o", "")):
        if name.endswith(suffix):
            return name[: -len(suffix)] + replacement
    return name


def sanitize(name, index):
    text = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"
    if index is not None:
        text += f"_{index}"
    if text[0].isdigit():
        text = "n" + text
    return text


def build_subckt(module, cells, subckt_name):
    nets = NetMap()
    for lhs, rhs in module.assigns:
        for left, right in zip(lhs, rhs):
            nets.union(left, right)

    # Port names
    port_names = {}
    inputs = set()
    for name in module.port_order:
        port = module.ports[name]
        base = port_base_name(name)
        for bit in port.bits():
            spice = base if bit[1] is None else f"{base}{bit[1]}"
            key = nets.find(("net",) + bit)
            if key in port_names:
                raise ConversionError(f"ports {port_names[key]} and {spice} are shorted")
            port_names[key] = spice
            if port.direction == "input":
                inputs.add(spice)
    port_list = [port_names[nets.find(("net",) + bit)]
                 for name in module.port_order for bit in module.ports[name].bits()]

    # Constants tied to ports need a driver
    constant_ports = {}
    for key, spice in port_names.items():
        for value in (0, 1):
            if nets.find(("const", value)) == key:
                constant_ports[spice] = value

    used_names = set(port_list) | RESERVED_NETS
    internal_names = {}

    def net_name(bit):
        key = nets.find(bit)
        if key in port_names:
            return port_names[key]
        if key[0] == "const":
            return "vdd" if key[1] else "vss"
        for value in (0, 1):
            if nets.find(("const", value)) == key:
                return "vdd" if value else "vss"
        if key not in internal_names:
            base = sanitize(key[1], key[2])
            candidate = base
            suffix = 1
            while candidate.lower() in used_names:
                candidate = f"n_{base}" if suffix == 1 else f"n_{base}_{suffix}"
                suffix += 1
            used_names.add(candidate.lower())
            internal_names[key] = candidate
        return internal_names[key]

    lines = [f".subckt {subckt_name} vdd vss {' '.join(port_list)}"]
    loaded = set()
    used_cells = set()

    for instance in module.instances:
        if instance.cell not in cells:
            raise ConversionError(f"{instance.name}: cell {instance.cell} is not in the kit netlist")
        kit = cells[instance.cell]
        used_cells.add(instance.cell)
        connections = []
        for pin in kit.pins:
            if pin.upper() in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin.upper()])
                continue
            bits = instance.pins.get(pin)
            if not bits:
                dangling = f"{sanitize(instance.name, None)}_{pin.lower()}_open"
                connections.append(dangling)
                loaded.add(dangling)
                continue
            if len(bits) != 1:
                raise ConversionError(f"{instance.name}.{pin} is {len(bits)} bits wide")
            connections.append(net_name(bits[0]))
        unknown = set(instance.pins) - set(kit.pins)
        if unknown:
            raise ConversionError(f"{instance.name}: no pin {', '.join(sorted(unknown))} on {instance.cell}")
        lines.append(f"X{sanitize(instance.name, None)} {' '.join(connections)} {instance.cell}")
        loaded.update(connections)

    for spice, value in sorted(constant_ports.items()):
        cell, pin = TIE_CELLS[value]
        kit = cells[cell]
        used_cells.add(cell)
        connections = [SUPPLY_PINS.get(p.upper(), spice if p == pin else None) for p in kit.pins]
        lines.append(f"Xtie_{spice} {' '.join(connections)} {cell}")
        loaded.add(spice)

    # Wire load on every net driven inside the block
    for net in sorted(loaded - inputs - {"vdd", "vss"}, key=natural_key):
        lines.append(f"Cw_{net} {net} vss {WIRE_LOAD}")

    lines.append(".ends")
    return "\n".join(lines) + "\n", used_cells, port_list


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from write_verilog -noattr")
    parser.add_argument("--kit", required=True, help="kit cell netlist with parasitics (.sp)")
    parser.add_argument("--out", required=True, help="SPICE subcircuit to write")
    parser.add_argument("--cells-out", required=True, help="copy of the kit cells in use")
    parser.add_argument("--top", help="top module, when the netlist holds several")
    parser.add_argument("--name", help="subcircuit name, the module name by default")
    parser.add_argument("--deck", action="append", default=[],
                        help="other SPICE file whose kit cells are copied too")
    parser.add_argument("--short-below", type=float, default=SHORT_RESISTANCE, metavar="OHMS",
                        help="short kit parasitic resistors under this value")
    parser.add_argument("--merge-capacitors", action="store_true",
                        help="merge kit parasitic capacitors that share both nodes")
    args = parser.parse_args(argv)

    try:
        module = parse_verilog(Path(args.netlist).read_text(), args.top)
        cells, header = read_kit(args.kit)
        subckt, used, _ = build_subckt(module, cells, args.name or module.name)
        for deck in args.deck:
            used |= cells_in_deck(Path(deck).read_text(), cells)
        library = write_cells(cells, header, sorted(used), args.kit, args.short_below,
                              args.merge_capacitors)
    except ConversionError as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    title = f"* {args.name or module.name}, synthesised from {Path(args.netlist).name} onto ASAP7 cells\n"
    Path(args.out).write_text(title + subckt)
    Path(args.cells_out).write_text(library + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
