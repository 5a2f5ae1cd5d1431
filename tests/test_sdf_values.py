# =============================================================================
# tests/test_sdf_values.py  SDF entries against hand lookups and ngspice
# =============================================================================
import bisect
import dataclasses
import re
from pathlib import Path

import pytest

from faceff.cases import sinks
from faceff.library import spice
from faceff.nets import netset
from faceff.timing import ceff, paths, sdf

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"
NET, SINK = "n12", "s12_1:B1"   # clkbuf_8 on 963 um, a far-end sink 6.6 kohm down

# The lognormal wire delay misses this sink's linear run by -2.1% rising and
# +0.5% falling, while the other edge's value would miss by -5.5% and +4.0%.
WIRE_TOLERANCE = 0.03


@pytest.fixture(scope="module")
def net_set():
    return netset.open_set(NETS, "unseen", "hd", netset.liberty_path(ROOT / "liberty", "hd"))


@pytest.fixture(scope="module")
def net(net_set):
    return next(net for net in net_set.nets if net.name == NET)


def bilinear(table, x, y):
    """Interpolation inside the grid, written out apart from faceff's lookup."""
    rows, columns = table.index_1, table.index_2
    assert rows[0] <= x <= rows[-1] and columns[0] <= y <= columns[-1]
    i = min(bisect.bisect_right(rows, x), len(rows) - 1) - 1
    j = min(bisect.bisect_right(columns, y), len(columns) - 1) - 1
    t = (x - rows[i]) / (rows[i + 1] - rows[i])
    u = (y - columns[j]) / (columns[j + 1] - columns[j])
    v = table.values
    return (v[i][j] * (1 - t) * (1 - u) + v[i + 1][j] * t * (1 - u)
            + v[i][j + 1] * (1 - t) * u + v[i + 1][j + 1] * t * u)


def written(text, kind, first, second):
    """(rise, fall) in ps of one IOPATH or INTERCONNECT line of the SDF text."""
    rise, fall = r"\(([0-9.]+):\1:\1\)", r"\(([0-9.]+):\2:\2\)"
    found = re.findall(rf"\({kind} {re.escape(first)} {re.escape(second)} {rise} {fall}\)",
                       text)
    assert len(found) == 1, text
    return tuple(float(value) for value in found[0])


# -----------------------------------------------------------------------------
# IOPATH
# -----------------------------------------------------------------------------
def test_bilinear_of_the_test_on_a_plane_with_a_twist():
    # a + b x + c y + d x y is bilinear, so every cell gives it back exactly
    from faceff.library.liberty import Table
    index_1, index_2 = (0.01, 0.2, 1.5), (0.001, 0.02, 0.3)
    table = Table(index_1, index_2, tuple(tuple(1 + 2 * x + 3 * y + 5 * x * y for y in index_2)
                                          for x in index_1))
    for x, y in ((0.1, 0.01), (1.3, 0.25), (0.1, 0.25), (1.3, 0.01)):
        assert bilinear(table, x, y) == pytest.approx(1 + 2 * x + 3 * y + 5 * x * y, rel=1e-12)


@pytest.mark.parametrize("slew", [sdf.SLEW, 1.3], ids=["interior", "last_interval"])
def test_iopath_is_the_table_at_ceff_by_hand(net_set, net, slew):
    iopaths, interconnects = sdf.net_delays(net_set, net, slew)
    (entry,) = iopaths
    header = net_set.header
    expected = {}
    for arc in net_set.arcs(net):
        timing = ceff.arc_timing(header, arc, slew, net_set.loaded(net, arc.edge))
        load = timing.delay_ceff / header.capacitance_scale
        assert arc.delay.index_2[0] < load < arc.delay.index_2[-1]
        assert load not in arc.delay.index_2 and slew not in arc.delay.index_1
        expected[arc.edge] = bilinear(arc.delay, slew, load) * header.time_scale
    assert entry.delays == pytest.approx(expected, rel=1e-9)
    assert abs(expected["rise"] - expected["fall"]) > 1e-3 * expected["rise"]

    text = sdf.text(net_set.design, net_set.library, iopaths, interconnects)
    rise, fall = written(text, "IOPATH", entry.pin, entry.output)
    assert (rise, fall) == pytest.approx((expected["rise"] * 1e12, expected["fall"] * 1e12),
                                         abs=0.5 * 10 ** -sdf.DIGITS)


