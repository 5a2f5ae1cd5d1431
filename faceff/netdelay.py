# =============================================================================
# faceff/netdelay.py  driver-pin delay on RC nets against ngspice
# =============================================================================
import dataclasses
import math
from dataclasses import dataclass

from faceff import build, ceff, drive, kits, liberty, moments, peer
from faceff.figures import median, worst
from faceff.errors import FaceffError

# gate of case 1
BOUND_PCT = 5.0
BOUND_PS  = 2.0

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class NetDelayError(FaceffError):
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
            raise NetDelayError(f"{self.path}: no cell {name}")
        return self.cells[name]


def read_library(library, path):
    written = liberty.read_liberty(path)
    return Library(library=library, path=str(path), header=kits.read_header(path),
                   cells={cell.name: cell for cell in written.cells})


def written_arcs(written, cell):
    """Combinational arcs of a cell, an arc an output edge; three-state arcs are left out."""
    arcs = []
    prefix = kits.kit(written.library).prefix
    if not cell.startswith(prefix):
        raise NetDelayError(f"{cell} is not a cell of {written.library}")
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
                                transition=getattr(timing, transition)))
    return arcs


# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
def pin_capacitance(written, net, edge):
    """Sink node -> input pin capacitance in farads for an output edge of the driver."""
    scale = written.header.capacitance_scale
    found = {}
    for node, (instance, pin) in net.sinks.items():
        if instance is None:
            raise NetDelayError(f"{net.name}: sink {node} is a port, which has no pin "
                                f"capacitance in the Liberty")
        if instance not in net.cells:
            raise NetDelayError(f"{net.name}: the cell of instance {instance} is not named")
        cell = written.cell(net.cells[instance])
        pins = {item.name: item for item in cell.pins}
        if pin not in pins:
            raise NetDelayError(f"{net.name}: {cell.name} has no pin {pin}")
        value = getattr(pins[pin], f"{edge}_capacitance")
        if value is None:
            raise NetDelayError(f"{net.name}: {cell.name} {pin} has no {edge}_capacitance")
        found[node] = value * scale
    return found


def loaded(written, net, edge):
    """The net with faceff's own pin capacitance at each sink, for one output edge.

    The wire net holds wire capacitance only, as its SPEF does, so the rising or
    falling capacitance of each sink pin is added here.
    """
    capacitors = dict(net.capacitors)
    for node, farads in pin_capacitance(written, net, edge).items():
        capacitors[node] = capacitors.get(node, 0.0) + farads
    return dataclasses.replace(net, capacitors=capacitors)


# -----------------------------------------------------------------------------
# faceff and ngspice figures
# -----------------------------------------------------------------------------
def faceff_timing(written, arc, slew, net):
    """Delay and transition at the driver pin, the written tables read at the Ceff of the pi
    model behind a Thevenin driver fitted to the same tables.

    slew is a table slew in library units, and the net already carries its pin loads.
    """
    header = written.header
    model = moments.reduce(net)
    lookup = ceff.table_lookup(arc.delay, arc.transition, slew * header.time_scale, header)
    return ceff.driver_timing(net.name, model, lookup, ceff.Thresholds.from_header(header, arc.edge))


def fitted_source(written, arc, slew, net, timing=None):
    """The Thevenin source of an arc at its delay Ceff on a net that carries its pin loads:
    a saturated ramp behind a resistance, both fitted to the written tables. timing is
    the arc's faceff_timing on that net, when it is already known."""
    header = written.header
    lookup = ceff.table_lookup(arc.delay, arc.transition, slew * header.time_scale, header)
    model = moments.reduce(net) if timing is None else timing.model
    return ceff.fitted_source(net.name, model, lookup,
                              ceff.Thresholds.from_header(header, arc.edge), timing)


