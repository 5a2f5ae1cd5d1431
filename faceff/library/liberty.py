# =============================================================================
# faceff/library/liberty.py  Liberty tables, writer, reader and lookup
# =============================================================================
import bisect
import math
import os
import re
from dataclasses import dataclass, field

import numpy as np

from faceff.errors import LibertyError
from faceff.files import replace_text
from faceff.library.header import Header, OperatingConditions

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGES       = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
DIRECTIONS  = ("input", "output", "inout")
SENSES      = ("positive_unate", "negative_unate", "non_unate")
THRESHOLDS  = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")
INDENT  = "    "

# Times written stay below 10 ns (1 ns unit), so seven digits put the rounding
# error under 0.0005 ps, a thousandth of the 0.5 ps refinement floor. OpenSTA
# holds table values in single precision (about seven digits), so more digits
# buy nothing.
SIGNIFICANT_DIGITS = 7


# -----------------------------------------------------------------------------
# Data model
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    def __post_init__(self):
        index_1 = _axis(self.index_1, "index_1")
        index_2 = _axis(self.index_2, "index_2")
        try:
            rows = tuple(tuple(float(value) for value in row) for row in self.values)
        except (TypeError, ValueError) as error:
            raise LibertyError(f"table values are not numbers ({error})") from None
        if len(rows) != len(index_1):
            raise LibertyError(
                f"table has {len(rows)} rows for {len(index_1)} index_1 points")
        for number, row in enumerate(rows):
            if len(row) != len(index_2):
                raise LibertyError(
                    f"table row {number} has {len(row)} values for "
                    f"{len(index_2)} index_2 points")
        object.__setattr__(self, "index_1", index_1)
        object.__setattr__(self, "index_2", index_2)
        object.__setattr__(self, "values", rows)

    @property
    def shape(self):
        return len(self.index_1), len(self.index_2)

    def array(self):
        return np.array(self.values, dtype=float)


@dataclass(frozen=True)
class Scalar:
    """A table of one value with no index, written with the built-in scalar template."""
    value: float

    def __post_init__(self):
        try:
            value = float(self.value)
        except (TypeError, ValueError) as error:
            raise LibertyError(f"scalar table value is not a number ({error})") from None
        if not math.isfinite(value):
            raise LibertyError(f"scalar table value {value} is not finite")
        object.__setattr__(self, "value", value)


def _axis(points, name):
    try:
        array = np.asarray(points, dtype=float)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{name} is not a list of numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise LibertyError(f"{name} must be a flat list of at least one number")
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"{name} holds a value that is not finite")
    if np.any(np.diff(array) <= 0):
        raise LibertyError(f"{name} is not strictly increasing")
    return tuple(float(point) for point in array)


@dataclass
class Timing:
    related_pin: str
    timing_sense: str
    timing_type: str = "combinational"
    when: str | None = None
    sdf_cond: str | None = None
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | Scalar | None = None
    fall_transition: Table | Scalar | None = None

    def tables(self):
        return {name: getattr(self, name) for name in TABLE_NAMES
                if getattr(self, name) is not None}


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    three_state: str | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    timings: list = field(default_factory=list)

    def __post_init__(self):
        self.timings = list(self.timings)


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list
    pins: list

    def __post_init__(self):
        self.pg_pins = [tuple(pg_pin) for pg_pin in self.pg_pins]
        self.pins = list(self.pins)


@dataclass
class Library:
    name: str
    header: Header
    cells: list
    comment: str

    def __post_init__(self):
        self.cells = list(self.cells)


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def write_liberty(library, path):
    path = os.fspath(path)

    # The whole text is built before the file is opened, so a library that
    # cannot be written leaves the old file alone.
    try:
        text = "".join(line + "\n" for line in _library_lines(library))
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None

    try:
        replace_text(path, text, encoding="ascii")
    except OSError as error:
        raise LibertyError(f"{path}: cannot write ({error.strerror})") from None
    except UnicodeError as error:
        raise LibertyError(f"{path}: cannot write ({error})") from None


