# =============================================================================
# faceff/cases/drive.py  case 1: driver-pin delay on RC nets
# =============================================================================
import dataclasses
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from faceff.cases import peer
from faceff.errors import FaceffError, LibertyError
from faceff.figures import median, worst
from faceff import files
from faceff.library import build, kits, liberty, spice
from faceff.nets import generate, moments, netset, reference
from faceff.nets.rcnet import NetError
from faceff.timing import ceff

# gate of case 1
BOUND_PCT = 5.0
BOUND_PS  = 2.0


class DriveError(FaceffError):
    """Case 1 figures that cannot be made or reported."""


# -----------------------------------------------------------------------------
# faceff beside ngspice
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    arc: netset.Arc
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


def compare(net_set, arc, slew, wire_net, runner):
    """faceff's driver-pin delay beside ngspice's for one arc, slew and net."""
    return compare_points(net_set, [(arc, slew, wire_net)], runner)[0]


def compare_set(net_set, slews, runner, progress=None, play=False):
    """Every written arc of each net's driver at every slew, on each net of a set."""
    return compare_points(net_set, net_set.points(slews), runner, progress, play)


def compare_points(net_set, points, runner, progress=None, play=False):
    """faceff beside ngspice at each (arc, slew, wire net); progress(done, total) is called
    as the transistor runs of each point end."""
    header = net_set.header
    scale = header.time_scale
    ours = [ceff.arc_timing(header, arc, slew, reference.checked(net_set.loaded(net, arc.edge)))
            for arc, slew, net in points]
    runs = net_set.references(points, runner, progress)

    found = []
    for run, timing in zip(runs, ours):
        arc, load, slowest = run.arc, run.net, run.reference
        total = load.total_capacitance()
        lookup = ceff.table_lookup(arc.delay, arc.transition, run.slew * scale, header,
                                   f"{arc.label} on {load.name}")
        total_delay, total_transition = lookup(total)
        found.append(Point(arc=arc, net=load.name, slew=run.slew, ours=timing.delay / scale,
                           ngspice=slowest.figures.delay,
                           ours_transition=timing.transition / scale,
                           ngspice_transition=slowest.figures.transition,
                           ceff=timing.delay_ceff, total=total, state=slowest.state.label,
                           group=run.group, total_delay=total_delay / scale,
                           sinks=dict(slowest.figures.sinks),
                           shielding=timing.model.resistance * timing.model.far
                           / total_transition))
    if play:
        found = play_back(net_set, runs, ours, found, runner)
    return found


def play_back(net_set, runs, ours, points, runner):
    """The points with the slowest state's transistors run into the pi model and into a
    lumped Ceff."""
    loads = []
    for run, timing in zip(runs, ours):
        model = timing.model
        reduced = [reference.lumped_net(timing.delay_ceff)]
        reduced.insert(0, reference.lumped_net(model.total) if model.lumped else
                       reference.pi_net(model.near, model.resistance, model.far))
        loads += [(load, reference.net_deck(run.setup, run.reference.state, run.arc.edge,
                                            run.slew, load, run.drive))
                  for load in reduced]
    figures = runner.run_all([deck for _, deck in loads], label=f"{net_set.library} play-back")

    played = []
    for index, (run, point) in enumerate(zip(runs, points)):
        (pi_load, pi_deck), (lumped_load, lumped_deck) = loads[2 * index:2 * index + 2]
        played.append(dataclasses.replace(
            point,
            pi_delay=reference.net_figures(run.setup, pi_load, run.arc.edge, figures[2 * index],
                                           pi_deck.name).delay,
            lumped_delay=reference.net_figures(run.setup, lumped_load, run.arc.edge,
                                               figures[2 * index + 1], lumped_deck.name).delay))
    return played


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def point_line(point, time_scale):
    return (f"{point.arc.label:<36} {point.net:<6} {point.slew:6.3f} {point.ours * 1e3:9.2f} "
            f"{point.ngspice * 1e3:9.2f} {point.error_of(point.ours):+7.2f} "
            f"{point.ratio(time_scale):6.2f} "
            f"{point.ceff / point.total:6.3f}")


POINT_HEAD = (f"{'arc':<36} {'net':<6} {'slew':>6} {'faceff':>9} {'ngspice':>9} {'%':>7} "
              f"{'ratio':>6} {'Ce/Ct':>6}")


def summary(library, points, time_scale, left_out=frozenset()):
    """Lines of one library's figures: points, misses, worst and median error, first of every
    arc timed and then of the written arcs alone (left_out holds the keys of the others)."""
    if not points:
        raise DriveError(f"{library}: no point was compared")
    lines = [_figures(f"{library}", points, time_scale, left_out)]
    kept = written_points(points, left_out)
    if not kept:
        lines.append(f"{library} written arcs: none")
    else:
        lines.append(_figures(f"{library} written arcs", kept, time_scale))
    return lines


