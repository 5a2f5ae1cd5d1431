# =============================================================================
# tests/test_netdelay.py  driver-pin delay on RC nets, faceff beside ngspice
# =============================================================================
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from faceff import cli
from faceff.library import liberty, spice
from faceff.nets import netset, spef
from faceff.cases import drive
from faceff.nets.rcnet import Net
from faceff.timing import ceff

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"
COMMITTED = ROOT / "liberty"


@pytest.fixture(scope="module")
def written():
    return {library: netset.read_library(
                library, COMMITTED / f"faceff_sky130_fd_sc_{library}__tt_025C_1v80.lib")
            for library in ("hd", "hdll")}


def far_end(library):
    return spef.read_spef(NETS / f"far_end_{library}.spef")[0]


def pin_value(library, cell, pin, name):
    """One pin figure read from the committed Liberty text with a plain pattern."""
    text = (COMMITTED / f"faceff_sky130_fd_sc_{library}__tt_025C_1v80.lib").read_text()
    body = text[text.index(f'cell ("sky130_fd_sc_{library}__{cell}")'):]
    body = body[body.index(f'pin ("{pin}")'):]
    return float(re.search(rf"\b{name} : ([0-9.]+)\s*;", body).group(1))


# -----------------------------------------------------------------------------
# Pin loads
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sink_pins_take_the_capacitance_of_their_edge(written, edge):
    net = far_end("hd")
    loads = netset.pin_capacitance(written["hd"], net, edge)
    assert loads == {
        "s1_1:A": pytest.approx(pin_value("hd", "inv_1", "A", f"{edge}_capacitance") * 1e-12),
        "s1_2:A": pytest.approx(pin_value("hd", "nand2_1", "A", f"{edge}_capacitance") * 1e-12),
    }


def test_loaded_net_adds_pins_to_the_wire_and_nothing_else(written):
    net = far_end("hdll")
    loaded = netset.loaded(written["hdll"], net, "rise")
    pins = netset.pin_capacitance(written["hdll"], net, "rise")
    for node, farads in net.capacitors.items():
        assert loaded.capacitors[node] == pytest.approx(farads + pins.get(node, 0.0))
    assert loaded.total_capacitance() == pytest.approx(net.total_capacitance() + sum(pins.values()))
    assert loaded.resistors == net.resistors


@pytest.mark.parametrize("change, message", [
    (lambda net: net.cells.pop("s1_2"), "s1_2 is not named"),
    (lambda net: net.sinks.update({"out": (None, "out")}), "port"),
    (lambda net: net.cells.update({"s1_2": "sky130_fd_sc_hd__nokit_1"}), "no cell"),
    (lambda net: net.sinks.update({"s1_2:A": ("s1_2", "Q")}), "no pin Q"),
])
def test_sink_without_a_known_pin_fails(written, change, message):
    net = far_end("hd")
    change(net)
    with pytest.raises(netset.NetSetError, match=message):
        netset.pin_capacitance(written["hd"], net, "rise")


# -----------------------------------------------------------------------------
# faceff's figure
# -----------------------------------------------------------------------------
def arc_of(written, library, cell, pin, edge):
    return next(arc for arc in netset.written_arcs(written[library],
                                                   f"sky130_fd_sc_{library}__{cell}")
                if arc.pin == pin and arc.edge == edge)


@pytest.mark.parametrize("net", [
    Net("lumped", "d:Y", [], {"d:Y": 15e-15}),
    Net("short", "d:Y", [("d:Y", "s:A", 1e-3)], {"d:Y": 4e-15, "s:A": 11e-15}),
], ids=["capacitive", "one_milliohm"])
def test_unshielded_load_is_the_table_at_total_capacitance(written, net):
    arc = arc_of(written, "hd", "nand2_1", "B", "fall")
    timing = ceff.arc_timing(written["hd"].header, arc, 0.37, net)
    assert timing.delay == pytest.approx(liberty.lookup(arc.delay, 0.37, 0.015) * 1e-9, rel=1e-4)
    assert timing.transition == pytest.approx(
        liberty.lookup(arc.transition, 0.37, 0.015) * 1e-9, rel=1e-4)


