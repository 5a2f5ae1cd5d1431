# =============================================================================
# tests/test_net_inputs.py  bad net-set inputs named by file and line
# =============================================================================
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from faceff import cli
from faceff.cases import drive, peer, sinks, sta
from faceff.cases import paths as path_study
from faceff.library import spice
from faceff.nets import netset, spef
from faceff.nets.rcnet import Net, NetError
from faceff.timing import ceff, paths, sdf

ROOT    = Path(__file__).resolve().parent.parent
NETS    = ROOT / "tests" / "cases" / "nets"
LIB     = ROOT / "liberty"
WRITTEN = LIB / "faceff_sky130_fd_sc_hd__tt_025C_1v80.lib"
DRIVER  = "*I d1:Y O *D sky130_fd_sc_hd__inv_1"
TIED    = ("41 d1:Y s1_1:A 2.678571", "41 d1:Y s1_1:A 0")
STUDIES = ("drive", "sinks", "paths", "sdf")


def far_end(tmp_path, *edits, verilog=()):
    """Folder holding the hd far_end set, each (old, new) edit made exactly once."""
    folder = tmp_path / "nets"
    folder.mkdir(parents=True, exist_ok=True)
    for suffix, changes in (("spef", edits), ("v", verilog)):
        text = (NETS / f"far_end_hd.{suffix}").read_text()
        for old, new in changes:
            assert text.count(old) == 1, old
            text = text.replace(old, new)
        (folder / f"far_end_hd.{suffix}").write_text(text)
    return folder


def renamed(old, new):
    """Edits that rename every line of one SPEF node, given as whole lines."""
    text = (NETS / "far_end_hd.spef").read_text()
    return [(line, line.replace(old, new)) for line in text.splitlines() if old in line]


def line_of(path, start):
    return next(number for number, line in enumerate(Path(path).read_text().splitlines(), 1)
                if line.startswith(start))


def study(command, folder, tmp_path, capsys):
    """Exit code and standard error of one study on the hd set in folder."""
    arguments = [command, "--set", "far_end", "--library", "hd", "--nets", str(folder),
                 "--lib", str(LIB)]
    if command == "sdf":
        arguments += ["--out", str(tmp_path / "sdf")]
    else:
        arguments += ["--build", str(tmp_path / "build"), "-j", "1"]
    code = cli.main(arguments)
    return code, capsys.readouterr().err


def one_line(text):
    assert text.startswith("faceff: ") and text.count("\n") == 1, text
    return text[len("faceff: "):].rstrip("\n")


def open_far_end(folder):
    return netset.open_set(folder, "far_end", "hd", WRITTEN)


# -----------------------------------------------------------------------------
# Driver pin of the cell
# -----------------------------------------------------------------------------
BAD_DRIVERS = {
    "missing_pin": (renamed("d1:Y", "d1:Z"), "d1:Z", "sky130_fd_sc_hd__inv_1", "Y"),
    "input_pin": (renamed("d1:Y", "d1:A"), "d1:A", "sky130_fd_sc_hd__inv_1", "Y"),
    "clkbuf_on_y": ([(DRIVER, "*I d1:Y O *D sky130_fd_sc_hd__clkbuf_8")], "d1:Y",
                    "sky130_fd_sc_hd__clkbuf_8", "X"),
}


@pytest.mark.parametrize("command", STUDIES)
@pytest.mark.parametrize("case", BAD_DRIVERS, ids=list(BAD_DRIVERS))
def test_driver_pin_that_is_no_output_of_its_cell_fails_every_study(tmp_path, capsys, case,
                                                                     command):
    edits, driver, cell, outputs = BAD_DRIVERS[case]
    folder = far_end(tmp_path, *edits)
    path = folder / "far_end_hd.spef"
    line = line_of(path, f"*I {driver} O")
    code, err = study(command, folder, tmp_path, capsys)
    every = LIB / "all" if command in ("drive", "sinks") else LIB
    assert code == 2
    assert one_line(err) == (f"{path}:{line}: net far: driver {driver} is not an output pin of "
                             f"{cell}, whose output pins in {every / WRITTEN.name} are {outputs}")


