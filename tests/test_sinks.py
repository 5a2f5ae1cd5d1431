# =============================================================================
# tests/test_sinks.py  linear sources on RC nets in ngspice
# =============================================================================
import math

import pytest

from faceff.library import spice
from faceff.timing import ceff, paths
from faceff.cases import sinks
from faceff.nets.rcnet import Net


def pole(ohms=1000.0, farads=100e-15):
    return Net(name="pole", driver="d", resistors=[("d", "s", ohms)],
               capacitors={"d": 0.0, "s": farads}, sinks={"s": ("u1", "A")})


def line(sections=40, ohms=10e3, farads=100e-15):
    """A uniform RC line of pi sections with its sink at the far end."""
    nodes = ["d", *(f"n{k}" for k in range(1, sections)), "s"]
    capacitors = {node: 0.0 for node in nodes}
    for a, b in zip(nodes, nodes[1:]):
        capacitors[a] += farads / sections / 2
        capacitors[b] += farads / sections / 2
    return Net(name="line", driver="d", capacitors=capacitors, sinks={"s": ("u1", "A")},
               resistors=[(a, b, ohms / sections) for a, b in zip(nodes, nodes[1:])])


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    with spice.Runner(tmp_path_factory.mktemp("sinks"), jobs=2, progress=False) as shared:
        yield shared


def run(runner, net, source, nodes=("s",), lower=0.2, upper=0.8):
    deck = sinks.deck(net, source, list(nodes), lower, upper,
                      f"{net.name}.{source.kind.replace(' ', '_')}.{source.duration:.6g}")
    return sinks.figures(runner.run(deck), list(nodes), deck.name)


# -----------------------------------------------------------------------------
# Against exact responses
# -----------------------------------------------------------------------------
@pytest.mark.ngspice
@pytest.mark.parametrize("source", sinks.steps(), ids=lambda source: source.kind)
def test_step_on_a_single_pole_is_exact(runner, source):
    # tau includes the source resistance: 50% at ln 2 tau, 20/80 in ln 4 tau
    tau = (1000.0 + source.resistance) * 100e-15
    delay, slew = run(runner, pole(), source)["s"]
    assert delay == pytest.approx(math.log(2) * tau, rel=1e-4)
    assert slew == pytest.approx(math.log(4) * tau, rel=1e-4)


@pytest.mark.ngspice
@pytest.mark.parametrize("lower, upper", [(0.2, 0.8), (0.1, 0.9)])
def test_ramp_on_a_single_pole_is_exact(runner, lower, upper):
    # 300 ps ramp behind 500 ohm into 1 kohm and 100 fF, so tau = 150 ps
    tau, duration = 150e-12, 300e-12
    delay, slew = run(runner, pole(), paths.Source("ramp", 500.0, duration),
                      lower=lower, upper=upper)["s"]
    exact = ceff._pole_crossing(tau, duration, 0.5) - duration / 2
    spread = ceff._pole_crossing(tau, duration, upper) - ceff._pole_crossing(tau, duration, lower)
    assert delay == pytest.approx(exact, rel=1e-4)
    assert slew == pytest.approx(spread, rel=1e-4)


# -----------------------------------------------------------------------------
# Moments with the source in the net
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ohms", [0.0, 100.0, 200.0])
def test_source_resistance_joins_the_net_before_its_moments(ohms):
    found = paths.circuit_moments(pole(), paths.Source("step", ohms, 0.0))
    tau = (1000.0 + ohms) * 100e-15
    assert found["s"][1] == pytest.approx(-tau)
    assert found["s"][2] == pytest.approx(tau ** 2)


@pytest.mark.parametrize("sections, far", [(40, True), (1, True)])
def test_far_sinks_have_a_ratio_of_one_or_more(sections, far):
    # a single pole sits at r = 1 exactly, and the far end of a line above it
    found = paths.circuit_moments(line(sections), sinks.steps()[0])
    assert (paths.far_sinks(found) == ["s"]) is far


def test_near_sink_is_not_far():
    net = Net(name="near", driver="d", resistors=[("d", "a", 5000.0), ("a", "b", 10.0)],
              capacitors={"d": 0.0, "a": 1e-15, "b": 100e-15},
              sinks={"a": ("u1", "A"), "b": ("u2", "A")})
    found = paths.circuit_moments(net, sinks.steps()[0])
    assert abs(found["a"][1]) / math.sqrt(found["a"][2]) < 1
    assert paths.far_sinks({"a": (1.0, -1.0, 1.0001, 0.0)}) == []
    assert paths.far_sinks({"a": (1.0, -1.0, 0.9999, 0.0)}) == ["a"]


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("resistance, duration", [(-1.0, 0.0), (float("nan"), 0.0),
                                                  (0.0, -1e-12), (0.0, float("inf"))])
def test_bad_source_fails(resistance, duration):
    with pytest.raises(paths.PathError):
        paths.Source("bad", resistance, duration)


@pytest.mark.parametrize("nodes, lower, upper, message", [
    ([], 0.2, 0.8, "no sink"), (["x"], 0.2, 0.8, "not a sink"), (["s"], 0.8, 0.2, "thresholds"),
    (["s"], 0.0, 0.8, "thresholds")])
