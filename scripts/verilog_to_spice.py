#!/usr/bin/env python3
"""Structural Verilog to a SPICE subcircuit of standard-cell instances."""
import re
import sys

SUPPLIES = ("vdd", "vss")
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "Z", "GCLK", "L_HI", "L_LO"}

TOKEN = re.compile(
    r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)|(.))",
    re.S,
)


class NetlistError(Exception):
    pass


def fail(message):
    raise NetlistError(message)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            fail(f"cannot read the netlist near '{text[position:position + 30]}'")
        escaped, name, number, other = match.groups()
        if escaped is not None:
            tokens.append(("id", escaped[1:]))
        elif name is not None:
            tokens.append(("id", name))
        elif number is not None:
            tokens.append(("num", number))
        else:
            tokens.append(("sym", other))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else ("eof", "")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "eof":
            fail("the netlist ends early")
        if (kind and token[0] != kind) or (value and token[1] != value):
            fail(f"expected {value or kind}, found '{token[1]}'")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek() == ("sym", value):
            self.index += 1
            return True
        return False

    def range(self):
        if not self.accept("["):
            return None
        high = int(self.take("num"))
        self.take("sym", ":")
        low = int(self.take("num"))
        self.take("sym", "]")
        return high, low

    def net(self):
        token = self.peek()
        if token[0] == "num" or token == ("sym", "{"):
            fail(f"unsupported connection '{token[1]}' (constants and concatenations need tie cells or split nets)")
        name = self.take("id")
        if self.accept("["):
            bit = self.take("num")
            if self.accept(":"):
                fail(f"unsupported part select on '{name}'")
            self.take("sym", "]")
            name = f"{name}[{bit}]"
        return name


def bits(name, width):
    if width is None:
        return [name]
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{i}]" for i in range(high, low + step, step)]


def parse_module(text):
    parser = Parser(tokenize(strip_comments(text)))
    while parser.peek() != ("id", "module"):
        if parser.peek()[0] == "eof":
            fail("no module in the netlist")
        parser.index += 1
    parser.take("id", "module")
    module = parser.take("id")
    header = []
    if parser.accept("("):
        while not parser.accept(")"):
            header.append(parser.take("id"))
            parser.accept(",")
    parser.take("sym", ";")

    widths = {}
    directions = {}
    instances = []
    aliases = []
    while True:
        keyword = parser.take("id")
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            width = parser.range()
            while True:
                name = parser.take("id")
                if keyword != "wire":
                    directions[name] = keyword
                    widths[name] = width
                if not parser.accept(","):
                    break
            parser.take("sym", ";")
        elif keyword == "assign":
            left = parser.net()
            parser.take("sym", "=")
            right = parser.net()
            parser.take("sym", ";")
            aliases.append((left, right))
        elif keyword.startswith("sg13g2_"):
            name = parser.take("id")
            parser.take("sym", "(")
            pins = {}
            while not parser.accept(")"):
                parser.take("sym", ".")
                pin = parser.take("id")
                parser.take("sym", "(")
                if not parser.accept(")"):
                    pins[pin] = parser.net()
                    parser.take("sym", ")")
                parser.accept(",")
            parser.take("sym", ";")
            instances.append((keyword, name, pins))
        else:
            fail(f"unsupported statement or cell '{keyword}' in module {module}")

    for name in header:
        if name not in directions:
            fail(f"port '{name}' has no direction")
    return module, header, widths, instances, aliases


def port_order(header, widths):
    """Module ports with the bits of each bus together, most significant first."""
    order = []
    buses = {}
    for name in header:
        match = re.fullmatch(r"(.+)\[(\d+)\]", name)
        if widths[name] is None and match:
            base = match.group(1)
            if base not in buses:
                buses[base] = []
                order.append(("bus", base))
            buses[base].append(int(match.group(2)))
        else:
            order.append(("net", name))
    ports = []
    for kind, name in order:
        if kind == "bus":
            ports += [f"{name}[{i}]" for i in sorted(buses[name], reverse=True)]
        else:
            ports += bits(name, widths[name])
    return ports


def read_cells(path):
    cells = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not cells:
        fail(f"no .subckt found in {path}")
    return cells


def resolve(aliases, ports):
    """Map every net to one name, preferring a port name."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if b in ports and a in ports:
            fail(f"ports '{left}' and '{right}' are shorted by an assign, which a subcircuit cannot express")
        if b in ports:
            parent[a] = b
        else:
            parent[b] = a
    return find


def convert(verilog_path, cells_path):
    with open(verilog_path) as handle:
        module, header, widths, instances, aliases = parse_module(handle.read())
    cells = read_cells(cells_path)
    ports = port_order(header, widths)
    find = resolve(aliases, set(ports))

    lines = [f"* {module}, standard cells from {verilog_path}", f".subckt {module} {' '.join(ports + list(SUPPLIES))}"]
    used = set()
    for cell, name, pins in instances:
        if cell not in cells:
            fail(f"cell '{cell}' of instance '{name}' is not in {cells_path}")
        unknown = set(pins) - set(cells[cell])
        if unknown:
            fail(f"instance '{name}' connects pins {sorted(unknown)} that {cell} does not have")
        nodes = []
        for pin in cells[cell]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
            elif pin in pins:
                nodes.append(find(pins[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"{name}_{pin.lower()}_open")
            else:
                fail(f"input pin {pin} of instance '{name}' ({cell}) is not connected")
        used.update(nodes)
        lines.append(f"X{name} {' '.join(nodes)} {cell}")
    for port in ports:
        if find(port) not in used:
            print(f"verilog_to_spice: warning, port '{port}' connects to no cell", file=sys.stderr)
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n", len(instances)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: verilog_to_spice.py NETLIST.v sg13g2_stdcell.spice > NETLIST.spice")
    try:
        text, count = convert(sys.argv[1], sys.argv[2])
    except (NetlistError, OSError, ValueError) as error:
        sys.exit(f"verilog_to_spice: {sys.argv[1]}: {error}")
    sys.stdout.write(text)
    print(f"verilog_to_spice: {count} cells written", file=sys.stderr)


if __name__ == "__main__":
    main()
