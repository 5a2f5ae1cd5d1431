# =============================================================================
# faceff/nets/spef.py  SPEF reader and writer for D_NET
# =============================================================================
import math
import re
import time
from pathlib import Path

from faceff import __version__
from faceff.errors import FaceffError
from faceff.files import replace_text
from faceff.nets.rcnet import Net, Origin

HEADER = (
    "*SPEF",
    "*DESIGN",
    "*DATE",
    "*VENDOR",
    "*PROGRAM",
    "*VERSION",
    "*DESIGN_FLOW",
    "*DIVIDER",
    "*DELIMITER",
    "*BUS_DELIMITER",
    "*T_UNIT",
    "*C_UNIT",
    "*R_UNIT",
    "*L_UNIT",
)
TIME_UNITS        = {"NS": 1e-9, "PS": 1e-12}
CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15}
RESISTANCE_UNITS  = {"OHM": 1.0, "KOHM": 1e3}
INDUCTANCE_UNITS  = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}
HIERARCHY_CHARS   = "./:|"
BUS_PAIRS         = {"[": "]", "{": "}", "(": ")", "<": ">"}
DIRECTIONS        = ("I", "O", "B")
SECTIONS          = ("*CONN", "*CAP", "*RES")
UNSUPPORTED       = ("*R_NET", "*D_PNET", "*R_PNET", "*INDUC", "*PORTS", "*PHYSICAL_PORTS",
                     "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE", "*V")

# Written values carry seven significant digits, as in the Liberty writer,
# because OpenSTA holds parasitics in single precision.
SIGNIFICANT_DIGITS = 7
WRITTEN_UNITS      = (("*T_UNIT", "1 PS"), ("*C_UNIT", "1 FF"), ("*R_UNIT", "1 OHM"),
                      ("*L_UNIT", "1 HENRY"))
FARADS_WRITTEN     = 1e-15

NUMBER   = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
INDEX    = re.compile(r"\*\d+$")
INTERNAL = re.compile(r"\d+$")
TOKEN    = re.compile(r'"(?:[^"\\]|\\.)*"|/\*|//|\S+')


class SpefError(FaceffError):
    """A SPEF file that cannot be read, or a net that cannot be written as SPEF."""


# -----------------------------------------------------------------------------
# Names
# -----------------------------------------------------------------------------

def _unescaped(name):
    """Index and character of every character of name not escaped by a backslash."""
    escaped = False
    for index, character in enumerate(name):
        if escaped:
            escaped = False
        elif character == "\\":
            escaped = True
        else:
            yield index, character


def split_pin(name, delimiter=":"):
    """(instance, pin) of ``u1:Y``, or (name, None) when name holds no delimiter."""
    cuts = [index for index, character in _unescaped(name) if character == delimiter]
    if not cuts:
        return name, None
    return name[:cuts[-1]], name[cuts[-1] + 1:]


def _is_internal(node, net_name):
    instance, suffix = split_pin(node)
    return instance == net_name and suffix is not None and bool(INTERNAL.match(suffix))


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def _lines(text, path):
    """(line number, tokens) of every line holding more than blanks and comments."""
    opened = None
    for number, line in enumerate(text.splitlines(), 1):
        position, tokens = 0, []
        while position < len(line):
            if opened:
                end = line.find("*/", position)
                if end < 0:
                    break
                position, opened = end + 2, None
                continue
            match = TOKEN.search(line, position)
            if not match or match.group() == "//":
                break
            if match.group() == "/*":
                opened = number
            else:
                tokens.append(match.group())
            position = match.end()
        if tokens:
            yield number, tokens
    if opened:
        raise SpefError(f"{path}:{opened}: comment is not closed")


