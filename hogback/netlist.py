# ----------------------------------------------------------------------------
# netlist.py  gate-level Verilog to a SPICE subcircuit
# ----------------------------------------------------------------------------
"""Conversion of a Yosys gate-level netlist into one SPICE .subckt.

Only the subset that Yosys's write_verilog emits for a mapped, flattened
design is accepted: port and wire declarations, cell instances with named
connections, and plain net-to-net assigns. Anything else fails loudly.
"""

import argparse
import os
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vdd", "vss")

# Wire load estimate
# A placed block of this size routes a net in about 15 um plus 10 um for
# each pin on it, on met1 and met2 at about 0.15 fF/um with fringe.
WIRE_BASE_UM = 15.0
WIRE_PER_PIN_UM = 10.0
WIRE_FF_PER_UM = 0.15


class NetlistError(ValueError):
    pass


# ============================================================================
# Kit cell ports
# ============================================================================
def spice_lines(text):
    """Lines of a SPICE netlist with each '+' continuation joined to its line."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_cell_ports(path):
    """Port order of every .subckt in a SPICE library, keyed by cell name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}") from None

    cells = {}
    for line in spice_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = ports
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def read_outputs(path):
    """Output pins of every cell in a Liberty file, keyed by cell name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read Liberty file {path}: {error}") from None

    outputs, cell, pin = {}, None, None
    pattern = re.compile(r'\b(cell|pg_pin|pin)\s*\(\s*"?([\w$]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?')
    for match in pattern.finditer(text):
        group, name, direction = match.groups()
        if group == "cell":
            cell, pin = name, None
            outputs[cell] = set()
        elif group == "pin":
            pin = name
        elif group == "pg_pin":
            pin = None
        elif cell and pin and direction == "output":
            outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"no cell found in {path}")
    return outputs


# ============================================================================
# Verilog reader
# ============================================================================
TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<number>\d+'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
      | (?P<word>[A-Za-z_$][A-Za-z0-9_$]*)
      | (?P<integer>\d+)
      | (?P<symbol>[()\[\]{}.,;:=])
    )""",
    re.VERBOSE,
)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def tokenize(text):
    tokens = []
    for number, line in enumerate(strip_comments(text).splitlines(), 1):
        position = 0
        while position < len(line):
            if line[position:].strip() == "":
                break
            match = TOKEN.match(line, position)
            if not match or match.end() == position:
                raise NetlistError(f"line {number}: cannot parse {line[position:].strip()!r}")
            kind = match.lastgroup
            value = match.group(kind)
            if kind == "escaped":
                value = value[1:]
            tokens.append((kind, value, number))
            position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None, self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.index]

    def next(self):
        token = self.peek()
        if token[0] is None:
            raise NetlistError(f"line {token[2]}: unexpected end of file")
        self.index += 1
        return token

    def expect(self, value):
        kind, got, line = self.next()
        if got != value:
            raise NetlistError(f"line {line}: expected {value!r}, found {got!r}")

    def name(self):
        kind, value, line = self.next()
        if kind not in ("word", "escaped"):
            raise NetlistError(f"line {line}: expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value, line = self.next()
        if kind != "integer":
            raise NetlistError(f"line {line}: expected an integer, found {value!r}")
        return int(value)

    def net(self):
        """One bit of a net, as 'name' or 'name[index]'."""
        kind, value, line = self.peek()
        if kind == "number":
            raise NetlistError(f"line {line}: constant {value} must be mapped to a tie cell")
        if value == "{":
            raise NetlistError(f"line {line}: concatenations are not supported")
        base = self.name()
        if self.peek()[1] == "[":
            self.next()
            index = self.integer()
            if self.peek()[1] == ":":
                raise NetlistError(f"line {line}: part-select {base}[{index}:...] is not supported")
            self.expect("]")
            return f"{base}[{index}]"
        return base


def declared_bits(parser):
    """Bits named by one input, output or wire declaration."""
    msb = lsb = None
    if parser.peek()[1] == "[":
        parser.next()
        msb = parser.integer()
        parser.expect(":")
        lsb = parser.integer()
        parser.expect("]")
    names = [parser.name()]
    while parser.peek()[1] == ",":
        parser.next()
        names.append(parser.name())
    parser.expect(";")
    if msb is None:
        return names, {name: [name] for name in names}
    step = 1 if lsb >= msb else -1
    indices = range(msb, lsb + step, step)
    return names, {name: [f"{name}[{index}]" for index in indices] for name in names}


def parse_verilog(text, top=None):
    """Return (name, port order, direction and bits of each port, instances, aliases)."""
    parser = Parser(tokenize(text))
    modules = {}

    while parser.peek()[0] is not None:
        kind, value, line = parser.next()
        if value != "module":
            raise NetlistError(f"line {line}: expected 'module', found {value!r}")
        name = parser.name()
        if name in modules:
            raise NetlistError(f"line {line}: module {name} defined twice")

        order = []
        if parser.peek()[1] == "(":
            parser.next()
            while parser.peek()[1] != ")":
                order.append(parser.name())
                if parser.peek()[1] == ",":
                    parser.next()
            parser.next()
        parser.expect(";")

        ports, wires, instances, aliases = {}, set(), [], []
        while True:
            kind, value, line = parser.next()
            if value == "endmodule":
                break
            if value in ("input", "output"):
                names, bits = declared_bits(parser)
                for port in names:
                    ports[port] = (value, bits[port])
            elif value == "wire":
                names, bits = declared_bits(parser)
                for wire in names:
                    wires.update(bits[wire])
            elif value == "assign":
                left = parser.net()
                parser.expect("=")
                right = parser.net()
                parser.expect(";")
                aliases.append((left, right, line))
            elif kind in ("word", "escaped"):
                cell = value
                instance = parser.name()
                parser.expect("(")
                pins = {}
                while parser.peek()[1] != ")":
                    parser.expect(".")
                    pin = parser.name()
                    parser.expect("(")
                    if parser.peek()[1] == ")":
                        raise NetlistError(f"line {line}: pin {pin} of {instance} is unconnected")
                    if pin in pins:
                        raise NetlistError(f"line {line}: pin {pin} of {instance} connected twice")
                    pins[pin] = parser.net()
                    parser.expect(")")
                    if parser.peek()[1] == ",":
                        parser.next()
                parser.next()
                parser.expect(";")
                instances.append((cell, instance, pins, line))
            else:
                raise NetlistError(f"line {line}: cannot parse statement starting {value!r}")

        for port in order:
            if port not in ports:
                raise NetlistError(f"module {name}: port {port} has no direction")
        modules[name] = (order, ports, instances, aliases)

    if not modules:
        raise NetlistError("no module found")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"several modules ({', '.join(modules)}), name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    return (top,) + modules[top]


# ============================================================================
# Net naming
# ============================================================================
def spice_name(bit):
    name = re.sub(r"\[(\d+)\]$", r"_\1", bit)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nets:
    """Union of nets joined by assigns, each class named after its port."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, left, right, line):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        if left in self.ports and right in self.ports:
            raise NetlistError(f"line {line}: ports {left} and {right} are shorted by an assign")
        if right in self.ports:
            left, right = right, left
        self.parent[right] = left


# ============================================================================
# Conversion
# ============================================================================
def convert(verilog_text, cells, port_order=None, top=None, source="netlist", outputs=None):
    """SPICE text of the top module.

    An unconnected pin is an error unless outputs (from read_outputs) lists it
    as an output of its cell, in which case it gets a node of its own.
    """
    name, order, ports, instances, aliases = parse_verilog(verilog_text, top)

    port_bits = []
    for port in order:
        port_bits.extend(ports[port][1])
    if port_order is not None:
        if sorted(port_order) != sorted(port_bits):
            missing = sorted(set(port_bits) - set(port_order))
            extra = sorted(set(port_order) - set(port_bits))
            raise NetlistError(f"port list differs from the module: missing {missing}, extra {extra}")
        port_bits = list(port_order)

    nets = Nets(port_bits)
    for left, right, line in aliases:
        nets.join(left, right, line)

    names = {}
    def node(bit):
        root = nets.find(bit)
        name = spice_name(root)
        if name.lower() in SUPPLIES and root not in nets.ports:
            raise NetlistError(f"net {root} clashes with a supply name")
        owner = names.setdefault(name, root)
        if owner != root:
            raise NetlistError(f"nets {owner} and {root} both map to SPICE node {name}")
        return name

    for bit in port_bits:
        node(bit)

    driven = set()
    lines = []
    pins_on = {}
    seen = set()
    for cell, instance, pins, line in instances:
        if cell not in cells:
            raise NetlistError(f"line {line}: cell {cell} of {instance} is not in the kit library")
        label = "X" + spice_name(instance)
        if label.lower() in seen:
            raise NetlistError(f"line {line}: instance name {label} used twice")
        seen.add(label.lower())
        for pin in pins:
            if pin not in cells[cell]:
                raise NetlistError(f"line {line}: {cell} has no pin {pin}")
        nodes = []
        for pin in cells[cell]:
            if pin in POWER:
                if pin in pins:
                    raise NetlistError(f"line {line}: supply pin {pin} of {instance} is connected in Verilog")
                nodes.append(POWER[pin])
            elif pin in pins:
                nodes.append(node(pins[pin]))
                driven.add(nets.find(pins[pin]))
            elif outputs is not None and pin in outputs.get(cell, ()):
                nodes.append(node(f"{instance}.{pin}"))
            else:
                raise NetlistError(f"line {line}: pin {pin} of {instance} ({cell}) is unconnected")
        lines.append(" ".join([label] + nodes + [cell]))
        for node_name in nodes:
            if node_name not in SUPPLIES:
                pins_on[node_name] = pins_on.get(node_name, 0) + 1

    for bit in port_bits:
        if nets.find(bit) not in driven:
            raise NetlistError(f"port {bit} reaches no cell")

    # The kit's cell netlists carry no wiring, and without it ngspice has been
    # seen to flip a flop between clock edges, so every net gets an estimate
    # from the pins on it (pins_on, counted above).
    wires = [f"Cw_{node_name} {node_name} vss {wire_load_ff(count):g}f"
             for node_name, count in sorted(pins_on.items())]

    subckt_ports = [spice_name(bit) for bit in port_bits]
    head = [
        f"* {name}.spice  generated by hogback/netlist.py from {source}",
        "* Do not edit: rebuild it from the RTL with make seq.",
        "",
        wrap(f".subckt {name} vdd vss " + " ".join(subckt_ports)),
    ]
    return "\n".join(head + lines + ["", "* wire estimates"] + wires + [f".ends {name}", ""])


def wire_load_ff(pins):
    return round(WIRE_FF_PER_UM * (WIRE_BASE_UM + WIRE_PER_PIN_UM * pins), 2)


def wrap(line, width=78):
    words = line.split()
    rows, row = [], words[0]
    for word in words[1:]:
        if len(row) + 1 + len(word) > width:
            rows.append(row)
            row = "+ " + word
        else:
            row += " " + word
    rows.append(row)
    return "\n".join(rows)


# ============================================================================
# Command line
# ============================================================================
def kit_file(relative):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd", relative)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a gate-level Verilog netlist to a SPICE subcircuit.")
    parser.add_argument("verilog")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top")
    parser.add_argument("--ports", help="subcircuit port order after vdd vss, separated by spaces")
    parser.add_argument("--cells", default=kit_file("spice/sky130_fd_sc_hd.spice"), help="kit SPICE library of the cells")
    parser.add_argument("--liberty", default=kit_file("lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
                        help="Liberty file naming the output pins that may be left open")
    args = parser.parse_args(argv)

    try:
        text = open(args.verilog).read()
    except OSError as error:
        raise NetlistError(f"cannot read {args.verilog}: {error}") from None
    cells = read_cell_ports(args.cells)
    order = args.ports.split() if args.ports else None
    outputs = read_outputs(args.liberty)
    spice = convert(text, cells, order, args.top, source=args.verilog, outputs=outputs)

    with open(args.output, "w") as handle:
        handle.write(spice)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"netlist.py: {error}")
