import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SUPPLIES = ("VDD", "VSS")

TOKEN = re.compile(r"""
    (?P<space>[ \t\r]+)
  | (?P<newline>\n)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<symbol>[()\[\]{}.,;:=#])
""", re.VERBOSE | re.DOTALL)

DIRECTIONS = ("input", "output", "inout")


class NetlistError(Exception):
    pass


# KIT CELLS
def read_kit_cells(path):
    """Pin order of every .subckt in the kit's SPICE, as the kit writes it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's cells: {error}")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt in {path}")
    return cells


# VERILOG
def tokenize(text):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind in ("name", "escaped", "number", "symbol"):
            if kind == "escaped":
                value = value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n") if kind in ("newline", "comment") else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "end of file", self.tokens[-1][2] if self.tokens else 1)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end" or (value and token[1] != value) or (kind and token[0] not in kind):
            wanted = repr(value) if value else "a name"
            raise NetlistError(f"line {token[2]}: expected {wanted}, found {token[1]!r}")
        self.index += 1
        return token

    def name(self):
        return self.take(kind=("name", "escaped"))

    def skip_to_semicolon(self):
        while self.peek()[1] != ";":
            self.take(kind=("name", "escaped", "number", "symbol"))
        self.take(";")

    def range(self):
        self.take("[")
        msb = int(self.take(kind=("number",))[1])
        self.take(":")
        lsb = int(self.take(kind=("number",))[1])
        self.take("]")
        step = -1 if msb >= lsb else 1
        return list(range(msb, lsb + step, step))

    def modules(self):
        modules = []
        while self.peek()[0] != "end":
            keyword = self.take(kind=("name",))
            if keyword[1] != "module":
                raise NetlistError(f"line {keyword[2]}: expected 'module', found {keyword[1]!r}")
            modules.append(self.module())
        return modules

    def module(self):
        module = {"name": self.name()[1], "ports": [], "nets": {}, "directions": {}, "instances": []}
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                module["ports"].append(self.name()[1])
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while True:
            token = self.peek()
            if token[1] == "endmodule":
                self.take("endmodule")
                return module
            if token[0] != "name" and token[0] != "escaped":
                raise NetlistError(f"line {token[2]}: unexpected {token[1]!r}")
            if token[1] in DIRECTIONS or token[1] == "wire":
                self.declaration(module)
            elif token[1] == "assign":
                raise NetlistError(f"line {token[2]}: assign is not supported, a buffer cell must "
                                   "drive the net in synthesis")
            else:
                self.instance(module)

    def declaration(self, module):
        keyword = self.take(kind=("name",))[1]
        bits = self.range() if self.peek()[1] == "[" else None
        while True:
            token = self.name()
            if keyword in DIRECTIONS:
                module["directions"][token[1]] = keyword
            known = module["nets"].get(token[1], "unset")
            if known != "unset" and known != bits:
                raise NetlistError(f"line {token[2]}: {token[1]} is declared twice with other widths")
            module["nets"][token[1]] = bits
            if self.peek()[1] != ",":
                break
            self.take(",")
        self.take(";")

    def instance(self, module):
        cell = self.name()
        if self.peek()[1] == "#":
            raise NetlistError(f"line {cell[2]}: parameters on {cell[1]} are not supported")
        name = self.name()
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            net = self.net(cell, name, pin)
            self.take(")")
            if pin[1] in pins:
                raise NetlistError(f"line {pin[2]}: pin {pin[1]} of {name[1]} is connected twice")
            pins[pin[1]] = net
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module["instances"].append({"cell": cell[1], "name": name[1], "pins": pins, "line": cell[2]})

    def net(self, cell, name, pin):
        token = self.peek()
        where = f"line {token[2]}: pin {pin[1]} of {name[1]} ({cell[1]})"
        if token[1] == ")":
            raise NetlistError(f"{where} is unconnected")
        if token[0] == "number":
            raise NetlistError(f"{where} is tied to the constant {token[1]}, which needs a tie cell")
        if token[1] == "{":
            raise NetlistError(f"{where} takes a concatenation, which is not supported")
        net = self.name()
        bit = None
        if self.peek()[1] == "[":
            self.take("[")
            bit = int(self.take(kind=("number",))[1])
            self.take("]")
        return (net[1], bit, net[2])


# SPICE
def node_name(net, bit):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return name if bit is None else f"{name}_{bit}"


def to_spice(module, cells, supplies, order=None):
    nodes = {}

    def node(net, bit, line):
        if net not in module["nets"]:
            raise NetlistError(f"line {line}: net {net} is not declared")
        width = module["nets"][net]
        if bit is None and width is not None:
            raise NetlistError(f"line {line}: the vector {net} is connected to a single pin")
        if bit is not None and (width is None or bit not in width):
            raise NetlistError(f"line {line}: {net}[{bit}] is not a declared bit")
        name = node_name(net, bit)
        if nodes.setdefault(name, (net, bit)) != (net, bit):
            raise NetlistError(f"line {line}: {net} and {nodes[name][0]} both become node {name}")
        return name

    # A placed and routed netlist lists its ports in its own order, and the
    # decks connect the subcircuit by position.
    if order is not None:
        if sorted(order) != sorted(module["ports"]):
            raise NetlistError(f"the port order {' '.join(order)} does not name exactly the ports "
                               f"of {module['name']} ({' '.join(module['ports'])})")
        module = dict(module, ports=list(order))

    ports = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} of {module['name']} has no direction")
        width = module["nets"][port]
        for bit in (width if width is not None else [None]):
            ports.append(node(port, bit, 0))
    for supply in supplies:
        if supply in nodes:
            raise NetlistError(f"the supply {supply} is also a net of {module['name']}")

    lines = [f".subckt {module['name']} {' '.join(ports + list(supplies))}"]
    names = set()
    for instance in module["instances"]:
        cell, where = instance["cell"], f"line {instance['line']}: {instance['name']}"
        if cell not in cells:
            raise NetlistError(f"{where}: the kit has no cell {cell}")
        kit_pins = cells[cell]
        for pin in instance["pins"]:
            if pin not in kit_pins or pin in KIT_SUPPLIES:
                raise NetlistError(f"{where}: {cell} has no signal pin {pin}")
        connected = []
        for pin in kit_pins:
            if pin in KIT_SUPPLIES:
                connected.append(supplies[KIT_SUPPLIES.index(pin)])
            elif pin in instance["pins"]:
                connected.append(node(*instance["pins"][pin]))
            else:
                raise NetlistError(f"{where}: pin {pin} of {cell} is unconnected")
        name = "X" + node_name(instance["name"], None)
        if name in names:
            raise NetlistError(f"{where}: a second instance named {name}")
        names.add(name)
        lines.append(f"{name} {' '.join(connected)} {cell}")
    lines.append(f".ends {module['name']}")
    return "\n".join(lines) + "\n"


def convert(verilog_path, cells_path, supplies, order=None):
    try:
        text = Path(verilog_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the netlist: {error}")
    modules = Parser(tokenize(text)).modules()
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    return to_spice(modules[0], read_kit_cells(cells_path), supplies, order)


def main():
    parser = argparse.ArgumentParser(description="Gate-level Verilog to a SPICE subcircuit of kit cells")
    parser.add_argument("verilog")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cells", help="the kit's standard-cell SPICE (default: from PDK_ROOT)")
    parser.add_argument("--supplies", nargs=2, default=["dvdd", "vss"], metavar=("POWER", "GROUND"))
    parser.add_argument("--ports", nargs="+", metavar="PORT",
                        help="the subcircuit's port order (default: the module's)")
    arguments = parser.parse_args()

    cells = arguments.cells
    if cells is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("verilog_spice: PDK_ROOT is not set, and no --cells was given")
        cells = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

    try:
        spice = convert(arguments.verilog, cells, tuple(arguments.supplies), arguments.ports)
    except NetlistError as error:
        sys.exit(f"verilog_spice: {arguments.verilog}: {error}")
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(spice)


if __name__ == "__main__":
    main()
