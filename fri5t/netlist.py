import argparse
import math
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
CONSTANTS = {"0": "VGND", "1": "VPWR"}

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[().,;:\[\]{}=])
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no cell SPICE was given")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_lef_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no cell LEF was given")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def read_output_pins(path):
    """Output pins of each cell, from the kit's LEF."""
    outputs = {}
    cell = pin = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            cell = words[1]
            outputs[cell] = set()
        elif len(words) >= 2 and words[0] == "PIN" and cell is not None:
            pin = words[1]
        elif words[:2] == ["DIRECTION", "OUTPUT"] and pin is not None:
            outputs[cell].add(pin)
        elif len(words) >= 2 and words[0] == "END" and words[1] == pin:
            pin = None
    if not outputs:
        raise NetlistError(f"no cell found in {path}")
    return outputs


def read_subckt_pins(path):
    pins = {}
    lines = Path(path).read_text().splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        i += 1
        if not words or words[0].lower() != ".subckt":
            continue

        # continuation lines
        while i < len(lines) and lines[i].startswith("+"):
            words += lines[i][1:].split()
            i += 1

        pins[words[1]] = [w for w in words[2:] if "=" not in w]
    return pins


def read_subckt_text(path, names):
    """Definitions of the named cells, as the cell SPICE has them."""
    found = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in names:
            current = [line]
            found[words[1]] = current
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                current = None
    missing = sorted(set(names) - set(found))
    if missing:
        raise NetlistError("no definition of " + ", ".join(missing))
    return "\n".join("\n".join(found[name]) for name in sorted(names)) + "\n"


SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
SPEF_NET_SECTIONS = {"*CONN", "*CAP", "*RES", "*INDUC"}