def written_points(points, left_out):
    return [point for point in points if not left_out or point.key not in left_out]


def worst_point(points, time_scale):
    """The point of largest miss over its bound."""
    return max(points, key=lambda point: point.ratio(time_scale))


def _figures(title, points, time_scale, left_out=frozenset()):
    farthest = worst_point(points, time_scale)
    missed = [point for point in points if point.ratio(time_scale) > 1]
    middle = median([point.pct for point in points])
    past = f"{len(missed)} past 5% or 2 ps"
    if left_out:
        listed = sum(point.key in left_out for point in missed)
        past += f" ({listed} of them on arcs left out and listed)"
    return (f"{title}: {len(points)} points, {past}, median error "
            f"{middle:.2f}%, worst {farthest.error_of(farthest.ours):+.2f}% "
            f"({farthest.miss * time_scale * 1e12:.2f} ps, ratio "
            f"{farthest.ratio(time_scale):.2f}) at {farthest.arc.label} on {farthest.net}, "
            f"slew {farthest.slew:g}")


def summary_fields(library, points, time_scale, left_out):
    """The figures of one library that the closing screen of make report reads."""
    kept = written_points(points, left_out)
    fields = {"library": library, "points": len(points), "written_points": len(kept),
              "left_out": sorted({point.key for point in points if point.key in left_out}),
              "written_missed": sum(point.ratio(time_scale) > 1 for point in kept),
              "worst_written": None}
    if kept:
        farthest = worst_point(kept, time_scale)
        fields["worst_written"] = {
            "arc": farthest.arc.label, "net": farthest.net, "slew": farthest.slew,
            "pct": round(farthest.error_of(farthest.ours), 3),
            "ps": round(farthest.miss * time_scale * 1e12, 3),
            "ratio": round(farthest.ratio(time_scale), 4)}
    return fields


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
                     for arc in netset.written_arcs(written, full)}
    return {point.key for point in points
            if (point.arc.cell, point.arc.pin, point.arc.when, point.arc.sense,
                point.arc.edge) not in held}


def speed(net_set, slews, repeats):
    """Nets a second of faceff's delay calculation on this one process.

    A net is timed once per input slew: every written arc and edge of its driver,
    each with the sink pins added to the wire, the moments, the pi model, both
    Ceff matches and the table lookups.
    """
    header = net_set.header
    jobs = [(net, net_set.arcs(net)) for net in net_set.nets]
    start = time.perf_counter()
    for _ in range(repeats):
        for net, arcs in jobs:
            for slew in slews:
                for arc in arcs:
                    ceff.arc_timing(header, arc, slew, net_set.loaded(net, arc.edge))
    return repeats * len(net_set.nets) * len(slews) / (time.perf_counter() - start)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
