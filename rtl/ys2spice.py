#!/usr/bin/env python3
"""Mapped Verilog to SPICE for SG13G2 standard cells."""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
RESERVED = SUPPLIES + ("0", "GND")
CONSTANTS = {"0": "VSS", "1": "VDD"}
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=])
    """,
    re.VERBOSE | re.DOTALL,
)


class NetlistError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            bad = text[position:].split("\n", 1)[0]
            raise NetlistError(f"line {line}: cannot parse '{bad.strip()}'")
        kind = match.lastgroup
        if kind == "attribute":
            raise NetlistError(f"line {line}: attributes are not expected, use write_verilog -noattr")
        if kind not in ("space", "comment"):
            tokens.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


def read_cell_library(path):
    """Port order and transistor count of every .subckt in the kit's SPICE."""
    cells = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "transistors": 0}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith(("x", "m")):
            if any(word in TRANSISTORS for word in words):
                multiplier = 1
                for word in words:
                    if word.lower().startswith("m="):
                        multiplier = int(float(word[2:]))
                cells[current]["transistors"] += multiplier
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0
        self.module = None
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []

    def peek(self):
        if self.position >= len(self.tokens):
            return Token("end", "end of file", self.tokens[-1].line if self.tokens else 1)
        return self.tokens[self.position]

    def line(self):
        return self.peek().line

    def fail(self, message):
        raise NetlistError(f"line {self.line()}: {message}")

    def take(self, text=None, kind=None):
        token = self.peek()
        if token.kind == "end":
            self.fail("unexpected end of file")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            self.fail(f"expected {text or kind}, found '{token.text}'")
        self.position += 1
        return token

    def identifier(self):
        token = self.peek()
        if token.kind not in ("name", "escaped"):
            self.fail(f"expected a name, found '{token.text}'")
        self.position += 1
        return token.text[1:] if token.kind == "escaped" else token.text

    def integer(self):
        text = self.take(kind="number").text
        if not text.isdigit():
            self.fail(f"expected an index, found '{text}'")
        return int(text)

    def parse(self):
        self.take("module")
        self.module = self.identifier()
        self.take("(")
        while self.peek().text != ")":
            self.ports.append(self.identifier())
            if self.peek().text == ",":
                self.take(",")
            elif self.peek().text != ")":
                self.fail(f"expected ',' or ')' in the port list, found '{self.peek().text}'")
        self.take(")")
        self.take(";")
        while True:
            token = self.peek()
            if token.kind == "end":
                self.fail("missing endmodule")
            if token.text == "endmodule":
                self.take()
                break
            if token.text in ("input", "output", "wire"):
                self.declaration()
            elif token.text == "assign":
                self.assign()
            elif token.kind in ("name", "escaped") and token.text not in ("inout", "reg", "module"):
                self.instance()
            else:
                self.fail(f"cannot parse statement starting with '{token.text}'")
        if self.peek().kind != "end":
            self.fail("text after endmodule")
        for port in self.ports:
            if port not in self.directions:
                raise NetlistError(f"port {port} has no direction")

    def declaration(self):
        kind = self.take().text
        width = None
        if self.peek().text == "[":
            self.take("[")
            msb = self.integer()
            self.take(":")
            lsb = self.integer()
            self.take("]")
            width = (msb, lsb)
        while True:
            name = self.identifier()
            if kind != "wire":
                self.directions[name] = kind
            if name in self.widths and self.widths[name] != width:
                self.fail(f"{name} declared with two widths")
            self.widths[name] = width
            if self.peek().text != ",":
                break
            self.take(",")
        self.take(";")

    def bits_of(self, name, msb, lsb):
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]

    def expression(self):
        """Bits of a net expression, most significant first."""
        token = self.peek()
        if token.text == "{":
            self.take("{")
            bits = self.expression()
            while self.peek().text == ",":
                self.take(",")
                bits += self.expression()
            self.take("}")
            return bits
        if token.kind == "number":
            return self.constant(self.take().text)
        name = self.identifier()
        if name not in self.widths:
            self.fail(f"net {name} is not declared")
        width = self.widths[name]
        if self.peek().text == "[":
            self.take("[")
            msb = self.integer()
            lsb = msb
            if self.peek().text == ":":
                self.take(":")
                lsb = self.integer()
            self.take("]")
            if width is None:
                self.fail(f"{name} is a single bit and cannot take an index")
            low, high = sorted(width)
            if not (low <= msb <= high and low <= lsb <= high):
                self.fail(f"{name}[{msb}:{lsb}] is outside the declared range")
            return self.bits_of(name, msb, lsb)
        if width is None:
            return [(name, None)]
        return self.bits_of(name, *width)

    def constant(self, text):
        if "'" not in text:
            self.fail(f"bare number {text} is not a net")
        size, value = text.split("'")
        base, digits = value[0].lower(), value[1:].replace("_", "")
        if any(digit in "xz" for digit in digits.lower()):
            self.fail(f"undefined constant {text}")
        number = int(digits, {"b": 2, "h": 16, "d": 10}[base])
        size = int(size) if size else 32
        return [("'const", (number >> index) & 1) for index in range(size - 1, -1, -1)]

    def assign(self):
        self.take("assign")
        left = self.expression()
        self.take("=")
        right = self.expression()
        self.take(";")
        if len(left) != len(right):
            self.fail("assign with unequal widths")
        self.assigns.extend(zip(left, right))

    def instance(self):
        line = self.line()
        cell = self.identifier()
        name = self.identifier()
        self.take("(")
        pins = {}
        while self.peek().text != ")":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            bits = [] if self.peek().text == ")" else self.expression()
            self.take(")")
            if pin in pins:
                self.fail(f"pin {pin} of {name} connected twice")
            pins[pin] = bits
            if self.peek().text == ",":
                self.take(",")
            elif self.peek().text != ")":
                self.fail(f"expected ',' or ')' in the pins of {name}")
        self.take(")")
        self.take(";")
        self.instances.append({"cell": cell, "name": name, "pins": pins, "line": line})