@dataclass(frozen=True)
class Point:
    arc: Arc
    net: str
    slew: float                  # library units
    ours: float                  # driver-pin delay, library units
    ngspice: float
    ours_transition: float
    ngspice_transition: float
    ceff: float                  # farads
    total: float                 # farads
    state: str                   # the state that ngspice found slowest
    group: str = None            # label of the written group or state, as build names it
    total_delay: float = None    # table delay at Ctotal, library units
    pi_delay: float = None       # ngspice into the pi model, when played back
    lumped_delay: float = None   # ngspice into a lumped Ceff, when played back
    sinks: dict = None           # ngspice sink node -> (delay, transition), library units
    shielding: float = None      # R C2 over the table transition at Ctotal

    @property
    def key(self):
        """Row key of signoff/pending that would leave this point's arc out."""
        return build.drive_key(kits.kit(self.arc.library).full_name(self.arc.cell), "tt",
                               self.group, self.arc.edge)

    @property
    def miss(self):
        return abs(self.ours - self.ngspice)

    def error_of(self, delay):
        """Signed error of another delay against ngspice on the full net, in percent."""
        return 100 * (delay - self.ngspice) / abs(self.ngspice)

    @property
    def pct(self):
        return 100 * self.miss / abs(self.ngspice)

    def ratio(self, time_scale):
        return self.ratio_of(self.ours, time_scale)

    def ratio_of(self, delay, time_scale):
        """Miss of another delay against ngspice over the bound of 5% or 2 ps."""
        limit = max(BOUND_PCT / 100 * abs(self.ngspice), BOUND_PS * 1e-12 / time_scale)
        return abs(delay - self.ngspice) / limit


def compare(written, arc, slew, wire_net, runner):
    """faceff's driver-pin delay beside ngspice's for one arc, slew and net."""
    return compare_points(written, [(arc, slew, wire_net)], runner)[0]


def driver_cell(net):
    """Full name of the cell that drives a net, from the net's own cell names."""
    instance = net.driver.split(":", 1)[0]
    if instance not in net.cells:
        raise NetDelayError(f"{net.name}: the cell of driver {net.driver} is not named")
    return net.cells[instance]


# -----------------------------------------------------------------------------
# Net sets
# -----------------------------------------------------------------------------
DEFAULT_SLEWS = (0.03, 0.2, 0.9)

# Table slews of the unseen points, fixed before the unseen nets were made: one in the
# first interval of every written index_1, one between 0.108 and 0.130 ns, and one in the
# last interval, 1.117 to 1.5 ns (tests/cases/nets/README.md, section 4).
UNSEEN_SLEWS = (0.015, 0.12, 1.3)
SET_SLEWS = {"development": DEFAULT_SLEWS, "far_end": DEFAULT_SLEWS, "unseen": UNSEEN_SLEWS}


def compare_set(written, nets, slews, runner, progress=None, play=False):
    """Every written arc of each net's driver at every slew, on each net of a set."""
    points = [(arc, slew, net) for net in nets for arc in written_arcs(written, driver_cell(net))
              for slew in slews]
    return compare_points(written, points, runner, progress, play)


def compare_points(written, points, runner, progress=None, play=False):
    """faceff beside ngspice at each (arc, slew, wire net).

    The ngspice decks of every point go to the runner in one batch, so that the
    workers share them.
    """
    setups, drives, jobs, decks = {}, {}, [], []
    for arc, slew, net in points:
        if arc.cell not in setups:
            setups[arc.cell] = drive.driver_setup(written.library, arc.cell, runner=runner)
            drives[arc.cell] = drive.state_drives(setups[arc.cell], runner)
        setup = setups[arc.cell]
        load = drive.checked(loaded(written, net, arc.edge))
        states = drive.arc_states(setup, written.library, arc.pin, arc.edge,
                                  sense=arc.sense if arc.when is None else None, when=arc.when)
        ours = faceff_timing(written, arc, slew, load)
        jobs.append((arc, slew, load, setup, states, ours, len(decks)))
        decks += [drive.net_deck(setup, state, arc.edge, slew, load,
                                 drives[arc.cell].get((state, arc.edge)))
                  for state in states]
    results = runner.run_all(decks, label=f"{written.library} nets")

    points, played = [], []
    scale = written.header.time_scale
    for arc, slew, load, setup, states, ours, start in jobs:
        found = tuple((state, drive.net_figures(setup, load, arc.edge, results[start + index],
                                                decks[start + index].name))
                      for index, state in enumerate(states))
        reference = drive.slowest(found)
        total = load.total_capacitance()
        lookup = ceff.table_lookup(arc.delay, arc.transition, slew * scale, written.header)
        total_delay, total_transition = lookup(total)
        points.append(Point(arc=arc, net=load.name, slew=slew, ours=ours.delay / scale,
                            ngspice=reference.figures.delay,
                            ours_transition=ours.transition / scale,
                            ngspice_transition=reference.figures.transition,
                            ceff=ours.delay_ceff, total=total, state=reference.state.label,
                            group=build.states_label(states),
                            total_delay=total_delay / scale,
                            sinks=dict(reference.figures.sinks),
                            shielding=ours.model.resistance * ours.model.far / total_transition))
        played.append((setup, reference.state, arc, slew, ours,
                       drives[arc.cell].get((reference.state, arc.edge))))

    # the reduced loads simulated with the slowest state's transistors
    if play:
        loads = []
        for setup, state, arc, slew, ours, estimate in played:
            model = ours.model
            reduced = [drive.lumped_net(ours.delay_ceff)]
            reduced.insert(0, drive.lumped_net(model.total) if model.lumped else
                           drive.pi_net(model.near, model.resistance, model.far))
            loads += [(setup, arc, load, drive.net_deck(setup, state, arc.edge, slew, load,
                                                        estimate))
                      for load in reduced]
        figures = runner.run_all([deck for *_, deck in loads], label=f"{written.library} play-back")
        for index, point in enumerate(points):
            (setup, arc, pi_load, pi_deck), (_, _, lumped_load, lumped_deck) = \
                loads[2 * index:2 * index + 2]
            points[index] = dataclasses.replace(
                point,
                pi_delay=drive.net_figures(setup, pi_load, arc.edge, figures[2 * index],
                                           pi_deck.name).delay,
                lumped_delay=drive.net_figures(setup, lumped_load, arc.edge,
                                               figures[2 * index + 1], lumped_deck.name).delay)

    if progress:
        for point in points:
            progress(point)
    return points