def test_written_arcs_are_every_combinational_group_and_edge(written):
    arcs = netset.written_arcs(written["hdll"], "sky130_fd_sc_hdll__a21oi_1")
    assert len(arcs) == 2 * 5
    assert {(arc.pin, arc.when) for arc in arcs} == {
        ("A1", "(A2&!B1)"), ("A2", "(A1&!B1)"), ("B1", "(!A1&!A2)"), ("B1", "(!A1&A2)"),
        ("B1", "(A1&!A2)")}
    with pytest.raises(netset.NetSetError, match="not a cell of hd"):
        netset.written_arcs(written["hd"], "sky130_fd_sc_hdll__a21oi_1")


def test_three_state_groups_are_left_out():
    table = liberty.Table((0.1, 1.0), (0.01, 0.1), ((1.0, 2.0), (3.0, 4.0)))
    groups = [liberty.Timing(related_pin="A", timing_sense="positive_unate", cell_rise=table,
                             cell_fall=table, rise_transition=table, fall_transition=table),
              liberty.Timing(related_pin="TE_B", timing_sense="negative_unate",
                             timing_type="three_state_enable", cell_rise=table, cell_fall=table,
                             rise_transition=table, fall_transition=table)]
    cell = liberty.Cell(name="sky130_fd_sc_hd__ebufn_2", area=1.0, pg_pins=[],
                        pins=[liberty.Pin(name="Z", direction="output", timings=groups)])
    written = netset.Library("hd", "made-up", None, {cell.name: cell})
    assert [(arc.pin, arc.edge) for arc in netset.written_arcs(written, cell.name)] == \
        [("A", "rise"), ("A", "fall")]


def test_driver_cell_comes_from_the_net():
    net = far_end("hd")
    assert netset.driver_cell(net) == "sky130_fd_sc_hd__inv_1"
    net.cells.pop("d1")
    with pytest.raises(netset.NetSetError, match="driver d1:Y"):
        netset.driver_cell(net)


# -----------------------------------------------------------------------------
# Bound and summary
# -----------------------------------------------------------------------------
def point(ours, ngspice, label="hd inv_1 A rise", net="n1"):
    arc = SimpleNamespace(label=label)
    return drive.Point(arc=arc, net=net, slew=0.1, ours=ours, ngspice=ngspice,
                          ours_transition=0.0, ngspice_transition=0.0, ceff=1.0, total=2.0,
                          state="s")


@pytest.mark.parametrize("ours, ngspice, past", [
    (1.0501, 1.0, True), (1.0499, 1.0, False),           # 5% binds
    (0.02201, 0.020, True), (0.02199, 0.020, False),     # 2 ps binds
])
def test_bound_is_five_percent_or_two_ps(ours, ngspice, past):
    assert (point(ours, ngspice).ratio(1e-9) > 1) is past


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_ratio_in_either_order(order):
    points = [point(0.104, 0.100, net="n1"), point(0.0126, 0.0100, net="n2"),
              point(1.03, 1.00, net="n3")][::order]
    line = drive.summary("hd", points, 1e-9)[0]
    # n2 misses most against its bound (2.6 ps on 2 ps), though n1 misses more ps
    assert "on n2" in line and "ratio 1.30" in line and "1 past 5% or 2 ps," in line
    assert "median error 4.00%" in line and "worst +26.00%" in line


def test_summary_of_no_point_fails():
    with pytest.raises(drive.DriveError, match="no point"):
        drive.summary("hd", [], 1e-9)


@pytest.mark.parametrize("slews", ["", "0,0.2", "-0.1", "fast", "nan"])
def test_drive_command_refuses_bad_slews(tmp_path, capsys, slews):
    code = cli.main(["drive", "--set", "far_end", "--slews", slews, "--build", str(tmp_path)])
    assert code == 2
    assert "--slews" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Against ngspice
