# ------------------------------------------------------------------
# verilog_to_spice.py  structural kit-cell netlist to a SPICE subcircuit
# ------------------------------------------------------------------
"""Writes a flat Verilog netlist of kit standard cells as one SPICE subcircuit.

    python3 tools/verilog_to_spice.py NETLIST -o OUT [options]

Pins follow the kit's .subckt lines. Anything not understood exits with
status 2 and names its file and line.
"""

import argparse
import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell")
DEFAULT_SPICE = os.path.join(KIT_CELLS, "spice/sg13g2_stdcell.spice")
DEFAULT_LIBERTY = os.path.join(KIT_CELLS, "lib/sg13g2_stdcell_typ_1p20V_25C.lib")

KIT_SUPPLIES = ("VDD", "VSS")

# ngspice takes these as the ground node wherever they appear.
GROUND_NAMES = {"0", "gnd"}

DIRECTIONS = ("input", "output", "inout")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------
# kit views
# ------------------------------------------------------------------

class Cell:
    def __init__(self, name, ports, devices):
        self.name = name
        self.ports = ports
        self.devices = devices
        self.directions = {}

    @property
    def logic_pins(self):
        return [port for port in self.ports if port.upper() not in KIT_SUPPLIES]

    def required(self, pin):
        """Inputs, and pins the Liberty does not describe, must be connected."""
        return self.directions.get(pin, "input") == "input"