def point_line(point, time_scale):
    return (f"{point.arc.label:<36} {point.net:<6} {point.slew:6.3f} {point.ours * 1e3:9.2f} "
            f"{point.ngspice * 1e3:9.2f} {point.pct:7.2f} {point.ratio(time_scale):6.2f} "
            f"{point.ceff / point.total:6.3f}")


POINT_HEAD = (f"{'arc':<36} {'net':<6} {'slew':>6} {'faceff':>9} {'ngspice':>9} {'%':>7} "
              f"{'ratio':>6} {'Ce/Ct':>6}")


def summary(library, points, time_scale, left_out=frozenset()):
    """Lines of one library's figures: points, misses, worst and median error, first of every
    arc timed and then of the written arcs alone (left_out holds the keys of the others)."""
    if not points:
        raise NetDelayError(f"{library}: no point was compared")
    lines = [_figures(f"{library}", points, time_scale)]
    kept = [point for point in points if not left_out or point.key not in left_out]
    if not kept:
        lines.append(f"{library} written arcs: none")
    else:
        lines.append(_figures(f"{library} written arcs", kept, time_scale))
    return lines


def _figures(title, points, time_scale):
    farthest = max(points, key=lambda point: point.ratio(time_scale))
    missed = [point for point in points if point.ratio(time_scale) > 1]
    middle = median([point.pct for point in points])
    return (f"{title}: {len(points)} points, {len(missed)} past 5% or 2 ps, median error "
            f"{middle:.2f}%, worst {farthest.pct:.2f}% "
            f"({farthest.miss * time_scale * 1e12:.2f} ps, ratio "
            f"{farthest.ratio(time_scale):.2f}) at {farthest.arc.label} on {farthest.net}, "
            f"slew {farthest.slew:g}")


def arc_rows(points, time_scale, left_out=frozenset()):
    """One report row per arc: whether it is written, counts, errors of faceff, of a Ctotal
    lookup and of play-back."""
    arcs = {}
    for point in points:
        arcs.setdefault(point.arc.label, []).append(point)
    rows = []
    for label, group in arcs.items():
        signed = [point.error_of(point.ours) for point in group]
        out = bool(left_out) and group[0].key in left_out
        row = [label, "left out" if out else "written", str(len(group)),
               str(sum(point.ratio(time_scale) > 1 for point in group)),
               f"{worst(signed):+.2f}", f"{median([abs(value) for value in signed]):.2f}",
               f"{worst([point.error_of(point.total_delay) for point in group]):+.2f}",
               f"{min(point.ceff / point.total for point in group):.3f} to "
               f"{max(point.ceff / point.total for point in group):.3f}"]
        if all(point.pi_delay is not None for point in group):
            row += [f"{worst([point.error_of(point.pi_delay) for point in group]):+.2f}",
                    f"{worst([point.error_of(point.lumped_delay) for point in group]):+.2f}"]
        rows.append(row)
    return rows