class NetNames:
    """SPICE-safe, collision-free names for Verilog bits."""

    def __init__(self, reserved):
        self.names = {}
        self.used = {name.upper() for name in reserved}

    def bit_text(self, bit):
        name, index = bit
        return name if index is None else f"{name}[{index}]"

    def get(self, bit, fixed=None):
        if bit in self.names:
            return self.names[bit]
        if fixed is not None:
            self.names[bit] = fixed
            self.used.add(fixed.upper())
            return fixed
        base = re.sub(r"[^A-Za-z0-9_]", "_", self.bit_text(bit).replace("]", "")) or "net"
        if base[0].isdigit():
            base = "n" + base
        candidate = base
        suffix = 1
        while candidate.upper() in self.used:
            candidate = f"{base}_{suffix}"
            suffix += 1
        self.names[bit] = candidate
        self.used.add(candidate.upper())
        return candidate


def resolve_assigns(parser, port_bits):
    """Merge nets joined by assign into one node, keeping port names."""
    parent = {}

    def root(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    def rank(bit):
        if bit[0] == "'const":
            return 0
        if bit in port_bits:
            return 1
        return 2

    for left, right in parser.assigns:
        a, b = root(left), root(right)
        if a == b:
            continue
        if rank(a) < 2 and rank(b) < 2:
            raise NetlistError(
                f"assign joins {a[0]} and {b[0]}, two ports or constants; a SPICE node cannot be both"
            )
        if rank(a) <= rank(b):
            parent[b] = a
        else:
            parent[a] = b
    return root


def convert(verilog_path, library_path, ports_order=None, source=None, wire_cap="2f"):
    cells = read_cell_library(library_path)
    parser = Parser(tokenize(Path(verilog_path).read_text()))
    parser.parse()

    # order the subcircuit ports
    port_bits = []
    for port in parser.ports:
        width = parser.widths.get(port)
        port_bits += [(port, None)] if width is None else parser.bits_of(port, *width)
    names = NetNames(RESERVED)
    port_names = [names.get(bit) for bit in port_bits]
    if ports_order:
        if sorted(ports_order) != sorted(port_names):
            raise NetlistError(
                f"--ports {' '.join(ports_order)} does not match the module ports {' '.join(port_names)}"
            )
        port_names = list(ports_order)
    root = resolve_assigns(parser, set(port_bits))

    def node(bit):
        bit = root(bit)
        if bit[0] == "'const":
            return CONSTANTS[str(bit[1])]
        return names.get(bit)

    # write one X line a cell
    lines = []
    transistors = 0
    used_cells = {}
    instance_names = NetNames(())
    pin_count = {}
    for instance in parser.instances:
        where = f"line {instance['line']}: {instance['name']}"
        cell = cells.get(instance["cell"])
        if cell is None:
            raise NetlistError(f"{where}: cell {instance['cell']} has no .subckt in {library_path}")
        signal_ports = [port for port in cell["ports"] if port not in SUPPLIES]
        for pin in instance["pins"]:
            if pin not in signal_ports:
                raise NetlistError(f"{where}: {instance['cell']} has no pin {pin}")
        nodes = []
        for port in cell["ports"]:
            if port in SUPPLIES:
                nodes.append(port)
                continue
            bits = instance["pins"].get(port)
            if not bits:
                raise NetlistError(f"{where}: pin {port} of {instance['cell']} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {port} is connected to {len(bits)} bits")
            nodes.append(node(bits[0]))
        if not (set(cell["ports"]) >= set(SUPPLIES)):
            raise NetlistError(f"{where}: {instance['cell']} has no VDD and VSS ports")
        label = "X" + instance_names.get((instance["name"], None))
        lines.append(f"{label} {' '.join(nodes)} {instance['cell']}")
        used_cells[instance["cell"]] = used_cells.get(instance["cell"], 0) + 1
        transistors += cell["transistors"]
        for net in nodes:
            pin_count[net] = pin_count.get(net, 0) + 1

    # check that every port and internal net is connected
    for bit, name in zip(port_bits, [names.get(bit) for bit in port_bits]):
        if node(bit) not in pin_count:
            raise NetlistError(f"port {name} is not connected to any cell")
    internal = sorted(set(pin_count) - set(port_names) - set(SUPPLIES), key=str.lower)
    for net in internal:
        if pin_count[net] < 2:
            raise NetlistError(f"net {net} reaches a single cell pin and is left open")

    # add a wire load to every internal net
    wires = [f"cw_{net} {net} VSS {wire_cap}" for net in internal] if wire_cap else []
    if wires:
        wires.insert(0, "* estimated wire load")

    origin = f"{source} (mapped netlist {verilog_path})" if source else verilog_path
    text = [
        f"* Generated by rtl/ys2spice.py from {origin}. Do not edit.",
        f"* {len(parser.instances)} cells, {transistors} transistors",
        "",
        f".subckt {parser.module} {' '.join(port_names)} {' '.join(SUPPLIES)}",
        *lines,
        *([""] + wires if wires else []),
        f".ends {parser.module}",
        "",
    ]
    return "\n".join(text), len(parser.instances), transistors, used_cells


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("verilog", help="netlist from Yosys write_verilog -noattr")
    arguments.add_argument("--lib", required=True, help="the kit's sg13g2_stdcell.spice")
    arguments.add_argument("--ports", help="subcircuit port order, without the supplies")
    arguments.add_argument("--source", help="design source named in the header line")
    arguments.add_argument("--wire-cap", default="2f", help="estimated load on each internal net, 0 for none")
    arguments.add_argument("-o", "--output", required=True)
    options = arguments.parse_args()

    print(f"ys2spice: reading {options.verilog}")
    try:
        ports = options.ports.split() if options.ports else None
        wire_cap = None if options.wire_cap in ("0", "") else options.wire_cap
        text, cell_count, transistors, used_cells = convert(
            options.verilog, options.lib, ports, options.source, wire_cap
        )
    except (NetlistError, OSError) as error:
        print(f"ys2spice: error: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    for cell in sorted(used_cells):
        print(f"ys2spice:   {used_cells[cell]:4d} {cell}")
    print(f"ys2spice: cells = {cell_count}")
    print(f"ys2spice: transistors = {transistors}")
    print(f"ys2spice: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
