# =============================================================================
# faceff/nets/netset.py  net set with drivers, arcs, loads and references
# =============================================================================
import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

from faceff.errors import FaceffError
from faceff.library import build, kits, liberty
from faceff.nets import rcnet, reference, spef

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

DEFAULT_SLEWS = (0.03, 0.2, 0.9)

# Table slews of the unseen points, fixed before the unseen nets were made: one in the
# first interval of every written index_1, one between 0.108 and 0.130 ns, and one in the
# last interval, 1.117 to 1.5 ns (tests/cases/nets/README.md, section 4).
UNSEEN_SLEWS = (0.015, 0.12, 1.3)
SET_SLEWS = {"development": DEFAULT_SLEWS, "far_end": DEFAULT_SLEWS, "unseen": UNSEEN_SLEWS}


class NetSetError(FaceffError):
    """A net or arc that cannot be timed."""


# -----------------------------------------------------------------------------
# Written arcs
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Arc:
    """One written timing group and output edge of a cell."""
    library: str
    cell: str                    # short name, such as inv_1
    pin: str
    edge: str                    # output edge
    sense: str
    when: str | None             # the hdll state; None for an hd group
    delay: liberty.Table
    transition: liberty.Table
    max_capacitance: float | None = None     # of the output pin, library units

    @property
    def label(self):
        state = f"@{self.when}" if self.when else f"~{self.sense}"
        return f"{self.library} {self.cell} {self.pin}{state} {self.edge}"


@dataclass
class Library:
    """A written Liberty with its header, read once."""
    library: str
    path: str
    header: object
    cells: dict                  # full cell name -> liberty.Cell

    def cell(self, name):
        if name not in self.cells:
            raise NetSetError(f"{self.path}: no cell {name}")
        return self.cells[name]


def read_library(library, path):
    written = liberty.read_liberty(path)
    return Library(library=library, path=str(path), header=kits.read_header(path),
                   cells={cell.name: cell for cell in written.cells})


def liberty_path(folder, library, every=False):
    """The written Liberty of a faceff build's folder, or its every-arc Liberty."""
    folder = Path(folder)
    path = (folder / build.EVERY_ARC if every else folder) / build.liberty_name(library)
    if not path.is_file():
        written = f", which writes the every-arc Liberty in {build.EVERY_ARC}/" if every else ""
        raise NetSetError(f"{path} is missing: --lib names the folder of a faceff "
                          f"build{written}")
    return path


def written_arcs(written, cell):
    """Combinational arcs of a cell, an arc an output edge; three-state arcs are left out."""
    arcs = []
    prefix = kits.kit(written.library).prefix
    if not cell.startswith(prefix):
        raise NetSetError(f"{cell} is not a cell of {written.library}")
    short = cell[len(prefix):]
    for pin in written.cell(cell).pins:
        for timing in pin.timings:
            if timing.timing_type != "combinational":
                continue
            for edge, (delay, transition) in EDGE_TABLES.items():
                # an edge left out for the driver gate has no tables
                if getattr(timing, delay) is None:
                    continue
                arcs.append(Arc(library=written.library, cell=short, pin=timing.related_pin,
                                edge=edge, sense=timing.timing_sense, when=timing.when,
                                delay=getattr(timing, delay),
                                transition=getattr(timing, transition),
                                max_capacitance=pin.max_capacitance))
    return arcs


def driver_cell(net):
    """Full name of the cell that drives a net, from the net's own cell names."""
    return cell_name(net, net.driver.split(":", 1)[0], net.driver)


def cell_name(net, instance, node):
    if instance not in net.cells:
        which = f"driver {node}" if node == net.driver else f"instance {instance}"
        unnamed = " (no *D on its *I line)" if net.origin is not None else ""
        raise NetSetError(f"{net.label(node)}: the cell of {which} is not named{unnamed}")
    return net.cells[instance]