ARC_HEAD = ["arc", "Liberty", "points", "past bound", "worst %", "median |%|", "Ctotal worst %",
            "Ceff/Ctotal", "pi play-back worst %", "Ceff play-back worst %"]


def total_misses(points, time_scale):
    """Arcs on which a lookup at Ctotal misses the bound at some point, and all arcs timed."""
    arcs = {}
    for point in points:
        arcs[point.arc.label] = arcs.get(point.arc.label, False) or \
            point.ratio_of(point.total_delay, time_scale) > 1
    return sum(arcs.values()), len(arcs)


def left_out_keys(written, points):
    """Keys of the timed arcs that the written Liberty does not hold."""
    held = set()
    for cell in {point.arc.cell for point in points}:
        full = kits.kit(written.library).full_name(cell)
        if full in written.cells:
            held |= {(arc.cell, arc.pin, arc.when, arc.sense, arc.edge)
                     for arc in written_arcs(written, full)}
    return {point.key for point in points
            if (point.arc.cell, point.arc.pin, point.arc.when, point.arc.sense,
                point.arc.edge) not in held}


def speed(written, nets, slews, repeats):
    """Nets a second of faceff's delay calculation on this one process.

    A net is timed once per input slew: every written arc and edge of its driver,
    each with the sink pins added to the wire, the moments, the pi model, both
    Ceff matches and the table lookups.
    """
    import time

    jobs = [(net, written_arcs(written, driver_cell(net))) for net in nets]
    start = time.perf_counter()
    for _ in range(repeats):
        for net, arcs in jobs:
            for slew in slews:
                for arc in arcs:
                    faceff_timing(written, arc, slew, loaded(written, net, arc.edge))
    return repeats * len(nets) * len(slews) / (time.perf_counter() - start)


def command(args):
    from pathlib import Path

    from faceff import spef, spice

    libraries = args.library or ["hd", "hdll"]
    slews = SET_SLEWS[args.set]
    if args.slews is not None:
        try:
            slews = [float(text) for text in args.slews.split(",")]
        except ValueError:
            slews = []
        if not slews or any(not (slew > 0 and math.isfinite(slew)) for slew in slews):
            raise NetDelayError(f"--slews must be positive table slews in ns, not {args.slews!r}")
    lines, tables = [], []
    with spice.Runner(Path(args.build), jobs=args.jobs, progress=False) as runner:
        for library in libraries:
            # every arc is timed, and those the written Liberty leaves out are marked
            file_name = build.liberty_name(library)
            every_path = Path(args.lib) / build.EVERY_ARC / file_name
            if not every_path.is_file():
                raise NetDelayError(f"{every_path} is missing: --lib names the folder of a "
                                    f"faceff build, which writes the every-arc Liberty in "
                                    f"{build.EVERY_ARC}/")
            every = read_library(library, every_path)
            written = read_library(library, Path(args.lib) / file_name)
            nets = spef.read_spef(Path(args.nets) / f"{args.set}_{library}.spef")
            print(POINT_HEAD)
            scale = every.header.time_scale
            points = compare_set(every, nets, slews, runner,
                                 progress=lambda point: print(point_line(point, scale),
                                                              flush=True),
                                 play=args.report is not None)
            left_out = left_out_keys(written, points)
            lines += summary(library, points, scale, left_out)
            if args.report is not None:
                kept = peer.written_points(points, left_out)
                results, refused = peer.run(library, Path(args.lib), Path(args.nets), args.set,
                                            kept, nets)
                tables.append({
                    "library": library, "rows": arc_rows(points, scale, left_out),
                    "lines": summary(library, points, scale, left_out),
                    "total": total_misses(points, scale),
                    "peer": peer.rows(kept, {calculator: found for calculator, found
                                             in results.items()
                                             if calculator not in peer.fell_back(results)}),
                    "refused": refused, "fell_back": peer.fell_back(results),
                    "pin_slew": peer.pin_slew_gap(kept, results.get(peer.DEFAULT)),
                    "speed": speed(written, nets, [SPEED_SLEW], SPEED_REPEATS),
                    "sta_speed": peer.speeds(library, Path(args.lib), Path(args.nets),
                                             args.set, SPEED_SLEW, SPEED_REPEATS)})
    print()
    print("\n".join(lines))
    if args.report is not None:
        write_report(args, slews, tables)
    return 0