def test_driver_on_its_output_pin_is_taken(tmp_path):
    # the limit of the cases above: the set as committed
    net_set = open_far_end(far_end(tmp_path))
    assert [net.driver for net in net_set.nets] == ["d1:Y"]


def test_net_set_made_in_code_is_checked_too():
    (net,) = spef.read_spef(NETS / "far_end_hd.spef")
    net.driver = "d1:A"
    written = netset.read_library("hd", WRITTEN)
    with pytest.raises(netset.NetSetError, match="driver d1:A is not an output pin"):
        netset.NetSet(written, [net])


def test_port_driver_is_named(tmp_path):
    edits = renamed("d1:Y", "in") + [("*I in O *D sky130_fd_sc_hd__inv_1", "*P in I")]
    folder = far_end(tmp_path, *edits)
    path = folder / "far_end_hd.spef"
    with pytest.raises(netset.NetSetError) as caught:
        open_far_end(folder)
    assert str(caught.value) == (f"{path}:{line_of(path, '*P in I')}: net far: driver in is "
                                 f"a port, not the output pin of a cell")


# -----------------------------------------------------------------------------
# Net without a sink
# -----------------------------------------------------------------------------
NO_SINK = [("*I s1_1:A I *D sky130_fd_sc_hd__inv_1\n*I s1_2:A I *D sky130_fd_sc_hd__nand2_1\n",
            ""),
           ("41 s1_2:A 0.4384086\n42 s1_1:A 0.1271145\n", ""),
           ("40 far:39 s1_2:A 752.9412\n41 d1:Y s1_1:A 2.678571\n", "")]


def sinkless(tmp_path):
    text = (NETS / "far_end_hd.spef").read_text()
    for old, new in NO_SINK:
        assert text.count(old) == 1
        text = text.replace(old, new)
    folder = tmp_path / "nets"
    folder.mkdir()
    (folder / "far_end_hd.spef").write_text(text)
    verilog = (NETS / "far_end_hd.v").read_text()
    verilog = re.sub(r"    sky130_fd_sc_hd__(inv_1 s1_1|nand2_1 s1_2) .*\n", "", verilog)
    (folder / "far_end_hd.v").write_text(verilog)
    return folder


@pytest.mark.parametrize("command", ["paths", "drive", "sdf"])
def test_net_without_a_sink_is_named(tmp_path, capsys, command):
    folder = sinkless(tmp_path)
    path = folder / "far_end_hd.spef"
    code, err = study(command, folder, tmp_path, capsys)
    assert code == 2
    assert one_line(err) == f"{path}:{line_of(path, '*D_NET far')}: net far: no sink is connected"


def made_path(delay_error, slew_error, ratio):
    arc = SimpleNamespace(label="hd inv_1 A fall")
    point = SimpleNamespace(arc=arc, shielding=0.5)
    return path_study.PathPoint(point=point, node="s", ratio=ratio, ngspice=(1.0, 1.0),
                                delay=1.0 + delay_error / 100, convolved=1.0,
                                slew=1.0 + slew_error / 100, baseline=1.0)


def test_path_summary_without_a_far_end_sink_says_so():
    found = [made_path(2.0, 7.0, 0.5), made_path(-11.0, 1.0, 0.9)]
    assert path_study.summary("hd", found, 2) == (
        "hd: 2 sinks of 2 points, 1 past 10% in path delay (worst -11.00%), no far-end sink")


@pytest.mark.parametrize("order", [1, -1])
def test_path_summary_keeps_the_worst_of_each_in_either_order(order):
    found = [made_path(2.0, 7.0, 1.0), made_path(-11.0, -5.01, 1.0), made_path(9.0, 3.0, 0.99)]
    assert path_study.summary("hd", found[::order], 3) == (
        "hd: 3 sinks of 3 points, 1 past 10% in path delay (worst -11.00%), 2 of 2 far-end "
        "sinks past 5% in slew (worst +7.00%)")


