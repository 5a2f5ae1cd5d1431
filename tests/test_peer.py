# =============================================================================
# tests/test_peer.py  OpenSTA results set beside ngspice
# =============================================================================
from types import SimpleNamespace

import pytest

from faceff.cases import drive, peer
from faceff.figures import spread


def made_point(edge="rise", shielding=0.2, ours=1.1, ngspice=1.0, transition=(0.5, 0.4),
               sinks=None):
    arc = SimpleNamespace(library="hd", cell="inv_1", pin="A", edge=edge, when=None,
                          sense="negative_unate", label=f"hd inv_1 A {edge}")
    return drive.Point(arc=arc, net="n1", slew=0.1, ours=ours, ngspice=ngspice,
                          ours_transition=transition[0], ngspice_transition=transition[1],
                          ceff=1.0, total=2.0, state="s", group="A-Y",
                          sinks={"s1_1:A": (1.5, 0.8)} if sinks is None else sinks,
                          shielding=shielding)


def result(delay=0.9, slew=0.44, sinks=None, fell_back=False):
    return SimpleNamespace(driver_delay=delay, driver_slew=slew, pin_slew=slew,
                           sinks={"s1_1:A": (0.3, 0.6)} if sinks is None else sinks,
                           fell_back=fell_back)


# -----------------------------------------------------------------------------
# Errors
# -----------------------------------------------------------------------------
def test_sink_delay_runs_from_the_driver_input():
    # OpenSTA: 0.9 ns arc and 0.3 ns of wire against ngspice's 1.5 ns to the sink
    found = peer.errors(made_point(), result())
    assert found["driver delay"] == [pytest.approx(-10.0)]
    assert found["driver slew"] == [pytest.approx(10.0)]
    assert found["sink delay"] == [pytest.approx(-20.0)]
    assert found["sink slew"] == [pytest.approx(-25.0)]


def test_faceff_has_driver_figures_only():
    found = peer.faceff_errors(made_point())
    assert found["driver delay"] == [pytest.approx(10.0)]
    assert found["driver slew"] == [pytest.approx(25.0)]
    assert found["sink delay"] == [] and found["sink slew"] == []


@pytest.mark.parametrize("sinks", [{}, {"s1_1:A": (0.3, 0.6), "s1_2:B": (0.3, 0.6)},
                                   {"s1_2:A": (0.3, 0.6)}])
def test_sinks_that_differ_from_ngspice_fail(sinks):
    with pytest.raises(peer.PeerError, match="sinks"):
        peer.errors(made_point(), result(sinks=sinks))


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_figure_that_is_not_finite_fails(value):
    with pytest.raises(peer.PeerError, match="no error"):
        peer.errors(made_point(), result(delay=value))


def test_zero_reference_fails():
    with pytest.raises(peer.PeerError, match="no error"):
        peer.faceff_errors(made_point(ngspice=0.0))


# -----------------------------------------------------------------------------
# Classes and rows
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("shielding, kind", [(0.1001, "resistive"), (0.0999, "other"),
                                             (0.1, "resistive")])
def test_net_class_splits_at_a_tenth(shielding, kind):
    assert peer.net_class(made_point(shielding=shielding)) == kind


@pytest.mark.parametrize("shielding", [None, float("nan")])
def test_point_without_shielding_fails(shielding):
    with pytest.raises(peer.PeerError, match="shielding"):
        peer.net_class(made_point(shielding=shielding))


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0]])
def test_cell_keeps_the_sign_of_the_worst_in_either_order(values):
    assert spread(values) == "2.00 / -3.00"
    assert spread([]) == "-"


def test_rows_group_by_source_edge_and_class():
    points = [made_point("fall", 0.05), made_point("rise", 0.5), made_point("rise", 0.01)]
    results = {"dmp_ceff_elmore": [result(), result(delay=1.2), result()]}
    table = peer.rows(points, results)
    assert [row[:4] for row in table] == [
        ["faceff", "rise", "resistive", "1"], ["faceff", "rise", "other", "1"],
        ["faceff", "fall", "other", "1"],
        ["dmp_ceff_elmore", "rise", "resistive", "1"], ["dmp_ceff_elmore", "rise", "other", "1"],
        ["dmp_ceff_elmore", "fall", "other", "1"]]
    assert table[3][4] == "20.00 / +20.00"
    assert table[0][6] == "-"
    assert len(table[0]) == len(peer.HEAD)


@pytest.mark.parametrize("flags, expected", [([True, True], ["prima"]), ([True, False], []),
                                             ([], [])])
def test_fell_back_needs_every_result(flags, expected):
    assert peer.fell_back({"prima": [result(fell_back=flag) for flag in flags]}) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_pin_slew_gap_counts_past_one_percent_in_either_order(order):
    found = [SimpleNamespace(driver_slew=1.0, pin_slew=pin) for pin in (1.0101, 1.0099, 1.5)]
    assert peer.pin_slew_gap([None] * 3, found[::order]) == (2, pytest.approx(50.0), 3)


def test_pin_slew_gap_without_the_default_results_fails():
    with pytest.raises(peer.PeerError, match="dmp_ceff_elmore"):
        peer.pin_slew_gap([None], None)
    with pytest.raises(peer.PeerError, match="results for"):
        peer.pin_slew_gap([None, None], [SimpleNamespace(driver_slew=1.0, pin_slew=1.0)])


def test_median_of_no_value_fails():
    from faceff.figures import median

    with pytest.raises(ValueError, match="no value"):
        median([])
    assert median([3.0, 1.0]) == 2.0 and median([3.0, 1.0, 2.0]) == 2.0


@pytest.mark.parametrize("value, reference, expected", [(1.1, 1.0, 10.0), (0.9, 1.0, -10.0),
                                                        (1.0, 0.5, 100.0)])
def test_percent_is_of_the_reference(value, reference, expected):
    from faceff.figures import percent

    assert percent(value, reference) == pytest.approx(expected)