def liberty_cell(written, net, instance, node):
    """The Liberty cell of an instance on a net, refused at the instance's line."""
    name = cell_name(net, instance, node)
    if name not in written.cells:
        raise NetSetError(f"{net.label(node)}: {written.path} has no cell {name}")
    return written.cells[name]


# -----------------------------------------------------------------------------
# Net check
# -----------------------------------------------------------------------------
def check_net(written, net):
    """Refuse a net that the Liberty cannot time, at the line of the SPEF that causes it.

    The driver must be an output pin of its named cell, there must be a sink,
    every node must reach the driver once 0-ohm resistors are merged, and each
    sink pin must have its pin capacitance.
    """
    instance, pin = spef.split_pin(net.driver)
    if pin is None:
        raise NetSetError(f"{net.label(net.driver)}: driver {net.driver} is a port, not the "
                          f"output pin of a cell")
    cell = liberty_cell(written, net, instance, net.driver)
    outputs = [item.name for item in cell.pins if item.direction in ("output", "inout")]
    if pin not in outputs:
        raise NetSetError(f"{net.label(net.driver)}: driver {net.driver} is not an output pin "
                          f"of {cell.name}, whose output pins in {written.path} are "
                          f"{', '.join(outputs) or 'none'}")
    if not net.sinks:
        raise NetSetError(f"{net.label()}: no sink is connected")

    merged = merged_net(net)
    stranded = merged.stranded()
    if stranded:
        named = ", ".join(stranded[:5]) + (", ..." if len(stranded) > 5 else "")
        which = f"nodes {named} are" if len(stranded) > 1 else f"node {named} is"
        raise rcnet.NetError(f"{merged.label(stranded[0])}: {which} not connected to the "
                             f"driver {net.driver}")
    merged.check()
    for edge in EDGE_TABLES:
        pin_capacitance(written, merged, edge)


def merged_net(net):
    """The net with every 0-ohm group as one node (rcnet.merge_shorts), or the net itself."""
    return rcnet.merge_shorts(net) if rcnet.has_shorts(net) else net


# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
def pin_capacitance(written, net, edge):
    """Sink node -> input pin capacitance in farads for an output edge of the driver."""
    scale = written.header.capacitance_scale
    found = {}
    for node, (instance, pin) in net.sinks.items():
        # a sink merged into another node is named by its own pin and line
        named = rcnet.pin_name(instance, pin)
        if instance is None:
            raise NetSetError(f"{net.label(named)}: sink {named} is a port, which has no pin "
                              f"capacitance in the Liberty")
        cell = liberty_cell(written, net, instance, named)
        pins = {item.name: item for item in cell.pins}
        if pin not in pins:
            raise NetSetError(f"{net.label(named)}: {cell.name} has no pin {pin}")
        value = getattr(pins[pin], f"{edge}_capacitance")
        if value is None:
            raise NetSetError(f"{net.label(named)}: {cell.name} {pin} has no "
                              f"{edge}_capacitance")
        found[node] = value * scale
    return found


def loaded(written, net, edge):
    """The net with faceff's own pin capacitance at each sink, for one output edge.

    The wire net holds wire capacitance only, as its SPEF does, so the rising or
    falling capacitance of each sink pin is added here. Nodes joined by 0-ohm
    resistors are merged first (rcnet.merge_shorts), so a sink tied to the
    driver sits at the driver node and is keyed by it.
    """
    net = merged_net(net)
    capacitors = dict(net.capacitors)
    for node, farads in pin_capacitance(written, net, edge).items():
        capacitors[node] = capacitors.get(node, 0.0) + farads
    return dataclasses.replace(net, capacitors=capacitors)


# -----------------------------------------------------------------------------
# Net set
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    """The transistor reference of one arc, slew and net."""
    arc: Arc
    slew: float                  # library units
    net: object                  # the net with its pin loads
    setup: object                # characterise.CellSetup of the driver
    states: list                 # side states run
    reference: reference.Reference
    drive: object                # drive estimate of the slowest state's edge

    @property
    def group(self):
        """Label of the written group or state, as the build report names it."""
        return build.states_label(self.states)


