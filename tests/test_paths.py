# =============================================================================
# tests/test_paths.py  paths behind the fitted driver source
# =============================================================================
import math

import pytest

from faceff.timing import ceff, paths
from faceff.cases import paths as path_study
from faceff.nets.moments import PiModel
from faceff.nets.rcnet import Net

HALF = ceff.Thresholds(delay=0.5, lower=0.2, upper=0.8, derate=1.0)


def linear(capacitance):
    """1 kohm linear driver under a step: ln 2 R C delay, ln 4 R C 20/80 transition."""
    return math.log(2) * 1e3 * capacitance, math.log(4) * 1e3 * capacitance


def review_net(resistance):
    return Net(name="review", driver="d", resistors=[("d", "s", resistance)],
               capacitors={"d": 20e-15, "s": 80e-15}, sinks={"s": ("u1", "A")})


# -----------------------------------------------------------------------------
# Second review case 1
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("resistance, delay, slew", [(1e3, 127.9e-12, 236.6e-12),
                                                     (200.0, 81.3e-12, 156.9e-12)])
def test_linear_driver_of_the_second_review(resistance, delay, slew):
    # exact sink figures of the review (second review cases, section 1)
    model = PiModel(near=20e-15, resistance=resistance, far=80e-15)
    source = ceff.fitted_source("review", model, linear, HALF)
    assert source.resistance == pytest.approx(1e3, rel=0.01)
    assert source.duration < 1e-12
    (found,) = paths.source_paths("review", source, review_net(resistance), HALF, 0.5).values()
    ratio, path, convolved, spread = found
    assert abs(path - delay) / delay <= path_study.DELAY_BOUND_PCT / 100
    assert abs(spread - slew) / slew <= path_study.SLEW_BOUND_PCT / 100
    assert convolved == path


@pytest.mark.parametrize("resistance", [0.0, -1.0, float("nan")])
def test_source_without_a_positive_resistance_fails(resistance):
    source = ceff.Source(start=0.0, duration=10e-12, resistance=resistance)
    with pytest.raises(paths.PathError, match="not positive"):
        paths.source_paths("bad", source, review_net(1e3), HALF, 0.5)


def test_path_runs_from_the_input_through_the_ramp():
    # a ramp source that starts 5 ps after the input crossing adds 5 ps and half its length
    net = review_net(1e3)
    late = ceff.Source(start=5e-12, duration=40e-12, resistance=1e3)
    early = ceff.Source(start=0.0, duration=40e-12, resistance=1e3)
    (first,) = paths.source_paths("late", late, net, HALF, 0.5).values()
    (second,) = paths.source_paths("early", early, net, HALF, 0.5).values()
    assert first[1] - second[1] == pytest.approx(5e-12, rel=1e-9)
    assert first[3] == pytest.approx(second[3], rel=1e-12)


# -----------------------------------------------------------------------------
# Report rows
# -----------------------------------------------------------------------------
def made_path(delay, slew, ratio=1.2, shielding=0.2, baseline=1.0):
    from types import SimpleNamespace

    point = SimpleNamespace(arc=SimpleNamespace(label="hd inv_1 A~negative_unate rise"),
                            shielding=shielding)
    return path_study.PathPoint(point=point, node="s", ratio=ratio, ngspice=(1.0, 1.0),
                                delay=delay, convolved=delay, slew=slew, baseline=baseline)


def test_rows_count_misses_just_past_each_bound():
    found = [made_path(1.1001, 1.0501), made_path(1.0999, 1.0499),
             made_path(0.8, 2.0, ratio=0.99), made_path(1.0, 1.0, shielding=0.0999)]
    table = {row[1]: row for row in path_study.rows(found)}
    assert table["resistive"][2:6] == ["3", "2", "2", "1"]
    assert table["other"][2:6] == ["1", "0", "1", "0"]
    assert table["resistive"][6] == "10.01 / -20.00"
    assert table["resistive"][8] == "5.00 / +5.01"


@pytest.mark.parametrize("order", [1, -1])
def test_rows_keep_the_worst_sign_in_either_order(order):
    found = [made_path(1.05, 1.0), made_path(0.93, 1.0)][::order]
    (row,) = path_study.rows(found)
    assert row[6] == "6.00 / -7.00"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_fields_count_just_past_each_bound_and_keep_the_worst_sign(order):
    found = [made_path(1.1001, 1.0501), made_path(1.0999, 0.9499), made_path(0.8, 2.0, ratio=0.99),
             made_path(0.95, 0.9401)][::order]
    fields = path_study.summary_fields("hd", found)
    assert (fields["sinks"], fields["delay_missed"], fields["far_sinks"],
            fields["slew_missed"]) == (4, 2, 3, 3)
    assert fields["worst_delay_pct"] == pytest.approx(-20.0)
    assert fields["worst_slew_pct"] == pytest.approx(-5.99)


def test_summary_fields_without_a_far_end_sink_give_no_slew():
    fields = path_study.summary_fields("hd", [made_path(1.0, 1.0, ratio=0.5)])
    assert fields["far_sinks"] == 0 and fields["worst_slew_pct"] is None
