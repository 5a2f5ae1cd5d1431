# =============================================================================
# faceff/cases/sta.py  OpenSTA delay calculation as a peer of faceff
# =============================================================================
import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from faceff.errors import FaceffError
from faceff.nets import moments, netset, spef

CALCULATORS  = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "lumped_cap")
SCRIPT       = Path(__file__).resolve().parent.parent / "tcl" / "dcalc.tcl"
TIMEOUT      = 600           # seconds, a guard against a hung process only
EDGES        = ("rise", "fall")
SENSES       = ("positive_unate", "negative_unate", "non_unate")
PRINTED_STEP = 1e-6          # get_property prints six decimals of the time unit
UNITS        = {"1ns": 1e-9, "1ps": 1e-12, "1pF": 1e-12, "1fF": 1e-15, "1kohm": 1e3,
                "1ohm": 1.0}

NAME    = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
LITERAL = r"!?[A-Za-z_][A-Za-z0-9_]*"
PRODUCT = rf"{LITERAL}(?:\s*[&*]\s*{LITERAL})*"
WHEN    = re.compile(rf"\(\s*({PRODUCT})\s*\)|({PRODUCT})")
NUMBER  = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# Lines of tcl/dcalc.tcl, each "dcalc KEY ..." with I the index of the point:
#   calculator NAME
#   units      TIME CAPACITANCE RESISTANCE         (such as 1ns 1pF 1kohm)
#   point      I INSTANCE PIN EDGE
#   net        I NET OUTPUT_PIN
#   arc        I COND|- SENSE                      (COND as OpenSTA prints it, A1*!A2)
#   fallback   I 0|1                               (prima only)
#   driver     I DELAY SLEW                        (chosen arc alone)
#   sink       I INSTANCE/PIN WIRE_DELAY SLEW      (chosen arc alone)
#   pi         I C2 RPI C1 CEFF | none
#   report     I DELAY SLEW WAVEFORM_SLEW|-        (report_dcalc lines)
#   pin_slew   I SLEW                              (every arc enabled)
#   end        I SINK_COUNT
#   done       POINT_COUNT
#   speed      PASSES MICROSECONDS                 (speed run, in place of the points)
FIELDS = {"calculator": (3,), "units": (5,), "point": (6,), "net": (5,), "arc": (5,),
          "fallback": (4,), "driver": (5,), "sink": (6,), "pi": (4, 7), "report": (6,),
          "pin_slew": (4,), "end": (4,), "done": (3,), "speed": (4,)}
REQUIRED = ("net", "arc", "driver", "pi", "report", "pin_slew")


class StaError(FaceffError):
    """OpenSTA could not be run, or its output cannot be read."""


class InputError(StaError):
    """OpenSTA refused the Liberty, Verilog or SPEF it was given."""

    def __init__(self, message, line=None):
        super().__init__(message)
        self.line = line


# -----------------------------------------------------------------------------
# Points and figures
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    """One arc of a driver instance at one input transition."""
    instance: str
    pin: str                     # input pin of the arc
    edge: str                    # output edge
    when: str | None             # as written in the Liberty; None for an hd arc
    sense: str
    slew: float                  # input transition, library time unit


@dataclass(frozen=True)
class Figures:
    """OpenSTA's figures of one point, times in the Liberty's time unit as printed.

    driver_delay and driver_slew are the chosen arc's own, taken from the timing
    edge and from the output pin's slew property while every other arc into the
    pin is disabled, so they are what timing uses. pin_slew is the output pin's
    slew with every arc enabled, which OpenSTA takes as the worst over all arcs
    into the pin, including side inputs at zero input slew. sinks maps each SPEF
    sink node (such as s3_4:A) to its wire delay and slew under the chosen arc
    alone.

    report_delay and report_slew are the "Delay =" and "Slew =" lines of
    report_dcalc, and waveform_slew its "Driver waveform slew =" line (dmp only).
    They are kept for comparison and are not what timing uses: under arnoldi the
    report is a table lookup at the total capacitance, and under the dmp family
    the pin slew is the driver waveform slew. pi is OpenSTA's pi model in faceff's
    names, farads and ohms, or None where none was printed. fell_back is True where
    prima handed the arc to its dmp_ceff_elmore table calculator, whose result the
    figures then are.
    """
    point: Point
    calculator: str
    net: str
    driver_delay: float
    driver_slew: float
    pin_slew: float
    pi: moments.PiModel | None
    ceff: float | None           # farads, from the pi model line
    fell_back: bool
    sinks: dict                  # SPEF node -> (wire delay, slew)
    report_delay: float
    report_slew: float
    waveform_slew: float | None