class Progress:
    """Points done on stderr: each one on a terminal, every tenth of the set in a log."""

    def __init__(self, library, stream=None):
        self.library = library
        self.stream = stream if stream is not None else sys.stderr
        self.shown = 0

    def __call__(self, done, total):
        tty = self.stream.isatty()
        step = max(1, total // 10)
        if tty or done == total or done - self.shown >= step:
            self.shown = done
            print(f"{chr(13) if tty else ''}  {self.library}: {done}/{total} points run in "
                  f"ngspice", end="\n" if done == total or not tty else "", file=self.stream,
                  flush=True)


SPEED_REPEATS = 20
SPEED_SLEW    = 0.12           # table slew of both speed runs, ns


def command(args):
    # the run is named by the commit it starts from, before any output is written
    stamp = (build.command_line(), build.commit())
    libraries = args.library or ["hd", "hdll"]
    slews = netset.SET_SLEWS[args.set]
    if args.slews is not None:
        try:
            slews = [float(text) for text in args.slews.split(",")]
        except ValueError:
            slews = []
        if not slews or any(not (slew > 0 and math.isfinite(slew)) for slew in slews):
            raise DriveError(f"--slews must be positive table slews in ns, not {args.slews!r}")
    lines, tables, fields = [], [], []
    with spice.Runner(Path(args.build), jobs=args.jobs, progress=False) as runner:
        for library in libraries:
            # every arc is timed, and those the written Liberty leaves out are marked
            every_path = netset.liberty_path(args.lib, library, every=True)
            written_path = netset.liberty_path(args.lib, library)
            net_set = netset.open_set(args.nets, args.set, library, every_path)
            written = netset.read_library(library, written_path)
            scale = net_set.header.time_scale
            points = compare_set(net_set, slews, runner, progress=Progress(library),
                                 play=args.report is not None)
            left_out = left_out_keys(written, points)
            print(POINT_HEAD)
            for point in points:
                print(point_line(point, scale) + ("  listed" if point.key in left_out else ""))
            lines += summary(library, points, scale, left_out)
            fields.append(summary_fields(library, points, scale, left_out))
            if args.report is not None:
                written_set = dataclasses.replace(net_set, liberty=written, drivers={})
                kept = written_points(points, left_out)
                results, refused = peer.run(written_path, net_set, kept)
                tables.append({
                    "library": library, "rows": arc_rows(points, scale, left_out),
                    "lines": summary(library, points, scale, left_out),
                    "total": total_misses(points, scale),
                    "peer": peer.rows(kept, {calculator: found for calculator, found
                                             in results.items()
                                             if calculator not in peer.fell_back(results)}),
                    "refused": refused, "fell_back": peer.fell_back(results),
                    "pin_slew": peer.pin_slew_gap(kept, results.get(peer.DEFAULT)),
                    "speed": speed(written_set, [SPEED_SLEW], SPEED_REPEATS),
                    "sta_speed": peer.speeds(written_path, net_set, SPEED_SLEW,
                                             SPEED_REPEATS)})
    print()
    print("\n".join(lines))
    if args.report is not None:
        files.write_report(args.report, report_text(args, slews, tables, stamp),
                           {"command": stamp[0], "commit": stamp[1], "set": args.set,
                            "libraries": fields})
    return 0


def report_text(args, slews, tables, stamp):
    """The figures of one run as a short Markdown report, naming the run."""
    command, commit = stamp
    text = [f"<!-- Generated by {command} at commit {commit}; do not edit -->",
            f"# Driver-pin delay on the {args.set} nets", "",
            f"The figures below come from `{command}` at commit {commit}, "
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
    return "\n".join(text)


# -----------------------------------------------------------------------------
# Fault estimate
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class FaultMargin:
    arc: str
    slew: float            # library time unit
    delay: float           # s, the right delay as estimated
    fault: str
    shift: float           # s, the shift as estimated
    ratio: float           # shift over the gate bound


def fault_margins(design, net, written):
    """Table estimates of the driver-delay shift under each planted fault.

    The right Ceff is taken as the ramp-at-the-pin Ceff at the transition of the
    whole load. The Ctotal fault gives the delay at Ctotal, and the swapped
    model's Ceff is at least its own near capacitance C2.
    """
    header = written.header
    cell = design.driver_cell(net)
    found = {item.name: item for item in written.cells}
    if cell.name not in found:
        raise LibertyError(f"{cell.name} is not in {written.name}")
    scale_t = header.time_scale

    margins = []
    for edge, (delay_name, transition_name) in zip(("rise", "fall"), liberty.EDGES):
        loaded = design.loaded(net, edge)
        model = moments.reduce(loaded)
        far, total = model.far, model.total
        lower = getattr(header, f"slew_lower_threshold_pct_{edge}")
        upper = getattr(header, f"slew_upper_threshold_pct_{edge}")
        span = (upper - lower) / 100
        for pin in found[cell.name].pins:
            for timing in pin.timings:
                delay_table = getattr(timing, delay_name)
                transition_table = getattr(timing, transition_name)
                if not isinstance(delay_table, liberty.Table):
                    continue
                arc = f"{timing.related_pin}{' when ' + timing.when if timing.when else ''} {edge}"
                for slew in delay_table.index_1:
                    lookup = ceff.table_lookup(delay_table, transition_table, slew * scale_t,
                                               header, f"{cell.name} {arc} on {net.name}")
                    ramp = lookup(total)[1] * header.slew_derate_from_library / span
                    right = lookup(ceff.effective_capacitance(model, ramp, 0.5))[0]
                    bound = max(right * BOUND_PCT / 100, BOUND_PS * 1e-12)
                    for fault, faulty in (("Ctotal", lookup(total)[0]),
                                          ("C1-C2 swap", lookup(far)[0])):
                        margins.append(FaultMargin(arc, slew, right, fault, faulty - right,
                                                   (faulty - right) / bound))
    return margins


def least_margin(margins):
    if not margins:
        raise NetError("no driver arc to estimate")
    return min(margins, key=lambda margin: margin.ratio)


def print_fault_margins(designs, liberty_file=None):
    """First estimate of each planted fault on the far-end nets of generated designs."""
    for design in designs:
        path = Path(liberty_file) if liberty_file else generate.default_liberty(design.library)
        written = liberty.read_liberty(path)
        for net in design.nets:
            margins = fault_margins(design, net, written)
            for fault in ("Ctotal", "C1-C2 swap"):
                worst = least_margin([margin for margin in margins if margin.fault == fault])
                print(f"  {net.name} {fault}: least shift {worst.shift * 1e12:.1f} ps "
                      f"on {worst.delay * 1e12:.1f} ps ({worst.arc}, slew {worst.slew:g}), "
                      f"{worst.ratio:.1f} times the gate bound")
