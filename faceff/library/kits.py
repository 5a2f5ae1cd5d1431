# =============================================================================
# faceff/library/kits.py  kit files, twin presence, headers and arcs
# =============================================================================
import dataclasses
import functools
import gzip
import itertools
import mmap
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, NamedTuple

from liberty.parser import parse_boolean_function, parse_liberty
from liberty.types import EscapedString, WithUnit
from sympy import Symbol
from sympy.logic.boolalg import And, Boolean, BooleanFalse, BooleanTrue, Not, Or, Xor

from faceff.errors import KitError
from faceff.library.header import Header, OperatingConditions

LIBRARIES = ("hd", "hdll")
CELLS = ("inv_1", "nand2_1", "a21oi_1", "clkbuf_8", "o21ai_4", "xor2_2",
         "mux2i_2", "ebufn_2")
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_n40C_1v44", "ff": "ff_100C_1v95"}


# -----------------------------------------------------------------------------
# Kit layout
# -----------------------------------------------------------------------------
_HD = "sky130A/libs.ref/sky130_fd_sc_hd"
_HDLL = "sky130_fd_sc_hdll"

_LAYOUT = {
    "hd": {
        "prefix":         "sky130_fd_sc_hd__",
        "netlist":        f"{_HD}/cdl/sky130_fd_sc_hd.cdl",
        "spice":          f"{_HD}/spice/sky130_fd_sc_hd.spice",
        "verilog":        f"{_HD}/verilog/sky130_fd_sc_hd.v",
        "lef":            f"{_HD}/lef/sky130_fd_sc_hd.lef",
        "liberty_folder": f"{_HD}/lib",
        "liberty_suffix": ".lib",
    },
    "hdll": {
        "prefix":         "sky130_fd_sc_hdll__",
        "netlist":        f"{_HDLL}/cdl/sky130_fd_sc_hdll.cdl",
        "spice":          None,
        "verilog":        f"{_HDLL}/verilog/sky130_fd_sc_hdll.v",
        "lef":            f"{_HDLL}/lef/sky130_fd_sc_hdll_merged.lef",
        "liberty_folder": f"{_HDLL}/nldm",
        "liberty_suffix": ".lib.gz",
    },
}

_TECH_LEF = f"{_HD}/techlef/sky130_fd_sc_hd__nom.tlef"
_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


@dataclass(frozen=True)
class Kit:
    library: str
    prefix: str
    netlist: Path                # kit CDL, the form both libraries are simulated from
    spice: Path | None           # hd SPICE form, read only by the stress-free check
    verilog: Path
    lef: Path
    tech_lef: Path
    models: Path
    liberty_folder: Path
    liberty_suffix: str

    def liberty(self, corner):
        corner = CORNERS.get(corner, corner)
        return self.liberty_folder / f"{self.prefix}{corner}{self.liberty_suffix}"

    def shipped_corners(self):
        if not self.liberty_folder.is_dir():
            raise KitError(f"{self.library} Liberty folder missing: {self.liberty_folder}")
        pattern = f"{self.prefix}*{self.liberty_suffix}"
        start, end = len(self.prefix), -len(self.liberty_suffix)
        return sorted(path.name[start:end] for path in self.liberty_folder.glob(pattern))

    def require(self, path):
        path = Path(path)
        if not path.is_file():
            raise KitError(f"{self.library}: kit file missing: {path}")
        return path

    def full_name(self, cell):
        return self.prefix + cell


def pdk_root():
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError("PDK_ROOT is not set")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT folder does not exist: {root}")
    return root


def kit(library):
    if library not in _LAYOUT:
        raise KitError(f"unknown library {library!r} (known: {', '.join(LIBRARIES)})")
    root = pdk_root()
    layout = _LAYOUT[library]
    return Kit(
        library=library,
        prefix=layout["prefix"],
        netlist=root / layout["netlist"],
        spice=root / layout["spice"] if layout["spice"] else None,
        verilog=root / layout["verilog"],
        lef=root / layout["lef"],
        tech_lef=root / _TECH_LEF,
        models=root / _MODELS,
        liberty_folder=root / layout["liberty_folder"],
        liberty_suffix=layout["liberty_suffix"],
    )


