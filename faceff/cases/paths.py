# =============================================================================
# faceff/cases/paths.py  case 2: paths against the transistor runs
# =============================================================================
from dataclasses import dataclass
from pathlib import Path

from faceff.cases import drive, peer
from faceff.errors import FaceffError
from faceff.figures import percent, spread
from faceff import files
from faceff.library import build, spice
from faceff.nets import moments, netset
from faceff.timing import paths

DELAY_BOUND_PCT = 10.0          # path delay to any sink
SLEW_BOUND_PCT  = 5.0           # far-end sink slew


class PathError(FaceffError):
    """A path that cannot be set beside its transistor run."""


@dataclass(frozen=True)
class PathPoint:
    """One sink of a case 1 point, in library time units.

    delay runs from the driver input's threshold crossing to the sink's, through
    the source fitted to the arc's tables: its start, the ramp's half length and
    LnD(T) of the net with the source's resistance in it. convolved takes the
    lognormal convolved with the ramp in place of LnD(T). baseline is the table
    delay at Ctotal plus the sink's Elmore delay on the bare net.
    """
    point: object               # drive.Point
    node: str
    ratio: float                # r of the sink with the source's resistance in the net
    ngspice: tuple              # (delay, transition) of the transistor run
    delay: float
    convolved: float
    slew: float                 # table transition: between the thresholds over the derate
    baseline: float

    @property
    def far(self):
        return self.ratio >= paths.FAR_RATIO

    @property
    def delay_error(self):
        return percent(self.delay, self.ngspice[0])

    @property
    def convolved_error(self):
        return percent(self.convolved, self.ngspice[0])

    @property
    def slew_error(self):
        return percent(self.slew, self.ngspice[1])

    @property
    def baseline_error(self):
        return percent(self.baseline, self.ngspice[0])


def compare(net_set, points):
    """Every sink of each point beside its ngspice run; points come from drive.compare_set."""
    header = net_set.header
    scale = header.time_scale
    by_name = {net.name: net for net in net_set.nets}
    found = []
    for point in points:
        if point.sinks is None:
            raise PathError(f"{point.arc.label} on {point.net}: no ngspice sink figures")
        net = net_set.loaded(by_name[point.net], point.arc.edge)
        timed = paths.sink_paths(header, point.arc, point.slew, net)
        if set(timed) != set(point.sinks):
            raise PathError(f"{point.arc.label} on {point.net}: sinks differ from ngspice's")
        bare = moments.voltage_moments(net, count=2)
        index = {node: number for number, node in enumerate(bare.nodes)}
        derate = header.slew_derate_from_library
        for node, (ratio, delay, convolved, width) in timed.items():
            elmore = -float(bare.values[1][index[node]])
            found.append(PathPoint(point=point, node=node, ratio=ratio,
                                   ngspice=point.sinks[node], delay=delay / scale,
                                   convolved=convolved / scale,
                                   slew=width / derate / scale,
                                   baseline=point.total_delay + elmore / scale))
    return found


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def net_class(path):
    """Resistive or other, by the point's R C2 as the OpenSTA peer splits them."""
    return peer.net_class(path.point)


def rows(found):
    """One row per arc and net class: sinks, misses, and median and worst of each figure."""
    groups = {}
    for path in found:
        groups.setdefault((path.point.arc.label, net_class(path)), []).append(path)
    table = []
    for (label, kind), group in groups.items():
        far = [path for path in group if path.far]
        table.append([label, kind, str(len(group)),
                      str(sum(abs(path.delay_error) > DELAY_BOUND_PCT for path in group)),
                      str(len(far)),
                      str(sum(abs(path.slew_error) > SLEW_BOUND_PCT for path in far)),
                      spread([path.delay_error for path in group]),
                      spread([path.convolved_error for path in group]),
                      spread([path.slew_error for path in far]),
                      spread([path.baseline_error for path in group])])
    return table