# -----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_met2_net_agrees_with_ngspice(written, tmp_path):
    # n2 of the development set is 22 um of met2, so Ceff is nearly all of Ctotal
    net = next(net for net in spef.read_spef(NETS / "development_hd.spef") if net.name == "n2")
    arc = arc_of(written, "hd", "nand2_1", "A", "rise")
    with spice.Runner(tmp_path / "build", jobs=2, progress=False) as runner:
        found = drive.compare(netset.NetSet(written["hd"], [net]), arc, 0.2, net, runner)
    print(f"n2 nand2_1 A rise: faceff {found.ours * 1e3:.2f} ps, ngspice "
          f"{found.ngspice * 1e3:.2f} ps, Ceff/Ctotal {found.ceff / found.total:.3f}")
    assert found.ceff / found.total > 0.95
    assert found.ratio(1e-9) <= 1


@pytest.mark.ngspice
def test_batched_set_gives_the_figures_of_single_points(written, tmp_path):
    net = next(net for net in spef.read_spef(NETS / "development_hd.spef") if net.name == "n2")
    with spice.Runner(tmp_path / "build", jobs=2, progress=False) as runner:
        net_set = netset.NetSet(written["hd"], [net])
        batch = drive.compare_set(net_set, [0.2], runner)
        single = [drive.compare(net_set, point.arc, 0.2, net, runner) for point in batch]
    assert len(batch) == 4
    assert [(point.ours, point.ngspice, point.state) for point in batch] == \
        [(point.ours, point.ngspice, point.state) for point in single]


# -----------------------------------------------------------------------------
# Report rows
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_arc_row_keeps_the_sign_of_the_worst_error_in_either_order(order):
    points = [drive.Point(arc=SimpleNamespace(label="hd inv_1 A~negative_unate fall"),
                          net=f"n{index}", slew=0.1, ours=ours, ngspice=1.0,
                          ours_transition=0.0, ngspice_transition=0.0, ceff=ceff, total=2.0,
                          state="s", total_delay=total, pi_delay=pi, lumped_delay=lumped)
              for index, (ours, ceff, total, pi, lumped) in enumerate([
                  (1.03, 1.0, 1.5, 1.01, 1.02), (0.92, 0.5, 2.0, 0.98, 0.93),
                  (1.01, 1.6, 1.2, 1.10, 0.99)])][::order]
    row = drive.arc_rows(points, 1e-9)[0]
    assert row == ["hd inv_1 A~negative_unate fall", "written", "3", "1", "-8.00", "3.00", "+100.00",
                   "0.250 to 0.800", "+10.00", "-7.00"]


# -----------------------------------------------------------------------------
# Arcs left out for the driver gate
# -----------------------------------------------------------------------------
def keyed(edge, ours, ngspice, total_delay=None, cell="inv_1", group="A-Y"):
    arc = SimpleNamespace(library="hd", cell=cell, edge=edge,
                          label=f"hd {cell} A~negative_unate {edge}")
    return drive.Point(arc=arc, net="n1", slew=0.1, ours=ours, ngspice=ngspice,
                       ours_transition=0.0, ngspice_transition=0.0, ceff=1.0, total=2.0,
                       state="s", group=group, total_delay=total_delay)


def test_point_key_is_the_row_that_would_leave_its_arc_out():
    assert keyed("rise", 1.0, 1.0).key == "faceff:drive:sky130_fd_sc_hd__inv_1/tt/A-Y/rise"
    assert keyed("fall", 1.0, 1.0, cell="a21oi_1", group="B1-Y@slowest_negative_unate").key == \
        "faceff:drive:sky130_fd_sc_hd__a21oi_1/tt/B1-Y@slowest_negative_unate/fall"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_gives_the_written_arcs_apart(order):
    points = [keyed("rise", 1.20, 1.0), keyed("fall", 1.03, 1.0)][::order]
    left_out = {"faceff:drive:sky130_fd_sc_hd__inv_1/tt/A-Y/rise"}
    every, written = drive.summary("hd", points, 1e-9, left_out)
    assert every.startswith("hd: 2 points, 1 past 5% or 2 ps (1 of them on arcs left out and "
                            "listed)") and "worst +20.00%" in every
    assert written.startswith("hd written arcs: 1 points, 0 past") and "worst +3.00%" in written
    assert drive.summary("hd", points[:1] if order == 1 else points[1:], 1e-9,
                         left_out)[1] == "hd written arcs: none"