# -----------------------------------------------------------------------------
# File reading
# -----------------------------------------------------------------------------
def _open_text(path):
    path = Path(path)
    if path.name.endswith(".gz"):
        return gzip.open(path, "rt", encoding="latin-1")
    return open(path, encoding="latin-1")


def _file_key(path):
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        raise KitError(f"kit file missing: {path}") from None
    return str(path), status.st_mtime_ns, status.st_size


@functools.lru_cache(maxsize=6)
def _cached_text(key):
    try:
        with _open_text(key[0]) as handle:
            return handle.read()
    except (OSError, EOFError) as error:
        raise KitError(f"cannot read {key[0]}: {error}") from None


def read_text(path):
    """Whole text of a kit file, gzip or plain, cached by path and mtime."""
    return _cached_text(_file_key(path))


def _file_bytes(path):
    path = Path(path)
    if path.name.endswith(".gz"):
        with gzip.open(path, "rb") as handle:
            return handle.read()
    with open(path, "rb") as handle:
        if os.fstat(handle.fileno()).st_size == 0:
            return b""
        return mmap.mmap(handle.fileno(), 0, access=mmap.ACCESS_READ)


# -----------------------------------------------------------------------------
# Liberty values
# -----------------------------------------------------------------------------
def _text(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, str):
        return value.strip().strip('"')
    raise ValueError(f"not a string: {value!r}")


def _number(value):
    if isinstance(value, bool):
        raise ValueError(f"not a number: {value!r}")
    if isinstance(value, (int, float)):
        return float(value)
    return float(_text(value))


# -----------------------------------------------------------------------------
# Library header
# -----------------------------------------------------------------------------
_CELL_START = re.compile(r"^\s*cell\s*\(", re.M)

_UNIT_FIELDS = ("delay_model", "time_unit", "voltage_unit", "current_unit",
                "pulling_resistance_unit", "leakage_power_unit")
_NUMBER_FIELDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
    "nom_process", "nom_temperature", "nom_voltage",
)


def _header_text(path):
    text = ""
    with _open_text(path) as handle:
        while True:
            chunk = handle.read(1 << 16)
            if not chunk:
                return text
            searched = max(0, len(text) - 64)
            text += chunk
            match = _CELL_START.search(text, searched)
            if match:
                return text[: match.start()] + "\n}\n"


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file missing: {path}")
    try:
        text = _header_text(path)
    except (OSError, EOFError) as error:
        raise KitError(f"cannot read {path}: {error}") from None
    try:
        group = parse_liberty(text)
    except Exception as error:  # noqa: BLE001
        raise KitError(f"{path}: library header cannot be parsed: {error}") from None
    if group.group_name != "library" or not group.args:
        raise KitError(f"{path}: no library group in the header")

    def field(name, convert):
        values = group.get_attributes(name)
        if not values:
            raise KitError(f"{path}: header field {name} missing")
        if len(values) > 1:
            raise KitError(f"{path}: header field {name} given {len(values)} times")
        try:
            return convert(values[0])
        except (ValueError, TypeError, IndexError):
            raise KitError(f"{path}: header field {name} unreadable: {values[0]!r}") from None

    def load_unit(value):
        number, unit = value
        return _number(number), _text(unit)

    values = {name: field(name, _text) for name in _UNIT_FIELDS}
    values.update({name: field(name, _number) for name in _NUMBER_FIELDS})
    values["capacitive_load_unit"] = field("capacitive_load_unit", load_unit)
    values["default_operating_conditions"] = field("default_operating_conditions", _text)

    # operating conditions
    conditions = []
    for item in group.get_groups("operating_conditions"):
        name = _text(item.args[0]) if item.args else ""
        entry = {}
        for key, convert in (("process", _number), ("voltage", _number),
                             ("temperature", _number), ("tree_type", _text)):
            found = item.get_attributes(key)
            if len(found) != 1:
                raise KitError(f"{path}: operating_conditions {name} field {key} missing")
            try:
                entry[key] = convert(found[0])
            except (ValueError, TypeError):
                raise KitError(f"{path}: operating_conditions {name} field {key} "
                               f"unreadable: {found[0]!r}") from None
        conditions.append(OperatingConditions(name=name, **entry))
    if not conditions:
        raise KitError(f"{path}: header field operating_conditions missing")
    names = [item.name for item in conditions]
    if values["default_operating_conditions"] not in names:
        raise KitError(f"{path}: default_operating_conditions "
                       f"{values['default_operating_conditions']} names no "
                       f"operating_conditions group")

    # voltage map
    voltage_map = []
    for entry in group.get_attributes("voltage_map"):
        try:
            name, voltage = entry
            voltage_map.append((_text(name), _number(voltage)))
        except (ValueError, TypeError):
            raise KitError(f"{path}: header field voltage_map unreadable: {entry!r}") from None
    if not voltage_map:
        raise KitError(f"{path}: header field voltage_map missing")

    return Header(library=_text(group.args[0]),
                  operating_conditions=tuple(conditions),
                  voltage_map=tuple(voltage_map),
                  **values)


# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass(frozen=True)
class OutputPin:
    name: str
    function: str
    three_state: str | None


@dataclass(frozen=True)
class KitArc:
    related_pin: str
    output: str
    timing_type: str | None
    timing_sense: str | None
    when: str | None
    sdf_cond: str | None


@dataclass(frozen=True)
class KitCell:
    library: str
    name: str
    area: float
    pg_pins: tuple[PgPin, ...]
    inputs: tuple[str, ...]
    outputs: tuple[OutputPin, ...]
    arcs: tuple[KitArc, ...]


_CELL_OPEN_STR = re.compile(r'cell\s*\(\s*"?$')
_CELL_CLOSE_STR = re.compile(r'"?\s*\)')
_CELL_OPEN_BYTES = re.compile(rb'cell\s*\(\s*"?$')
_CELL_CLOSE_BYTES = re.compile(rb'"?\s*\)')
_BRACE_TOKENS = re.compile(r'[{}]|"(?:\\.|[^"\\])*"|/\*.*?\*/', re.S)


def _find_cell(data, name):
    """Offset of the cell group header of name in Liberty text or bytes, or -1.

    A plain find is used because the kit files are 10 to 70 MB and a regular
    expression over the whole text is several times slower.
    """
    if isinstance(data, str):
        opening, closing = _CELL_OPEN_STR, _CELL_CLOSE_STR
    else:
        opening, closing, name = _CELL_OPEN_BYTES, _CELL_CLOSE_BYTES, name.encode()
    start = 0
    while True:
        index = data.find(name, start)
        if index < 0:
            return -1
        before = data[max(0, index - 32): index]
        after = data[index + len(name): index + len(name) + 8]
        match = opening.search(before)
        if match and closing.match(after):
            return index - len(before) + match.start()
        start = index + 1


def _group_text(text, start, what, path):
    depth = 0
    for token in _BRACE_TOKENS.finditer(text, start):
        symbol = token.group()
        if symbol == "{":
            depth += 1
        elif symbol == "}":
            depth -= 1
            if depth == 0:
                return text[start: token.end()]
    raise KitError(f"{path}: group of {what} is not closed")


def _one(group, key, what, path, convert=_text):
    found = group.get_attributes(key)
    if len(found) != 1:
        raise KitError(f"{path}: {what} has {len(found)} {key} attributes, expected one")
    try:
        return convert(found[0])
    except (ValueError, TypeError):
        raise KitError(f"{path}: {what} {key} unreadable: {found[0]!r}") from None


