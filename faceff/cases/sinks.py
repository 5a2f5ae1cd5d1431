# =============================================================================
# faceff/cases/sinks.py  sink figures of RC nets under linear sources
# =============================================================================
from dataclasses import dataclass
from pathlib import Path

from faceff.errors import FaceffError
from faceff.figures import percent, spread
from faceff import files
from faceff.library import build, spice
from faceff.nets import moments, netset
from faceff.nets.rcnet import Net
from faceff.timing import ceff, lognormal
from faceff.timing.paths import Source, circuit_moments, far_sinks, with_source

STEP_OHMS      = (0.0, 100.0, 200.0)   # the paper's step sources
STEP_RISE      = 1e-15                  # s, the pwl edge of a step
START          = 10e-12                 # s, source start
SETTLE_ELMORES = 12.0                   # run length in largest Elmore delays
STEPS_PER_SINK = 200.0                  # least Elmore delay of a measured sink over the step
STOP_MARGIN    = 20e-12                 # s
MAX_STEPS      = 2_000_000
SPAN           = 500.0                  # largest over least Elmore delay in one run
VALUES         = ("delay", "first", "second", "final")
SETTLED        = 1e-3                   # share of the swing left at the end of a run


class SinkError(FaceffError):
    """A sink run or figure that cannot be used."""


def steps():
    return [Source(f"step {ohms:g} ohm", ohms, 0.0) for ohms in STEP_OHMS]


# -----------------------------------------------------------------------------
# Runs of one time scale
# -----------------------------------------------------------------------------
def elmore_delays(net, source, nodes):
    """Elmore delay of each node, the source's resistance in the net."""
    found = moments.voltage_moments(with_source(net, source), count=2)
    index = {node: number for number, node in enumerate(found.nodes)}
    return {node: -float(found.values[1][index[node]]) for node in nodes}


def groups(net, source, nodes):
    """Sink nodes in runs of one time scale: within a run the largest Elmore delay is at
    most SPAN times the least, which keeps a run's steps within MAX_STEPS."""
    elmore = elmore_delays(net, source, nodes)
    found, run = [], []
    for node in sorted(nodes, key=lambda node: elmore[node]):
        if run and elmore[node] > SPAN * elmore[run[0]]:
            found.append(run)
            run = []
        run.append(node)
    return found + [run] if run else found


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def deck(net, source, nodes, lower, upper, name):
    """Linear deck of one net and source measuring the given sink nodes; tags s0, s1, ..."""
    if not nodes:
        raise SinkError(f"{name}: no sink to measure")
    if not 0 < lower < upper < 1:
        raise SinkError(f"{name}: slew thresholds {lower!r} and {upper!r}")
    unknown = [node for node in nodes if node not in net.sinks]
    if unknown:
        raise SinkError(f"{name}: {', '.join(unknown)} is not a sink of {net.name}")
    net.check()

    # names and elements
    names = {node: "drv" if node == net.driver else f"net_{k}"
             for k, node in enumerate(net.nodes())}
    elements = [f"r_{k} {names[a]} {names[b]} {spice.number(ohms)}"
                for k, (a, b, ohms) in enumerate(net.resistors)]
    elements += [f"c_{k} {names[node]} 0 {spice.number(farads)}"
                 for k, (node, farads) in enumerate(net.capacitors.items()) if farads > 0]
    feed = (f"rsrc src drv {spice.number(source.resistance)}" if source.resistance > 0
            else "vshort src drv 0")

    # window from the Elmore delays with the source in the net
    elmore = elmore_delays(net, source, nodes)
    least = min(elmore.values())
    if not least > 0:
        raise SinkError(f"{name}: a measured sink has no delay behind the source")
    duration = source.duration if source.duration > 0 else STEP_RISE
    stop = START + duration + SETTLE_ELMORES * max(elmore.values()) + STOP_MARGIN
    step = least / STEPS_PER_SINK
    if stop / step > MAX_STEPS:
        raise SinkError(f"{name}: {stop:.4g} s in steps of {step:.4g} s is more than "
                        f"MAX_STEPS ({MAX_STEPS})")

    node_text = spice.template("linear_net_node.sp")
    measures = [spice.render(node_text, {"tag": f"s{k}", "node": names[node],
                                         "v_first": spice.number(lower),
                                         "v_second": spice.number(upper)}).rstrip("\n")
                for k, node in enumerate(nodes)]
    text = spice.render(spice.template("linear_net.sp"), {
        "title": name,
        "t_start": spice.number(START),
        "t_end": spice.number(START + duration),
        "source": feed,
        "names": "\n".join(f"* {names[node]:<10} {node}" for node in net.nodes()),
        "elements": "\n".join(elements),
        "step": spice.number(step),
        "stop": spice.number(stop),
        "measures": "\n".join(measures),
    })
    return spice.Deck(name=name, text=text, tags=tuple(f"s{k}" for k in range(len(nodes))),
                      values=VALUES)