@dataclass
class NetSet:
    """The nets of one design with the Liberty that times their cells."""
    liberty: Library
    nets: list
    name: str = None             # set name, such as unseen
    folder: Path = None          # folder of the set's SPEF and Verilog
    drivers: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        for net in self.nets:
            check_net(self.liberty, net)

    @property
    def library(self):
        return self.liberty.library

    @property
    def header(self):
        return self.liberty.header

    @property
    def design(self):
        return f"{self.name}_{self.library}"

    @property
    def spef(self):
        return Path(self.folder) / f"{self.design}.spef"

    @property
    def verilog(self):
        return Path(self.folder) / f"{self.design}.v"

    def arcs(self, net):
        """Written arcs of the net's driver."""
        return written_arcs(self.liberty, driver_cell(net))

    def loaded(self, net, edge):
        return loaded(self.liberty, net, edge)

    def points(self, slews):
        """Every written arc of each net's driver at every slew, as (arc, slew, net)."""
        return [(arc, slew, net) for net in self.nets for arc in self.arcs(net)
                for slew in slews]

    def driver(self, cell, runner):
        """Cell set-up and drive estimates of a driver, made once per cell."""
        if cell not in self.drivers:
            setup = reference.driver_setup(self.library, cell, runner=runner)
            self.drivers[cell] = (setup, reference.state_drives(setup, runner))
        return self.drivers[cell]

    def references(self, points, runner, progress=None):
        """The transistor run of every (arc, slew, wire net), the slowest state of an hd
        group kept.

        The ngspice decks of every point go to the runner in one batch, so that the
        workers share them.
        """
        jobs, decks = [], []
        for arc, slew, net in points:
            setup, drives = self.driver(arc.cell, runner)
            load = reference.checked(self.loaded(net, arc.edge))
            states = reference.arc_states(setup, self.library, arc.pin, arc.edge,
                                          sense=arc.sense if arc.when is None else None,
                                          when=arc.when)
            jobs.append((arc, slew, load, setup, states, len(decks)))
            decks += [reference.net_deck(setup, state, arc.edge, slew, load,
                                         drives.get((state, arc.edge)))
                      for state in states]
        results = runner.run_all(decks, label=f"{self.library} nets",
                                 finished=None if progress is None else
                                 PointsDone(jobs, len(decks), progress))

        runs = []
        for arc, slew, load, setup, states, start in jobs:
            found = tuple((state, reference.net_figures(setup, load, arc.edge,
                                                         results[start + index],
                                                         decks[start + index].name))
                          for index, state in enumerate(states))
            slowest = reference.slowest(found)
            _, drives = self.drivers[arc.cell]
            runs.append(Run(arc=arc, slew=slew, net=load, setup=setup, states=states,
                            reference=slowest, drive=drives.get((slowest.state, arc.edge))))
        return runs


class PointsDone:
    """Calls progress(done, total) each time the last deck of a point ends."""

    def __init__(self, jobs, count, progress):
        self.point = {}
        for number, job in enumerate(jobs):
            start = job[-1]
            end = jobs[number + 1][-1] if number + 1 < len(jobs) else count
            self.point.update({index: number for index in range(start, end)})
        self.left = {}
        for number in self.point.values():
            self.left[number] = self.left.get(number, 0) + 1
        self.total, self.done, self.progress = len(jobs), 0, progress

    def __call__(self, index):
        number = self.point[index]
        self.left[number] -= 1
        if self.left[number] == 0:
            self.done += 1
            self.progress(self.done, self.total)


def open_set(folder, name, library, liberty_file):
    """A net set of a folder of net sets, timed with the Liberty at liberty_file."""
    nets = spef.read_spef(Path(folder) / f"{name}_{library}.spef")
    return NetSet(liberty=read_library(library, liberty_file), nets=nets, name=name,
                  folder=Path(folder))