def spef_float(word, line_number):
    try:
        value = float(word)
    except ValueError:
        raise NetlistError(f"SPEF line {line_number}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise NetlistError(f"SPEF line {line_number}: {word!r} is not a finite number")
    return value


def read_spef(text):
    """Design name and each net's total capacitance in farads, from a SPEF file."""
    design = None
    scale = None
    names = {}
    totals = {}
    section = None
    net = None
    lines = [re.sub(r"//.*", "", line).split() for line in text.splitlines()]
    numbered = [(number, words) for number, words in enumerate(lines, 1) if words]
    if not numbered or numbered[0][1][0] != "*SPEF":
        raise NetlistError("SPEF does not begin with *SPEF")

    def name_of(word, number):
        if word.startswith("*") and word[1:].isdigit():
            if word not in names:
                raise NetlistError(f"SPEF line {number}: {word} is not in the name map")
            word = names[word]
        return re.sub(r"\\(.)", r"\1", word)

    for number, words in numbered:
        keyword = words[0]

        # nets
        if net is not None:
            if keyword == "*END":
                if len(words) != 1:
                    raise NetlistError(f"SPEF line {number}: text after *END")
                total, parts = totals[net]
                if abs(sum(parts) - total) > 1e-4 * total + 1e-9:
                    raise NetlistError(f"SPEF net {net}: its capacitances add up to {sum(parts):g}, "
                                       f"not to its total {total:g}")
                net = None
            elif keyword in SPEF_NET_SECTIONS:
                section = keyword
            elif keyword.startswith("*") and not keyword[1:2].isdigit() and keyword[1:2] not in ("I", "P", "N"):
                raise NetlistError(f"SPEF line {number}: {keyword} inside net {net}")
            elif section == "*CAP":
                if len(words) not in (3, 4) or not words[0].isdigit():
                    raise NetlistError(f"SPEF line {number}: garbled capacitance {' '.join(words)!r}")
                value = spef_float(words[-1], number)
                if value < 0:
                    raise NetlistError(f"SPEF line {number}: negative capacitance")
                totals[net][1].append(value)
            continue

        if keyword == "*D_NET":
            if scale is None:
                raise NetlistError(f"SPEF line {number}: net before *C_UNIT")
            if len(words) != 3:
                raise NetlistError(f"SPEF line {number}: garbled *D_NET line")
            net = name_of(words[1], number)
            if net in totals:
                raise NetlistError(f"SPEF line {number}: net {net} appears twice")
            total = spef_float(words[2], number)
            if total < 0:
                raise NetlistError(f"SPEF line {number}: net {net} has a negative total capacitance")
            totals[net] = (total, [])
            section = None
        elif keyword == "*R_NET":
            raise NetlistError(f"SPEF line {number}: reduced nets are not supported")
        elif keyword == "*DESIGN":
            design = " ".join(words[1:]).strip('"')
        elif keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"SPEF line {number}: unknown capacitance unit {' '.join(words[1:])!r}")
            scale = spef_float(words[1], number) * SPEF_UNITS[words[2].upper()]
        elif keyword in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE"):
            section = keyword
        elif section == "*NAME_MAP" and keyword[1:].isdigit():
            if len(words) != 2:
                raise NetlistError(f"SPEF line {number}: garbled name map entry")
            names[keyword] = words[1]
        elif keyword.startswith("*") and not keyword[1:].isdigit():
            section = keyword
        elif section not in ("*PORTS", "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE"):
            raise NetlistError(f"SPEF line {number}: unexpected {' '.join(words)!r}")

    if net is not None:
        raise NetlistError(f"SPEF ends inside net {net}")
    if design is None:
        raise NetlistError("SPEF has no *DESIGN")
    if not totals:
        raise NetlistError("SPEF holds no nets")
    return design, {name: total * scale for name, (total, parts) in totals.items()}


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unreadable text at line {line}: {text[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup != "space":
            tokens.append((match.lastgroup, match.group()))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None)
        return self.tokens[self.index]

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("netlist ends early")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind == "escaped":
            return value[1:]
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def bit_index(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"expected a bit index, found {value!r}")
        return int(value)

    def range_bounds(self):
        self.take("[")
        high = self.bit_index()
        self.take(":")
        low = self.bit_index()
        self.take("]")
        return high, low

    def net(self):
        kind, value = self.peek()
        if kind == "number":
            self.take()
            bits = value.split("'")[-1][1:].replace("_", "")
            if len(bits) != 1 or bits not in CONSTANTS:
                raise NetlistError(f"constant {value} cannot be mapped to one node")
            return CONSTANTS[bits]
        if value == "{":
            raise NetlistError("concatenated connections are not supported")
        name = self.identifier()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.take()[1]
            if self.peek()[1] == ":":
                raise NetlistError(f"part select of {name} cannot be mapped to one node")
            self.take("]")
            name = f"{name}[{bit}]"
        return name


def parse_module(text):
    parser = Parser(tokenize(strip_comments(text)))
    modules = []
    while parser.peek()[0] is not None:
        parser.take("module")
        name = parser.identifier()
        ports = []
        if parser.peek()[1] == "(":
            parser.take("(")
            while parser.peek()[1] != ")":
                ports.append(parser.identifier())
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
        parser.take(";")

        widths = {}
        directions = {}
        instances = []
        aliases = []
        while True:
            keyword = parser.peek()[1]
            if keyword is None:
                raise NetlistError(f"module {name} has no endmodule")
            if keyword == "endmodule":
                parser.take()
                break

            # declarations
            if keyword in ("input", "output", "inout", "wire"):
                parser.take()
                bounds = parser.range_bounds() if parser.peek()[1] == "[" else None
                while True:
                    signal = parser.identifier()
                    if bounds is not None:
                        widths[signal] = bounds
                    if keyword != "wire":
                        directions[signal] = keyword
                    if parser.peek()[1] != ",":
                        break
                    parser.take(",")
                parser.take(";")
                continue

            # aliases
            if keyword == "assign":
                parser.take()
                left = parser.net()
                parser.take("=")
                right = parser.net()
                parser.take(";")
                aliases.append((left, right))
                continue

            # cell instances
            cell = parser.identifier()
            instance = parser.identifier()
            parser.take("(")
            pins = {}
            while parser.peek()[1] != ")":
                parser.take(".")
                pin = parser.identifier()
                parser.take("(")
                if parser.peek()[1] != ")":
                    pins[pin] = parser.net()
                parser.take(")")
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, pins))

        for port in ports:
            if port not in directions:
                raise NetlistError(f"port {port} of {name} has no direction")
        buses = {port: widths[port] for port in ports if port in widths}
        modules.append({"name": name, "ports": ports, "buses": buses, "instances": instances,
                        "aliases": aliases})
    if not modules:
        raise NetlistError("no module found")
    return modules