def summary(library, found, count):
    """One line of a library's paths: sinks, misses and the worst error of each figure.

    count is the number of points the sinks come from. A set with no far-end
    sink says so, because it has no slew figure.
    """
    if not found:
        raise PathError(f"{library}: no sink to set beside ngspice")
    far = [path for path in found if path.far]
    worst = max((path.delay_error for path in found), key=abs)
    line = (f"{library}: {len(found)} sinks of {count} points, "
            f"{sum(abs(path.delay_error) > DELAY_BOUND_PCT for path in found)} past 10% in "
            f"path delay (worst {worst:+.2f}%), ")
    if not far:
        return line + "no far-end sink"
    worst = max((path.slew_error for path in far), key=abs)
    return line + (f"{sum(abs(path.slew_error) > SLEW_BOUND_PCT for path in far)} of "
                   f"{len(far)} far-end sinks past 5% in slew (worst {worst:+.2f}%)")


def summary_fields(library, found):
    """The figures of one library that the closing screen of make report reads."""
    far = [path for path in found if path.far]
    return {"library": library, "sinks": len(found),
            "delay_missed": sum(abs(path.delay_error) > DELAY_BOUND_PCT for path in found),
            "worst_delay_pct": round(max((path.delay_error for path in found), key=abs), 3),
            "far_sinks": len(far),
            "slew_missed": sum(abs(path.slew_error) > SLEW_BOUND_PCT for path in far),
            "worst_slew_pct": round(max((path.slew_error for path in far), key=abs), 3)
            if far else None}


HEAD = ["arc", "net class", "sinks", "delay past 10%", "far-end sinks", "slew past 5%",
        "path delay median |%| / worst %", "convolved median |%| / worst %",
        "far-end slew median |%| / worst %", "Ctotal and Elmore median |%| / worst %"]


def command(args):
    # the run is named by the commit it starts from, before any output is written
    command_line, commit = build.command_line(), build.commit()
    tables, fields = [], []
    with spice.Runner(Path(args.build), jobs=args.jobs, progress=False) as runner:
        for library in args.library or ["hd", "hdll"]:
            net_set = netset.open_set(args.nets, args.set, library,
                                      netset.liberty_path(args.lib, library))
            points = drive.compare_set(net_set, netset.SET_SLEWS[args.set], runner,
                                       progress=drive.Progress(library))
            found = compare(net_set, points)
            line = summary(library, found, len(points))
            print(line)
            tables.append((library, line, rows(found)))
            fields.append(summary_fields(library, found))
    if args.report is None:
        return 0
    text = [f"<!-- Generated by {command_line} at commit {commit}; do not edit -->",
            f"# Paths on the {args.set} nets", "",
            f"The figures below come from `{command_line}` at commit {commit}, on "
            f"the nets of `{args.nets}/{args.set}_LIBRARY.spef` and the written Liberty under "
            f"`{args.lib}`, at the set's table slews. A path runs from the driver input's "
            "threshold crossing to a sink's 50% point: the start of the source fitted to the "
            "arc's tables at its delay Ceff, half its ramp, and LnD(T) of the net with the "
            "source's resistance in it. The convolved column takes the lognormal convolved "
            "with the ramp instead of LnD(T). The reference is the ngspice run of the driver's "
            "transistors on the full net that case 1 makes, the slowest side state for an hd "
            "group. Each cell gives the median of the error magnitudes and the worst signed "
            "error in percent of ngspice. A point is resistive when R C2 of its pi model is at "
            f"least {peer.RESISTIVE_SHARE:g} of the arc's table transition at Ctotal. The bounds are "
            "10% in path delay and 5% in far-end slew (r of 1 or more); they are not yet gated "
            "(design review, rows P1 and P2).", ""]
    for library, line, table in tables:
        text += [f"## {library}", "", f"{line}.", "",
                 "| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
        text += ["| " + " | ".join(row) + " |" for row in table]
        text.append("")
    files.write_report(args.report, "\n".join(text),
                       {"command": command_line, "commit": commit, "set": args.set,
                        "libraries": fields})
    return 0
