# =============================================================================
# faceff/cases/peer.py  OpenSTA's delay calculators beside ngspice
# =============================================================================
import dataclasses
import math

from faceff.cases import sta
from faceff.errors import FaceffError
from faceff.figures import spread
from faceff.nets import netset
from faceff.nets.rcnet import pin_name

# A point is resistive when the far capacitance lags the pin by a tenth of the
# driver's own output transition or more.
RESISTIVE_SHARE = 0.1
CLASSES = ("resistive", "other")
FIGURES = ("driver delay", "driver slew", "sink delay", "sink slew")
DEFAULT = "dmp_ceff_elmore"       # OpenSTA's own default calculator
PIN_SLEW_SHARE = 1.0              # percent by which the pin slew must exceed the arc's


class PeerError(FaceffError):
    """Peer figures that cannot be set beside ngspice's."""


def net_class(point):
    if point.shielding is None or not math.isfinite(point.shielding):
        raise PeerError(f"{point.arc.label} on {point.net}: no shielding figure")
    return "resistive" if point.shielding >= RESISTIVE_SHARE else "other"


def instance_of(net):
    return net.driver.split(":", 1)[0]


def request(point, net):
    """The OpenSTA point of a case 1 point on its wire net."""
    return sta.Point(instance=instance_of(net), pin=point.arc.pin, edge=point.arc.edge,
                     when=point.arc.when, sense=point.arc.sense, slew=point.slew)


# -----------------------------------------------------------------------------
# Errors against ngspice
# -----------------------------------------------------------------------------
def _pct(value, reference, label):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise PeerError(f"{label}: {value!r} against {reference!r} gives no error")
    return 100 * (value - reference) / abs(reference)


def errors(point, result):
    """Signed percent errors of one OpenSTA result: figure -> list of values."""
    label = f"{point.arc.label} on {point.net} at {point.slew:g}"
    found = {"driver delay": [_pct(result.driver_delay, point.ngspice, label)],
             "driver slew": [_pct(result.driver_slew, point.ngspice_transition, label)],
             "sink delay": [], "sink slew": []}
    if set(result.sinks) != set(point.sinks):
        raise PeerError(f"{label}: OpenSTA sinks {sorted(result.sinks)} differ from ngspice's "
                        f"{sorted(point.sinks)}")
    for node, (wire, slew) in result.sinks.items():
        delay, transition = point.sinks[node]
        found["sink delay"].append(_pct(result.driver_delay + wire, delay, f"{label} {node}"))
        found["sink slew"].append(_pct(slew, transition, f"{label} {node}"))
    return found


def faceff_errors(point):
    label = f"{point.arc.label} on {point.net} at {point.slew:g}"
    return {"driver delay": [_pct(point.ours, point.ngspice, label)],
            "driver slew": [_pct(point.ours_transition, point.ngspice_transition, label)],
            "sink delay": [], "sink slew": []}


def rows(points, results):
    """Report rows: source, edge, class, points, then median and worst of each figure.

    results maps a calculator to the OpenSTA results of the same points, in order.
    """
    groups = {}
    for index, point in enumerate(points):
        kind = net_class(point)
        sources = [("faceff", faceff_errors(point))]
        sources += [(calculator, errors(point, found[index]))
                    for calculator, found in results.items()]
        for source, figures in sources:
            group = groups.setdefault((source, point.arc.edge, kind),
                                      {"points": 0, **{name: [] for name in FIGURES}})
            group["points"] += 1
            for name in FIGURES:
                group[name] += figures[name]
    order = ["faceff", *results]
    table = []
    for (source, edge, kind), group in sorted(
            groups.items(), key=lambda item: (order.index(item[0][0]), item[0][1] != "rise",
                                              CLASSES.index(item[0][2]))):
        table.append([source, edge, kind, str(group["points"]),
                      *(spread(group[name]) for name in FIGURES)])
    return table


HEAD = ["delay calculation", "edge", "net class", "points",
        *(f"{name} median |%| / worst %" for name in FIGURES)]


def pin_slew_gap(points, results):
    """Points whose pin slew exceeds the chosen arc's own by more than PIN_SLEW_SHARE percent,
    the largest excess in percent, and the points compared."""
    if results is None:
        raise PeerError(f"no {DEFAULT} results to compare pin slews with")
    if len(results) != len(points) or not results:
        raise PeerError(f"{len(results)} {DEFAULT} results for {len(points)} points")
    excess = [100 * (result.pin_slew - result.driver_slew) / result.driver_slew
              for result in results]
    return sum(value > PIN_SLEW_SHARE for value in excess), max(excess), len(results)


def fell_back(results):
    """Calculators whose every result is another calculator's, such as prima without CCS."""
    return sorted(calculator for calculator, found in results.items()
                  if found and all(result.fell_back for result in found))


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def run(liberty, net_set, points):
    """OpenSTA results of the written arcs' points under every calculator.

    liberty is the written Liberty. Returns the results by calculator, and by
    calculator the message of each run that OpenSTA's output made the reader
    refuse. A refused run is reported as such, with its message, and gives no
    figure. A Liberty, Verilog or SPEF that OpenSTA cannot read fails the whole
    peer (sta.InputError), because no calculator can run on it.
    """
    by_name = {net.name: net for net in net_set.nets}
    requests = [request(point, by_name[point.net]) for point in points]
    found, refused = {}, {}
    for calculator in sta.CALCULATORS:
        try:
            found[calculator] = on_nodes(net_set, sta.run(
                liberty, net_set.verilog, net_set.spef, net_set.design, calculator, requests))
        except sta.InputError:
            raise
        except sta.StaError as error:
            refused[calculator] = str(error)
            continue
        if len(found[calculator]) != len(requests):
            raise PeerError(f"{net_set.library} {calculator}: {len(found[calculator])} results "
                            f"for {len(requests)} points")
    return found, refused


def on_nodes(net_set, results):
    """OpenSTA's results with each sink keyed by its node on the merged net, as ngspice's are.

    A sink tied to another node through 0 ohm is merged into it before faceff
    and ngspice time the net, while OpenSTA names it by its own pin.
    """
    by_name = {net.name: netset.merged_net(net) for net in net_set.nets}
    moved = []
    for result in results:
        nodes = {pin_name(*pin): node for node, pin in by_name[result.net].sinks.items()}
        unknown = sorted(set(result.sinks) - set(nodes))
        if unknown:
            raise PeerError(f"net {result.net}: OpenSTA's sinks {', '.join(unknown)} are not "
                            f"sinks of the net set")
        moved.append(dataclasses.replace(result, sinks={nodes[sink]: figures for sink, figures
                                                        in result.sinks.items()}))
    return moved


def speeds(liberty, net_set, slew, passes):
    """OpenSTA's nets a second on one thread, per calculator that runs."""
    return {calculator: sta.speed(liberty, net_set.verilog, net_set.spef, net_set.design,
                                  calculator, passes, slew)
            for calculator in sta.CALCULATORS}