def test_path_summary_of_no_sink_fails():
    with pytest.raises(path_study.PathError, match="no sink"):
        path_study.summary("hd", [], 2)


# -----------------------------------------------------------------------------
# Messages that name the SPEF
# -----------------------------------------------------------------------------
def test_disconnected_nodes_are_named_plainly(tmp_path, capsys):
    edits = [("39 far:38 far:39 752.9412\n", ""), ("40 far:39 s1_2:A 752.9412\n", "")]
    text = (NETS / "far_end_hd.spef").read_text()
    for old, new in edits:
        text = text.replace(old, new)
    folder = tmp_path / "nets"
    folder.mkdir()
    path = folder / "far_end_hd.spef"
    path.write_text(text)
    shutil.copy(NETS / "far_end_hd.v", folder)
    code, err = study("sdf", folder, tmp_path, capsys)
    assert code == 2
    # listed in the order of their first lines, and found at the first
    assert one_line(err) == (f"{path}:{line_of(path, '*I s1_2:A')}: net far: nodes s1_2:A, "
                             f"far:39 are not connected to the driver d1:Y")


def test_one_disconnected_node_is_named(tmp_path):
    folder = far_end(tmp_path, ("40 far:39 s1_2:A 752.9412\n", "40 far:38 far:39 752.9412\n"))
    path = folder / "far_end_hd.spef"
    with pytest.raises(NetError) as caught:
        open_far_end(folder)
    assert str(caught.value) == (f"{path}:{line_of(path, '*I s1_2:A')}: net far: node s1_2:A "
                                 f"is not connected to the driver d1:Y")


def test_resistor_to_itself_is_named_where_read(tmp_path):
    folder = far_end(tmp_path, ("41 d1:Y s1_1:A 2.678571", "41 s1_1:A s1_1:A 2.678571"))
    path = folder / "far_end_hd.spef"
    with pytest.raises(spef.SpefError) as caught:
        spef.read_spef(path)
    assert str(caught.value) == (f"{path}:{line_of(path, '41 s1_1:A')}: resistor from "
                                 f"s1_1:A to itself")


def test_sink_pin_the_cell_lacks_is_named(tmp_path, capsys):
    folder = far_end(tmp_path, *renamed("s1_2:A", "s1_2:Q"))
    path = folder / "far_end_hd.spef"
    code, err = study("sdf", folder, tmp_path, capsys)
    assert code == 2
    assert one_line(err) == (f"{path}:{line_of(path, '*I s1_2:Q')}: net far: "
                             f"sky130_fd_sc_hd__nand2_1 has no pin Q")


@pytest.mark.parametrize("start, edit, which", [
    ("*I d1:Y", (DRIVER, "*I d1:Y O"), "driver d1:Y"),
    ("*I s1_2:A", ("*I s1_2:A I *D sky130_fd_sc_hd__nand2_1", "*I s1_2:A I"), "instance s1_2"),
], ids=["driver", "sink"])
def test_cell_that_is_not_named_is_found_at_its_line(tmp_path, capsys, start, edit, which):
    folder = far_end(tmp_path, edit)
    path = folder / "far_end_hd.spef"
    code, err = study("sdf", folder, tmp_path, capsys)
    assert code == 2
    assert one_line(err) == (f"{path}:{line_of(path, start)}: net far: the cell of {which} is "
                             f"not named (no *D on its *I line)")


@pytest.mark.parametrize("start", ["*I d1:Y", "*I s1_2:A"])
def test_cell_missing_from_the_liberty_is_named(tmp_path, start):
    text = (NETS / "far_end_hd.spef").read_text()
    line = next(line for line in text.splitlines() if line.startswith(start))
    folder = far_end(tmp_path, (line, f"{line.rsplit(' ', 1)[0]} sky130_fd_sc_hd__nokit_1"))
    path = folder / "far_end_hd.spef"
    with pytest.raises(netset.NetSetError) as caught:
        open_far_end(folder)
    assert str(caught.value) == (f"{path}:{line_of(path, start)}: net far: "
                                 f"{WRITTEN} has no cell sky130_fd_sc_hd__nokit_1")