def _optional(group, key, what, path):
    found = group.get_attributes(key)
    if not found:
        return None
    if len(found) > 1:
        raise KitError(f"{path}: {what} has {len(found)} {key} attributes")
    return _text(found[0])


def read_cell(library, corner, cell):
    source = kit(library)
    path = source.require(source.liberty(corner))
    name = source.full_name(cell)
    text = read_text(path)
    start = _find_cell(text, name)
    if start < 0:
        raise KitError(f"cell {cell} ({name}) not in {path}")
    try:
        group = parse_liberty(_group_text(text, start, name, path))
    except KitError:
        raise
    except Exception as error:  # noqa: BLE001
        raise KitError(f"{path}: cell {name} cannot be parsed: {error}") from None

    area = _one(group, "area", name, path, _number)
    pg_pins = tuple(
        PgPin(name=_text(item.args[0]),
              pg_type=_one(item, "pg_type", f"{name} pg_pin", path),
              voltage_name=_one(item, "voltage_name", f"{name} pg_pin", path))
        for item in group.get_groups("pg_pin"))

    inputs, outputs, arcs = [], [], []
    for pin in group.get_groups("pin"):
        pin_name = _text(pin.args[0])
        what = f"{name} pin {pin_name}"
        direction = _one(pin, "direction", what, path)
        if direction == "input":
            inputs.append(pin_name)
            continue
        if direction != "output":
            raise KitError(f"{path}: {what} has direction {direction}, "
                           f"expected input or output")
        outputs.append(OutputPin(name=pin_name,
                                 function=_one(pin, "function", what, path),
                                 three_state=_optional(pin, "three_state", what, path)))
        for timing in pin.get_groups("timing"):
            arcs.append(KitArc(
                related_pin=_one(timing, "related_pin", f"{what} timing", path),
                output=pin_name,
                timing_type=_optional(timing, "timing_type", f"{what} timing", path),
                timing_sense=_optional(timing, "timing_sense", f"{what} timing", path),
                when=_optional(timing, "when", f"{what} timing", path),
                sdf_cond=_optional(timing, "sdf_cond", f"{what} timing", path)))

    return KitCell(library=library, name=cell, area=area, pg_pins=pg_pins,
                   inputs=tuple(inputs), outputs=tuple(outputs), arcs=tuple(arcs))