def _library_lines(library):
    header = library.header
    comment = library.comment
    if not comment or comment != comment.strip() or "\n" in comment or "*/" in comment:
        raise LibertyError("comment must be one trimmed line without '*/'")
    if header.default_operating_conditions not in {
            conditions.name for conditions in header.operating_conditions}:
        raise LibertyError(
            f"default_operating_conditions {header.default_operating_conditions!r} "
            "names no operating_conditions group")

    yield f"/* {comment} */"
    yield f"library ({_quoted(library.name)}) {{"

    # A renamed library keeps the kit library's name in a defined attribute,
    # so the header reads back whole.
    if header.library != library.name:
        yield f"{INDENT}define (kit_library, library, string);"
        yield f"{INDENT}kit_library : {_quoted(header.library)};"

    # units and thresholds
    yield f'{INDENT}technology ("cmos");'
    yield f"{INDENT}delay_model : {_quoted(header.delay_model)};"
    for name in UNITS:
        yield f"{INDENT}{name} : {_quoted(getattr(header, name))};"
    value, unit = header.capacitive_load_unit
    yield f"{INDENT}capacitive_load_unit ({_number(value)}, {_quoted(unit)});"
    for name in THRESHOLDS + ("slew_derate_from_library", "default_max_transition"):
        yield f"{INDENT}{name} : {_number(getattr(header, name))};"

    # conditions and supplies
    for name in NOMINAL:
        yield f"{INDENT}{name} : {_number(getattr(header, name))};"
    for conditions in header.operating_conditions:
        yield f"{INDENT}operating_conditions ({_quoted(conditions.name)}) {{"
        yield f"{INDENT * 2}process : {_number(conditions.process)};"
        yield f"{INDENT * 2}temperature : {_number(conditions.temperature)};"
        yield f"{INDENT * 2}voltage : {_number(conditions.voltage)};"
        yield f"{INDENT * 2}tree_type : {_quoted(conditions.tree_type)};"
        yield f"{INDENT}}}"
    yield (f"{INDENT}default_operating_conditions : "
           f"{_quoted(header.default_operating_conditions)};")
    for name, voltage in header.voltage_map:
        yield f"{INDENT}voltage_map ({_quoted(name)}, {_number(voltage)});"

    # templates
    sizes = sorted({table.shape
                    for cell in library.cells
                    for pin in cell.pins
                    for timing in pin.timings
                    for table in timing.tables().values() if isinstance(table, Table)})
    for rows, columns in sizes:
        yield f"{INDENT}lu_table_template ({_quoted(_template(rows, columns))}) {{"
        yield f"{INDENT * 2}variable_1 : input_net_transition;"
        yield f"{INDENT * 2}variable_2 : total_output_net_capacitance;"
        yield f"{INDENT * 2}index_1 ({_quoted(_counting(rows))});"
        yield f"{INDENT * 2}index_2 ({_quoted(_counting(columns))});"
        yield f"{INDENT}}}"

    # cells
    names = set()
    for cell in library.cells:
        if cell.name in names:
            raise LibertyError(f"cell {cell.name} is given twice")
        names.add(cell.name)
        try:
            yield from _cell_lines(cell)
        except LibertyError as error:
            raise LibertyError(f"cell {cell.name}: {error}") from None

    yield "}"


def _cell_lines(cell):
    power = [name for name, kind, _ in cell.pg_pins if kind == "primary_power"]
    ground = [name for name, kind, _ in cell.pg_pins if kind == "primary_ground"]
    if len(power) != 1 or len(ground) != 1:
        raise LibertyError("needs exactly one primary_power and one primary_ground pg_pin")
    pin_names = [pin.name for pin in cell.pins]
    if len(set(pin_names)) != len(pin_names):
        raise LibertyError("pin names repeat")

    yield ""
    yield f"{INDENT}cell ({_quoted(cell.name)}) {{"
    yield f"{INDENT * 2}area : {_number(cell.area)};"
    for name, kind, voltage_name in cell.pg_pins:
        yield f"{INDENT * 2}pg_pin ({_quoted(name)}) {{"
        yield f"{INDENT * 3}pg_type : {_quoted(kind)};"
        yield f"{INDENT * 3}voltage_name : {_quoted(voltage_name)};"
        yield f"{INDENT * 2}}}"

    for pin in cell.pins:
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"pin {pin.name} has direction {pin.direction!r}")
        yield f"{INDENT * 2}pin ({_quoted(pin.name)}) {{"
        yield f"{INDENT * 3}direction : {_quoted(pin.direction)};"
        for name in ("function", "three_state"):
            if getattr(pin, name) is not None:
                yield f"{INDENT * 3}{name} : {_quoted(getattr(pin, name))};"
        for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                     "max_capacitance", "max_transition"):
            if getattr(pin, name) is not None:
                yield f"{INDENT * 3}{name} : {_number(getattr(pin, name))};"
        yield f"{INDENT * 3}related_power_pin : {_quoted(power[0])};"
        yield f"{INDENT * 3}related_ground_pin : {_quoted(ground[0])};"
        for timing in pin.timings:
            if timing.related_pin not in pin_names:
                raise LibertyError(
                    f"pin {pin.name} has a timing group related to unknown pin "
                    f"{timing.related_pin}")
            try:
                yield from _timing_lines(timing)
            except LibertyError as error:
                raise LibertyError(
                    f"pin {pin.name} arc from {timing.related_pin}: {error}") from None
        yield f"{INDENT * 2}}}"

    yield f"{INDENT}}}"