def figures(values, nodes, name):
    """Sink node -> (delay, slew) in seconds from one run's measures."""
    found = {}
    for k, node in enumerate(nodes):
        measured = values[f"s{k}"]
        if not abs(measured["final"] - 1.0) <= SETTLED:
            raise SinkError(f"{name}: sink {node} ends at {measured['final']:.6g} of the swing")
        slew = measured["second"] - measured["first"]
        if not (slew > 0 and measured["delay"] > 0):
            raise SinkError(f"{name}: sink {node} gives delay {measured['delay']!r} s and "
                            f"slew {slew!r} s")
        found[node] = (measured["delay"], slew)
    return found


# -----------------------------------------------------------------------------
# Cases of a net set
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    """One net, loaded with its sink pins, under one source."""
    net: Net
    source: Source
    label: str


def set_cases(net_set, slews):
    """The paper's steps on each net (rising pin loads), and the fitted ramp of every arc and
    slew of each net's driver (that edge's pin loads)."""
    found = []
    for net in net_set.nets:
        rising = net_set.loaded(net, "rise")
        found += [Case(rising, source, f"{net.name} {source.kind}") for source in steps()]
        for arc in net_set.arcs(net):
            load = net_set.loaded(net, arc.edge)
            for slew in slews:
                fitted = ceff.arc_source(net_set.header, arc, slew, load)
                source = Source("ramp", fitted.resistance, fitted.duration)
                found.append(Case(load, source, f"{net.name} {arc.label} at {slew:g}"))
    return found


@dataclass(frozen=True)
class SinkPoint:
    """A far-end sink of one case, ngspice's delay and slew beside the metrics', in seconds.

    Under a step the delay is LnD and the slew the blended LnS. Under a ramp the
    delay is LnD(T), convolved the lognormal convolved with the ramp, and the
    slew the ramp slew. Delays run from the source's 50% time.
    """
    case: Case
    node: str
    ratio: float                # r = |m1| / sqrt(m2) with the source in the net
    ngspice: tuple              # (delay, slew)
    delay: float
    slew: float
    convolved: float | None = None

    @property
    def slew_error(self):
        return percent(self.slew, self.ngspice[1])

    @property
    def delay_error(self):
        return percent(self.delay, self.ngspice[0])

    @property
    def convolved_error(self):
        return None if self.convolved is None else percent(self.convolved, self.ngspice[0])


def thresholds(header):
    """(delay, lower, upper) of a rising sink as fractions of the swing; a linear net
    is the same for either edge."""
    return (header.input_threshold_pct_rise / 100, header.slew_lower_threshold_pct_rise / 100,
            header.slew_upper_threshold_pct_rise / 100)


def compare(cases, fractions, runner, label):
    """Far-end sinks of every case, ngspice beside the lognormal metrics.

    fractions is (delay, lower, upper) as fractions of the swing.
    """
    threshold, lower, upper = fractions
    jobs, decks = [], []
    for number, case in enumerate(cases):
        far = far_sinks(circuit_moments(case.net, case.source))
        if not far:
            continue
        runs = groups(case.net, case.source, far)
        name = f"{label}.{number}.{case.net.name}.{case.source.kind.replace(' ', '_')}"
        jobs.append((case, far, runs, len(decks)))
        decks += [deck(case.net, case.source, nodes, lower, upper, f"{name}.{part}")
                  for part, nodes in enumerate(runs)]
    results = runner.run_all(decks, label=f"{label} sinks")

    points = []
    for case, far, runs, first in jobs:
        measured = {}
        for part, nodes in enumerate(runs):
            measured.update(figures(results[first + part], nodes, decks[first + part].name))
        ramp = case.source.duration or None
        timing = lognormal.sink_timing(with_source(case.net, case.source), lower, upper,
                                       threshold, ramp=ramp, nodes=far)
        for node in far:
            found = timing[node]
            if ramp is None:
                points.append(SinkPoint(case=case, node=node, ratio=found.ratio,
                                        ngspice=measured[node], delay=found.delay,
                                        slew=found.slew))
            else:
                points.append(SinkPoint(case=case, node=node, ratio=found.ratio,
                                        ngspice=measured[node], delay=found.ramp_delay,
                                        slew=found.ramp_slew,
                                        convolved=found.ramp_delay_convolved))
    return points


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
BOUND_PCT = 5.0                 # far-end slew gate
KINDS = ("step 0 ohm", "step 100 ohm", "step 200 ohm", "ramp")