def when_literals(when):
    """Sorted literals of a when that is a product of pins, such as (A2&!B1)."""
    if when is None:
        return ()
    match = WHEN.fullmatch(when.strip()) if isinstance(when, str) else None
    if match is None:
        raise StaError(f"when {when!r} is not a product of pins, such as (A2&!B1)")
    return tuple(sorted(re.split(r"\s*[&*]\s*", match.group(1) or match.group(2))))


def cond_literals(cond):
    """Sorted literals of an OpenSTA condition such as A1*!A2, or - for none."""
    if cond == "-":
        return ()
    words = cond.replace("(", "").replace(")", "").split("*")
    if not all(re.fullmatch(LITERAL, word) for word in words):
        raise StaError(f"OpenSTA condition {cond!r} is not a product of pins")
    return tuple(sorted(words))


def check_point(point):
    if not isinstance(point, Point):
        raise StaError(f"{point!r} is not an sta.Point")
    for what in ("instance", "pin"):
        value = getattr(point, what)
        if not (isinstance(value, str) and NAME.fullmatch(value)):
            raise StaError(f"{what} {value!r} is not a plain name")
    if point.edge not in EDGES:
        raise StaError(f"edge {point.edge!r} is not rise or fall")
    if point.sense not in SENSES:
        raise StaError(f"sense {point.sense!r} is not one of {', '.join(SENSES)}")
    when_literals(point.when)
    if isinstance(point.slew, bool) or not isinstance(point.slew, (int, float)) \
            or not (math.isfinite(point.slew) and point.slew > 0):
        raise StaError(f"input transition {point.slew!r} is not positive and finite")


def net_set_points(written, nets, slews):
    """Every written arc of each net's driver at every slew, as points.

    Only arcs whose output edge has tables in the written Liberty are listed, so
    an edge left out of it is never asked of OpenSTA.
    """
    points = []
    for net in nets:
        instance = net.driver.split(":", 1)[0]
        for arc in netset.written_arcs(written, netset.driver_cell(net)):
            points += [Point(instance, arc.pin, arc.edge, arc.when, arc.sense, slew)
                       for slew in slews]
    return points


# -----------------------------------------------------------------------------
# Preamble
# -----------------------------------------------------------------------------
def _word(text):
    text = str(text)
    if re.search(r"[{}\\\n\r]", text) or not text:
        raise StaError(f"{text!r} cannot be passed to Tcl in braces")
    return "{" + text + "}"


def preamble(liberty, verilog, spef_path, top, calculator, points, passes=0, speed_slew=0.0):
    """Tcl that sets the inputs of tcl/dcalc.tcl and sources it."""
    lines = [f"set liberty_path {_word(liberty)}",
             f"set verilog_path {_word(verilog)}",
             f"set top_module   {_word(top)}",
             f"set spef_path    {_word(spef_path)}",
             f"set calculator   {_word(calculator)}",
             f"set passes       {int(passes)}",
             f"set speed_slew   {float(speed_slew)!r}",
             "set points {"]
    for point in points:
        literals = " ".join(when_literals(point.when))
        lines.append(f"    {{{point.instance} {point.pin} {point.edge} {{{literals}}} "
                     f"{point.sense} {float(point.slew)!r}}}")
    lines += ["}", f"source {_word(SCRIPT)}", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Log reader
# -----------------------------------------------------------------------------
def _number(word, number, line):
    if not NUMBER.fullmatch(word):
        raise StaError(f"line {number}: {word!r} is not a number in {line!r}")
    return float(word)


def _positive(word, number, line):
    value = _number(word, number, line)
    if not value > 0:
        raise StaError(f"line {number}: slew {word} is not positive in {line!r}")
    return value


def _lines(text):
    """(number, line, words) of every line, refusing OpenSTA messages and strangers.

    A message before the calculator line was printed while the input files
    were read, so it is an InputError.
    """
    started = False
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"(Warning|Error)\b", line):
            if not started:
                raise InputError(f"OpenSTA refused its inputs: {line}", line)
            raise StaError(f"OpenSTA: {line}")
        started = True
        words = line.split(" ")
        if len(words) < 2 or words[0] != "dcalc" or words[1] not in FIELDS \
                or len(words) not in FIELDS[words[1]]:
            raise StaError(f"line {number}: {line!r} is not understood")
        yield number, line, words


