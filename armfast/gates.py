import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")
TIE_CELLS = {"0": ("sg13g2_tielo", "tie_low"), "1": ("sg13g2_tiehi", "tie_high")}

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[\[\]():;,.{}=])
  | (?P<other>\S)
""", re.VERBOSE)


class GatesError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict          # pin -> net bit, '' where left open
    line: int


@dataclass
class Module:
    name: str
    ports: list                                   # bits in header order, buses LSB first
    directions: dict = field(default_factory=dict)
    wires: set = field(default_factory=set)
    assigns: list = field(default_factory=list)   # (left bit, right bit or constant, line)
    instances: list = field(default_factory=list)


# CELL PORTS
def cell_ports(text):
    """Subcircuit name -> port list, in the order of the .subckt lines."""
    cells = {}
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    return cells


# VERILOG
def tokens(text):
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            kind = match.lastgroup
            value = match.group(kind)
            if kind == "other":
                raise GatesError(f"line {number}: unexpected character {value!r}")
            if kind == "escaped":
                kind, value = "name", value[1:]
            result.append((kind, value, number))
    return result


def statements(text):
    statement = []
    for token in tokens(text):
        statement.append(token)
        if token[:2] == ("symbol", ";") or token[:2] == ("name", "endmodule"):
            yield statement
            statement = []
    if statement:
        raise GatesError(f"line {statement[0][2]}: statement without its ';'")


def constant(value, line):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdD])([0-9a-fA-F_]+)", value)
    if not match or value.lower().count("x") or value.lower().count("z"):
        raise GatesError(f"line {line}: constant {value!r} is not a plain number")
    width, base, digits = match.groups()
    number = int(digits.replace("_", ""), {"b": 2, "h": 16, "d": 10}[base.lower()])
    if width and int(width) != 1:
        raise GatesError(f"line {line}: constant {value!r} is wider than one bit")
    if number > 1:
        raise GatesError(f"line {line}: constant {value!r} does not fit in one bit")
    return str(number)


class Reader:
    def __init__(self, statement):
        self.items = statement
        self.position = 0

    @property
    def line(self):
        return self.items[min(self.position, len(self.items) - 1)][2]

    def peek(self):
        return self.items[self.position][1] if self.position < len(self.items) else None

    def take(self, expected=None, kind=None):
        if self.position >= len(self.items):
            raise GatesError(f"line {self.line}: statement ends early")
        token_kind, value, line = self.items[self.position]
        if expected is not None and value != expected:
            raise GatesError(f"line {line}: expected {expected!r}, found {value!r}")
        if kind is not None and token_kind != kind:
            raise GatesError(f"line {line}: expected a {kind}, found {value!r}")
        self.position += 1
        return value

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = int(self.take(kind="number"))
        self.take(":")
        low = int(self.take(kind="number"))
        self.take("]")
        return high, low

    def bit(self, module):
        """One net bit or a one-bit constant, as '0' or '1'."""
        kind, value, line = self.items[self.position]
        if kind == "number":
            self.position += 1
            return constant(value, line)
        name = self.take(kind="name")
        if self.peek() == "[":
            self.take("[")
            index = self.take(kind="number")
            self.take("]")
            name = f"{name}[{index}]"
        if name not in module.wires:
            raise GatesError(f"line {line}: net {name!r} is not declared as a single bit")
        return name


def bits(name, width):
    if width is None:
        return [name]
    high, low = width
    step = 1 if high >= low else -1
    return [f"{name}[{index}]" for index in sorted(range(low, high + step, step))]


def parse(text):
    module = None
    names = []
    for statement in statements(text):
        reader = Reader(statement)
        keyword = reader.take()
        if keyword == "module":
            if module is not None:
                raise GatesError(f"line {reader.line}: only one module a netlist")
            module = Module(reader.take(kind="name"), [])
            reader.take("(")
            while reader.peek() != ")":
                names.append(reader.take(kind="name"))
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            continue
        if module is None:
            raise GatesError(f"line {reader.line}: {keyword!r} outside a module")
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "wire"):
            width = reader.range()
            while True:
                name = reader.take(kind="name")
                for bit in bits(name, width):
                    if keyword == "wire":
                        module.wires.add(bit)
                    else:
                        if bit in module.directions:
                            raise GatesError(f"line {reader.line}: port {bit!r} declared twice")
                        module.directions[bit] = keyword
                        module.wires.add(bit)
                if reader.take() == ";":
                    break
        elif keyword == "assign":
            left = reader.bit(module)
            if left in ("0", "1"):
                raise GatesError(f"line {reader.line}: assign to a constant")
            reader.take("=")
            right = reader.bit(module)
            reader.take(";")
            module.assigns.append((left, right, reader.line))
        elif keyword in ("inout", "reg", "always", "initial", "parameter", "localparam"):
            raise GatesError(f"line {reader.line}: {keyword!r} has no place in a gate netlist")
        else:
            name = reader.take(kind="name")
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.take(kind="name")
                if pin in pins:
                    raise GatesError(f"line {reader.line}: pin {pin!r} of {name!r} connected twice")
                reader.take("(")
                pins[pin] = "" if reader.peek() == ")" else reader.bit(module)
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            module.instances.append(Instance(keyword, name, pins, reader.line))
    if module is None:
        raise GatesError("no module in the netlist")
    for name in names:
        found = [bit for bit in module.directions if bit == name or bit.startswith(name + "[")]
        if not found:
            raise GatesError(f"port {name!r} has no direction")
        module.ports.extend(found)
    return module


# SPICE
def node(bit):
    """Upper-case node name of a port or net bit: trim[0] becomes TRIM0."""
    return re.sub(r"[^A-Za-z0-9_]", "", bit.replace("[", "").replace("]", "")).upper()


def net_node(bit):
    return "n" + instance_name(bit)


class Nets:
    """Union of the bits that assigns join, named after a port where one is in the group."""

    def __init__(self, module):
        self.parent = {bit: bit for bit in module.wires}
        self.ports = set(module.ports)

    def find(self, bit):
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, left, right):
        """Join two nets, or return False where both are already ports."""
        left, right = self.find(left), self.find(right)
        if left == right:
            return True
        if left in self.ports and right in self.ports:
            return False
        if left in self.ports:
            self.parent[right] = left
        else:
            self.parent[left] = right
        return True


def convert(module, cells, power="VDDL", ground="VSS", source=""):
    nets = Nets(module)
    constants = {}
    extra = []
    for left, right, line in module.assigns:
        if right in ("0", "1"):
            if left in constants:
                raise GatesError(f"line {line}: {left!r} assigned twice")
            constants[left] = right
        elif not nets.join(left, right):
            extra.append(Instance("sg13g2_buf_1", f"buffer_{node(left)}", {"A": right, "X": left}, line))
    for left, value in constants.items():
        if left in module.ports:
            cell, name = TIE_CELLS[value]
            extra.append(Instance(cell, f"{name}_{node(left)}", {cell_pin(cells, cell): left}, 0))

    # NODE NAMES
    # ngspice folds case, so every node must differ from every other in lower case.
    names = {}
    for bit in module.wires:
        root = nets.find(bit)
        names[bit] = node(root) if root in module.ports else net_node(root)
    port_nodes = [node(bit) for bit in module.ports]
    owners = {power.lower(): power, ground.lower(): ground}
    owners.update({name.lower(): name for _, name in TIE_CELLS.values()})
    for bit, name in names.items():
        root = nets.find(bit)
        if owners.setdefault(name.lower(), root) != root:
            raise GatesError(f"{owners[name.lower()]!r} and {root!r} both become node {name!r}")

    def resolve(value):
        if value not in module.ports:
            value = constants.get(value, value)
        if value in ("0", "1"):
            ties.add(value)
            return TIE_CELLS[value][1]
        return names[value]

    # INSTANCES
    body = []
    uses = {}
    ties = set()
    seen = set()
    for instance in module.instances + extra:
        if instance.name in seen:
            raise GatesError(f"line {instance.line}: instance {instance.name!r} appears twice")
        seen.add(instance.name)
        if instance.cell not in cells:
            raise GatesError(f"line {instance.line}: cell {instance.cell!r} is not in the kit's SPICE")
        ports = cells[instance.cell]
        unknown = set(instance.pins) - set(ports)
        if unknown:
            raise GatesError(f"line {instance.line}: {instance.cell} has no pin {sorted(unknown)}")
        connections = []
        for port in ports:
            if port in SUPPLY_PINS:
                connections.append(power if port == "VDD" else ground)
            elif port not in instance.pins:
                raise GatesError(f"line {instance.line}: pin {port} of {instance.name!r} is not connected")
            elif instance.pins[port] == "":
                connections.append(f"open_{instance_name(instance.name)}_{port}")
            else:
                net = resolve(instance.pins[port])
                connections.append(net)
                uses[net] = uses.get(net, 0) + 1
        body.append(f"X{instance_name(instance.name)} {' '.join(connections)} {instance.cell}")
    for value in sorted(ties):
        cell, name = TIE_CELLS[value]
        if cell not in cells:
            raise GatesError(f"tie cell {cell} is not in the kit's SPICE")
        pins = {cell_pin(cells, cell): name, "VDD": power, "VSS": ground}
        body.insert(0, f"X{name} {' '.join(pins[port] for port in cells[cell])} {cell}")
        uses[name] += 1

    # CONNECTIVITY
    for bit in module.ports:
        if uses.get(names[bit], 0) == 0:
            raise GatesError(f"port {bit!r} connects to no cell")
    dangling = sorted(name for name, count in uses.items() if count < 2 and name not in port_nodes)
    if dangling:
        raise GatesError(f"nets on a single pin: {dangling}")

    header = " ".join([power, ground] + port_nodes)
    lines = [f"* Generated by armfast/gates.py from {source or 'a gate netlist'}; do not edit",
             f".subckt {module.name} {header}", *body, f".ends {module.name}"]
    return "\n".join(lines) + "\n"


def cell_pin(cells, cell):
    """The one signal pin of a tie cell or buffer output."""
    if cell not in cells:
        raise GatesError(f"cell {cell} is not in the kit's SPICE")
    pins = [port for port in cells[cell] if port not in SUPPLY_PINS]
    if len(pins) != 1:
        raise GatesError(f"cell {cell} has pins {pins}, not one")
    return pins[0]


def instance_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate netlist to a SPICE subcircuit of the kit's cells.")
    parser.add_argument("verilog")
    parser.add_argument("cells", help="the kit's standard-cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--power", default="VDDL")
    parser.add_argument("--ground", default="VSS")
    arguments = parser.parse_args(argv)
    try:
        module = parse(Path(arguments.verilog).read_text())
        cells = cell_ports(Path(arguments.cells).read_text())
        text = convert(module, cells, arguments.power, arguments.ground, Path(arguments.verilog).name)
    except (OSError, GatesError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