def rows(points, spef):
    """One row per source class: far-end sinks, then median and worst of each figure.

    spef is the file of the nets, which a class without a far-end sink names.
    """
    found = []
    for kind in KINDS:
        group = [point for point in points if point.case.source.kind == kind]
        if not group:
            raise SinkError(f"{spef}: no far-end sink under the {kind} sources")
        convolved = [point.convolved_error for point in group if point.convolved is not None]
        found.append([kind, str(len(group)),
                      str(sum(abs(point.slew_error) > BOUND_PCT for point in group)),
                      spread([point.slew_error for point in group]),
                      spread([point.delay_error for point in group]), spread(convolved)])
    return found


HEAD = ["sources", "far-end sinks", "slew past 5%", "slew median |%| / worst %",
        "LnD or LnD(T) median |%| / worst %", "convolved delay median |%| / worst %"]


def summary_fields(library, points):
    """The far-end slew figures of one library that the closing screen of make report reads."""
    if not points:
        raise SinkError(f"{library}: no far-end sink to sum up")
    return {"library": library, "far_sinks": len(points),
            "slew_missed": sum(abs(point.slew_error) > BOUND_PCT for point in points),
            "worst_slew_pct": round(max((point.slew_error for point in points), key=abs), 3)}


def command(args):
    # the run is named by the commit it starts from, before any output is written
    command_line, commit = build.command_line(), build.commit()
    libraries = args.library or ["hd", "hdll"]
    tables, fields = [], []
    with spice.Runner(Path(args.build), jobs=args.jobs, progress=False) as runner:
        for library in libraries:
            net_set = netset.open_set(args.nets, args.set, library,
                                      netset.liberty_path(args.lib, library, every=True))
            cases = set_cases(net_set, netset.SET_SLEWS[args.set])
            points = compare(cases, thresholds(net_set.header), runner, net_set.design)
            table = rows(points, net_set.spef)
            tables.append((library, table))
            fields.append(summary_fields(library, points))
            print(f"{library}: " + "; ".join(f"{row[0]}: {row[1]} far-end sinks, slew "
                                             f"{row[3]}" for row in table))
    if args.report is None:
        return 0

    rate = lognormal.throughput(repeat=3)
    text = [f"<!-- Generated by {command_line} at commit {commit}; do not edit -->",
            f"# Far-end sinks of the {args.set} nets", "",
            f"The figures below come from `{command_line}` at commit {commit}, "
            f"on the nets of `{args.nets}/{args.set}_LIBRARY.spef` with faceff's pin "
            f"capacitances from `{args.lib}/{build.EVERY_ARC}/`. Each net is driven in ngspice by "
            "linear sources: the paper's steps through 0, 100 and 200 ohm (rising pin loads), and "
            "the ramp behind a resistance fitted to each arc's tables at each slew of the set "
            "(that edge's pin loads), so the metrics are judged without transistors. A sink is "
            "far-end when r = |m1| / sqrt(m2) is 1 or more with the source's resistance in the "
            "net. Each cell gives the median of the error magnitudes and the worst signed error "
            "in percent of ngspice. The slew is the blended LnS under a step and the ramp slew "
            "under a ramp, and is gated at 5% by `tests/test_sink_accuracy.py`. The delays run "
            "from the source's 50% time and are not gated: LnD under a step and LnD(T) under a "
            "ramp, beside the lognormal convolved with the ramp.", ""]
    for library, table in tables:
        text += [f"## {library}", "", "| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
        text += ["| " + " | ".join(row) + " |" for row in table]
        text.append("")
    text += ["## Speed", "",
             f"On one core the metrics ran at {rate.step:,.0f} sinks a second under a step (LnD "
             f"and the blended LnS) and {rate.ramp:,.0f} under a ramp (LnD(T) and the ramp slew "
             "added), over 200,000 made-up sinks, the best of three passes "
             "(`faceff.timing.lognormal.throughput`).", ""]
    files.write_report(args.report, "\n".join(text),
                       {"command": command_line, "commit": commit, "set": args.set,
                        "libraries": fields})
    return 0
