# =============================================================================
# tests/test_table_range.py  lookups refused outside a table or max_capacitance
# =============================================================================
import dataclasses
import math
from pathlib import Path

import pytest

from faceff import cli
from faceff.library.header import Header, OperatingConditions
from faceff.library.liberty import Scalar, Table
from faceff.nets import netset
from faceff.nets.rcnet import Net
from faceff.timing import ceff, sdf
from faceff.timing.ceff import TableRangeError

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"
PAST = 1e-12                    # relative step past a table end

SLEWS = (0.01, 0.1, 1.5)        # ns
LOADS = (0.0005, 0.01, 0.16)    # pf


def header():
    typical = OperatingConditions("tt_025C_1v80", 1.0, 1.8, 25.0, "balanced_tree")
    return Header(
        library="nokit__tt_025C_1v80", delay_model="table_lookup", time_unit="1ns",
        voltage_unit="1V", current_unit="1mA", pulling_resistance_unit="1kohm",
        leakage_power_unit="1nW", capacitive_load_unit=(1.0, "pf"),
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=1.0, default_max_transition=1.5, nom_process=1.0,
        nom_temperature=25.0, nom_voltage=1.8, default_operating_conditions="tt_025C_1v80",
        operating_conditions=(typical,), voltage_map=(("VPWR", 1.8), ("VGND", 0.0)))


def table(offset, per_slew, per_load, slews=SLEWS, loads=LOADS):
    """A plane in ns, so that every corner differs."""
    return Table(slews, loads, tuple(tuple(offset + per_slew * slew + per_load * load
                                           for load in loads) for slew in slews))


def made_arc(max_capacitance=LOADS[-1], loads=LOADS):
    # about 4 kohm of drive and 20 ps of its own edge
    return netset.Arc(library="hd", cell="inv_1", pin="A", edge="fall",
                      sense="negative_unate", when=None,
                      delay=table(0.015, 0.3, 2.5, loads=loads),
                      transition=table(0.02, 0.5, 4.0, loads=loads),
                      max_capacitance=max_capacitance)


def lumped(farads):
    return Net(name="n1", driver="d:Y", capacitors={"d:Y": farads})


# -----------------------------------------------------------------------------
# Input slew
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("slew", [SLEWS[0], SLEWS[0] * (1 + PAST), SLEWS[-1] * (1 - PAST),
                                  SLEWS[-1]], ids=["first", "above_first", "below_last", "last"])
def test_slew_at_each_end_of_index_1_is_timed(slew):
    timing = ceff.arc_timing(header(), made_arc(), slew, lumped(0.01e-12))
    assert timing.delay == pytest.approx((0.015 + 0.3 * slew + 2.5 * 0.01) * 1e-9)


@pytest.mark.parametrize("slew", [SLEWS[0] * (1 - PAST), SLEWS[-1] * (1 + PAST)],
                         ids=["below", "above"])
def test_slew_just_past_each_end_of_index_1_fails(slew):
    with pytest.raises(TableRangeError,
                       match=r"hd inv_1 A~negative_unate fall on n1: input slew .* ns is "
                             r"outside index_1 0\.01 to 1\.5 ns"):
        ceff.arc_timing(header(), made_arc(), slew, lumped(0.01e-12))


def test_slew_of_seconds_at_the_first_point_is_timed():
    # 10e-12 / 1e-9 is one rounding below 0.01
    lookup = ceff.table_lookup(made_arc().delay, made_arc().transition, 10e-12, header())
    assert lookup(0.01e-12)[0] == pytest.approx((0.015 + 0.3 * 0.01 + 2.5 * 0.01) * 1e-9)


def test_disable_arc_slew_is_checked_on_its_delay_table():
    with pytest.raises(TableRangeError, match="input slew"):
        ceff.table_lookup(made_arc().delay, Scalar(0.0), 2e-9, header())


# -----------------------------------------------------------------------------
# Load
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("load", [LOADS[0], LOADS[0] * (1 + PAST), LOADS[-1] * (1 - PAST),
                                  LOADS[-1]], ids=["first", "above_first", "below_last", "last"])
def test_load_at_each_end_of_index_2_is_timed(load):
    timing = ceff.arc_timing(header(), made_arc(), 0.1, lumped(load * 1e-12))
    assert timing.delay == pytest.approx((0.015 + 0.3 * 0.1 + 2.5 * load) * 1e-9)
    source = ceff.arc_source(header(), made_arc(), 0.1, lumped(load * 1e-12), timing)
    assert source.resistance > 0


def test_load_just_below_index_2_fails():
    with pytest.raises(TableRangeError,
                       match=r"on n1: load 0\.0005 pf is outside index_2 0\.0005 to 0\.16 pf"):
        ceff.arc_timing(header(), made_arc(), 0.1, lumped(LOADS[0] * (1 - PAST) * 1e-12))


