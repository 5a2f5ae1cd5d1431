# =============================================================================
# faceff/timing/sdf.py  SDF of a net set from faceff's own delays
# =============================================================================
import math
from dataclasses import dataclass
from pathlib import Path

from faceff.errors import FaceffError
from faceff.files import Outputs
from faceff.nets import netset
from faceff.timing import ceff, paths

SLEW      = 0.12                # table slew of every driver input, ns
TIMESCALE = "1ps"
DIGITS    = 3                   # decimals of a value, so the rounding is 0.0005 ps
EDGES     = ("rise", "fall")


class SdfError(FaceffError):
    """A delay that cannot be written to SDF."""


@dataclass(frozen=True)
class IoPath:
    instance: str
    cell: str
    pin: str
    output: str
    condition: str | None       # the group's sdf_cond, for a state of its own
    delays: dict                # output edge -> seconds, written edges only


@dataclass(frozen=True)
class Interconnect:
    driver: str                 # instance/pin
    sink: str                   # instance/pin
    delays: dict                # output edge of the driver -> seconds


def pin_name(node):
    """SPEF node inst:PIN as the SDF and OpenSTA pin inst/PIN."""
    instance, _, pin = node.rpartition(":")
    if not instance or not pin:
        raise SdfError(f"{node} is not a pin node")
    return f"{instance}/{pin}"


def net_delays(net_set, net, slew):
    """IOPATH entries of a net's driver and INTERCONNECT entries of its sinks.

    Each written group of the driver's cell gives one IOPATH, with the driver-pin
    delay at Ceff on each of its written output edges. A sink's interconnect delay
    on an edge runs from the driver pin's crossing to the sink's, both taken from
    the metrics behind the source fitted to a group's tables, and is the largest
    over the groups that have that edge.
    """
    full = netset.driver_cell(net)
    instance = net.driver.split(":", 1)[0]
    timings = [(pin.name, timing) for pin in net_set.liberty.cell(full).pins
               for timing in pin.timings if timing.timing_type == "combinational"]
    arcs = net_set.arcs(net)
    loaded = {edge: net_set.loaded(net, edge) for edge in EDGES}

    iopaths, wires = [], {}
    for output, timing in timings:
        delays = {}
        for arc in arcs:
            if (arc.pin, arc.when, arc.sense) != (timing.related_pin, timing.when,
                                                  timing.timing_sense):
                continue
            load = loaded[arc.edge]
            pin = ceff.arc_timing(net_set.header, arc, slew, load)
            delays[arc.edge] = pin.delay
            for node, wire in paths.wire_delays(net_set.header, arc, slew, load, pin).items():
                key = (node, arc.edge)
                wires[key] = max(wires.get(key, -math.inf), wire)
        if delays:
            iopaths.append(IoPath(instance=instance, cell=full, pin=timing.related_pin,
                                  output=output, condition=timing.sdf_cond if timing.when
                                  else None, delays=delays))
    # a sink tied to the driver through 0 ohm sits on its merged node, at the pin
    merged = loaded[EDGES[0]].sinks
    interconnects = [Interconnect(driver=pin_name(net.driver), sink=f"{instance}/{pin}",
                                  delays={edge: wires[(node, edge)] for edge in EDGES
                                          if (node, edge) in wires})
                     for node, (instance, pin) in merged.items()]
    return iopaths, interconnects


def value(seconds, label):
    if not math.isfinite(seconds):
        raise SdfError(f"{label}: delay {seconds!r} is not finite")
    if seconds < 0:
        raise SdfError(f"{label}: delay {seconds * 1e12:.4f} ps is negative")
    number = f"{seconds * 1e12:.{DIGITS}f}"
    return f"({number}:{number}:{number})"


def rvalues(delays, label):
    """Rise then fall, an empty pair for an edge that is not written."""
    if not delays:
        raise SdfError(f"{label}: no delay on either edge")
    return " ".join(value(delays[edge], f"{label} {edge}") if edge in delays else "()"
                    for edge in EDGES)


def text(design, library, iopaths, interconnects):
    """The SDF of one design: an IOPATH cell per driver, then the top's interconnects."""
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")',
             '  (VENDOR "faceff")', f'  (PROGRAM "faceff sdf, {library}")',
             '  (DIVIDER /)', f"  (TIMESCALE {TIMESCALE})"]
    cells = {}
    for entry in iopaths:
        cells.setdefault((entry.cell, entry.instance), []).append(entry)
    for (cell, instance), entries in cells.items():
        lines += ["  (CELL", f'    (CELLTYPE "{cell}")', f"    (INSTANCE {instance})",
                  "    (DELAY", "      (ABSOLUTE"]
        for entry in entries:
            label = f"{instance} {entry.pin} -> {entry.output}"
            path = f"(IOPATH {entry.pin} {entry.output} {rvalues(entry.delays, label)})"
            if entry.condition is not None:
                path = f"(COND {entry.condition} {path})"
            lines.append(f"        {path}")
        lines += ["      )", "    )", "  )"]
    lines += ["  (CELL", f'    (CELLTYPE "{design}")', "    (INSTANCE)", "    (DELAY",
              "      (ABSOLUTE"]
    for entry in interconnects:
        label = f"{entry.driver} -> {entry.sink}"
        lines.append(f"        (INTERCONNECT {entry.driver} {entry.sink} "
                     f"{rvalues(entry.delays, label)})")
    lines += ["      )", "    )", "  )", ")"]
    return "\n".join(lines) + "\n"


def design_sdf(net_set, slew=SLEW):
    """SDF text of a net set, and its IOPATH and INTERCONNECT entries."""
    iopaths, interconnects = [], []
    for net in net_set.nets:
        found, wires = net_delays(net_set, net, slew)
        iopaths += found
        interconnects += wires
    return (text(net_set.design, net_set.library, iopaths, interconnects), iopaths,
            interconnects)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def command(args):
    if not (math.isfinite(args.slew) and args.slew > 0):
        raise SdfError(f"--slew {args.slew!r} is not a positive table slew")
    out = Path(args.out)
    if out.exists() and not out.is_dir():
        raise SdfError(f"--out {out} is a file, not a folder")
    out.mkdir(parents=True, exist_ok=True)

    # no SDF is replaced unless every library's is made
    lines = []
    with Outputs() as outputs:
        for library in args.library or ["hd", "hdll"]:
            net_set = netset.open_set(args.nets, args.set, library,
                                      netset.liberty_path(args.lib, library))
            found, iopaths, interconnects = design_sdf(net_set, args.slew)
            path = outputs.write(out / f"{net_set.design}.sdf", found)
            lines.append(f"{path}: {len(iopaths)} IOPATH and {len(interconnects)} INTERCONNECT "
                         f"entries at a table slew of {args.slew:g} ns")
    print("\n".join(lines))
    return 0