def made_sink(kind):
    source = paths.Source(kind, 0.0, 1e-10 if kind == "ramp" else 0.0)
    case = sinks.Case(Net("n", "d"), source, kind)
    return sinks.SinkPoint(case=case, node="s", ratio=1.0, ngspice=(1.0, 1.0), delay=1.0,
                           slew=1.0)


def test_no_far_end_sink_names_the_spef(tmp_path):
    points = [made_sink(kind) for kind in sinks.KINDS if kind != "ramp"]
    with pytest.raises(sinks.SinkError) as caught:
        sinks.rows(points, tmp_path / "far_end_hd.spef")
    assert str(caught.value) == (f"{tmp_path / 'far_end_hd.spef'}: no far-end sink under "
                                 f"the ramp sources")


# -----------------------------------------------------------------------------
# Zero-ohm resistors
# -----------------------------------------------------------------------------
def test_reader_keeps_a_zero_ohm_resistor(tmp_path):
    (net,) = spef.read_spef(far_end(tmp_path, TIED) / "far_end_hd.spef")
    assert ("d1:Y", "s1_1:A", 0.0) in net.resistors
    assert "s1_1:A" in net.sinks


def test_tied_sink_is_merged_into_the_driver_before_faceff_times_it(tmp_path):
    net_set = open_far_end(far_end(tmp_path, TIED))
    (net,) = net_set.nets
    arc = net_set.arcs(net)[0]
    load = net_set.loaded(net, arc.edge)
    assert load.sinks == {"d1:Y": ("s1_1", "A"), "s1_2:A": ("s1_2", "A")}
    assert load.total_capacitance() == pytest.approx(net_set.loaded(
        open_far_end(far_end(tmp_path / "plain")).nets[0], arc.edge).total_capacitance())

    # the pin, the Ceff match and the sink on the pin all time
    timing = ceff.arc_timing(net_set.header, arc, 0.2, load)
    found = paths.sink_paths(net_set.header, arc, 0.2, load)
    assert timing.delay > 0 and found["d1:Y"][1] > 0
    assert found["s1_2:A"][1] > found["d1:Y"][1]


def test_sdf_gives_a_tied_sink_no_wire_delay(tmp_path):
    net_set = open_far_end(far_end(tmp_path, TIED))
    _, iopaths, interconnects = sdf.design_sdf(net_set)
    wires = {entry.sink: entry.delays for entry in interconnects}
    assert sorted(wires) == ["s1_1/A", "s1_2/A"]
    # inv_1 A rise is left out of the written Liberty, so only the fall is timed
    assert wires["s1_1/A"] == {"fall": 0.0}
    assert wires["s1_2/A"]["fall"] > 0 and iopaths


@pytest.mark.parametrize("value, message", [("-2.678571", "resistance -2.678571 is negative"),
                                            ("nan", "nan is not a number")])
def test_resistor_below_zero_or_not_a_number_fails_where_read(tmp_path, capsys, value, message):
    folder = far_end(tmp_path, (TIED[0], f"41 d1:Y s1_1:A {value}"))
    path = folder / "far_end_hd.spef"
    code, err = study("sdf", folder, tmp_path, capsys)
    assert code == 2
    assert one_line(err) == f"{path}:{line_of(path, '41 d1:Y')}: {message}"