SPEED_REPEATS = 20
SPEED_SLEW    = 0.12           # table slew of both speed runs, ns


def write_report(args, slews, tables):
    """The figures of one run as a short Markdown report, naming the run."""
    from faceff import build
    from faceff.files import replace_text

    text = [f"<!-- Generated by {build.command_line()} at commit {build.commit()}; do not edit -->",
            f"# Driver-pin delay on the {args.set} nets", "",
            f"The figures below come from `{build.command_line()}` at commit {build.commit()}, "
            f"on the nets of `{args.nets}/{args.set}_LIBRARY.spef` and faceff's Liberty under "
            f"`{args.lib}`, at table slews of {', '.join(f'{slew:g}' for slew in slews)} ns. "
            "Every combinational arc of each net's driver in the every-arc Liberty "
            f"(`{args.lib}/{build.EVERY_ARC}/`) is timed, and the Liberty column says whether "
            "the written Liberty holds it or leaves it out for the driver gate (rows "
            "faceff:drive of signoff/pending). For an hd group ngspice runs every side state "
            "and keeps the slowest. The error is faceff's driver-pin delay less ngspice's on "
            "the full net, as a share of ngspice's; the bound is 5% or 2 ps. The Ctotal column "
            "is the error a table lookup at the total capacitance would make. The play-back "
            "columns are ngspice runs of the slowest state's transistors into the pi model and "
            "into a lumped Ceff, against the full net.", ""]
    for table in tables:
        library, (total_missed, arcs) = table["library"], table["total"]
        text += [f"## {library}", "", f"{table['lines'][0]}.", "", f"{table['lines'][1]}.", "",
                 f"A lookup at Ctotal misses the bound at one point or more on {total_missed} of "
                 f"the {arcs} arcs timed.", "",
                 "| " + " | ".join(ARC_HEAD) + " |",
                 "|" + "---|" * len(ARC_HEAD)]
        text += ["| " + " | ".join(row) + " |" for row in table["rows"]]
        text += ["", f"### {library}: OpenSTA beside ngspice", "",
                 "OpenSTA 3.1 reads the written Liberty with the set's Verilog and SPEF, once for "
                 "each delay calculator, and times every point of a written arc at the same input "
                 "transition. The driver delay and slew are those of the chosen arc as timing "
                 "uses them, with the driver's other input arcs switched off, and a sink's delay "
                 "runs from the driver input's threshold crossing (arc delay and wire delay). "
                 "faceff has no sink figures before case 2. Each cell gives the median of the "
                 "error magnitudes and the worst signed error, in percent of ngspice. A point "
                 f"is resistive when R C2 of its pi model is at least {peer.RESISTIVE_SHARE:g} "
                 "of the arc's table transition at Ctotal.", ""]
        for calculator in table["fell_back"]:
            text += [f"Under {calculator} every point fell back to dmp_ceff_elmore, because the "
                     "Liberty has no CCS tables, so it has no rows of its own.", ""]
        count, excess, total = table["pin_slew"]
        text += [f"OpenSTA keeps at the driver pin the worst slew over every arc into it. Under "
                 f"{peer.DEFAULT}, with every arc switched on, that pin slew exceeds the chosen "
                 f"arc's own by more than 1% at {count} of the {total} points "
                 f"(at most {excess:+.1f}%). The table uses the chosen arc's own slew.", ""]
        for calculator, message in table["refused"].items():
            text += [f"The {calculator} run was refused and gives no row: {message}", ""]
        text += ["| " + " | ".join(peer.HEAD) + " |", "|" + "---|" * len(peer.HEAD)]
        text += ["| " + " | ".join(row) + " |" for row in table["peer"]]
        speeds = ", ".join(f"{calculator} {rate:,.0f}"
                           for calculator, rate in table["sta_speed"].items())
        text += ["", f"Speed on one core, at a table slew of {SPEED_SLEW:g} ns: faceff times "
                 f"{table['speed']:,.1f} nets a second ({SPEED_REPEATS} passes, each net once "
                 "with every written arc and edge of its driver: sink pins, moments, pi model, "
                 f"both Ceff matches and lookups). OpenSTA times {speeds} nets a second "
                 f"({SPEED_REPEATS} passes after a first one left out, each recalculating the "
                 "whole design on one thread).", ""]
    replace_text(args.report, "\n".join(text))