def parse(text, points, calculator):
    """The Figures of every point from the log of tcl/dcalc.tcl, in the order given."""
    lines = _lines(text)
    scales = _read_header(lines, calculator)
    records = [None] * len(points)
    current = None
    for number, line, words in lines:
        key, rest = words[1], words[2:]
        if key == "done":
            if current is not None:
                raise StaError(f"line {number}: point {current} did not end")
            if rest[0] != str(len(points)) or None in records:
                raise StaError(f"line {number}: {line!r}, while {len(points)} points were asked")
            extra = next(lines, None)
            if extra is not None:
                raise StaError(f"line {extra[0]}: {extra[1]!r} after the done line")
            return [_figures(points[index], calculator, record, scales)
                    for index, record in enumerate(records)]

        if not re.fullmatch(r"\d+", rest[0]):
            raise StaError(f"line {number}: {line!r} names no point")
        index = int(rest[0])
        if key == "point":
            expected = sum(record is not None for record in records)
            if current is not None or index != expected or index >= len(points):
                raise StaError(f"line {number}: {line!r} is out of order")
            point = points[index]
            if rest[1:] != [point.instance, point.pin, point.edge]:
                raise StaError(f"line {number}: {line!r} is not point {index} "
                               f"({point.instance} {point.pin} {point.edge})")
            current, records[index] = index, {"sinks": {}}
            continue
        if index != current:
            raise StaError(f"line {number}: {line!r} is outside point {index}")
        record = records[index]
        if key == "sink":
            node = _sink_node(rest[1], number, line)
            if node in record["sinks"]:
                raise StaError(f"line {number}: sink {node} is given twice")
            wire = _number(rest[2], number, line)
            if wire < 0:
                raise StaError(f"line {number}: wire delay {rest[2]} is negative")
            record["sinks"][node] = (wire, _positive(rest[3], number, line))
            continue
        if key in record:
            raise StaError(f"line {number}: {key} is given twice for point {index}")
        if key == "end":
            _end(record, rest[1], points[index], calculator, number, line)
            current = None
        record[key] = (number, line, rest[1:])
    raise StaError("the log ends before its done line")


def parse_speed(text, calculator):
    """Passes and seconds of a speed run of tcl/dcalc.tcl."""
    lines = _lines(text)
    _read_header(lines, calculator)
    item = next(lines, None)
    if item is None or item[2][1] != "speed":
        raise StaError("the log of a speed run holds no speed line")
    number, line, (passes, microseconds) = item[0], item[1], item[2][2:]
    if not re.fullmatch(r"[1-9]\d*", passes) or not _number(microseconds, number, line) > 0:
        raise StaError(f"line {number}: {line!r} holds no passes or no time")
    extra = next(lines, None)
    if extra is not None:
        raise StaError(f"line {extra[0]}: {extra[1]!r} after the speed line")
    return int(passes), float(microseconds) * 1e-6


def _read_header(lines, calculator):
    found = {}
    for key in ("calculator", "units"):
        item = next(lines, None)
        if item is None:
            raise StaError(f"the log ends before its {key} line")
        number, line, words = item
        if words[1] != key:
            raise StaError(f"line {number}: {line!r} comes where the {key} line should")
        found[key] = (number, line, words[2:])
    number, line, (name,) = found["calculator"]
    if name != calculator:
        raise StaError(f"line {number}: {line!r}, while {calculator} was asked")
    number, line, units = found["units"]
    if any(unit not in UNITS for unit in units):
        raise StaError(f"line {number}: {line!r} holds a unit that is not known")
    time, capacitance, resistance = units
    if time not in ("1ns", "1ps") or capacitance not in ("1pF", "1fF") \
            or resistance not in ("1kohm", "1ohm"):
        raise StaError(f"line {number}: {line!r} is not time, capacitance and resistance")
    return UNITS[capacitance], UNITS[resistance]