def _timing_lines(timing):
    tables = timing.tables()
    if not tables:
        raise LibertyError("timing group has no table")

    # OpenSTA warns on a delay table without its transition (Warning 1210).
    for delay_name, transition_name in EDGES:
        if (delay_name in tables) != (transition_name in tables):
            raise LibertyError(f"{delay_name} and {transition_name} must come together")

    if timing.timing_sense not in SENSES:
        raise LibertyError(f"timing_sense {timing.timing_sense!r} is not known")

    # A released output floats, so only a disable arc's transition may be a scalar.
    for name, table in tables.items():
        if isinstance(table, Scalar) and not (
                name.endswith("_transition")
                and timing.timing_type.startswith("three_state_disable")):
            raise LibertyError(f"{name} of a {timing.timing_type} arc cannot be a scalar")

    yield f"{INDENT * 3}timing () {{"
    yield f"{INDENT * 4}related_pin : {_quoted(timing.related_pin)};"
    yield f"{INDENT * 4}timing_sense : {_quoted(timing.timing_sense)};"
    yield f"{INDENT * 4}timing_type : {_quoted(timing.timing_type)};"
    for name in ("when", "sdf_cond"):
        if getattr(timing, name) is not None:
            yield f"{INDENT * 4}{name} : {_quoted(getattr(timing, name))};"

    for name, table in tables.items():
        try:
            yield from _table_lines(name, table)
        except LibertyError as error:
            raise LibertyError(f"{name}: {error}") from None
    yield f"{INDENT * 3}}}"


def _table_lines(name, table):
    pad = INDENT * 5
    if isinstance(table, Scalar):
        yield f'{INDENT * 4}{name} ("scalar") {{'
        yield f"{pad}values ({_quoted(_number(table.value))});"
        yield f"{INDENT * 4}}}"
        return
    index_1 = _index(table.index_1, "index_1")
    index_2 = _index(table.index_2, "index_2")

    # columns right-aligned
    texts = [[_number(value) for value in row] for row in table.values]
    widths = [max(len(row[column]) for row in texts) for column in range(len(index_2))]
    rows = [_quoted(", ".join(text.rjust(width) for text, width in zip(row, widths)))
            for row in texts]

    yield f"{INDENT * 4}{name} ({_quoted(_template(*table.shape))}) {{"
    yield f"{pad}index_1 ({_quoted(', '.join(index_1))});"
    yield f"{pad}index_2 ({_quoted(', '.join(index_2))});"
    if len(rows) == 1:
        yield f"{pad}values ({rows[0]});"
    else:
        yield f"{pad}values ({rows[0]}, \\"
        for row in rows[1:-1]:
            yield f"{pad}        {row}, \\"
        yield f"{pad}        {rows[-1]});"
    yield f"{INDENT * 4}}}"


def _template(rows, columns):
    return f"delay_template_{rows}x{columns}"


def _counting(size):
    return ", ".join(str(number) for number in range(1, size + 1))