def read_kit_spice(path):
    """{cell name: Cell} from the kit's .subckt lines."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE {path}: {error.strerror}") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    cells = {}
    current = None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Cell(words[1], ports, 0)
            cells.setdefault(current.name, current)
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current.devices += 1
    if not cells:
        raise NetlistError(f"{path} defines no .subckt")
    return cells


def read_liberty_directions(path, cells):
    """Fills Cell.directions from the pin groups of a Liberty file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit Liberty {path}: {error.strerror}") from None

    cell_pattern = re.compile(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{')
    pin_pattern = re.compile(r'\bpin\s*\(\s*"?([\w$]+)"?\s*\)\s*\{')
    direction_pattern = re.compile(r'\bdirection\s*:\s*"?(\w+)"?')
    for match in cell_pattern.finditer(text):
        cell = cells.get(match.group(1))
        if cell is None:
            continue
        body = text[match.end():group_end(text, match.end())]
        for pin in pin_pattern.finditer(body):
            pin_body = body[pin.end():group_end(body, pin.end())]
            direction = direction_pattern.search(strip_groups(pin_body))
            if direction and direction.group(1) in DIRECTIONS:
                cell.directions[pin.group(1)] = direction.group(1)


BRACE = re.compile(r"[{}]")


def group_end(text, start):
    """Index of the brace that closes the group opened just before start."""
    depth = 1
    for brace in BRACE.finditer(text, start):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return brace.start()
    return len(text)


def strip_groups(body):
    """body with its nested { } groups removed, leaving its own attributes."""
    kept = []
    position = 0
    while True:
        opening = body.find("{", position)
        if opening < 0:
            kept.append(body[position:])
            return "".join(kept)
        kept.append(body[position:opening])
        position = group_end(body, opening + 1) + 1


# ------------------------------------------------------------------
# Verilog tokens
# ------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<line_comment>//[^\n]*)
    | (?P<block_comment>/\*.*?\*/)
    | (?P<attribute>\(\*.*?\*\))
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][\w$]*)
    | (?P<symbol>[()\[\]{},;:.=\#])
""", re.VERBOSE | re.DOTALL)


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"{self.kind}:{self.text}@{self.line}"


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{path}:{line}: cannot read '{snippet}'")
        kind = match.lastgroup
        if kind == "escaped":
            # the name ends at white space, which is not part of it
            tokens.append(Token("name", match.group()[1:], line))
        elif kind in ("constant", "number", "name", "symbol"):
            tokens.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


# ------------------------------------------------------------------
# Verilog statements
# ------------------------------------------------------------------

class Module:
    def __init__(self, name, line):
        self.name = name
        self.line = line
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.assigns = []


class Instance:
    def __init__(self, cell, name, line):
        self.cell = cell
        self.name = name
        self.line = line
        self.pins = {}


class Parser:
    KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign",
                "reg", "supply0", "supply1", "tri", "parameter", "localparam", "always",
                "initial", "begin", "end", "generate", "function", "task", "integer"}

    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def fail(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        raise NetlistError(f"{self.path}:{line}: {message}")

    def peek(self, ahead=0):
        index = self.index + ahead
        return self.tokens[index] if index < len(self.tokens) else None

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            expected = f"'{text}'" if text else (kind or "more")
            last = self.tokens[-1] if self.tokens else None
            self.fail(f"file ends where {expected} was expected", last)
        if text is not None and token.text != text:
            self.fail(f"expected '{text}', found '{token.text}'")
        if kind is not None and token.kind != kind:
            self.fail(f"expected a {kind}, found '{token.text}'")
        self.index += 1
        return token

    def at(self, text):
        token = self.peek()
        return token is not None and token.text == text

    def name(self):
        token = self.take(kind="name")
        if token.text in self.KEYWORDS:
            self.fail(f"expected a name, found the keyword '{token.text}'", token)
        return token

    # whole file
    def modules(self):
        found = []
        while self.peek() is not None:
            token = self.take()
            if token.text != "module":
                self.fail(f"statement outside a module starting with '{token.text}'", token)
            found.append(self.module(token))
        if not found:
            raise NetlistError(f"{self.path}: holds no module")
        return found

    def module(self, keyword):
        module = Module(self.name().text, keyword.line)
        if self.at("#"):
            self.fail("module parameters are not supported in a cell netlist")
        if self.at("("):
            self.take("(")
            self.port_list(module)
            self.take(")")
        self.take(";")
        while True:
            token = self.peek()
            if token is None:
                self.fail(f"module {module.name} has no endmodule", self.tokens[-1])
            if token.text == "endmodule":
                self.take()
                break
            self.statement(module)
        undeclared = [port for port in module.ports if port not in module.directions]
        if undeclared:
            self.fail(f"port {undeclared[0]} of module {module.name} has no direction",
                      keyword)
        return module

    def port_list(self, module):
        if self.at(")"):
            return
        # ANSI style: a name after a declared one takes its direction and range
        direction = None
        bits = None
        while True:
            token = self.peek()
            if token is not None and token.text in DIRECTIONS:
                direction = self.take().text
                if self.at("wire"):
                    self.take()
                bits = self.optional_range()
            port = self.name()
            if direction is not None:
                self.declare(module, port, direction, bits)
            module.ports.append(port.text)
            if self.at(")"):
                return
            self.take(",")

    def declare(self, module, token, direction, bits):
        name = token.text
        if direction is not None:
            if name in module.directions and module.directions[name] != direction:
                self.fail(f"{name} is declared both {module.directions[name]} and {direction}",
                          token)
            module.directions[name] = direction
        if bits is not None:
            if name in module.ranges and module.ranges[name] != bits:
                self.fail(f"{name} is declared with two different ranges", token)
            module.ranges[name] = bits

    def optional_range(self):
        if not self.at("["):
            return None
        self.take("[")
        high = int(self.take(kind="number").text)
        self.take(":")
        low = int(self.take(kind="number").text)
        self.take("]")
        return (high, low)

    def statement(self, module):
        token = self.peek()
        if token.text in DIRECTIONS or token.text == "wire":
            self.declaration(module)
        elif token.text == "assign":
            self.assign(module)
        elif token.kind == "name" and token.text not in self.KEYWORDS:
            self.instance(module)
        else:
            self.fail(f"statement starting with '{token.text}' is not understood", token)

    def declaration(self, module):
        keyword = self.take().text
        direction = keyword if keyword in DIRECTIONS else None
        if direction and self.at("wire"):
            self.take()
        bits = self.optional_range()
        while True:
            token = self.name()
            if self.at("="):
                self.fail(f"a declaration with a value ({token.text} = ...) is not supported")
            self.declare(module, token, direction, bits)
            if direction is not None and token.text not in module.ports:
                self.fail(f"{token.text} is declared {direction} but is not in the port list",
                          token)
            if self.at(";"):
                self.take()
                return
            self.take(",")

    def assign(self, module):
        keyword = self.take("assign")
        while True:
            left = self.expression()
            self.take("=")
            right = self.expression()
            module.assigns.append((left, right, keyword.line))
            if self.at(";"):
                self.take()
                return
            self.take(",")

    def instance(self, module):
        cell = self.name()
        if self.at("#"):
            self.fail(f"parameters on instance of {cell.text} are not supported")
        name = self.name()
        instance = Instance(cell.text, name.text, cell.line)
        self.take("(")
        if not self.at(")"):
            while True:
                if not self.at("."):
                    self.fail(f"instance {name.text} connects a pin by position; "
                              "only named connections .PIN(net) are read")
                self.take(".")
                pin = self.name()
                self.take("(")
                expression = None if self.at(")") else self.expression()
                self.take(")")
                if pin.text in instance.pins:
                    self.fail(f"instance {name.text} connects pin {pin.text} twice", pin)
                instance.pins[pin.text] = (expression, pin.line)
                if self.at(")"):
                    break
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append(instance)

    def expression(self):
        """One bit: ('net', name, index or None, line) or ('constant', 0 or 1, line)."""
        token = self.peek()
        if token is None:
            self.take()
        if token.kind == "constant":
            self.take()
            return ("constant", constant_value(token, self.path), token.line)
        if token.text == "{":
            self.fail("a concatenation { } is not one bit; kit cell pins take one net")
        name = self.name()
        index = None
        if self.at("["):
            self.take("[")
            index = int(self.take(kind="number").text)
            if self.at(":"):
                self.fail(f"a part select of {name.text} is not one bit")
            self.take("]")
        return ("net", name.text, index, name.line)


def constant_value(token, path):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", token.text)
    width, _, digits = match.groups()
    digits = digits.replace("_", "")
    if width not in ("", "1") or digits.lower() not in ("0", "1"):
        raise NetlistError(f"{path}:{token.line}: constant {token.text} "
                           "is not a single 0 or 1 bit")
    return int(digits)


# ------------------------------------------------------------------
# nets
# ------------------------------------------------------------------

class Nets:
    """Union of Verilog bits joined by assign, each with one SPICE name."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            # keep supplies and ports as the representative
            if rank(second) > rank(first):
                first, second = second, first
            self.parent[second] = first
        return first


def rank(key):
    return {"supply": 2, "port": 1}.get(key[0], 0)


def legal_name(text):
    """A SPICE node or instance name made from a Verilog identifier."""
    name = re.sub(r"\[(\d+)\]", r"_\1", text)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name or name[0].isdigit():
        name = "n" + name
    return name


class Namer:
    """Hands out names that are unique whatever their case, as SPICE compares them."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved} | GROUND_NAMES

    def claim(self, text):
        base = legal_name(text)
        name = base
        suffix = 1
        while name.lower() in self.used:
            name = f"{base}_{suffix}"
            suffix += 1
        self.used.add(name.lower())
        return name


# ------------------------------------------------------------------
# conversion
# ------------------------------------------------------------------

def choose_module(modules, top, path):
    if top is not None:
        for module in modules:
            if module.name == top:
                return module
        raise NetlistError(f"{path}: has no module {top}")
    if len(modules) > 1:
        names = ", ".join(module.name for module in modules)
        raise NetlistError(f"{path}: holds modules {names}; choose one with --top")
    return modules[0]


def bit_key(module, expression, path):
    """('port'|'net', verilog bit name) for a one-bit expression."""
    if expression[0] == "constant":
        return ("supply", expression[1])
    _, name, index, line = expression
    bits = module.ranges.get(name)
    if index is None:
        if bits is not None and bits[0] != bits[1]:
            raise NetlistError(f"{path}:{line}: {name} is a bus [{bits[0]}:{bits[1]}]; "
                               "a kit cell pin takes one bit of it")
        if bits is not None:
            index = bits[0]
    elif bits is None:
        raise NetlistError(f"{path}:{line}: {name}[{index}] selects a bit of a net "
                           "declared without a range")
    elif not min(bits) <= index <= max(bits):
        raise NetlistError(f"{path}:{line}: {name}[{index}] is outside [{bits[0]}:{bits[1]}]")
    text = name if index is None else f"{name}[{index}]"
    kind = "port" if name in module.directions else "net"
    return (kind, text)


def port_bits(module, name):
    bits = module.ranges.get(name)
    if bits is None:
        return [name]
    step = -1 if bits[0] > bits[1] else 1
    return [f"{name}[{index}]" for index in range(bits[0], bits[1] + step, step)]


def convert(module, cells, path, subckt, supplies, port_order=None, group_supply_cells=False):
    """(SPICE lines of the subcircuit, counts) for one module."""
    nets = Nets()

    # ports
    all_ports = [bit for name in module.ports for bit in port_bits(module, name)]
    if port_order is None:
        port_order = all_ports
    else:
        missing = [port for port in all_ports if port not in port_order]
        extra = [port for port in port_order if port not in all_ports]
        if missing or extra:
            parts = []
            if missing:
                parts.append("leaves out " + ", ".join(missing))
            if extra:
                parts.append("names " + ", ".join(extra) + " that the module lacks")
            raise NetlistError(f"{path}:{module.line}: the port order " + " and ".join(parts))

    # joined by assign
    for left, right, line in module.assigns:
        first = bit_key(module, left, path)
        second = bit_key(module, right, path)
        if first[0] == "supply" and second[0] == "supply":
            raise NetlistError(f"{path}:{line}: assign between two constants")
        joined = {nets.find(first), nets.find(second)}
        if sum(1 for key in joined if key[0] in ("port", "supply")) > 1:
            raise NetlistError(f"{path}:{line}: assign shorts {first[1]} to {second[1]}; "
                               "a subcircuit cannot join two ports or a port and a supply "
                               "without a cell between them")
        nets.join(first, second)

    # names
    supply_names = {0: supplies[1], 1: supplies[0]}
    namer = Namer(reserved=supplies)
    names = {}
    for port in port_order:
        key = ("port", port)
        if legal_name(port).lower() in (supply.lower() for supply in supplies):
            raise NetlistError(f"{path}:{module.line}: port {port} has the name of a supply port; "
                               "choose other names with --supplies")
        names[key] = namer.claim(port)

    def spice_net(key):
        root = nets.find(key)
        if root[0] == "supply":
            return supply_names[root[1]]
        if root not in names:
            names[root] = namer.claim(root[1])
        return names[root]

    # cells
    lines = []
    instance_names = Namer(reserved=())
    drivers = {}
    loads = {}
    grouped = {}
    counts = {"logic": 0, "supply_only": 0, "empty": 0}
    for instance in module.instances:
        cell = cells.get(instance.cell)
        if cell is None:
            raise NetlistError(f"{path}:{instance.line}: instance {instance.name} is of cell "
                               f"{instance.cell}, which the kit SPICE does not define")
        for pin, (_, line) in instance.pins.items():
            if pin.upper() in KIT_SUPPLIES and pin in cell.ports:
                raise NetlistError(f"{path}:{line}: instance {instance.name} connects its "
                                   f"supply pin {pin}; write the netlist without power pins")
            if pin not in cell.ports:
                raise NetlistError(f"{path}:{line}: instance {instance.name} connects pin {pin}, "
                                   f"which {cell.name} does not have "
                                   f"(its pins are {' '.join(cell.logic_pins)})")
        if not cell.logic_pins and cell.devices == 0:
            counts["empty"] += 1
            continue
        counts["logic" if cell.logic_pins else "supply_only"] += 1
        if group_supply_cells and not cell.logic_pins:
            grouped[cell.name] = grouped.get(cell.name, 0) + 1
            continue

        nodes = []
        for pin in cell.ports:
            if pin.upper() == "VDD":
                nodes.append(supplies[0])
                continue
            if pin.upper() == "VSS":
                nodes.append(supplies[1])
                continue
            expression = instance.pins.get(pin, (None, None))[0]
            if expression is None:
                if cell.required(pin):
                    raise NetlistError(f"{path}:{instance.line}: input {pin} of instance "
                                       f"{instance.name} ({cell.name}) is not connected")
                nodes.append(namer.claim(f"open_{instance.name}_{pin}"))
                continue
            key = bit_key(module, expression, path)
            node = spice_net(key)
            nodes.append(node)
            root = nets.find(key)
            direction = cell.directions.get(pin, "input")
            if direction in ("output", "inout"):
                drivers.setdefault(root, []).append((instance, pin))
            if direction in ("input", "inout"):
                loads.setdefault(root, []).append((instance, pin))
        lines.append(f"X{instance_names.claim(instance.name)} {' '.join(nodes)} {cell.name}")

    # Decaps only leak between the supplies, so one instance with m = count
    # stands for all of a kind and saves most of their simulation time.
    for name, count in grouped.items():
        lines.append(f"X{instance_names.claim(name + '_all')} {supplies[0]} {supplies[1]} "
                     f"{name} m={count}")

    # drive
    for root, driving in drivers.items():
        outputs = [(instance, pin) for instance, pin in driving
                   if cells[instance.cell].directions.get(pin) == "output"]
        if root[0] == "supply" and outputs:
            instance, pin = outputs[0]
            raise NetlistError(f"{path}:{instance.line}: output {pin} of instance "
                               f"{instance.name} drives a constant")
        if root[0] == "port" and module.directions.get(port_name(root[1])) == "input" and outputs:
            instance, pin = outputs[0]
            raise NetlistError(f"{path}:{instance.line}: output {pin} of instance "
                               f"{instance.name} drives the input port {root[1]}")
        if len(outputs) > 1:
            joined = ", ".join(f"{instance.name}.{pin}" for instance, pin in outputs)
            raise NetlistError(f"{path}:{outputs[1][0].line}: net {root[1]} has two drivers "
                               f"({joined})")
    for root, loaded in loads.items():
        if root in drivers or root[0] == "supply":
            continue
        if root[0] == "port" and module.directions.get(port_name(root[1])) != "output":
            continue
        instance, pin = loaded[0]
        raise NetlistError(f"{path}:{instance.line}: net {root[1]} feeds {instance.name}.{pin} "
                           "but no cell or input port drives it")

    for port in port_order:
        root = nets.find(("port", port))
        if module.directions.get(port_name(port)) == "output" and root not in drivers \
                and root[0] != "supply":
            raise NetlistError(f"{path}:{module.line}: output port {port} is driven by no cell")

    header = f".subckt {subckt} {' '.join(names[('port', port)] for port in port_order)} " \
             f"{supplies[0]} {supplies[1]}"
    return [header] + lines + [f".ends {subckt}"], counts


def port_name(bit):
    return bit.split("[")[0]


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def generate(netlist, cells_path, liberty_path, subckt, supplies, port_order, top, command,
             group_supply_cells=False):
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    cells = read_kit_spice(cells_path)
    read_liberty_directions(liberty_path, cells)
    module = choose_module(Parser(tokenize(text, netlist), netlist).modules(), top, netlist)
    subckt = subckt or f"{module.name}_cells"
    body, counts = convert(module, cells, netlist, subckt, supplies, port_order,
                           group_supply_cells)
    head = [
        f"* {subckt}  generated by tools/verilog_to_spice.py, do not edit",
        f"* command  {command}",
        f"* source   {netlist}, module {module.name}",
        f"* cells    {counts['logic']} logic, {counts['supply_only']} on the supplies alone "
        f"(decap{', grouped by kind with m' if group_supply_cells else ''}), "
        f"{counts['empty']} empty fill cells left out",
        f"* supplies {supplies[0]} {supplies[1]}, the last two ports, "
        "feed every cell's VDD and VSS",
        "",
    ]
    return "\n".join(head + body) + "\n", counts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="verilog_to_spice.py",
        description="Flat Verilog netlist of kit cells to one SPICE subcircuit.")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--name", help="subcircuit name (default MODULE_cells)")
    parser.add_argument("--ports",
                        help="logic port order, space separated (default the module's)")
    parser.add_argument("--supplies", default="vdd vss",
                        help="supply port names (default 'vdd vss')")
    parser.add_argument("--top", help="module to convert when the file holds several")
    parser.add_argument("--group-supply-cells", action="store_true",
                        help="cells with supply pins alone (decaps) as one line a kind, "
                             "m=count")
    parser.add_argument("--cells", default=DEFAULT_SPICE, help="kit cell SPICE")
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY,
                        help="kit Liberty, for pin directions")
    options = parser.parse_args(argv)

    command = "python3 tools/verilog_to_spice.py " + " ".join(quote(word) for word in argv)
    supplies = options.supplies.split()
    try:
        if len(supplies) != 2 or len({name.lower() for name in supplies}) != 2:
            raise NetlistError(f"--supplies takes two different names, not '{options.supplies}'")
        for name in supplies:
            if legal_name(name) != name or name.lower() in GROUND_NAMES:
                raise NetlistError(f"supply name {name} is not a plain SPICE node name")
        port_order = options.ports.split() if options.ports else None
        text, counts = generate(options.netlist, options.cells, options.liberty, options.name,
                                supplies, port_order, options.top, command,
                                options.group_supply_cells)
    except NetlistError as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 2
    try:
        os.makedirs(os.path.dirname(os.path.abspath(options.output)), exist_ok=True)
        with open(options.output, "w") as handle:
            handle.write(text)
    except OSError as error:
        print(f"verilog_to_spice: cannot write {options.output}: {error.strerror}",
              file=sys.stderr)
        return 2
    print(f"verilog_to_spice: {options.output}  {counts['logic']} logic cells, "
          f"{counts['supply_only']} decap cells, {counts['empty']} fill cells left out")
    return 0


def quote(word):
    return word if re.fullmatch(r"[\w./=+:-]+", word) else "'" + word.replace("'", "'\\''") + "'"


if __name__ == "__main__":
    sys.exit(main())