@pytest.mark.parametrize("order", [1, -1])
def test_ctotal_misses_count_an_arc_once_in_either_order(order):
    # 5.01% past ngspice misses, 4.99% does not; the second arc misses at neither point
    points = [keyed("rise", 1.0, 1.0, total_delay=1.0501), keyed("rise", 1.0, 1.0, 1.0499),
              keyed("fall", 1.0, 1.0, total_delay=0.9501)][::order]
    assert drive.total_misses(points, 1e-9) == (1, 2)
    assert drive.total_misses([keyed("rise", 1.0, 1.0, 1.0499)], 1e-9) == (0, 1)


def test_left_out_keys_are_the_arcs_the_written_liberty_lacks(written):
    every = netset.read_library(
        "hd", COMMITTED / "all" / "faceff_sky130_fd_sc_hd__tt_025C_1v80.lib")
    points = [keyed(arc.edge, 1.0, 1.0) for arc in
              netset.written_arcs(every, "sky130_fd_sc_hd__inv_1")]
    points = [drive.Point(**{**point.__dict__, "arc": arc}) for point, arc in
              zip(points, netset.written_arcs(every, "sky130_fd_sc_hd__inv_1"))]
    assert drive.left_out_keys(written["hd"], points) == {
        "faceff:drive:sky130_fd_sc_hd__inv_1/tt/A-Y/rise"}
    assert drive.left_out_keys(every, points) == set()


def test_drive_command_without_the_every_arc_liberty_fails(tmp_path, capsys):
    (tmp_path / "lib").mkdir()
    code = cli.main(["drive", "--set", "far_end", "--lib", str(tmp_path / "lib"),
                     "--build", str(tmp_path / "build")])
    assert code == 2
    assert "every-arc Liberty" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_summary_fields_give_the_worst_written_point_with_its_sign(order):
    # the fast miss of 35 ps on the left-out rise is not a written arc's
    points = [keyed("rise", 0.9650, 1.0), keyed("fall", 0.0074, 0.0100),
              keyed("fall", 0.1010, 0.1)][::order]
    left_out = {"faceff:drive:sky130_fd_sc_hd__inv_1/tt/A-Y/rise"}
    fields = drive.summary_fields("hd", points, 1e-9, left_out)
    assert (fields["points"], fields["written_points"], fields["written_missed"]) == (3, 2, 1)
    assert fields["left_out"] == sorted(left_out)
    worst = fields["worst_written"]
    assert worst["pct"] == pytest.approx(-26.0) and worst["ps"] == pytest.approx(2.6)
    assert worst["ratio"] == pytest.approx(1.3)


def test_summary_fields_of_no_written_arc_have_no_worst():
    points = [keyed("rise", 1.0, 1.0)]
    fields = drive.summary_fields("hd", points, 1e-9,
                                  {"faceff:drive:sky130_fd_sc_hd__inv_1/tt/A-Y/rise"})
    assert fields["written_points"] == 0 and fields["worst_written"] is None


# -----------------------------------------------------------------------------
# Progress by points
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 3, 4, 2, 1, 0]])
def test_a_point_is_done_when_its_last_deck_ends(order):
    # point 0 runs three side states, point 1 one and point 2 two
    jobs = [("a", 0), ("b", 3), ("c", 4)]
    calls = []
    done = netset.PointsDone(jobs, 6, lambda count, total: calls.append((count, total)))
    ends = []
    for index in order:
        before = len(calls)
        done(index)
        if len(calls) > before:
            ends.append(index)
    assert calls == [(1, 3), (2, 3), (3, 3)]
    assert len(ends) == 3


def test_progress_in_a_log_shows_every_tenth_and_the_last():
    import io

    stream = io.StringIO()
    show = drive.Progress("hd", stream)
    for count in range(1, 26):
        show(count, 25)
    lines = stream.getvalue().splitlines()
    assert lines[0] == "  hd: 2/25 points run in ngspice"
    assert lines[-1] == "  hd: 25/25 points run in ngspice"
    assert len(lines) == 13