def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"value {value} is not finite")
    if value == 0:
        return "0." + "0" * (SIGNIFICANT_DIGITS - 1)

    # The e format rounds correctly and carries into the exponent (9.9999999
    # gives 1.000000e+01), so only the point has to be placed.
    mantissa, exponent = f"{value:.{SIGNIFICANT_DIGITS - 1}e}".split("e")
    sign = "-" if value < 0 else ""
    digits = mantissa.lstrip("-").replace(".", "")
    exponent = int(exponent)
    if exponent < 0:
        return f"{sign}0.{'0' * (-exponent - 1)}{digits}"
    if exponent >= SIGNIFICANT_DIGITS - 1:
        return sign + digits + "0" * (exponent - SIGNIFICANT_DIGITS + 1)
    return f"{sign}{digits[:exponent + 1]}.{digits[exponent + 1:]}"


def _index(points, name):
    texts = [_number(point) for point in points]
    for lower, upper in zip(texts, texts[1:]):
        if lower == upper:
            raise LibertyError(
                f"{name} points are equal at {SIGNIFICANT_DIGITS} digits ({lower})")
    return texts


def _quoted(text):
    if not isinstance(text, str) or any(mark in text for mark in '"\\\n'):
        raise LibertyError(f"{text!r} cannot be written as a Liberty string")
    return f'"{text}"'


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

@dataclass
class _Simple:
    name: str
    value: str
    line: int


@dataclass
class _Complex:
    name: str
    arguments: list
    line: int


@dataclass
class _Group:
    name: str
    arguments: list
    statements: list
    line: int


_TOKEN = re.compile(r"""
      (?P<space>[ \t\r]+|\\\r?\n)
    | (?P<newline>\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"[^"\n\\]*")
    | (?P<word>[A-Za-z0-9_.+\-]+)
    | (?P<mark>[(){}:;,])
""", re.VERBOSE | re.DOTALL)


class _Parser:
    def __init__(self, path, text):
        self.path = path
        self.tokens = list(self._tokenise(text))
        self.position = 0

    def fail(self, line, message):
        raise LibertyError(f"{self.path}: line {line}: {message}")

    def _tokenise(self, text):
        line = 1
        offset = 0
        while offset < len(text):
            match = _TOKEN.match(text, offset)
            if match is None:
                if text[offset] == '"':
                    self.fail(line, "unterminated string")
                if text.startswith("/*", offset):
                    self.fail(line, "unterminated comment")
                self.fail(line, f"unexpected character {text[offset]!r}")
            kind = match.lastgroup
            if kind in ("word", "string", "mark"):
                yield kind, match.group(), line
            line += match.group().count("\n")
            offset = match.end()
        yield "end", "", line

    def peek(self):
        return self.tokens[self.position]

    def take(self, kind=None, text=None):
        token = self.tokens[self.position]
        if token[0] == "end":
            self.fail(token[2], "file ends early")
        if (kind and token[0] != kind) or (text and token[1] != text):
            wanted = repr(text) if text else kind
            self.fail(token[2], f"expected {wanted}, found {token[1]!r}")
        self.position += 1
        return token

    def value(self):
        kind, text, line = self.peek()
        if kind == "string":
            self.position += 1
            return text[1:-1]
        return self.take("word")[1]

    def statement(self):
        _, name, line = self.take("word")
        if self.peek()[1] == ":":
            self.take()
            value = self.value()
            self.take("mark", ";")
            return _Simple(name, value, line)

        self.take("mark", "(")
        arguments = []
        if self.peek()[1] != ")":
            arguments.append(self.value())
            while self.peek()[1] == ",":
                self.take()
                arguments.append(self.value())
        self.take("mark", ")")
        if self.peek()[1] == ";":
            self.take()
            return _Complex(name, arguments, line)

        self.take("mark", "{")
        statements = []
        while self.peek()[1] != "}":
            statements.append(self.statement())
        self.take("mark", "}")
        return _Group(name, arguments, statements, line)

    def document(self):
        library = self.statement()
        kind, text, line = self.peek()
        if kind != "end":
            self.fail(line, f"text after the library group ({text!r})")
        if not isinstance(library, _Group) or library.name != "library":
            self.fail(library.line, "file does not hold a library group")
        return library