def test_opensta_sinks_are_named_by_their_merged_nodes(tmp_path):
    net_set = open_far_end(far_end(tmp_path, TIED))
    (net,) = net_set.nets
    point = sta.Point("d1", "A", "fall", None, "negative_unate", 0.2)
    result = sta.Figures(point=point, calculator="arnoldi", net="far", driver_delay=0.1,
                         driver_slew=0.1, pin_slew=0.1, pi=None, ceff=None, fell_back=False,
                         sinks={"s1_1:A": (0.0, 0.1), "s1_2:A": (0.4, 0.6)}, report_delay=0.1,
                         report_slew=0.1, waveform_slew=None)
    (moved,) = peer.on_nodes(net_set, [result])
    assert moved.sinks == {"d1:Y": (0.0, 0.1), "s1_2:A": (0.4, 0.6)}
    assert result.sinks == {"s1_1:A": (0.0, 0.1), "s1_2:A": (0.4, 0.6)}


@pytest.mark.ngspice
def test_sink_tied_to_the_driver_takes_the_driver_pin_waveform(tmp_path):
    net_set = open_far_end(far_end(tmp_path, TIED))
    (net,) = net_set.nets
    arc = net_set.arcs(net)[0]
    with spice.Runner(tmp_path / "build", jobs=2, progress=False) as runner:
        (run,) = net_set.references([(arc, 0.2, net)], runner)
    figures = run.reference.figures
    print(f"{arc.label} at 0.2: pin {figures.delay * 1e3:.2f} ps, tied sink "
          f"{figures.sinks['d1:Y'][0] * 1e3:.2f} ps, far sink "
          f"{figures.sinks['s1_2:A'][0] * 1e3:.2f} ps")
    assert run.net.sinks["d1:Y"] == ("s1_1", "A")
    assert figures.sinks["d1:Y"] == (figures.delay, figures.transition)
    assert figures.sinks["s1_2:A"][0] > figures.delay


# -----------------------------------------------------------------------------
# Bad Verilog under the OpenSTA peer
# -----------------------------------------------------------------------------
BAD_VERILOG = ("    wire far;", "    wire far")


def opensta_message(path):
    return (f"OpenSTA could not read the Verilog netlist: Error: 171 {path} line 9, "
            f"syntax error")


def test_bad_verilog_is_named_with_the_opensta_line(tmp_path):
    folder = far_end(tmp_path, verilog=[BAD_VERILOG])
    net_set = open_far_end(folder)
    points = sta.net_set_points(net_set.liberty, net_set.nets, [0.2])
    with pytest.raises(sta.InputError) as caught:
        sta.run(WRITTEN, net_set.verilog, net_set.spef, net_set.design, "arnoldi", points)
    assert str(caught.value) == opensta_message(net_set.verilog)


def test_peer_run_on_bad_verilog_fails(tmp_path):
    net_set = open_far_end(far_end(tmp_path, verilog=[BAD_VERILOG]))
    points = [SimpleNamespace(arc=arc, slew=slew, net=net.name)
              for arc, slew, net in net_set.points([0.2])]
    with pytest.raises(sta.InputError, match="Verilog netlist"):
        peer.run(WRITTEN, net_set, points)


def test_drive_report_on_bad_verilog_exits_2(tmp_path, capsys, monkeypatch):
    folder = far_end(tmp_path, verilog=[BAD_VERILOG])

    # made-up figures in place of the ngspice runs, which the peer comes after
    def compare_set(net_set, slews, runner, progress=None, play=False):
        return [drive.Point(arc=arc, net=net.name, slew=slew, ours=0.1, ngspice=0.1,
                            ours_transition=0.1, ngspice_transition=0.1, ceff=1e-15,
                            total=2e-15, state="A", group="A", total_delay=0.1,
                            pi_delay=0.1, lumped_delay=0.1, sinks={}, shielding=0.5)
                for arc, slew, net in net_set.points(slews)]

    monkeypatch.setattr(drive, "compare_set", compare_set)
    code = cli.main(["drive", "--set", "far_end", "--library", "hd", "--nets", str(folder),
                     "--lib", str(LIB), "--build", str(tmp_path / "build"), "-j", "1",
                     "--slews", "0.2", "--report", str(tmp_path / "report.md")])
    assert code == 2
    assert one_line(capsys.readouterr().err) == opensta_message(folder / "far_end_hd.v")
    assert not (tmp_path / "report.md").exists()