_SIZE = re.compile(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", re.M)


def cell_area(library, cell):
    source = kit(library)
    path = source.require(source.lef)
    name = source.full_name(cell)
    text = read_text(path)
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$", text, re.M)
    if not macro:
        raise KitError(f"cell {cell} ({name}) has no MACRO in {path}")
    end = re.compile(rf"^\s*END\s+{re.escape(name)}\s*$", re.M).search(text, macro.end())
    if not end:
        raise KitError(f"{path}: MACRO {name} has no END")
    size = _SIZE.search(text, macro.end(), end.start())
    if not size:
        raise KitError(f"{path}: MACRO {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# -----------------------------------------------------------------------------
# Boolean functions
# -----------------------------------------------------------------------------
# liberty-parser reads a function into a sympy expression. Each expression is
# turned once into Python closures, because sympy's own substitution costs
# several hundred microseconds a truth-table row.

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")   # the names of the grammar (CNAME)


class BooleanFunction(NamedTuple):
    text: str
    expression: Boolean            # as parse_boolean_function returns it
    names: tuple[str, ...]         # every name in the text, in order of first appearance
    value: Callable[[dict], bool]  # of an assignment that gives every name


def _closure(node, text):
    if isinstance(node, Symbol):
        name = str(node.name)
        return lambda assignment: bool(assignment[name])
    if isinstance(node, BooleanTrue):
        return lambda assignment: True
    if isinstance(node, BooleanFalse):
        return lambda assignment: False
    parts = [_closure(part, text) for part in node.args]
    if isinstance(node, Not):
        (part,) = parts
        return lambda assignment: not part(assignment)
    if isinstance(node, And):
        return lambda assignment: all(part(assignment) for part in parts)
    if isinstance(node, Or):
        return lambda assignment: any(part(assignment) for part in parts)
    if isinstance(node, Xor):
        return lambda assignment: sum(part(assignment) for part in parts) % 2 == 1
    raise KitError(f"function {text!r}: cannot evaluate {type(node).__name__}")


@functools.lru_cache(maxsize=256)
def parse_function(text):
    if not isinstance(text, str):
        raise KitError(f"garbled function {text!r}: not text")
    try:
        # the grammar skips only spaces and tabs, so other white space is folded first
        expression = parse_boolean_function(re.sub(r"\s+", " ", text))
    except Exception as error:  # noqa: BLE001  lark's errors, from within liberty-parser
        reason = (str(error).strip() or type(error).__name__).splitlines()[0]
        raise KitError(f"garbled function {text!r}: {reason}") from None
    names = tuple(dict.fromkeys(_NAME.findall(text)))
    return BooleanFunction(text, expression, names, _closure(expression, text))


def _function(expr):
    return expr if isinstance(expr, BooleanFunction) else parse_function(expr)


def variables(expr):
    """Names in the function, in order of first appearance in its text.

    A name the expression does not depend on, as A in "A&0", is still listed.
    """
    return list(_function(expr).names)


def evaluate(expr, assignment):
    """Value of the function when each name has the truth of assignment[name]."""
    function = _function(expr)
    missing = [name for name in function.names if name not in assignment]
    if missing:
        raise KitError(f"function {function.text!r}: input {', '.join(missing)} "
                       f"has no value")
    return function.value(assignment)


# -----------------------------------------------------------------------------
# Arcs from the function
# -----------------------------------------------------------------------------
POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


class SideState(NamedTuple):
    side: tuple[tuple[str, int], ...]
    sense: str


@dataclass(frozen=True)
class DerivedArc:
    related_pin: str
    output: str
    timing_type: str
    timing_sense: str
    side: tuple[tuple[str, int], ...]
    when: str | None
    sdf_cond: str | None


@dataclass(frozen=True)
class StyledArc:
    related_pin: str
    output: str
    timing_type: str
    timing_sense: str
    when: str | None
    sdf_cond: str | None
    members: tuple[DerivedArc, ...]


def _assignments(names):
    for values in itertools.product((0, 1), repeat=len(names)):
        yield tuple(zip(names, values))


def _check_inputs(function, inputs):
    unknown = [name for name in variables(function) if name not in inputs]
    if unknown:
        raise KitError(f"function {function!r} uses {', '.join(unknown)}, "
                       f"which are not inputs {list(inputs)}")


def side_states(function, inputs, pin, three_state=None):
    """Side states of pin in input order, with the data sense under each.

    When three_state is given, only states that keep the output driven for
    both values of pin are kept.
    """
    if pin not in inputs:
        raise KitError(f"{pin} is not one of the inputs {list(inputs)}")
    _check_inputs(function, inputs)
    others = [name for name in inputs if name != pin]
    states = []
    for side in _assignments(others):
        low = dict(side, **{pin: 0})
        high = dict(side, **{pin: 1})
        if three_state is not None and (evaluate(three_state, low)
                                        or evaluate(three_state, high)):
            continue
        before, after = evaluate(function, low), evaluate(function, high)
        if before != after:
            states.append(SideState(side, POSITIVE if after else NEGATIVE))
    return states


def when_text(side):
    if not side:
        return None
    return "(" + "&".join(name if value else "!" + name for name, value in side) + ")"


def sdf_text(side):
    if not side:
        return None
    return "&&".join(f"{name}==1'b{value}" for name, value in side)


def _arc(pin, output, timing_type, sense, side):
    return DerivedArc(related_pin=pin, output=output, timing_type=timing_type,
                      timing_sense=sense, side=side, when=when_text(side),
                      sdf_cond=sdf_text(side))


def _three_state_arcs(function, three_state, inputs, pin, output):
    # Enable arcs are listed ahead of disable arcs and rise ahead of fall,
    # which is the order the hdll kit writes them in.
    others = [name for name in inputs if name != pin]
    rows = []
    for side in _assignments(others):
        low = dict(side, **{pin: 0})
        high = dict(side, **{pin: 1})
        off_low, off_high = evaluate(three_state, low), evaluate(three_state, high)
        if off_low == off_high:
            continue
        enabling = 0 if off_high else 1
        driven = evaluate(function, dict(side, **{pin: enabling}))
        rows.append((side, enabling, driven))

    arcs = []
    for kind in ("enable", "disable"):
        for edge in ("rise", "fall"):
            for side, enabling, driven in rows:
                if kind == "enable":
                    pin_rises = enabling == 1
                    output_edge = "rise" if driven else "fall"
                else:
                    pin_rises = enabling == 0
                    output_edge = "fall" if driven else "rise"
                if output_edge != edge:
                    continue
                arcs.append(_arc(pin, output, f"three_state_{kind}_{edge}",
                                 POSITIVE if pin_rises else NEGATIVE, side))
    return arcs


def derived_arcs(kit_cell):
    arcs = []
    for output in kit_cell.outputs:
        _check_inputs(output.function, kit_cell.inputs)
        controls = []
        if output.three_state is not None:
            _check_inputs(output.three_state, kit_cell.inputs)
            controls = variables(output.three_state)
        data = variables(output.function)
        for pin in kit_cell.inputs:
            if pin in data:
                for side, sense in side_states(output.function, kit_cell.inputs, pin,
                                               output.three_state):
                    arcs.append(_arc(pin, output.name, "combinational", sense, side))
            if pin in controls:
                arcs.extend(_three_state_arcs(output.function, output.three_state,
                                              kit_cell.inputs, pin, output.name))
    return arcs


def _base_type(timing_type):
    for suffix in ("_rise", "_fall"):
        if timing_type.startswith("three_state_") and timing_type.endswith(suffix):
            return timing_type[: -len(suffix)]
    return timing_type


def kit_style_arcs(library, derived):
    if library == "hdll":
        return [StyledArc(arc.related_pin, arc.output, arc.timing_type, arc.timing_sense,
                          arc.when, arc.sdf_cond, (arc,)) for arc in derived]
    if library != "hd":
        raise KitError(f"unknown library {library!r} (known: {', '.join(LIBRARIES)})")

    # hd keeps one group per related pin, type and sense, over all its states
    groups = {}
    for arc in derived:
        key = (arc.related_pin, arc.output, _base_type(arc.timing_type), arc.timing_sense)
        groups.setdefault(key, []).append(arc)
    return [StyledArc(pin, output, timing_type, sense, None, None, tuple(members))
            for (pin, output, timing_type, sense), members in groups.items()]


_SDF_TERM = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'b([01])\s*$")


def _condition_key(arc, inputs):
    """The set of input states a when covers, so spelling does not matter."""
    if arc.when is None:
        return None
    try:
        return frozenset(side for side in _assignments(list(inputs))
                         if evaluate(arc.when, dict(side)))
    except KitError:
        return ("text", arc.when)


def _describe(arc):
    text = f"{arc.related_pin} -> {arc.output} {arc.timing_type} {arc.timing_sense}"
    if arc.when is not None:
        text += f" when {arc.when}"
    return text


def kit_sdf_cond(kit_cell, arc):
    """sdf_cond of the kit's timing group that matches a derived arc, else the derived one.

    OpenSTA pairs a cell's timing groups across two libraries by their sdf_cond text, and an
    SDF file written against the kit's library names the kit's text. Where the kit's text is
    not the derived one (hdll ebufn_2 A -> Z names TEB, no port of the cell), the kit's is
    kept, and faceff kits reports the difference.
    """
    inputs = kit_cell.inputs
    key = (arc.related_pin, arc.output, arc.timing_type, arc.timing_sense,
           _condition_key(arc, inputs))
    for item in kit_cell.arcs:
        found = (item.related_pin, item.output, item.timing_type, item.timing_sense,
                 _condition_key(item, inputs))
        if found == key and item.sdf_cond is not None:
            return item.sdf_cond
    return arc.sdf_cond


def compare_arcs(library, kit_cell):
    derived = kit_style_arcs(library, derived_arcs(kit_cell))
    inputs = kit_cell.inputs

    def key(arc):
        return (arc.related_pin, arc.output, arc.timing_type, arc.timing_sense,
                _condition_key(arc, inputs))

    remaining = list(kit_cell.arcs)
    differences = []
    for arc in derived:
        match = next((item for item in remaining if key(item) == key(arc)), None)
        if match is None:
            differences.append(f"derived arc {_describe(arc)} has no kit timing group")
            continue
        remaining.remove(match)
        if match.when != arc.when:
            differences.append(f"{_describe(arc)}: the kit spells when as "
                               f"{match.when!r}, derived {arc.when!r}")
        if match.sdf_cond != arc.sdf_cond:
            strangers = [found.group(1) for found in
                         (_SDF_TERM.match(term) for term in (match.sdf_cond or "").split("&&"))
                         if found and found.group(1) not in inputs]
            note = f" ({', '.join(strangers)} is no input of the cell)" if strangers else ""
            differences.append(f"{_describe(arc)}: the kit's sdf_cond is "
                               f"{match.sdf_cond!r}{note}, derived {arc.sdf_cond!r}")
    for arc in remaining:
        differences.append(f"kit timing group {_describe(arc)} is not derived from the function")
    return differences


# -----------------------------------------------------------------------------
# Presence
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Presence:
    library: str
    corners: tuple[str, ...]
    netlist: dict
    verilog: dict
    liberty: dict
    missing_files: tuple[Path, ...]

    def problems(self):
        source = kit(self.library)
        found = [f"{self.library}: kit file missing: {path}" for path in self.missing_files]
        for cell in CELLS:
            if self.netlist.get(cell) is False:
                found.append(f"{self.library} {cell}: no .subckt in {source.netlist}")
            if self.verilog.get(cell) is False:
                found.append(f"{self.library} {cell}: no module in {source.verilog}")
            for corner, present in self.liberty.get(cell, {}).items():
                if not present:
                    found.append(f"{self.library} {cell}: not in {source.liberty(corner)}")
        return found


def presence(library):
    source = kit(library)
    missing = [path for path in (source.netlist, source.verilog, source.lef,
                                 source.tech_lef, source.models)
               if not path.is_file()]
    missing += [source.liberty(corner) for corner in CORNERS.values()
                if not source.liberty(corner).is_file()]
    corners = tuple(source.shipped_corners()) if source.liberty_folder.is_dir() else ()

    netlist, verilog = {}, {}
    if source.netlist.is_file():
        text = read_text(source.netlist)
        for cell in CELLS:
            pattern = rf"^\.subckt\s+{re.escape(source.full_name(cell))}\s"
            netlist[cell] = re.search(pattern, text, re.M | re.I) is not None
    if source.verilog.is_file():
        text = read_text(source.verilog)
        for cell in CELLS:
            pattern = rf"^\s*module\s+{re.escape(source.full_name(cell))}\b"
            verilog[cell] = re.search(pattern, text, re.M) is not None

    liberty = {cell: {} for cell in CELLS}
    for corner in corners:
        data = _file_bytes(source.liberty(corner))
        try:
            for cell in CELLS:
                liberty[cell][corner] = _find_cell(data, source.full_name(cell)) >= 0
        finally:
            if isinstance(data, mmap.mmap):
                data.close()

    return Presence(library=library, corners=corners, netlist=netlist, verilog=verilog,
                    liberty=liberty, missing_files=tuple(dict.fromkeys(missing)))


# -----------------------------------------------------------------------------
# faceff kits
# -----------------------------------------------------------------------------
def _table(rows, gap=2):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join((" " * gap).join(cell.ljust(width) for cell, width in zip(row, widths))
                     .rstrip() for row in rows)


def _mark(value):
    if value is None:
        return "?"
    return "yes" if value else "NO"


def _presence_table(found):
    rows = [["file"] + list(CELLS)]
    rows.append(["netlist"] + [_mark(found.netlist.get(cell)) for cell in CELLS])
    rows.append(["verilog"] + [_mark(found.verilog.get(cell)) for cell in CELLS])
    for corner in found.corners:
        rows.append([corner] + [_mark(found.liberty[cell].get(corner)) for cell in CELLS])
    return _table(rows)


def _header_value(value):
    if isinstance(value, float):
        return f"{value:g}"
    if isinstance(value, tuple) and value and isinstance(value[0], OperatingConditions):
        return "; ".join(f"{item.name} (process {item.process:g}, {item.voltage:g} V, "
                         f"{item.temperature:g} C, {item.tree_type})" for item in value)
    if isinstance(value, tuple) and value and isinstance(value[0], tuple):
        return " ".join(f"{name}={voltage:g}" for name, voltage in value)
    if isinstance(value, tuple):
        return " ".join(_header_value(item) for item in value)
    return str(value)


def _arc_line(arc):
    side = " ".join(f"{name}={value}" for name, value in arc.side) or "-"
    return f"{arc.related_pin:<6}{arc.timing_type:<26}{arc.timing_sense:<16}{side}"


def command(args):
    libraries = list(dict.fromkeys(args.library or LIBRARIES))
    sources = [kit(library) for library in libraries]
    problems = []

    # presence of every twin
    for source in sources:
        found = presence(source.library)
        problems += found.problems()
        print(f"{source.library}: kit files and cells")
        print(_presence_table(found))
        print()

    # tt headers side by side, for kits that ship the tt Liberty
    usable = [source for source in sources if source.liberty(CORNERS["tt"]).is_file()]
    headers = {}
    for source in usable:
        try:
            headers[source.library] = read_header(source.liberty(CORNERS["tt"]))
        except KitError as error:
            problems.append(str(error))
    if headers:
        rows = [["field"] + list(headers)]
        for field in dataclasses.fields(Header):
            rows.append([field.name] + [_header_value(getattr(header, field.name))
                                        for header in headers.values()])
        print(f"{CORNERS['tt']} library headers")
        print(_table(rows))
        print()

    # arcs from the function against the kit
    for cell in CELLS:
        print(f"{cell}")
        for source in usable:
            try:
                kit_cell = read_cell(source.library, CORNERS["tt"], cell)
                derived = derived_arcs(kit_cell)
                differences = compare_arcs(source.library, kit_cell)
            except KitError as error:
                problems.append(str(error))
                print(f"  {source.library}: {error}")
                continue
            for output in kit_cell.outputs:
                three_state = f", three_state {output.three_state}" if output.three_state else ""
                print(f"  {source.library}  {output.name} = {output.function}{three_state}")
            for arc in derived:
                print(f"    {_arc_line(arc)}")
            styled = kit_style_arcs(source.library, derived)
            if differences:
                for difference in differences:
                    print(f"    differs from the kit: {difference}")
            else:
                count = f"{len(styled)} timing group" + ("s" if len(styled) > 1 else "")
                print(f"    agrees with the kit's {count}")
        print()

    if problems:
        print("missing or unreadable:")
        for problem in dict.fromkeys(problems):
            print(f"  {problem}")
        return 2
    return 0