def test_bad_deck_request_fails(nodes, lower, upper, message):
    with pytest.raises(sinks.SinkError, match=message):
        sinks.deck(pole(), sinks.steps()[0], nodes, lower, upper, "bad")


@pytest.mark.parametrize("values, message", [
    ({"delay": 1e-11, "first": 1e-11, "second": 2e-11, "final": 0.99}, "ends at"),
    ({"delay": 1e-11, "first": 2e-11, "second": 1e-11, "final": 1.0}, "slew"),
    ({"delay": -1e-11, "first": 1e-11, "second": 2e-11, "final": 1.0}, "delay")])
def test_unusable_measures_fail(values, message):
    with pytest.raises(sinks.SinkError, match=message):
        sinks.figures({"s0": values}, ["s"], "bad")


def test_source_node_name_taken_fails():
    net = pole()
    net.capacitors[paths.SOURCE_NODE] = 0.0
    net.resistors.append(("s", paths.SOURCE_NODE, 1.0))
    with pytest.raises(paths.PathError, match="already named"):
        paths.with_source(net, paths.Source("step", 100.0, 0.0))


# -----------------------------------------------------------------------------
# Sink tied to the driver (design review F2)
# -----------------------------------------------------------------------------
def test_sink_tied_through_zero_ohm_is_on_the_source_and_the_driver_sees_ctotal():
    from faceff.nets import rcnet
    from faceff.timing import lognormal
    from faceff.nets.moments import reduce

    net = Net(name="tied", driver="d", resistors=[("d", "s", 0.0), ("d", "f", 2000.0)],
              capacitors={"d": 1e-15, "s": 4e-15, "f": 20e-15},
              sinks={"s": ("u1", "A"), "f": ("u2", "A")})
    merged = rcnet.merge_shorts(net)
    assert merged.sinks == {"d": ("u1", "A"), "f": ("u2", "A")}

    # the tied sink has no delay or slew, and the other keeps its own
    timing = lognormal.sink_timing(merged, 0.2, 0.8, 0.5, nodes=["d", "f"])
    assert (timing["d"].delay, timing["d"].slew) == (0.0, 0.0)
    assert timing["f"].delay > 0 and timing["f"].slew > 0

    # with the far branch gone, the pi model is the total capacitance at once
    lumped = reduce(rcnet.merge_shorts(Net(name="tied", driver="d", resistors=[("d", "s", 0.0)],
                                           capacitors={"d": 1e-15, "s": 4e-15},
                                           sinks={"s": ("u1", "A")})))
    assert lumped.lumped and lumped.total == pytest.approx(5e-15)


# -----------------------------------------------------------------------------
# Report rows and command
# -----------------------------------------------------------------------------
def made_point(kind, slew, delay=1.0, convolved=None):
    case = sinks.Case(pole(), paths.Source(kind, 0.0, 1e-10 if kind == "ramp" else 0.0), kind)
    return sinks.SinkPoint(case=case, node="s", ratio=1.0, ngspice=(1.0, 1.0), delay=delay,
                           slew=slew, convolved=convolved)


def test_rows_count_slews_just_past_five_percent():
    points = [made_point(kind, 1.0499) for kind in sinks.KINDS]
    points += [made_point("ramp", 1.0501, 0.9, convolved=1.02), made_point("ramp", 0.9499)]
    table = {row[0]: row for row in sinks.rows(points, "far_end_hd.spef")}
    assert table["ramp"][1:3] == ["3", "2"]
    assert table["step 0 ohm"][1:3] == ["1", "0"]
    assert table["ramp"][3] == "5.01 / +5.01"
    assert table["ramp"][5] == "2.00 / +2.00"
    assert table["step 100 ohm"][5] == "-"


def test_rows_without_a_source_class_fail():
    with pytest.raises(sinks.SinkError, match="^far_end_hd.spef: .*step 200 ohm"):
        sinks.rows([made_point(kind, 1.0) for kind in sinks.KINDS if kind != "step 200 ohm"],
                   "far_end_hd.spef")


def test_sinks_command_without_the_every_arc_liberty_fails(tmp_path, capsys):
    from faceff import cli

    (tmp_path / "lib").mkdir()
    code = cli.main(["sinks", "--set", "far_end", "--lib", str(tmp_path / "lib"),
                     "--build", str(tmp_path / "build")])
    assert code == 2
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_summary_fields_count_slews_just_past_five_percent_with_their_sign(order):
    points = [made_point("ramp", 1.0501), made_point("step 0 ohm", 0.9499),
              made_point("ramp", 0.9380), made_point("step 100 ohm", 1.0499)][::order]
    fields = sinks.summary_fields("hdll", points)
    assert (fields["far_sinks"], fields["slew_missed"]) == (4, 3)
    assert fields["worst_slew_pct"] == pytest.approx(-6.2)


def test_summary_fields_of_no_sink_fail():
    with pytest.raises(sinks.SinkError, match="no far-end sink"):
        sinks.summary_fields("hd", [])