class _Contents:
    """Statements of one group, checked against the names it may hold."""

    def __init__(self, reader, group, simple=(), complex=(), groups=()):
        self.reader = reader
        self.group = group
        self.simple = {}
        self.complex = {}
        self.groups = {}
        for statement in group.statements:
            if isinstance(statement, _Simple):
                allowed, found = simple, self.simple
            elif isinstance(statement, _Complex):
                allowed, found = complex, self.complex
            else:
                allowed, found = groups, self.groups
            if statement.name not in allowed:
                reader.fail(statement, f"unexpected {statement.name} in {group.name}")
            if isinstance(statement, _Simple):
                if statement.name in found:
                    reader.fail(statement, f"{statement.name} given twice")
                found[statement.name] = statement
            else:
                found.setdefault(statement.name, []).append(statement)

    def text(self, name, required=True):
        statement = self.simple.get(name)
        if statement is None:
            if required:
                self.reader.fail(self.group, f"{self.group.name} lacks {name}")
            return None
        return statement.value

    def number(self, name, required=True):
        text = self.text(name, required)
        if text is None:
            return None
        return self.reader.number(self.simple[name], text)


class _Reader:
    def __init__(self, path):
        self.path = path
        self.templates = {}

    def fail(self, node, message):
        raise LibertyError(f"{self.path}: line {node.line}: {message}")

    def number(self, node, text):
        try:
            value = float(text)
        except ValueError:
            self.fail(node, f"{text!r} is not a number")
        if not math.isfinite(value):
            self.fail(node, f"{text!r} is not finite")
        return value

    def numbers(self, node, text):
        return [self.number(node, part.strip()) for part in text.split(",")]

    def arguments(self, node, count):
        if len(node.arguments) != count:
            self.fail(node, f"{node.name} takes {count} values, found {len(node.arguments)}")
        return node.arguments

    def library(self, group, comment):
        (name,) = self.arguments(group, 1)
        contents = _Contents(
            self, group,
            simple=("kit_library", "delay_model", "default_operating_conditions")
            + UNITS + THRESHOLDS + NOMINAL
            + ("slew_derate_from_library", "default_max_transition"),
            complex=("define", "technology", "capacitive_load_unit", "voltage_map"),
            groups=("operating_conditions", "lu_table_template", "cell"))

        technology = contents.complex.get("technology")
        if technology is None:
            self.fail(group, "library lacks technology")
        if self.arguments(technology[0], 1) != ["cmos"]:
            self.fail(technology[0], "technology is not cmos")
        load = contents.complex.get("capacitive_load_unit")
        if load is None:
            self.fail(group, "library lacks capacitive_load_unit")
        load_value, load_unit = self.arguments(load[0], 2)

        conditions = []
        for node in contents.groups.get("operating_conditions", []):
            (conditions_name,) = self.arguments(node, 1)
            fields = _Contents(self, node,
                               simple=("process", "temperature", "voltage", "tree_type"))
            conditions.append(OperatingConditions(
                name=conditions_name,
                process=fields.number("process"),
                voltage=fields.number("voltage"),
                temperature=fields.number("temperature"),
                tree_type=fields.text("tree_type")))
        voltage_map = []
        for node in contents.complex.get("voltage_map", []):
            supply, voltage = self.arguments(node, 2)
            voltage_map.append((supply, self.number(node, voltage)))

        header = Header(
            library=contents.text("kit_library", required=False) or name,
            delay_model=contents.text("delay_model"),
            **{unit: contents.text(unit) for unit in UNITS},
            capacitive_load_unit=(self.number(load[0], load_value), load_unit),
            **{threshold: contents.number(threshold) for threshold in THRESHOLDS},
            slew_derate_from_library=contents.number("slew_derate_from_library"),
            default_max_transition=contents.number("default_max_transition"),
            **{nominal: contents.number(nominal) for nominal in NOMINAL},
            default_operating_conditions=contents.text("default_operating_conditions"),
            operating_conditions=tuple(conditions),
            voltage_map=tuple(voltage_map))
        if header.default_operating_conditions not in {item.name for item in conditions}:
            self.fail(group, "default_operating_conditions names no operating_conditions group")

        for node in contents.groups.get("lu_table_template", []):
            self.template(node)
        cells = [self.cell(node) for node in contents.groups.get("cell", [])]
        return Library(name=name, header=header, cells=cells, comment=comment)

    def template(self, group):
        (name,) = self.arguments(group, 1)
        contents = _Contents(self, group, simple=("variable_1", "variable_2"),
                             complex=("index_1", "index_2"))
        if (contents.text("variable_1"), contents.text("variable_2")) != (
                "input_net_transition", "total_output_net_capacitance"):
            self.fail(group, f"template {name} has unexpected variables")
        shape = []
        for axis in ("index_1", "index_2"):
            nodes = contents.complex.get(axis)
            if nodes is None:
                self.fail(group, f"template {name} lacks {axis}")
            shape.append(len(self.numbers(nodes[0], self.arguments(nodes[0], 1)[0])))
        self.templates[name] = tuple(shape)

    def cell(self, group):
        (name,) = self.arguments(group, 1)
        contents = _Contents(self, group, simple=("area",), groups=("pg_pin", "pin"))
        pg_pins = []
        for node in contents.groups.get("pg_pin", []):
            (pg_name,) = self.arguments(node, 1)
            fields = _Contents(self, node, simple=("pg_type", "voltage_name"))
            pg_pins.append((pg_name, fields.text("pg_type"), fields.text("voltage_name")))
        pins = [self.pin(node) for node in contents.groups.get("pin", [])]
        return Cell(name=name, area=contents.number("area"), pg_pins=pg_pins, pins=pins)

    def pin(self, group):
        (name,) = self.arguments(group, 1)
        contents = _Contents(
            self, group,
            simple=("direction", "function", "three_state", "capacitance",
                    "rise_capacitance", "fall_capacitance", "max_capacitance",
                    "max_transition", "related_power_pin", "related_ground_pin"),
            groups=("timing",))
        direction = contents.text("direction")
        if direction not in DIRECTIONS:
            self.fail(group, f"pin {name} has direction {direction!r}")
        return Pin(
            name=name,
            direction=direction,
            capacitance=contents.number("capacitance", False),
            rise_capacitance=contents.number("rise_capacitance", False),
            fall_capacitance=contents.number("fall_capacitance", False),
            function=contents.text("function", False),
            three_state=contents.text("three_state", False),
            max_capacitance=contents.number("max_capacitance", False),
            max_transition=contents.number("max_transition", False),
            timings=[self.timing(node) for node in contents.groups.get("timing", [])])

    def timing(self, group):
        self.arguments(group, 0)
        contents = _Contents(
            self, group,
            simple=("related_pin", "timing_sense", "timing_type", "when", "sdf_cond"),
            groups=TABLE_NAMES)
        tables = {}
        for name, nodes in contents.groups.items():
            if len(nodes) > 1:
                self.fail(nodes[1], f"{name} given twice")
            tables[name] = self.table(nodes[0])
        if not tables:
            self.fail(group, "timing group has no table")
        return Timing(
            related_pin=contents.text("related_pin"),
            timing_sense=contents.text("timing_sense"),
            timing_type=contents.text("timing_type"),
            when=contents.text("when", False),
            sdf_cond=contents.text("sdf_cond", False),
            **tables)

    def table(self, group):
        (template,) = self.arguments(group, 1)
        if template == "scalar":
            contents = _Contents(self, group, complex=("values",))
            nodes = contents.complex.get("values")
            if nodes is None:
                self.fail(group, f"{group.name} lacks values")
            if len(nodes) > 1:
                self.fail(nodes[1], "values given twice")
            (row,) = self.arguments(nodes[0], 1)
            values = self.numbers(nodes[0], row)
            if len(values) != 1:
                self.fail(nodes[0], f"scalar {group.name} holds {len(values)} values")
            return Scalar(values[0])
        if template not in self.templates:
            self.fail(group, f"{group.name} uses unknown template {template}")
        contents = _Contents(self, group, complex=("index_1", "index_2", "values"))
        axes = []
        for name in ("index_1", "index_2", "values"):
            nodes = contents.complex.get(name)
            if nodes is None:
                self.fail(group, f"{group.name} lacks {name}")
            if len(nodes) > 1:
                self.fail(nodes[1], f"{name} given twice")
            axes.append(nodes[0])
        index_1 = self.numbers(axes[0], self.arguments(axes[0], 1)[0])
        index_2 = self.numbers(axes[1], self.arguments(axes[1], 1)[0])
        values = [self.numbers(axes[2], row) for row in axes[2].arguments]
        try:
            table = Table(index_1, index_2, values)
        except LibertyError as error:
            self.fail(group, f"{group.name}: {error}")
        if table.shape != self.templates[template]:
            self.fail(group, f"{group.name} does not match template {template}")
        return table