def test_net_just_above_max_capacitance_fails():
    with pytest.raises(TableRangeError,
                       match=r"on n1: net capacitance 0\.16 pf is above max_capacitance "
                             r"0\.16 pf"):
        ceff.arc_timing(header(), made_arc(), 0.1, lumped(LOADS[-1] * (1 + PAST) * 1e-12))
    with pytest.raises(TableRangeError, match="max_capacitance"):
        ceff.arc_source(header(), made_arc(), 0.1, lumped(LOADS[-1] * (1 + PAST) * 1e-12))


@pytest.mark.parametrize("limit, load, message", [
    (0.1, 0.1 * (1 + PAST), "above max_capacitance 0.1 pf"),
    (0.2, 0.16 * (1 + PAST), r"outside index_2 0\.0005 to 0\.16 pf"),
], ids=["max_capacitance_first", "index_2_first"])
def test_the_lower_of_max_capacitance_and_the_index_2_end_bounds_the_load(limit, load, message):
    arc = made_arc(max_capacitance=limit)
    ceff.arc_timing(header(), arc, 0.1, lumped(min(limit, LOADS[-1]) * 1e-12))
    with pytest.raises(TableRangeError, match=message):
        ceff.arc_timing(header(), arc, 0.1, lumped(load * 1e-12))


def test_arc_without_max_capacitance_fails():
    with pytest.raises(TableRangeError, match="no max_capacitance"):
        ceff.arc_timing(header(), made_arc(max_capacitance=None), 0.1, lumped(0.01e-12))


def test_shielded_ceff_below_index_2_fails():
    # 41 fF in all, but 100 kohm hides C2 from a 20 ps edge, so Ceff ends near C1
    net = Net(name="n2", driver="d:Y", resistors=[("d:Y", "s:A", 100e3)],
              capacitors={"d:Y": 1e-15, "s:A": 40e-15})
    loads = (0.005, 0.05, 0.5)
    with pytest.raises(TableRangeError, match=r"on n2: load 0\.00[0-4]\d* pf is outside "
                                              r"index_2 0\.005 to 0\.5 pf"):
        ceff.arc_timing(header(), made_arc(max_capacitance=0.5, loads=loads), 0.1, net)


def test_slope_step_near_the_last_load_stays_inside():
    lookup = ceff.table_lookup(made_arc().delay, made_arc().transition, 0.1e-9, header())
    thresholds = ceff.Thresholds(delay=0.5, lower=0.2, upper=0.8, derate=1.0)
    resistance = ceff.drive_resistance("n1", lookup, 0.99 * LOADS[-1] * 1e-12, thresholds)
    # 4 ns per pf of transition between 20% and 80%, one-sided at the last load
    assert resistance == pytest.approx(4e-9 / 1e-12 / math.log(4))
    with pytest.raises(TableRangeError, match="load"):
        lookup(1.01 * LOADS[-1] * 1e-12)


# -----------------------------------------------------------------------------
# Committed sets and the command
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("folder", ["liberty", "liberty/all"])
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_every_committed_point_is_inside_its_tables(folder, library):
    path = netset.liberty_path(ROOT / folder, library)
    count = 0
    for name, slews in netset.SET_SLEWS.items():
        net_set = netset.open_set(NETS, name, library, path)
        for arc, slew, net in net_set.points(slews):
            load = net_set.loaded(net, arc.edge)
            timing = ceff.arc_timing(net_set.header, arc, slew, load)
            ceff.arc_source(net_set.header, arc, slew, load, timing)
            count += 1
    assert count > 100


def test_sdf_past_the_last_slew_exits_2(tmp_path, capsys):
    code = cli.main(["sdf", "--set", "unseen", "--library", "hd", "--nets", str(NETS),
                     "--lib", str(ROOT / "liberty"), "--slew", "50", "--out", str(tmp_path)])
    err = capsys.readouterr().err
    assert code == 2
    assert err.startswith("faceff: ") and err.count("\n") == 1, err
    assert "input slew 50 ns is outside index_1 0.01 to 1.5 ns" in err
    assert not list(tmp_path.iterdir())


def test_sdf_of_a_net_past_max_capacitance_fails():
    # the wire alone scaled to 1.5 times the driver's max_capacitance
    net_set = netset.open_set(NETS, "unseen", "hd", netset.liberty_path(ROOT / "liberty", "hd"))
    net = net_set.nets[0]
    (arc, *_) = net_set.arcs(net)
    scale = 1.5 * arc.max_capacitance * net_set.header.capacitance_scale \
        / net.total_capacitance()
    heavy = dataclasses.replace(net, capacitors={node: farads * scale
                                                 for node, farads in net.capacitors.items()})
    with pytest.raises(TableRangeError, match=f"on {net.name}: net capacitance .* is above "
                                              f"max_capacitance"):
        sdf.net_delays(net_set, heavy, sdf.SLEW)
