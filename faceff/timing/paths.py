# =============================================================================
# faceff/timing/paths.py  paths from the driver input to each sink
# =============================================================================
import dataclasses
import math
from dataclasses import dataclass

from faceff.errors import FaceffError
from faceff.nets import moments
from faceff.timing import ceff, lognormal

FAR_RATIO   = 1.0                       # r = |m1| / sqrt(m2) of a far-end sink
SOURCE_NODE = "faceff_source"


class PathError(FaceffError):
    """A path or source that cannot be timed."""


@dataclass(frozen=True)
class Source:
    """Unit ramp of full length duration behind a series resistance; a step has duration 0."""
    kind: str                   # class of the source, such as "step 100 ohm" or "ramp"
    resistance: float           # ohm
    duration: float             # s

    def __post_init__(self):
        if not (math.isfinite(self.resistance) and self.resistance >= 0):
            raise PathError(f"{self.kind}: source resistance {self.resistance!r} ohm")
        if not (math.isfinite(self.duration) and self.duration >= 0):
            raise PathError(f"{self.kind}: ramp length {self.duration!r} s")


# -----------------------------------------------------------------------------
# Net with its source
# -----------------------------------------------------------------------------
def with_source(net, source):
    """The net seen from the source: its resistance placed before the driver node."""
    if source.resistance == 0:
        return net
    if SOURCE_NODE in net.nodes():
        raise PathError(f"{net.name}: a node is already named {SOURCE_NODE}")
    return dataclasses.replace(net, driver=SOURCE_NODE,
                               resistors=[(SOURCE_NODE, net.driver, source.resistance),
                                          *net.resistors],
                               capacitors={SOURCE_NODE: 0.0, **net.capacitors},
                               sinks=dict(net.sinks))


def circuit_moments(net, source, count=4):
    """Voltage moments of every sink node, the source's resistance in the net."""
    found = moments.voltage_moments(with_source(net, source), count=count)
    index = {node: number for number, node in enumerate(found.nodes)}
    return {node: tuple(float(found.values[k][index[node]]) for k in range(count))
            for node in net.sinks}


def far_sinks(sink_moments):
    """Sink nodes whose r = |m1| / sqrt(m2) is FAR_RATIO or more."""
    far = []
    for node, (_, m1, m2, *_) in sink_moments.items():
        if m2 > 0 and abs(m1) / math.sqrt(m2) >= FAR_RATIO:
            far.append(node)
    return far


# -----------------------------------------------------------------------------
# Paths behind the source fitted to an arc
# -----------------------------------------------------------------------------
def input_fraction(header, edge):
    """Input threshold of the sink pins as the fraction of the swing completed."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"output edge {edge!r} is not rise or fall")
    fraction = getattr(header, f"input_threshold_pct_{edge}") / 100
    return fraction if edge == "rise" else 1 - fraction


def arc_source(header, arc, slew, net, timing=None):
    """Label, fitted source, net, output thresholds and sink threshold of one arc on a net,
    as source_paths takes them."""
    return (f"{arc.label} on {net.name} at {slew:g}",
            ceff.arc_source(header, arc, slew, net, timing), net,
            ceff.Thresholds.from_header(header, arc.edge), input_fraction(header, arc.edge))


def sink_paths(header, arc, slew, net):
    """Sink node -> (ratio, delay, convolved, slew) in seconds for one arc, slew and net,
    which carries its pin loads."""
    return source_paths(*arc_source(header, arc, slew, net))


def wire_delays(header, arc, slew, net, timing=None):
    """Sink node -> delay in seconds from the driver pin's crossing of the output
    threshold to the sink's crossing of the input threshold, both behind the source
    fitted to the arc's tables; the net carries its pin loads, and timing is the arc's
    arc_timing on it when already known."""
    label, source, net, thresholds, sink_threshold = arc_source(header, arc, slew, net, timing)
    (pin,) = source_paths(label, source, net, thresholds, thresholds.delay,
                          nodes=[net.driver]).values()
    found = source_paths(label, source, net, thresholds, sink_threshold)
    return {node: figures[1] - pin[1] for node, figures in found.items()}


def source_paths(label, source, net, thresholds, sink_threshold, nodes=None):
    """Sink node -> (ratio, delay, convolved, slew) in seconds behind a fitted source.

    Delays run from the driver input's threshold crossing to the node's crossing
    of sink_threshold, a fraction of the swing: the source's start, the ramp's
    time to that fraction, and the node's delay from there with the source's
    resistance in the net. A source that is a step takes the step forms.
    """
    if not (source.resistance > 0 and math.isfinite(source.resistance)):
        raise PathError(f"{label}: fitted source resistance {source.resistance!r} ohm is not "
                        f"positive")
    ramp = source.duration if source.duration > 0 else None
    timing = lognormal.sink_timing(
        with_source(net, Source("ramp", source.resistance, source.duration)),
        thresholds.lower, thresholds.upper, sink_threshold, ramp=ramp,
        nodes=list(net.sinks) if nodes is None else list(nodes))
    found = {}
    for node, figures in timing.items():
        if ramp is None:
            delay = convolved = figures.delay
            width = figures.slew
        else:
            delay, convolved = figures.ramp_delay, figures.ramp_delay_convolved
            width = figures.ramp_slew
        crossing = source.start + sink_threshold * source.duration
        found[node] = (figures.ratio, crossing + delay, crossing + convolved, width)
    return found