class _Reader:
    def __init__(self, path):
        self.path = path
        self.line = 0
        self.header = {}
        self.names = {}
        self.mapped = False
        self.nets = []
        self.net_names = set()
        self.net = None
        self.section = None

    def fail(self, message):
        raise SpefError(f"{self.path}:{self.line}: {message}")

    def read(self, text):
        expected = iter(HEADER)
        waiting = next(expected)
        for self.line, tokens in _lines(text, self.path):
            keyword = tokens[0]
            if waiting:
                if keyword != waiting:
                    self.fail(f"{waiting} expected in the header, found {keyword}")
                self.header_line(tokens)
                waiting = next(expected, None)
            elif keyword == "*NAME_MAP":
                if self.mapped or self.nets or self.net or len(tokens) != 1:
                    self.fail("*NAME_MAP must stand alone on its line, once, before the nets")
                self.mapped = True
                self.section = "*NAME_MAP"
            elif keyword == "*D_NET":
                self.begin_net(tokens)
            elif keyword == "*END":
                self.end_net(tokens)
            elif keyword in SECTIONS:
                self.begin_section(tokens)
            elif self.section == "*NAME_MAP" and INDEX.match(keyword):
                self.name_map_entry(tokens)
            elif self.section == "*CONN" and keyword in ("*P", "*I", "*N"):
                self.connection(tokens)
            elif self.section in ("*CAP", "*RES") and keyword.isdigit():
                self.element(tokens)
            elif keyword in HEADER or keyword in ("*P", "*I", "*N"):
                self.fail(f"{keyword} out of place")
            elif keyword in UNSUPPORTED:
                self.fail(f"{keyword} is not supported")
            elif keyword.startswith("*"):
                self.fail(f"unknown section {keyword}")
            else:
                self.fail(f"line not understood in {self.section or 'the file'}: "
                          f"{' '.join(tokens)}")
        if waiting:
            self.fail(f"file ends in the header before {waiting}")
        if self.net:
            self.fail(f"file ends inside net {self.net['name']}, *END missing")
        if not self.nets:
            self.fail("file holds no *D_NET")
        return self.nets

    # header and name map
    def header_line(self, tokens):
        keyword, values = tokens[0], tokens[1:]
        if keyword in ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION",
                       "*DESIGN_FLOW"):
            single = keyword != "*DESIGN_FLOW"
            if not values or (single and len(values) != 1) or not all(
                    len(value) >= 2 and value[0] == value[-1] == '"' for value in values):
                self.fail(f"{keyword} takes {'one quoted string' if single else 'quoted strings'}")
            self.header[keyword] = values[0][1:-1] if single else [v[1:-1] for v in values]
        elif keyword in ("*DIVIDER", "*DELIMITER"):
            if len(values) != 1 or values[0] not in HIERARCHY_CHARS:
                self.fail(f"{keyword} takes one of {' '.join(HIERARCHY_CHARS)}")
            if keyword == "*DELIMITER" and values[0] == self.header["*DIVIDER"]:
                self.fail("*DELIMITER equals *DIVIDER")
            self.header[keyword] = values[0]
        elif keyword == "*BUS_DELIMITER":
            if (not 1 <= len(values) <= 2 or values[0] not in BUS_PAIRS
                    or values[1:] not in ([], [BUS_PAIRS[values[0]]])):
                self.fail("*BUS_DELIMITER takes an opening bracket and its closing one")
            self.header[keyword] = (values[0], BUS_PAIRS[values[0]])
        else:
            units = {"*T_UNIT": TIME_UNITS, "*C_UNIT": CAPACITANCE_UNITS,
                     "*R_UNIT": RESISTANCE_UNITS, "*L_UNIT": INDUCTANCE_UNITS}[keyword]
            if len(values) != 2 or values[1].upper() not in units:
                self.fail(f"{keyword} takes a number and one of {', '.join(units)}")
            scale = self.number(values[0])
            if not scale > 0:
                self.fail(f"{keyword} scale {values[0]} is not positive")
            self.header[keyword] = scale * units[values[1].upper()]

    def name_map_entry(self, tokens):
        if len(tokens) != 2:
            self.fail("name-map entry takes an index and a name")
        if tokens[0] in self.names:
            self.fail(f"name-map index {tokens[0]} given twice")
        self.names[tokens[0]] = tokens[1]

    def name(self, token):
        """Name with its name-map indices resolved, ``/`` as divider, ``:`` before a pin."""
        divider = self.header["*DIVIDER"]
        opening, closing = self.header["*BUS_DELIMITER"]
        prefix, suffix = split_pin(token, self.header["*DELIMITER"])
        parts = []
        for part in (prefix, suffix):
            if part is None:
                continue
            if part.startswith("*"):
                if not INDEX.match(part):
                    self.fail(f"name {token} is not valid")
                if part not in self.names:
                    self.fail(f"name-map index {part} is not defined")
                part = self.names[part]
            plain = dict(_unescaped(part))
            parts.append("".join(
                "/" if plain.get(i) == divider else
                "[" if plain.get(i) == opening else
                "]" if plain.get(i) == closing else character
                for i, character in enumerate(part)))
        return ":".join(parts)

    def number(self, token):
        """Value of a number or of the typical entry of a min:typ:max triplet."""
        fields = token.split(":")
        if len(fields) not in (1, 3) or not all(NUMBER.match(field) for field in fields):
            self.fail(f"{token} is not a number")
        return float(fields[len(fields) // 2])

    # nets
    def begin_net(self, tokens):
        if self.net:
            self.fail(f"*D_NET inside net {self.net['name']}, *END missing")
        if len(tokens) != 3:
            self.fail("*D_NET takes a net name and its total capacitance")
        name = self.name(tokens[1])
        if name in self.net_names:
            self.fail(f"net {name} given twice")
        self.net_names.add(name)
        self.number(tokens[2])
        self.net = {"name": name, "drivers": [], "sinks": {}, "resistors": [],
                    "capacitors": {}, "coupling": 0.0, "cells": {}, "sections": [],
                    "line": self.line, "lines": {}}
        self.section = None

    def begin_section(self, tokens):
        if not self.net:
            self.fail(f"{tokens[0]} outside a *D_NET")
        if len(tokens) != 1:
            self.fail(f"{tokens[0]} must stand alone on its line")
        done = self.net["sections"]
        if tokens[0] in done or any(SECTIONS.index(tokens[0]) < SECTIONS.index(section)
                                    for section in done):
            self.fail(f"{tokens[0]} repeated or out of order in net {self.net['name']}")
        done.append(tokens[0])
        self.section = tokens[0]

    def connection(self, tokens):
        net = self.net
        kind = tokens[0]
        if len(tokens) < 2:
            self.fail(f"{kind} without a name")
        node = self.name(tokens[1])
        if kind == "*N":
            if not _is_internal(node, net["name"]):
                self.fail(f"*N node {node} is not an internal node of net {net['name']}")
            self.attributes(tokens[2:], only="*C")
            net["lines"].setdefault(node, self.line)
            return
        if len(tokens) < 3 or tokens[2] not in DIRECTIONS:
            self.fail(f"{kind} {tokens[1]} needs a direction, one of {' '.join(DIRECTIONS)}")
        instance, pin = split_pin(node)
        if kind == "*I" and pin is None:
            self.fail(f"*I {node} is not an instance pin")
        if kind == "*P":
            instance, pin = None, node
        if node in net["sinks"] or node in (entry[0] for entry in net["drivers"]):
            self.fail(f"{node} connected twice to net {net['name']}")
        found = self.attributes(tokens[3:])
        if instance is not None and "*D" in found:
            net["cells"][instance] = found["*D"][0]
        net["lines"][node] = self.line

        # An input port drives the net from outside, and an output port is a load on it.
        drives = tokens[2] == ("O" if kind == "*I" else "I")
        if drives:
            net["drivers"].append((node, self.line))
        else:
            net["sinks"][node] = (instance, pin)

    def attributes(self, tokens, only=None):
        """Values of each connection attribute, by keyword."""
        counts = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
        found = {}
        position = 0
        while position < len(tokens):
            keyword = tokens[position]
            if keyword not in counts or (only and keyword != only):
                self.fail(f"connection attribute {keyword} not understood")
            count = counts[keyword]
            if keyword == "*S" and position + 5 <= len(tokens) and \
                    tokens[position + 3] not in counts:
                count = 4
            values = tokens[position + 1:position + 1 + count]
            if len(values) != count or any(value in counts for value in values):
                self.fail(f"{keyword} takes {count} values")
            if keyword != "*D":
                for value in values:
                    self.number(value)
            found[keyword] = values
            position += 1 + count
        if only and not tokens:
            self.fail(f"*N takes {only} and its coordinates")
        return found

    def element(self, tokens):
        net = self.net
        if self.section == "*RES":
            if len(tokens) != 4:
                self.fail("resistor takes an id, two nodes and a value")
        elif len(tokens) not in (3, 4):
            self.fail("capacitor takes an id, one or two nodes and a value")
        nodes = [self.name(token) for token in tokens[1:-1]]
        value = self.number(tokens[-1])
        if not value >= 0:
            kind = "resistance" if self.section == "*RES" else "capacitance"
            self.fail(f"{kind} {tokens[-1]} is negative")
        own = [self.owns(node) for node in nodes]
        for node, inside in zip(nodes, own):
            if inside:
                net["lines"].setdefault(node, self.line)

        if self.section == "*RES":
            for node, inside in zip(nodes, own):
                if not inside:
                    self.fail(f"node {node} is not in net {net['name']}")
            if nodes[0] == nodes[1]:
                self.fail(f"resistor from {nodes[0]} to itself")
            net["resistors"].append((nodes[0], nodes[1], value * self.header["*R_UNIT"]))
            return

        farads = value * self.header["*C_UNIT"]
        if len(nodes) == 2 and all(own):
            self.fail(f"capacitor between two nodes of net {net['name']} is not supported")
        if not any(own):
            self.fail(f"node {nodes[0]} is not in net {net['name']}")
        node = nodes[own.index(True)]
        net["capacitors"][node] = net["capacitors"].get(node, 0.0) + farads

        # A coupling capacitor is grounded at full value on this net's own node.
        if len(nodes) == 2:
            net["coupling"] += farads

    def owns(self, node):
        net = self.net
        return (_is_internal(node, net["name"]) or node in net["sinks"]
                or node in (entry[0] for entry in net["drivers"]))

    def end_net(self, tokens):
        net = self.net
        if not net:
            self.fail("*END outside a *D_NET")
        if len(tokens) != 1:
            self.fail("*END must stand alone on its line")
        if not net["drivers"]:
            self.fail(f"net {net['name']} has no driver")
        if len(net["drivers"]) > 1:
            self.fail(f"net {net['name']} has {len(net['drivers'])} drivers: "
                      f"{', '.join(node for node, _ in net['drivers'])}")
        self.nets.append(Net(
            name=net["name"],
            driver=net["drivers"][0][0],
            resistors=net["resistors"],
            capacitors=net["capacitors"],
            sinks=net["sinks"],
            coupling=net["coupling"],
            cells=net["cells"],
            origin=Origin(path=str(self.path), line=net["line"], nodes=net["lines"]),
        ))
        self.net = None
        self.section = None


def read_spef(path):
    """One ``rcnet.Net`` in SI units for every *D_NET of the SPEF file at path.

    Zero-ohm resistors are kept as read. ``rcnet.merge_shorts`` joins their
    nodes before ``Net.check``, a deck or a moment calculation, as
    ``netset.loaded`` does for every study, because a 0-ohm resistor made
    ngspice settle at a wrong DC level. A negative or unreadable value is
    refused here with its line. Each net carries an ``rcnet.Origin``, so that
    later checks can name the file and line. A port that drives the net is the
    driver node, and a port that loads it is a sink with instance None. A
    min:typ:max triplet gives its typical value. The *C, *L, *S and *D
    attributes of a connection and the total capacitance of *D_NET are checked
    as numbers and names only.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpefError(f"{path}: cannot be read ({error})") from None
    return _Reader(path).read(text)


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def _value(value, scale, what):
    if not (math.isfinite(value) and value >= 0):
        raise SpefError(f"{what} of {value!r} cannot be written")
    return f"{value / scale:.{SIGNIFICANT_DIGITS}g}"


def _pin_line(node, instance, drives, cells):
    # A port takes the direction of the design's port, so a driving port is an input.
    if instance is None:
        return f"*P {node} {'I' if drives else 'O'}"
    cell = f" *D {cells[instance]}" if instance in cells else ""
    return f"*I {node} {'O' if drives else 'I'}{cell}"


def _net_lines(net, cells):
    """SPEF lines of one net, after checking that every node has a SPEF name."""
    if not net.name or any(character.isspace() or character == '"' for character in net.name):
        raise SpefError(f"net name {net.name!r} cannot be written")
    for node in net.nodes():
        if not node or any(character.isspace() for character in node):
            raise SpefError(f"{net.name}: node name {node!r} cannot be written")

    if _is_internal(net.driver, net.name):
        raise SpefError(f"{net.name}: driver {net.driver} is an internal node, not a pin")

    instance, pin = split_pin(net.driver)
    connections = [_pin_line(net.driver, None if pin is None else instance, True, cells)]
    for node, (instance, pin) in net.sinks.items():
        if node == net.driver:
            raise SpefError(f"{net.name}: sink {instance}:{pin} sits at the driver node")
        named = pin if instance is None else f"{instance}:{pin}"
        if named != node:
            raise SpefError(f"{net.name}: sink {named} sits at node {node}, "
                            f"so it cannot be written as a pin")
        connections.append(_pin_line(node, instance, False, cells))
    for node in net.nodes():
        if node != net.driver and node not in net.sinks and not _is_internal(node, net.name):
            raise SpefError(f"{net.name}: node {node} is neither a pin nor "
                            f"{net.name}:<number>")

    capacitors = [f"{number} {node} "
                  f"{_value(farads, FARADS_WRITTEN, f'{net.name}: capacitor at {node}')}"
                  for number, (node, farads) in enumerate(net.capacitors.items(), 1)]
    resistors = [f"{number} {a} {b} {_value(ohms, 1.0, f'{net.name}: resistor {a} {b}')}"
                 for number, (a, b, ohms) in enumerate(net.resistors, 1)]
    total = _value(net.total_capacitance(), FARADS_WRITTEN, f"{net.name}: total capacitance")

    lines = [f"*D_NET {net.name} {total}"]
    if net.coupling:
        coupling = _value(net.coupling, FARADS_WRITTEN, f"{net.name}: coupling")
        lines.append(f"// {coupling} FF of coupling capacitance is grounded in *CAP")
    lines += ["*CONN", *connections]
    if capacitors:
        lines += ["*CAP", *capacitors]
    if resistors:
        lines += ["*RES", *resistors]
    return lines + ["*END", ""]


def format_spef(nets, design, program="faceff", date=None, cells=None):
    """Text of a SPEF file holding nets, in picoseconds, femtofarads and ohms.

    The header declares PIN_CAP NONE, so the nets' capacitors must hold wire
    capacitance only and pin capacitance is left to the Liberty. program goes
    into *PROGRAM (a generating command, for example), date into *DATE (the
    current time when None), and cells maps an instance to the cell name
    written after *D on its pins.
    """
    date = time.strftime("%a %b %d %H:%M:%S %Y") if date is None else date
    for field, text in (("design name", design), ("program", program), ("date", date)):
        if not text.isprintable() or any(character in '"\\' for character in text):
            raise SpefError(f"{field} {text!r} cannot be written")
    if not design or any(character.isspace() for character in design):
        raise SpefError(f"design name {design!r} cannot be written")
    for instance, cell in (cells or {}).items():
        if not cell or not cell.isprintable() or any(character.isspace() for character in cell):
            raise SpefError(f"cell name {cell!r} of {instance} cannot be written")
    names = [net.name for net in nets]
    if not names:
        raise SpefError("no net to write")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SpefError(f"nets {repeated} given twice")
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{date}"',
        '*VENDOR "faceff"',
        f'*PROGRAM "{program}"',
        f'*VERSION "{__version__}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        *(f"{keyword} {unit}" for keyword, unit in WRITTEN_UNITS),
        "",
    ]
    for net in nets:
        lines += _net_lines(net, cells or {})
    text = "\n".join(lines)
    if not text.isascii():
        raise SpefError("a net, node or cell name is not ASCII")
    return text


def write_spef(path, nets, design, program="faceff", date=None, cells=None):
    """Write nets to path as SPEF through a temporary file (see format_spef)."""
    return replace_text(path, format_spef(nets, design, program, date, cells), encoding="ascii")