def _sink_node(name, number, line):
    instance, _, pin = name.rpartition("/")
    if not (NAME.fullmatch(instance) and NAME.fullmatch(pin)):
        raise StaError(f"line {number}: sink {name!r} is not an instance/pin of the top "
                       f"module")
    return f"{instance}:{pin}"


def _end(record, count, point, calculator, number, line):
    if not re.fullmatch(r"\d+", count) or int(count) != len(record["sinks"]):
        raise StaError(f"line {number}: {line!r}, while {len(record['sinks'])} sinks were "
                       f"given")
    if not record["sinks"]:
        raise StaError(f"line {number}: the net of {point.instance} has no sink")
    missing = [key for key in REQUIRED if key not in record]
    if calculator == "prima" and "fallback" not in record:
        missing.append("fallback")
    if missing:
        raise StaError(f"line {number}: point {point.instance} {point.pin} {point.edge} "
                       f"has no {', '.join(missing)} line")
    if calculator != "prima" and "fallback" in record:
        raise StaError(f"line {record['fallback'][0]}: a fallback line under {calculator}")


def _figures(point, calculator, record, scales):
    farads, ohms = scales

    number, line, (net, output) = record["net"]
    if not output.startswith(point.instance + "/"):
        raise StaError(f"line {number}: {line!r} is not driven by {point.instance}")

    number, line, (cond, sense) = record["arc"]
    if sense != point.sense or cond_literals(cond) != when_literals(point.when):
        raise StaError(f"line {number}: {line!r} is not the arc {point.pin} "
                       f"when {point.when} {point.sense}")

    number, line, words = record["driver"]
    delay = _number(words[0], number, line)
    driver_slew = _positive(words[1], number, line)

    number, line, words = record["pin_slew"]
    pin_slew = _positive(words[0], number, line)
    if round((driver_slew - pin_slew) / PRINTED_STEP) > 1:
        raise StaError(f"line {number}: pin slew {words[0]} is below the chosen arc's own "
                       f"{driver_slew}, though it is the worst over the arcs")

    number, line, words = record["pi"]
    pi, ceff = None, None
    if words != ["none"]:
        if len(words) != 4:
            raise StaError(f"line {number}: {line!r} is not a pi model")
        # OpenSTA's C2 sits at the driver and C1 beyond Rpi
        c2, rpi, c1, effective = (_number(word, number, line) for word in words)
        if min(c2, rpi, c1, effective) < 0:
            raise StaError(f"line {number}: {line!r} holds a negative value")
        pi = moments.PiModel(near=c2 * farads, resistance=rpi * ohms, far=c1 * farads)
        ceff = effective * farads

    number, line, words = record["report"]
    report_delay = _number(words[0], number, line)
    report_slew = _positive(words[1], number, line)
    waveform_slew = None if words[2] == "-" else _positive(words[2], number, line)

    fell_back = False
    if "fallback" in record:
        number, line, (flag,) = record["fallback"]
        if flag not in ("0", "1"):
            raise StaError(f"line {number}: {line!r} is not 0 or 1")
        fell_back = flag == "1"

    return Figures(point=point, calculator=calculator, net=net, driver_delay=delay,
                   driver_slew=driver_slew, pin_slew=pin_slew, pi=pi, ceff=ceff,
                   fell_back=fell_back, sinks=dict(record["sinks"]), report_delay=report_delay,
                   report_slew=report_slew, waveform_slew=waveform_slew)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def _inputs(liberty, verilog, spef_path, top, calculator):
    if calculator not in CALCULATORS:
        raise StaError(f"delay calculator {calculator!r} is not one of {', '.join(CALCULATORS)}")
    if not (isinstance(top, str) and NAME.fullmatch(top)):
        raise StaError(f"top module {top!r} is not a plain name")
    for path in (liberty, verilog, spef_path, SCRIPT):
        if not Path(path).is_file():
            raise StaError(f"{path} is not a file")
    return spef.read_spef(spef_path)