def read_liberty(path):
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from None

    # comment line
    first, _, rest = text.partition("\n")
    first = first.strip()
    if not (first.startswith("/*") and first.endswith("*/") and len(first) >= 4):
        raise LibertyError(f"{path}: line 1: first line is not a comment")
    comment = first[2:-2].strip()

    # The comment is blanked rather than cut so line numbers in errors stay true.
    library = _Parser(path, "\n" + rest).document()
    return _Reader(path).library(library, comment)


# -----------------------------------------------------------------------------
# Lookup
# -----------------------------------------------------------------------------

def _bracket(axis, value):
    if len(axis) == 1:
        return 0, 0, 0.0
    if value <= axis[0]:
        lower = 0
    elif value >= axis[-1]:
        lower = len(axis) - 2
    else:
        lower = bisect.bisect_right(axis, value) - 1
    fraction = (value - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, lower + 1, fraction


def lookup(table, x, y):
    x, y = float(x), float(y)
    if not (math.isfinite(x) and math.isfinite(y)):
        raise ValueError(f"lookup point ({x}, {y}) is not finite")
    if isinstance(table, Scalar):
        return table.value

    # Outside the grid the end interval is carried on linearly, as OpenSTA does.
    low_1, high_1, t = _bracket(table.index_1, x)
    low_2, high_2, u = _bracket(table.index_2, y)
    values = table.values
    return ((1 - t) * (1 - u) * values[low_1][low_2]
            + t * (1 - u) * values[high_1][low_2]
            + (1 - t) * u * values[low_1][high_2]
            + t * u * values[high_1][high_2])


# -----------------------------------------------------------------------------
# hd merged groups
# -----------------------------------------------------------------------------

def merge_slowest(states):
    states = list(states)
    if not states:
        raise LibertyError("no side states to merge")
    first = states[0]
    key = (first.related_pin, first.timing_sense, first.timing_type)
    for state in states[1:]:
        if (state.related_pin, state.timing_sense, state.timing_type) != key:
            raise LibertyError(
                f"cannot merge arc {state.related_pin} {state.timing_sense} "
                f"{state.timing_type} with {' '.join(key)}")

    merged = {}
    for delay_name, transition_name in EDGES:
        delays = [getattr(state, delay_name) for state in states]
        transitions = [getattr(state, transition_name) for state in states]
        present = [table is not None for table in delays + transitions]
        if not any(present):
            continue
        if not all(present):
            raise LibertyError(
                f"{delay_name} and {transition_name} must be given in every side state")
        if any(isinstance(table, Scalar) for table in delays):
            raise LibertyError(f"{delay_name} of {first.related_pin} cannot be a scalar")
        index = (delays[0].index_1, delays[0].index_2)
        if any((table.index_1, table.index_2) != index for table in delays):
            raise LibertyError(
                f"{delay_name} side states of {first.related_pin} do not share "
                "index_1 and index_2")

        # A disable arc's scalar transition is the same in every state, so the
        # slowest delay alone is taken.
        scalars = [table for table in transitions if isinstance(table, Scalar)]
        if scalars:
            if len(scalars) != len(transitions) or len(set(scalars)) != 1:
                raise LibertyError(f"{transition_name} side states of {first.related_pin} "
                                   "mix tables and scalars, or scalars that differ")
            delay = np.array([table.values for table in delays])
            merged[delay_name] = Table(*index, delay.max(axis=0))
            merged[transition_name] = scalars[0]
            continue
        if any((table.index_1, table.index_2) != index for table in transitions):
            raise LibertyError(
                f"{delay_name} side states of {first.related_pin} do not share "
                "index_1 and index_2")

        # An exact tie in delay goes to the larger transition, so the result
        # does not depend on the order of the states.
        delay = np.array([table.values for table in delays])
        transition = np.array([table.values for table in transitions])
        slowest = np.lexsort((transition, delay), axis=0)[-1][np.newaxis]
        merged[delay_name] = Table(*index, np.take_along_axis(delay, slowest, 0)[0])
        merged[transition_name] = Table(
            *index, np.take_along_axis(transition, slowest, 0)[0])

    if not merged:
        raise LibertyError(f"side states of {first.related_pin} hold no table")
    return Timing(related_pin=first.related_pin, timing_sense=first.timing_sense,
                  timing_type=first.timing_type, **merged)
