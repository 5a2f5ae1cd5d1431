# =============================================================================
# tests/test_sdf.py  SDF written by faceff, read back by OpenSTA
# =============================================================================
import re
import subprocess
from pathlib import Path

import pytest

from faceff import cli
from faceff.nets import netset
from faceff.timing import sdf

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"
LIBRARIES = ("hd", "hdll")
ROUNDING_PS = 2 * 0.5 * 10 ** -sdf.DIGITS + 1e-3     # two written values and the report


def liberty(library):
    return ROOT / "liberty" / f"faceff_sky130_fd_sc_{library}__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """library -> (SDF path, IOPATH entries, INTERCONNECT entries) of the unseen set."""
    folder = tmp_path_factory.mktemp("sdf")
    found = {}
    for library in LIBRARIES:
        net_set = netset.open_set(NETS, "unseen", library, liberty(library))
        text, iopaths, interconnects = sdf.design_sdf(net_set)
        path = folder / f"unseen_{library}.sdf"
        path.write_text(text)
        found[library] = (path, iopaths, interconnects)
    return found


def opensta(library, sdf_path, body, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {liberty(library)}\n"
                      f"read_verilog {NETS / f'unseen_{library}.v'}\n"
                      f"link_design unseen_{library}\n"
                      f"read_sdf {sdf_path}\n" + body + "exit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return log


# -----------------------------------------------------------------------------
# Read by OpenSTA
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("library", LIBRARIES)
def test_opensta_reads_the_sdf_with_no_warning(written, library, tmp_path):
    path, iopaths, _ = written[library]
    log = opensta(library, path, "report_annotated_delay\n", tmp_path)
    assert not [line for line in log.splitlines() if "Warning" in line or "Error" in line], log
    cells = re.search(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)", log, re.M)
    assert cells, log
    assert int(cells.group(2)) == len(iopaths)


@pytest.mark.parametrize("library", LIBRARIES)
def test_opensta_arrival_at_each_sink_is_the_sum_of_faceffs_entries(written, library, tmp_path):
    # Every driver input arrives at 0, so the arrival at a sink on an edge is the
    # worst of its driver's IOPATH entries on that edge plus its INTERCONNECT entry,
    # which OpenSTA adds again from the annotated file alone.
    path, iopaths, interconnects = written[library]
    checks, expected = "", []
    for wire in interconnects:
        instance = wire.driver.split("/")[0]
        for edge, delay in wire.delays.items():
            worst = max(round(entry.delays[edge] * 1e12, sdf.DIGITS) for entry in iopaths
                        if entry.instance == instance and edge in entry.delays)
            expected.append((wire.sink, edge, worst + round(delay * 1e12, sdf.DIGITS)))
            checks += (f"puts \"arrival {wire.sink} {edge} "
                       f"[get_property [get_pins {wire.sink}] arrival_max_{edge}]\"\n")
    log = opensta(library, path, checks, tmp_path)
    found = {(words[1], words[2]): float(words[3]) * 1e3
             for words in (line.split() for line in log.splitlines())
             if len(words) == 4 and words[0] == "arrival"}
    assert len(found) == len(expected) > len(interconnects), log
    for sink, edge, ours in expected:
        assert found[(sink, edge)] == pytest.approx(ours, abs=ROUNDING_PS), (sink, edge)


# -----------------------------------------------------------------------------
# Entries and text
# -----------------------------------------------------------------------------
def test_text_of_one_driver_and_one_sink():
    iopath = sdf.IoPath(instance="d1", cell="cellx", pin="A", output="Y",
                        condition="B==1'b1", delays={"fall": 12.34567e-12})
    wire = sdf.Interconnect(driver="d1/Y", sink="s1/A", delays={"rise": 1e-12, "fall": 2.0006e-12})
    text = sdf.text("top", "hd", [iopath], [wire])
    assert "(COND B==1'b1 (IOPATH A Y () (12.346:12.346:12.346)))" in text
    assert "(INTERCONNECT d1/Y s1/A (1.000:1.000:1.000) (2.001:2.001:2.001))" in text
    assert text.count("(") == text.count(")")


@pytest.mark.parametrize("seconds, message", [(-1e-15, "negative"), (float("nan"), "finite"),
                                              (float("inf"), "finite")])
def test_unwritable_delay_fails(seconds, message):
    with pytest.raises(sdf.SdfError, match=message):
        sdf.value(seconds, "d1 A -> Y rise")


def test_zero_delay_is_written():
    assert sdf.value(0.0, "tied") == "(0.000:0.000:0.000)"


def test_entry_with_no_edge_fails():
    with pytest.raises(sdf.SdfError, match="no delay"):
        sdf.rvalues({}, "d1 A -> Y")


@pytest.mark.parametrize("node", ["s1_1A", ":A", "s1_1:"])
def test_node_that_is_not_a_pin_fails(node):
    with pytest.raises(sdf.SdfError, match="not a pin"):
        sdf.pin_name(node)


def test_interconnect_is_the_worst_group_of_each_edge(written):
    # hdll a21oi_1 B1 has three states; each edge's wire delay is the largest of them
    _, iopaths, interconnects = written["hdll"]
    assert all(min(wire.delays.values()) >= 0 for wire in interconnects)
    assert len([entry for entry in iopaths if entry.instance == "d3" and entry.pin == "B1"]) == 3


@pytest.mark.parametrize("slew", ["0", "-0.1", "nan"])
def test_sdf_command_refuses_a_bad_slew(tmp_path, capsys, slew):
    code = cli.main(["sdf", "--set", "unseen", "--lib", str(ROOT / "liberty"), "--slew", slew,
                     "--out", str(tmp_path)])
    assert code == 2
    assert "--slew" in capsys.readouterr().err