def _named(error, liberty, verilog, spef_path):
    """An InputError naming the file that OpenSTA's line names, or every input."""
    for kind, path in (("Verilog netlist", verilog), ("SPEF", spef_path), ("Liberty", liberty)):
        if str(path) in error.line:
            return InputError(f"OpenSTA could not read the {kind}: {error.line}", error.line)
    return InputError(f"OpenSTA could not read its inputs (Liberty {liberty}, Verilog "
                      f"{verilog}, SPEF {spef_path}): {error.line}", error.line)


def _run(text, timeout, cores):
    """Standard output of one OpenSTA process on the Tcl text."""
    executable = shutil.which("sta")
    if executable is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    command = [executable, "-no_init", "-no_splash"]
    if cores:
        command = ["taskset", "-c", ",".join(str(core) for core in cores), *command]
    with tempfile.TemporaryDirectory(prefix="faceff_sta_") as folder:
        script = Path(folder) / "run.tcl"
        script.write_text(text)
        try:
            result = subprocess.run([*command, str(script)], capture_output=True, text=True,
                                    timeout=timeout, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise StaError(f"OpenSTA did not finish within {timeout} s") from None
        except OSError as error:
            raise StaError(f"{command[0]} could not be started ({error})") from None
    if result.stderr.strip():
        raise StaError(f"OpenSTA wrote to standard error: {result.stderr.strip().splitlines()[0]}")
    if result.returncode != 0:
        raise StaError(f"OpenSTA exited with {result.returncode}")
    return result.stdout


def check_nets(figures, nets):
    """Each point's net, driver and sinks must be those of the SPEF."""
    by_name = {net.name: net for net in nets}
    for item in figures:
        net = by_name.get(item.net)
        if net is None:
            raise StaError(f"OpenSTA timed net {item.net}, which is not in the SPEF")
        if net.driver.split(":", 1)[0] != item.point.instance:
            raise StaError(f"net {item.net} is driven by {net.driver} in the SPEF, not by "
                           f"{item.point.instance}")
        if set(item.sinks) != set(net.sinks):
            raise StaError(f"net {item.net}: OpenSTA's sinks {sorted(item.sinks)} are not the "
                           f"SPEF's {sorted(net.sinks)}")


def run(liberty, verilog, spef_path, top, calculator, points, *, cores=None, timeout=TIMEOUT):
    """OpenSTA's Figures of each point under one delay calculator, in one process.

    A process times one calculator only: after dmp_ceff_elmore, a switch to
    dmp_ceff_two_pole in the same process gave zero wire delay and the driver
    slew at every sink. cores, when given, pins the process with taskset.
    """
    nets = _inputs(liberty, verilog, spef_path, top, calculator)
    points = list(points)
    if not points:
        raise StaError("no point to time")
    for point in points:
        check_point(point)
    text = _run(preamble(liberty, verilog, spef_path, top, calculator, points), timeout, cores)
    try:
        figures = parse(text, points, calculator)
    except InputError as error:
        raise _named(error, liberty, verilog, spef_path) from None
    check_nets(figures, nets)
    return figures


def speed(liberty, verilog, spef_path, top, calculator, passes=20, slew=0.12, *, cores=None,
          timeout=TIMEOUT):
    """Nets a second of OpenSTA's delay calculation on one thread.

    Every input port takes the input transition slew. A first pass is left out
    of the time, because it took about 2.5 times as long as a later one under
    dmp_ceff_elmore on unseen_hd. Each timed pass then invalidates every delay
    and recalculates the whole design: every arc of every driver at both edges,
    the sink cells and the port nets. The rate is the SPEF's nets times passes
    over that time, so reading the files and whatever OpenSTA keeps between
    passes are left out.
    """
    nets = _inputs(liberty, verilog, spef_path, top, calculator)
    if isinstance(passes, bool) or not (isinstance(passes, int) and passes >= 1):
        raise StaError(f"passes {passes!r} is not a whole number of 1 or more")
    if not (isinstance(slew, (int, float)) and math.isfinite(slew) and slew > 0):
        raise StaError(f"input transition {slew!r} is not positive and finite")
    text = _run(preamble(liberty, verilog, spef_path, top, calculator, [], passes, slew),
                timeout, cores)
    try:
        timed, seconds = parse_speed(text, calculator)
    except InputError as error:
        raise _named(error, liberty, verilog, spef_path) from None
    if timed != passes:
        raise StaError(f"OpenSTA timed {timed} passes, not {passes}")
    return passes * len(nets) / seconds
