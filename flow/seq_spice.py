"""Writes a routed block's gate netlist as a SPICE subcircuit of kit cells."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
GLOBAL_NODES = {"0", "gnd", "vdd", "vss"}

# Cells that the resizer or the clock tree would put on a net to buffer it
BUFFER = re.compile(r"sg13g2_(buf|clkbuf|dlygate|dlyb)")

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+)|(\d+)|(\S))")


class NetlistError(Exception):
    pass


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def tokens(text):
    """Verilog tokens. An escaped name keeps its backslash unless it is a plain name anyway."""
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise NetlistError(f"can't read the netlist at {text[position:position + 40]!r}")
        escaped, name, constant, number, symbol = match.groups()
        if escaped and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", escaped[1:]):
            yield ("name", escaped[1:])
        elif escaped:
            yield ("name", escaped)
        elif name:
            yield ("name", name)
        elif constant:
            yield ("constant", constant)
        elif number:
            yield ("number", number)
        else:
            yield ("symbol", symbol)
        position = match.end()


def statements(text):
    """Token lists of each statement, split at semicolons and at module keywords."""
    statement = []
    for token in tokens(strip_comments(text)):
        if token == ("name", "endmodule"):
            if statement:
                raise NetlistError(f"statement not closed before endmodule: {statement[:6]}")
            yield [token]
        elif token == ("symbol", ";"):
            yield statement
            statement = []
        else:
            statement.append(token)
    if statement:
        raise NetlistError(f"statement not closed at the end: {statement[:6]}")


def bus_range(items):
    """Bit numbers of a [msb:lsb] range, most significant first."""
    values = [value for kind, value in items]
    if len(values) != 5 or values[0] != "[" or values[2] != ":" or values[4] != "]":
        raise NetlistError(f"unreadable range {''.join(values)}")
    msb, lsb = int(values[1]), int(values[3])
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def read_netlist(path):
    """Top module of a flat gate netlist: name, ports in bits, instances."""
    module = None
    ports = {}
    port_order = []
    instances = []
    done = False
    for statement in statements(Path(path).read_text()):
        kinds = [kind for kind, value in statement]
        values = [value for kind, value in statement]
        head = values[0] if values else None
        if done:
            raise NetlistError(f"{path}: more than one module")
        if head == "module":
            if module is not None:
                raise NetlistError(f"{path}: module inside module")
            module = values[1]
            port_order = [value for kind, value in statement[2:] if kind == "name"]
        elif head == "endmodule":
            done = True
        elif module is None:
            raise NetlistError(f"{path}: {' '.join(values[:6])} outside a module")
        elif head in ("input", "output", "inout"):
            bits = bus_range(statement[1:6]) if values[1] == "[" else None
            names = values[6:] if bits else values[1:]
            for name in [value for value in names if value != ","]:
                ports[name] = (head, bits)
        elif head == "wire":
            continue
        elif kinds[:2] == ["name", "name"] and values[2] == "(":
            instances.append(read_instance(statement, path))
        else:
            raise NetlistError(f"{path}: statement not handled: {' '.join(values[:8])}")
    if module is None or not done:
        raise NetlistError(f"{path}: no complete module")
    if set(port_order) != set(ports):
        raise NetlistError(f"{path}: port list and declarations differ")

    bits = {}
    for name in port_order:
        direction, numbers = ports[name]
        if numbers is None:
            bits[name] = name
        else:
            for number in numbers:
                bits[f"{name}[{number}]"] = f"{name}{number}"
    return module, bits, instances


def read_instance(statement, path):
    """Master, name and pin connections of one instance, with None for an open pin."""
    master, name = statement[0][1], statement[1][1]
    body = statement[3:-1]
    if statement[-1] != ("symbol", ")"):
        raise NetlistError(f"{path}: instance {name} not closed")
    pins = {}
    index = 0
    while index < len(body):
        if body[index] == ("symbol", ","):
            index += 1
            continue
        if body[index] != ("symbol", ".") or body[index + 1][0] != "name" \
                or body[index + 2] != ("symbol", "("):
            raise NetlistError(f"{path}: instance {name} has a connection by order")
        pin = body[index + 1][1]
        if pin in pins:
            raise NetlistError(f"{path}: instance {name} names pin {pin} twice")
        if ("symbol", ")") not in body[index + 3:]:
            raise NetlistError(f"{path}: instance {name} pin {pin} is not closed")
        close = body.index(("symbol", ")"), index + 3)
        inside = body[index + 3:close]
        if not inside:
            pins[pin] = None
        elif len(inside) == 1 and inside[0][0] == "name":
            pins[pin] = inside[0][1]
        elif len(inside) == 4 and inside[0][0] == "name" and inside[1] == ("symbol", "[") \
                and inside[2][0] == "number" and inside[3] == ("symbol", "]"):
            pins[pin] = f"{inside[0][1]}[{inside[2][1]}]"
        else:
            raise NetlistError(f"{path}: instance {name} pin {pin} connects to "
                               f"{''.join(value for kind, value in inside)}, not to one net")
        index = close + 1
    return master, name, pins


def spice_lines(path):
    """Lines of a SPICE file with continuation lines joined."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_spice_cells(path):
    """Port order and device count of each subcircuit of the kit's cell netlist."""
    cells = {}
    current = None
    for line in spice_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            cells[current] = {"ports": ports, "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current]["devices"] += 1
    return cells


def read_directions(path):
    """Pin directions of each cell of the kit's Verilog models."""
    directions = {}
    current = None
    for line in strip_comments(Path(path).read_text()).splitlines():
        fields = line.replace(",", " ").replace(";", " ").split()
        if not fields:
            continue
        if fields[0] in ("module", "primitive"):
            current = fields[1].split("(")[0] if fields[0] == "module" else None
            if current:
                directions[current] = {}
        elif fields[0] in ("endmodule", "endprimitive"):
            current = None
        elif current and fields[0] in ("input", "output", "inout"):
            for pin in fields[1:]:
                directions[current][pin] = fields[0]
    return directions


def read_subckt_ports(path, name):
    """Ports of a named subcircuit in a SPICE file."""
    for line in spice_lines(path):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise NetlistError(f"{path}: no subcircuit {name}")


def read_kept_cells(path, cells):
    """Kit-cell instances of the one subcircuit in a SPICE file, as (instance, master, pins).

    Other instances, such as the estimated wire loads, are not cells and are passed over."""
    name = None
    kept = []
    for line in spice_lines(path):
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}: more than one subcircuit")
            name = fields[1]
        elif keyword == ".ends":
            continue
        elif name is not None and keyword.startswith("x"):
            words = [field for field in fields if "=" not in field]
            master, nodes = words[-1], words[1:-1]
            if master not in cells:
                if master.startswith("sg13g2_"):
                    raise NetlistError(f"{path}: {fields[0]} is {master}, which the kit has not")
                continue
            ports = cells[master]["ports"]
            if len(nodes) != len(ports):
                raise NetlistError(f"{path}: {fields[0]} has {len(nodes)} nodes for the "
                                   f"{len(ports)} pins of {master}")
            pins = dict(zip(ports, nodes))
            for pin, supply in SUPPLIES.items():
                node = pins.pop(pin, supply)
                if node.lower() != supply:
                    raise NetlistError(f"{path}: {fields[0]} has {pin} on {node}")
            kept.append((fields[0], master, pins))
    if name is None:
        raise NetlistError(f"{path}: no subcircuit")
    if not kept:
        raise NetlistError(f"{path}: no kit cells in {name}")
    return kept