def port_bits(ports, buses):
    """Net and SPICE node of every port bit, bus bits from the lowest index up (a[0] becomes a0)."""
    bits = []
    for port in ports:
        if port not in buses:
            bits.append((port, spice_node(port)))
            continue
        high, low = buses[port]
        for bit in range(min(high, low), max(high, low) + 1):
            bits.append((f"{port}[{bit}]", spice_node(f"{port}{bit}")))
    return bits


def merge_aliases(ports, aliases):
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    fixed = set(ports) | set(CONSTANTS.values())
    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in fixed and b in fixed:
            raise NetlistError(f"assign joins {left} and {right}, which are both ports or rails")
        if a in fixed:
            parent[b] = a
        else:
            parent[a] = b
    return find


def spice_node(name):
    node = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not node or node[0].isdigit():
        node = "n" + node
    return node


def wire_loads(parasitics, find, nodes, terminals):
    """Capacitor lines for the extracted nets, once every net has been matched to a node."""
    names = {net: node for node, net in nodes.items()}
    loads = {}
    for net, capacitance in parasitics.items():
        root = find(net)
        if root in CONSTANTS.values():
            raise NetlistError(f"SPEF net {net} is a supply in the netlist")
        if root not in names:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
        loads[names[root]] = loads.get(names[root], 0.0) + capacitance
    missing = sorted(node for node, count in terminals.items() if count > 1 and node not in loads)
    if missing:
        raise NetlistError("no SPEF capacitance for net " + ", ".join(nodes[node] for node in missing))
    lines = ["* wire loads, each net's total capacitance from the SPEF lumped to VGND (C only, no resistance or coupling)"]
    for node, capacitance in loads.items():
        if capacitance > 0:
            lines.append(f"C{node} {node} VGND {capacitance * 1e15:.6g}f")
    return lines


def convert(verilog_text, kit_pins, top=None, spef=None, kit_outputs=None, port_order=None, port_buses=None,
            name=None):
    modules = parse_module(verilog_text)
    if top is None:
        if len(modules) != 1:
            raise NetlistError("several modules found; name the top one")
        module = modules[0]
    else:
        matching = [m for m in modules if m["name"] == top]
        if not matching:
            raise NetlistError(f"module {top} not found")
        module = matching[0]

    # OpenROAD writes the ports sorted by name, so a routed netlist takes its order from the mapped one
    if port_order is not None:
        if sorted(port_order) != sorted(module["ports"]):
            raise NetlistError(f"ports {' '.join(module['ports'])} do not match the order given, "
                               f"{' '.join(port_order)}")
        module["ports"] = list(port_order)

    buses = module["buses"]
    bits = port_bits(module["ports"], buses)
    if port_buses is not None and port_bits(module["ports"], port_buses) != bits:
        raise NetlistError("the bus ranges of the ports differ from those of the netlist that gives their order")
    for left, right in module["aliases"]:
        if left in buses or right in buses:
            raise NetlistError(f"assign joins {left} and {right} as whole buses")
    renamed = dict(bits)
    find = merge_aliases([net for net, node in bits], module["aliases"])
    nodes = {}
    terminals = {}

    def node_of(net):
        if net in buses:
            raise NetlistError(f"bus {net} is connected whole where one bit is needed")
        bus = re.fullmatch(r"(.+)\[(\d+)\]", net)
        if bus and bus.group(1) in buses and net not in renamed:
            raise NetlistError(f"bit {net} is outside the range of its bus")
        net = find(net)
        if net in CONSTANTS.values():
            return net
        node = renamed.get(net) or spice_node(net)
        other = nodes.setdefault(node, net)
        if other != net:
            raise NetlistError(f"nets {other} and {net} both become node {node}")
        terminals[node] = terminals.get(node, 0) + 1
        return node

    ports = [node_of(net) for net, node in bits]
    for rail in ("VPWR", "VGND"):
        if rail in nodes:
            raise NetlistError(f"net name {rail} clashes with a supply")

    lines = [f".subckt {name or module['name']} {' '.join(ports)} VPWR VGND"]
    for cell, instance, pins in module["instances"]:
        if cell not in kit_pins:
            raise NetlistError(f"cell {cell} (instance {instance}) is not in the cell SPICE")
        order = kit_pins[cell]

        # taps, fill and decap
        if all(pin in POWER_PINS for pin in order):
            if pins:
                raise NetlistError(f"cell {cell} (instance {instance}) has no signal pin, yet "
                                   f"{', '.join(sorted(pins))} is connected")
            continue

        for pin in pins:
            if pin not in order or pin in POWER_PINS:
                raise NetlistError(f"pin {pin} of {cell} (instance {instance}) has no SPICE port")
        connections = []
        for pin in order:
            if pin in POWER_PINS and pin not in pins:
                connections.append(POWER_PINS[pin])
            elif pin in pins:
                connections.append(node_of(pins[pin]))
            elif kit_outputs is not None and pin in kit_outputs.get(cell, ()):
                connections.append(node_of(f"{instance}_{pin}_open"))
            else:
                raise NetlistError(f"pin {pin} of {cell} (instance {instance}) is not connected")
        lines.append(f"X{spice_node(instance)} {' '.join(connections)} {cell}")

    if spef is not None:
        design, parasitics = spef
        if design != module["name"]:
            raise NetlistError(f"SPEF is for design {design}, the netlist for {module['name']}")
        lines += wire_loads(parasitics, find, nodes, terminals)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def reference_ports(reference_text, verilog_text, top=None):
    """Ports and bus ranges of the module of the same name in another netlist."""
    names = [module["name"] for module in parse_module(verilog_text)]
    name = top or names[0]
    for module in parse_module(reference_text):
        if module["name"] == name:
            return module["ports"], module["buses"]
    raise NetlistError(f"module {name} is not in the netlist that gives the port order")


