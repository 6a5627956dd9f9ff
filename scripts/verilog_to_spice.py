#!/usr/bin/env python3
"""Write a flat kit-cell netlist from Yosys as a SPICE subcircuit."""

import argparse
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd", "1'h0": "vss", "1'h1": "vdd"}


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no subcircuits in {path}")
    return pins


def read_output_pins(path):
    outputs = {}
    cell = pin = None
    with open(path) as handle:
        for line in handle:
            match = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
            if match:
                cell = match.group(1)
                outputs[cell] = set()
                continue
            match = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
            if match:
                pin = match.group(1)
                continue
            match = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
            if match and cell and pin and match.group(1) == "output":
                outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"no cells in {path}")
    return outputs


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    pattern = r"\\\S+|\d+'[bhd][0-9a-fA-FxXzZ]+|\d+|[A-Za-z_][\w$]*|\[|\]|\(|\)|:|;|,|\.|\S"
    return re.findall(pattern, text)


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            raise NetlistError("unexpected end of netlist")
        return self.tokens[self.position]

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token != expected:
            raise NetlistError(f"expected '{expected}', found '{token}'")
        self.position += 1
        return token

    def net(self):
        token = self.take()
        if token in CONSTANTS:
            return token
        if "'" in token:
            raise NetlistError(f"constant {token} is not a single bit")
        name = token[1:] if token.startswith("\\") else token
        if self.peek() == "[":
            self.take("[")
            index = int(self.take())
            self.take("]")
            return (name, index)
        return (name, None)


def name_list(parser, stop):
    """Comma-separated names up to and including stop, escapes removed."""
    names = []
    while parser.peek() != stop:
        token = parser.take()
        if token != ",":
            names.append(token[1:] if token.startswith("\\") else token)
    parser.take(stop)
    return names


# Only the flat form that write_verilog -noattr -noexpr gives is read:
# declarations and cell instances with named pins.
def parse_module(text, top):
    parser = Parser(tokenize(text))
    while parser.position < len(parser.tokens):
        if parser.take() == "module" and parser.peek() == top:
            break
    else:
        raise NetlistError(f"module {top} not found")
    parser.take(top)
    parser.take("(")
    order = name_list(parser, ")")
    parser.take(";")

    ports, instances = {}, []
    while True:
        keyword = parser.take()
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            width = None
            if parser.peek() == "[":
                parser.take("[")
                msb = int(parser.take())
                parser.take(":")
                lsb = int(parser.take())
                parser.take("]")
                width = (msb, lsb)
            names = name_list(parser, ";")
            if keyword != "wire":
                for name in names:
                    ports[name] = (keyword, width)
            continue
        if keyword == "assign":
            raise NetlistError("assign statements are not supported, insert a buffer")
        cell = keyword
        name = parser.take()
        name = name[1:] if name.startswith("\\") else name
        parser.take("(")
        pins = {}
        while parser.peek() != ")":
            if parser.peek() == ",":
                parser.take(",")
                continue
            parser.take(".")
            pin = parser.take()
            parser.take("(")
            pins[pin] = None if parser.peek() == ")" else parser.net()
            parser.take(")")
        parser.take(")")
        parser.take(";")
        instances.append((cell, name, pins))

    missing = [name for name in order if name not in ports]
    if missing:
        raise NetlistError(f"ports without a direction: {' '.join(missing)}")
    return order, ports, instances


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def convert(verilog, spice_library, liberty, top, expected_ports=None):
    cell_pins = read_cell_pins(spice_library)
    cell_outputs = read_output_pins(liberty)
    with open(verilog) as handle:
        order, ports, instances = parse_module(handle.read(), top)
    if not instances:
        raise NetlistError(f"module {top} has no cells")

    nodes = {}
    port_nodes = ["vdd", "vss"]
    for name in order:
        direction, width = ports[name]
        if direction == "inout":
            raise NetlistError(f"inout port {name} is not supported")
        if width is None:
            bits = [None]
        else:
            msb, lsb = width
            step = -1 if msb >= lsb else 1
            bits = list(range(msb, lsb + step, step))
        for bit in bits:
            node = name if bit is None else f"{name}{bit}"
            nodes[(name, bit)] = node
            port_nodes.append(node)
    if len(set(port_nodes)) != len(port_nodes):
        raise NetlistError("port names collide after expansion")
    if expected_ports is not None and port_nodes != expected_ports:
        position = next((index for index, (ours, theirs) in enumerate(zip(port_nodes, expected_ports))
                         if ours != theirs), min(len(port_nodes), len(expected_ports)))
        ours = port_nodes[position] if position < len(port_nodes) else "nothing"
        theirs = expected_ports[position] if position < len(expected_ports) else "nothing"
        raise NetlistError(f"port order differs from the co-simulation view at port {position + 1}: "
                           f"{ours} against {theirs}")

    used = set(port_nodes)

    def node_of(net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net not in nodes:
            name, bit = net
            base = spice_name(name if bit is None else f"{name}_{bit}")
            node, count = base, 1
            while node in used:
                node, count = f"{base}_{count}", count + 1
            used.add(node)
            nodes[net] = node
        return nodes[net]

    lines = []
    driven = {}
    for cell, name, pins in instances:
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} of {name} is not in the kit's spice")
        order_of_pins = cell_pins[cell]
        unknown = set(pins) - set(order_of_pins)
        if unknown:
            raise NetlistError(f"{name}: pins {' '.join(sorted(unknown))} not on {cell}")
        outputs = cell_outputs.get(cell)
        if outputs is None:
            raise NetlistError(f"cell {cell} is not in the liberty")
        connections = []
        for pin in order_of_pins:
            if pin in POWER:
                connections.append(POWER[pin])
            elif pins.get(pin) is not None:
                node = node_of(pins[pin])
                if pin in outputs:
                    if node in driven or node in ("vdd", "vss"):
                        raise NetlistError(f"node {node} has more than one driver")
                    driven[node] = name
                connections.append(node)
            elif pin in outputs:
                connections.append(node_of((f"{name}_{pin}_open", None)))
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is not connected")
        lines.append(f"x{spice_name(name)} {' '.join(connections)} {cell}")

    for name in order:
        direction, _ = ports[name]
        for (net_name, bit), node in list(nodes.items()):
            if net_name == name and direction == "output" and node not in driven:
                raise NetlistError(f"output {node} is not driven by a cell")

    header, line = [], ".subckt " + top
    for node in port_nodes:
        if len(line) + len(node) + 1 > 88:
            header.append(line)
            line = "+"
        line += " " + node
    header.append(line)
    return "\n".join(header + lines + [".ends"]) + "\n"


def subckt_ports(path, top):
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top:
            return words[2:]
    raise NetlistError(f"no subcircuit {top} in {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="kit cell library in spice")
    parser.add_argument("--liberty", required=True, help="kit liberty, for pin directions")
    parser.add_argument("--ports-from", help="spice file whose subcircuit sets the port order")
    arguments = parser.parse_args()
    try:
        expected = None
        if arguments.ports_from:
            expected = subckt_ports(arguments.ports_from, arguments.top)
        text = convert(arguments.verilog, arguments.cells, arguments.liberty,
                       arguments.top, expected)
    except (NetlistError, OSError, ValueError) as error:
        sys.exit(f"verilog_to_spice: {error}")
    with open(arguments.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