def check_kept(instances, port_bits, kept, directions):
    """Fails unless every kept cell is in the routed block as drawn, with nothing buffering it.

    A routed instance carries the schematic's name without its leading x. Every
    schematic node must be exactly one routed net and the other way round, a node
    named after a port of the block must be that port, and no buffer may hang on a
    kept cell's output."""
    routed = {name: (master, pins) for master, name, pins in instances}
    nets = {}
    nodes = {}
    outputs = set()
    for instance, master, pins in kept:
        name = instance[1:]
        if name not in routed:
            raise NetlistError(f"{instance}: no instance {name} in the routed block")
        routed_master, routed_pins = routed[name]
        if routed_master != master:
            raise NetlistError(f"{instance}: {name} is {routed_master} in the routed block, "
                               f"not {master}")
        for pin, node in pins.items():
            net = routed_pins.get(pin)
            if net is None:
                raise NetlistError(f"{instance}: pin {pin} of {name} is open in the routed block")
            if nets.setdefault(node, net) != net:
                raise NetlistError(f"node {node} is split into {nets[node]} and {net} "
                                   f"in the routed block")
            if nodes.setdefault(net, node) != node:
                raise NetlistError(f"nodes {nodes[net]} and {node} are one net, {net}, "
                                   f"in the routed block")
            if directions.get(master, {}).get(pin) == "output":
                outputs.add(net)

    for node, net in nets.items():
        if node in port_bits and net != node:
            raise NetlistError(f"port {node} is on net {net} in the routed block")

    names = {instance[1:] for instance, master, pins in kept}
    for master, name, pins in instances:
        if name in names or not BUFFER.match(master):
            continue
        for pin, net in pins.items():
            if net in outputs and directions.get(master, {}).get(pin) == "input":
                raise NetlistError(f"{master} {name} buffers {net}, an output of a kept cell")


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def write_subckt(netlist, cells, directions, ports, origin, kept=None):
    """SPICE text of the routed module as a subcircuit with the given ports."""
    module, port_bits, instances = read_netlist(netlist)
    if kept is not None:
        check_kept(instances, port_bits, kept, directions)

    outer = [port for port in ports if port not in SUPPLIES.values()]
    if sorted(port_bits.values()) != sorted(outer):
        raise NetlistError(f"ports of {module} ({' '.join(sorted(port_bits.values()))}) are not "
                           f"those of the subcircuit ({' '.join(sorted(outer))})")

    nodes = dict(port_bits)
    used = {value.lower() for value in nodes.values()} | GLOBAL_NODES

    def node(net):
        if net not in nodes:
            candidate = spice_name(net)
            if candidate.lower() in used:
                raise NetlistError(f"net {net} and another both become {candidate}")
            nodes[net] = candidate
            used.add(candidate.lower())
        return nodes[net]

    dropped = Counter()
    lines = []
    names = set()
    for master, name, pins in instances:
        if master not in cells:
            raise NetlistError(f"{name}: cell {master} has no SPICE model")
        cell = cells[master]
        if cell["devices"] == 0:
            dropped[master] += 1
            continue
        instance = "x" + spice_name(name)
        if instance.lower() in names:
            raise NetlistError(f"instances {name} and another both become {instance}")
        names.add(instance.lower())

        pin_directions = directions.get(master)
        if pin_directions is None:
            raise NetlistError(f"{name}: cell {master} has no Verilog model for its pin directions")
        unknown = set(pins) - set(cell["ports"])
        if unknown:
            raise NetlistError(f"{name}: {master} has no pin {' '.join(sorted(unknown))}")

        connections = []
        for pin in cell["ports"]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                connections.append(node(pins[pin]))
            elif pin_directions.get(pin) == "output":
                connections.append(node(f"{name}_{pin}_open"))
            else:
                raise NetlistError(f"{name}: input {pin} of {master} is open")
        lines.append(f"{instance} {' '.join(connections)} {master}")

    text = [f"* {module}: generated by flow/seq_spice.py (make ctrl_spice) from {origin}, do not edit",
            f"* Cells without devices, left out: "
            + (", ".join(f"{master} ({count})" for master, count in sorted(dropped.items()))
               or "none")]
    text.append(f".subckt {module} {' '.join(ports)}")
    text.extend(lines)
    text.append(f".ends {module}")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist written from the routed database")
    parser.add_argument("cells", help="the kit's SPICE netlist of its standard cells")
    parser.add_argument("models", help="the kit's Verilog models of its standard cells")
    parser.add_argument("--ports", required=True,
                        help="SPICE file whose subcircuit of the same name gives the port order")
    parser.add_argument("--kept",
                        help="SPICE file whose kit cells must be in the routed block unchanged")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        module = read_netlist(args.netlist)[0]
        cells = read_spice_cells(args.cells)
        kept = read_kept_cells(args.kept, cells) if args.kept else None
        text = write_subckt(args.netlist, cells, read_directions(args.models),
                            read_subckt_ports(args.ports, module),
                            f"the routed block {Path(args.netlist).name}", kept)
    except (NetlistError, OSError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