def port_order_from(reference_text, verilog_text, top=None):
    return reference_ports(reference_text, verilog_text, top)[0]


def main(argv=None):
    arguments = argparse.ArgumentParser(
        prog="python3 -m fri5t.netlist",
        description="Write a mapped or routed sky130_fd_sc_hd Verilog netlist as a SPICE subcircuit.",
    )
    arguments.add_argument("verilog")
    arguments.add_argument("spice")
    arguments.add_argument("--cells", help="cell SPICE library (default: the kit's sky130_fd_sc_hd)")
    arguments.add_argument("--top", help="module to convert when the file holds several")
    arguments.add_argument("--lef", help="cell LEF for pin directions (default: the kit's sky130_fd_sc_hd)")
    arguments.add_argument("--ports-from", help="netlist whose module of the same name gives the port order")
    arguments.add_argument("--port-order", help="port names in the order the subcircuit must have, buses by name")
    arguments.add_argument("--spef", help="extracted parasitics of a routed netlist, added as net capacitances")
    arguments.add_argument("--name", help="subcircuit name, where it must differ from the module's")
    options = arguments.parse_args(argv)

    # the kit cells' own definitions follow, so the netlist stands alone in any deck
    try:
        library = options.cells or kit_spice_path()
        kit_pins = read_subckt_pins(library)
        kit_outputs = read_output_pins(options.lef or kit_lef_path())
        spef = read_spef(Path(options.spef).read_text()) if options.spef else None
        verilog = Path(options.verilog).read_text()
        port_order = port_buses = None
        if options.ports_from:
            port_order, port_buses = reference_ports(Path(options.ports_from).read_text(), verilog, options.top)
        if options.port_order:
            if port_order is not None and sorted(options.port_order.split()) != sorted(port_order):
                raise NetlistError(f"the port order given names other ports than {options.ports_from}")
            port_order = options.port_order.split()
        text = convert(verilog, kit_pins, options.top, spef, kit_outputs, port_order, port_buses, options.name)
        used = {line.split()[-1] for line in text.splitlines() if line.startswith("X")}
        text += read_subckt_text(library, used)
    except (NetlistError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    Path(options.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(options.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