# -----------------------------------------------------------------------------
# INTERCONNECT
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    with spice.Runner(tmp_path_factory.mktemp("sdf_values"), jobs=2, progress=False) as shared:
        yield shared


def linear_wire(net_set, net, arc, runner):
    """Driver pin to sink 50% crossings in ngspice, the net behind the arc's fitted source."""
    load = net_set.loaded(net, arc.edge)
    fitted = ceff.arc_source(net_set.header, arc, sdf.SLEW, load)
    probed = dataclasses.replace(load, sinks={**load.sinks, load.driver: (None, "X")})
    nodes = [load.driver, SINK]
    deck = sinks.deck(probed, paths.Source("ramp", fitted.resistance, fitted.duration), nodes,
                      0.2, 0.8, f"sdf_values.{net.name}.{arc.edge}")
    found = sinks.figures(runner.run(deck), nodes, deck.name)
    return found[SINK][0] - found[load.driver][0]


@pytest.mark.ngspice
def test_interconnect_of_a_resistive_net_against_ngspice(net_set, net, runner):
    header = net_set.header
    for edge in ("rise", "fall"):
        for name in ("input_threshold_pct", "output_threshold_pct"):
            assert getattr(header, f"{name}_{edge}") == 50.0
    sink_moments = paths.circuit_moments(net_set.loaded(net, "rise"),
                                         paths.Source("step", 1e3, 0.0))
    assert SINK in paths.far_sinks(sink_moments)

    iopaths, interconnects = sdf.net_delays(net_set, net, sdf.SLEW)
    (entry,) = [wire for wire in interconnects if wire.sink == sdf.pin_name(SINK)]
    arcs = {arc.edge: arc for arc in net_set.arcs(net)}
    assert sorted(arcs) == ["fall", "rise"] and len(net_set.arcs(net)) == 2
    measured = {edge: linear_wire(net_set, net, arc, runner) for edge, arc in arcs.items()}

    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert entry.delays[edge] == pytest.approx(measured[edge], rel=WIRE_TOLERANCE), edge
        assert abs(entry.delays[other] / measured[edge] - 1) > WIRE_TOLERANCE, edge

    text = sdf.text(net_set.design, net_set.library, iopaths, interconnects)
    rise, fall = written(text, "INTERCONNECT", entry.driver, entry.sink)
    assert rise == pytest.approx(measured["rise"] * 1e12, rel=WIRE_TOLERANCE)
    assert fall == pytest.approx(measured["fall"] * 1e12, rel=WIRE_TOLERANCE)


# The lognormal LnD(T) of the driver pin itself (r about 0.63 on this net) runs far
# from its linear run, so the wire delay from it does too; the same source into the same
# net in ngspice is the reference.
MISSED_WIRE = ("development", "hdll", "n11", "s11_5:A")


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed: faceff:formats:sdf_interconnect (signoff/pending)")
def test_interconnect_of_a_near_sink_against_ngspice(runner):
    set_name, library, name, sink = MISSED_WIRE
    net_set = netset.open_set(NETS, set_name, library,
                              netset.liberty_path(ROOT / "liberty", library))
    net = next(net for net in net_set.nets if net.name == name)
    misses = []
    for arc in net_set.arcs(net):
        load = net_set.loaded(net, arc.edge)
        wire = paths.wire_delays(net_set.header, arc, sdf.SLEW, load)[sink]
        fitted = ceff.arc_source(net_set.header, arc, sdf.SLEW, load)
        probed = dataclasses.replace(load, sinks={**load.sinks, load.driver: (None, "X")})

        # every sink is measured, so that the run lasts until the whole net has settled
        nodes = [load.driver, *load.sinks]
        deck = sinks.deck(probed, paths.Source("ramp", fitted.resistance, fitted.duration),
                          nodes, 0.2, 0.8, f"sdf_values.{name}.{arc.pin}.{arc.when}.{arc.edge}")
        found = sinks.figures(runner.run(deck), nodes, deck.name)
        measured = found[sink][0] - found[load.driver][0]
        misses.append((arc.label, 100 * (wire / measured - 1)))
    assert all(abs(miss) <= 10.0 for _, miss in misses), misses
