# =============================================================================
# tests/test_build.py  library build, left-out arcs, runs and closing table
# =============================================================================
import json
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from faceff import cli
from faceff.library import build, characterise, kits, liberty, netlist, pending, spice
from faceff.library.characterise import EDGES, CellResult, PinCapacitance, PinResult, State
from faceff.errors import FaceffError, RunError

ROOT = Path(__file__).resolve().parent.parent


def run_build(tmp_path, *words):
    out = tmp_path / "lib"
    code = cli.main(["build", "--out", str(out), "--build", str(tmp_path / "work"), "-j", "1",
                     *words])
    return code, out


def test_unknown_kit_fails_and_writes_nothing(tmp_path, capsys):
    code, out = run_build(tmp_path, "--library", "nokit", "--cells", "inv_1")
    assert code != 0
    assert "nokit" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_cell_not_in_kit_fails_and_writes_nothing(tmp_path, capsys):
    code, out = run_build(tmp_path, "--library", "hd", "--cells", "notacell_1")
    assert code != 0
    assert "notacell_1" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_failed_ngspice_run_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    def failing(*args, **kwargs):
        raise RunError("sky130_fd_sc_hd__inv_1.maxcap: ngspice exited with 1")

    monkeypatch.setattr(characterise, "characterise_cell", failing)
    code, out = run_build(tmp_path, "--library", "hd", "--cells", "inv_1")
    assert code != 0
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_sample_set_is_the_signoff_sample():
    for library in kits.LIBRARIES:
        listed = tomllib.loads((ROOT / "signoff" / f"{library}.toml").read_text())
        prefix = kits.kit(library).prefix
        assert all(name.startswith(prefix) for name in listed["library"]["cells"])
        cells = tuple(name.removeprefix(prefix) for name in listed["library"]["cells"])
        assert build.SETS["sample"] == cells, library


@pytest.mark.parametrize("library", kits.LIBRARIES)
def test_every_cell_of_every_set_is_in_the_kit(library):
    for name, cells in build.SETS.items():
        for cell in cells:
            assert kits.read_cell(library, kits.CORNERS["tt"], cell).name == cell, name
            assert netlist.ports(library, cell), name
            assert kits.cell_area(library, cell) > 0, name


# -----------------------------------------------------------------------------
# States that miss 5% or 2 ps between points are left out
# -----------------------------------------------------------------------------
def pin_result(ratios, merged_ratio=None):
    states = [State("B1", "Y", (("A1", value),), "negative_unate", when=f"({'' if value else '!'}A1)",
                    sdf_cond=f"A1==1'b{value}") for value in range(len(ratios))]
    slews, loads = [0.01, 0.1, 1.5], [0.001, 0.01, 0.05]
    result = PinResult(pin="B1", states=states, slews=slews, loads=loads)
    for index, ratio in enumerate(ratios):
        for edge in EDGES:
            grid = np.add.outer(np.array(slews), np.array(loads)) + 0.01 * (index + 1)
            result.delay[(index, edge)] = grid
            result.transition[(index, edge)] = grid * 2
            result.error[(index, edge)] = (ratio if edge == "rise" else 0.1, 5.0 * ratio, 1.0)
    if merged_ratio is not None:
        for edge in EDGES:
            result.error[("negative_unate", edge)] = (merged_ratio, 5.0 * merged_ratio, 1.0)
    return CellResult(cell="sky130_fd_sc_hdll__test_1", max_capacitance=0.05, capacitance={},
                      pins=[result])


def test_hdll_state_just_past_the_bound_is_left_out():
    left_out = []
    groups = build.timing_groups("hdll", pin_result([1.001, 0.999]), "Y", left_out)
    assert [group.when for group in groups] == ["(A1)"]
    assert [(cell, label) for cell, label, _ in left_out] == [("sky130_fd_sc_hdll__test_1", "B1-Y@A10")]


def test_hd_group_with_one_state_past_the_bound_is_left_out_whole():
    left_out = []
    assert build.timing_groups("hd", pin_result([0.999, 1.001]), "Y", left_out) == []
    assert [label for _, label, _ in left_out] == ["B1-Y@A11"]
    kept = build.timing_groups("hd", pin_result([0.999, 0.998]), "Y", [])
    assert len(kept) == 1 and kept[0].when is None


def test_hd_group_whose_merged_table_misses_is_left_out():
    left_out = []
    assert build.timing_groups("hd", pin_result([0.5, 0.5], merged_ratio=1.001), "Y", left_out) == []
    assert [label for _, label, _ in left_out] == ["B1-Y@slowest_negative_unate"]
    assert len(build.timing_groups("hd", pin_result([0.5, 0.5], merged_ratio=0.999), "Y", [])) == 1


# -----------------------------------------------------------------------------
# Stand-ins for the runner and the characterisation
# -----------------------------------------------------------------------------
class StubRunner:
    """Runner without ngspice; a deck that reaches it fails the test."""

    def __init__(self, build_folder, jobs=1, progress=True):
        self.build = Path(build_folder).resolve()
        self.jobs = jobs
        self.counts = {"hits": 0, "runs": 0, "damaged": 0}
        self.closed = False

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        self.closed = True

    def run(self, deck):
        raise AssertionError(f"ngspice run of {deck.name}")

    def run_all(self, decks, label=""):
        raise AssertionError(f"ngspice runs of {label}")


def made_up_result(setup, ratio=0.5):
    """Tables and errors of every state of a cell, with no simulation."""
    slews, loads = [0.01, 0.1, 1.5], [0.001, 0.01, 0.05]
    pins = []
    for pin in dict.fromkeys(state.pin for state in setup.states):
        states = [state for state in setup.states if state.pin == pin]
        result = PinResult(pin=pin, states=states, slews=slews, loads=loads)
        for index in range(len(states)):
            for edge in EDGES:
                grid = np.add.outer(np.array(slews), np.array(loads)) + 0.01 * (index + 1)
                result.delay[(index, edge)] = grid
                result.transition[(index, edge)] = grid * 2
                result.error[(index, edge)] = (ratio, 5.0 * ratio, 2.0 * ratio)
        pins.append(result)
    capacitance = {name: PinCapacitance(states={"made_up": {"rise": 0.002, "fall": 0.0021}})
                   for name in setup.inputs}
    return CellResult(cell=setup.cell, max_capacitance=0.1, capacitance=capacitance, pins=pins)


# -----------------------------------------------------------------------------
# Input pin capacitance of the written cell
# -----------------------------------------------------------------------------
def test_written_pins_keep_rise_and_fall_apart_and_give_their_mean(tmp_path):
    prepared = build.library_setup("hd", "tt", ["nand2_1"], tmp_path / "netlists")
    (cell, kit_cell, setup), = prepared.cells

    # rise is the greater on A and fall on B, each the largest of two states
    capacitance = {
        "A": PinCapacitance(states={"s0": {"rise": 0.0021, "fall": 0.0013},
                                    "s1": {"rise": 0.0015, "fall": 0.0017}}),
        "B": PinCapacitance(states={"s0": {"rise": 0.0016, "fall": 0.0024},
                                    "s1": {"rise": 0.0012, "fall": 0.0019}}),
    }
    expected = {"A": (0.0021, 0.0017, 0.0019), "B": (0.0016, 0.0024, 0.002)}
    result = CellResult(cell=setup.cell, max_capacitance=0.1, capacitance=capacitance, pins=[])
    made = build.liberty_cell("hd", prepared.corner, cell, kit_cell, setup, result, [])

    path = tmp_path / "cell.lib"
    liberty.write_liberty(liberty.Library(name="faceff_test", header=prepared.corner.header,
                                          cells=[made], comment="faceff test"), path)
    (written,) = liberty.read_liberty(path).cells
    for pins in (made.pins, written.pins):
        figures = {pin.name: (pin.rise_capacitance, pin.fall_capacitance, pin.capacitance)
                   for pin in pins if pin.direction == "input"}
        assert figures.keys() == expected.keys()
        for name, values in expected.items():
            assert figures[name] == pytest.approx(values, rel=1e-6), name


# -----------------------------------------------------------------------------
# Runs of each library
# -----------------------------------------------------------------------------
def test_report_counts_the_runs_of_its_own_library(tmp_path, monkeypatch):
    added = {"hd": {"hits": 1, "runs": 3, "damaged": 1}, "hdll": {"hits": 2, "runs": 5, "damaged": 0}}

    def characterise_cell(setup, runner, merged):
        for key, value in added[setup.corner.library].items():
            runner.counts[key] += value
        return made_up_result(setup)

    monkeypatch.setattr(characterise, "characterise_cell", characterise_cell)
    monkeypatch.setattr(spice, "ngspice_version", lambda: "45")
    runner = StubRunner(tmp_path / "work")
    runner.counts.update(hits=10, runs=20, damaged=2)
    reports = {}
    for library in ("hd", "hdll"):
        prepared = build.library_setup(library, "tt", ["inv_1"], runner.build / "netlists" / library)
        reports[library] = build.build_library(prepared, tmp_path / "lib", runner)
    assert reports["hd"]["runs"] == added["hd"]
    assert reports["hdll"]["runs"] == added["hdll"]
    written = json.loads((tmp_path / "lib" / "faceff_sky130_fd_sc_hdll__tt_025C_1v80.json").read_text())
    assert written["runs"] == added["hdll"]
    assert written["arcs_written"] == 1 and written["left_out"] == []


@pytest.mark.parametrize("library", kits.LIBRARIES)
def test_report_gives_percent_and_ps_of_a_left_out_arc(tmp_path, monkeypatch, library):
    # percent and ps differ on each edge, and from one edge to the other
    misses = {"rise": (1.25, 6.25, 2.5), "fall": (1.1, 5.5, 4.4)}

    def characterise_cell(setup, runner, merged):
        result = made_up_result(setup)
        for edge, error in misses.items():
            result.pins[0].error[(0, edge)] = error
        return result

    monkeypatch.setattr(characterise, "characterise_cell", characterise_cell)
    monkeypatch.setattr(spice, "ngspice_version", lambda: "45")
    runner = StubRunner(tmp_path / "work")
    prepared = build.library_setup(library, "tt", ["inv_1"], runner.build / "netlists")
    report = build.build_library(prepared, tmp_path / "lib", runner)
    path = Path(report["liberty"]).with_suffix(".json")
    written = json.loads(path.read_text())

    edges = {edge: {"ratio": ratio, "pct": pct, "ps": ps}
             for edge, (ratio, pct, ps) in misses.items()}
    cell = f"sky130_fd_sc_{library}__inv_1"
    assert written["left_out"] == [{"cell": cell, "state": "A-Y", "edges": edges}]
    assert written["cells"][0]["pins"][0]["states"][0]["worst_midpoint"] == edges
    assert build.summary([written])[-1] == (
        f"left out: {library} {cell} A-Y misses 5% or 2 ps between points "
        "(rise 6.25% 2.50 ps, fall 5.50% 4.40 ps)")


# -----------------------------------------------------------------------------
# Arcs left out for the driver gate on RC nets
# -----------------------------------------------------------------------------
def drive_build(tmp_path, monkeypatch, library, cell, drive_out):
    monkeypatch.setattr(characterise, "characterise_cell",
                        lambda setup, runner, merged: made_up_result(setup))
    monkeypatch.setattr(spice, "ngspice_version", lambda: "45")
    runner = StubRunner(tmp_path / "work")
    prepared = build.library_setup(library, "tt", [cell], runner.build / "netlists")
    report = build.build_library(prepared, tmp_path / "lib", runner, drive_out)
    path = Path(report["liberty"])
    written = liberty.read_liberty(path).cells[0]
    every = liberty.read_liberty(path.parent / build.EVERY_ARC / path.name).cells[0]
    return report, written, every


def timings(cell):
    return [timing for pin in cell.pins for timing in pin.timings]


@pytest.mark.parametrize("library", kits.LIBRARIES)
@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_drive_row_leaves_one_edge_out_of_the_written_liberty(tmp_path, monkeypatch, library,
                                                              edge, other):
    cell = f"sky130_fd_sc_{library}__inv_1"
    report, written, every = drive_build(tmp_path, monkeypatch, library, "inv_1",
                                         {(cell, "tt", "A-Y", edge)})
    (kept,) = timings(written)
    assert getattr(kept, f"cell_{edge}") is None and getattr(kept, f"{edge}_transition") is None
    assert getattr(kept, f"cell_{other}") is not None
    assert getattr(kept, f"{other}_transition") is not None
    (whole,) = timings(every)
    assert whole.cell_rise is not None and whole.cell_fall is not None
    key = f"faceff:drive:{cell}/tt/A-Y/{edge}"
    assert report["left_out_drive"] == [{"cell": cell, "state": "A-Y", "edge": edge, "key": key}]
    assert report["worst_written"]["edge"] == other
    assert build.summary([report])[-1] == (f"left out: {library} {cell} A-Y {edge} misses the "
                                           f"driver gate on RC nets ({key})")


def test_drive_rows_of_both_edges_leave_the_group_out(tmp_path, monkeypatch):
    cell = "sky130_fd_sc_hd__nand2_1"
    report, written, every = drive_build(
        tmp_path, monkeypatch, "hd", "nand2_1",
        {(cell, "tt", "A-Y@B1", "rise"), (cell, "tt", "A-Y@B1", "fall")})
    assert [timing.related_pin for timing in timings(written)] == ["B"]
    assert sorted(timing.related_pin for timing in timings(every)) == ["A", "B"]
    assert len(report["left_out_drive"]) == 2 and report["arcs_written"] == 1


def test_drive_row_of_an_hdll_state_leaves_that_state_alone_out(tmp_path, monkeypatch):
    cell = "sky130_fd_sc_hdll__a21oi_1"
    _, written, every = drive_build(tmp_path, monkeypatch, "hdll", "a21oi_1",
                                    {(cell, "tt", "B1-Y@A10A21", "fall")})
    changed = [timing for timing in timings(written) if timing.cell_fall is None]
    assert [(timing.related_pin, timing.when) for timing in changed] == [("B1", "(!A1&A2)")]
    assert all(timing.cell_fall is not None for timing in timings(every))
    assert len(timings(written)) == len(timings(every)) == 5


@pytest.mark.parametrize("row", [("sky130_fd_sc_hd__inv_1", "tt", "B-Y", "rise"),
                                 ("sky130_fd_sc_hd__inv_1", "tt", "A-Y@A1", "fall")])
def test_drive_row_that_the_build_does_not_write_fails(tmp_path, monkeypatch, row):
    with pytest.raises(FaceffError, match=r"does not write: faceff:drive:sky130_fd_sc_hd__inv_1"):
        drive_build(tmp_path, monkeypatch, "hd", "inv_1", {row})


def test_drive_rows_of_other_cells_and_corners_are_not_this_build(tmp_path, monkeypatch):
    report, written, every = drive_build(
        tmp_path, monkeypatch, "hd", "inv_1",
        {("sky130_fd_sc_hd__nand2_1", "tt", "A-Y@B1", "rise"),
         ("sky130_fd_sc_hd__inv_1", "ss_n40C_1v44", "A-Y", "rise")})
    assert report["left_out_drive"] == [] and timings(written) == timings(every)


# -----------------------------------------------------------------------------
# Closing table
# -----------------------------------------------------------------------------
def library_report(library, cell_result):
    left_out, written = [], []
    build.timing_groups(library, cell_result, "Y", left_out, written)
    return {"library": library, "cells": [cell_result.cell], **build.arc_report(written, left_out),
            "left_out_drive": []}


def table_row(lines, library):
    rows = [line.split("  ") for line in lines if line.startswith(library + " ")]
    assert len(rows) == 1
    return [word.strip() for word in rows[0] if word.strip()]


@pytest.mark.parametrize("worst", [0, 1])
def test_table_gives_the_written_arc_of_greatest_ratio(worst):
    cell_result = pin_result([0.5, 0.5, 1.5])
    other = 1 - worst
    errors = cell_result.pins[0].error

    # the greatest percent and the greatest ps belong to other entries
    errors[(worst, "rise")] = (0.9, 1.0, 0.2)
    errors[(worst, "fall")] = (0.3, 4.0, 0.1)
    errors[(other, "rise")] = (0.6, 2.0, 1.9)
    errors[(other, "fall")] = (0.2, 0.5, 0.3)
    errors[(2, "rise")] = (1.5, 7.5, 3.0)
    report = library_report("hdll", cell_result)
    assert report["arcs_written"] == 2
    assert report["worst_written"] == {"cell": "sky130_fd_sc_hdll__test_1",
                                       "state": f"B1-Y@A1{worst}", "edge": "rise",
                                       "ratio": 0.9, "pct": 1.0, "ps": 0.2}

    lines = build.summary([report])
    assert table_row(lines, "hdll") == ["hdll", "1", "2", "1", "0", "0.900", "1.00", "0.20",
                                        f"sky130_fd_sc_hdll__test_1 B1-Y@A1{worst} rise"]
    assert lines[-1] == ("left out: hdll sky130_fd_sc_hdll__test_1 B1-Y@A12 misses 5% or 2 ps "
                         "between points (rise 7.50% 3.00 ps)")


@pytest.mark.parametrize("merged_first", [True, False])
def test_table_weighs_the_merged_surface_of_an_hd_group(merged_first):
    high, low = (0.8, 4.0, 1.6), (0.4, 2.0, 0.8)
    cell_result = pin_result([0.1, 0.1], merged_ratio=0.1)
    errors = cell_result.pins[0].error
    errors[("negative_unate", "fall")] = high if merged_first else low
    errors[(1, "fall")] = low if merged_first else high
    report = library_report("hd", cell_result)
    assert report["arcs_written"] == 1 and report["left_out"] == []
    assert report["worst_written"] == {"cell": "sky130_fd_sc_hdll__test_1",
                                       "state": "B1-Y@slowest_negative_unate", "edge": "fall",
                                       "ratio": 0.8, "pct": 4.0, "ps": 1.6}
    assert table_row(build.summary([report]), "hd")[5:8] == ["0.800", "4.00", "1.60"]


def test_table_of_a_library_with_no_written_arc():
    report = library_report("hdll", pin_result([1.2]))
    assert report["arcs_written"] == 0 and report["worst_written"] is None
    assert table_row(build.summary([report]), "hdll") == ["hdll", "1", "0", "1", "0", "-", "-", "-",
                                                          "-"]


# -----------------------------------------------------------------------------
# Three-state arcs of ebufn_2
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("library", kits.LIBRARIES)
def test_ebufn_states_are_the_a_arc_and_four_single_edge_control_arcs(library, tmp_path):
    prepared = build.library_setup(library, "tt", ["ebufn_2"], tmp_path / "netlists")
    (_, _, setup), = prepared.cells
    found = [(state.label, state.timing_type, state.sense, state.edges, state.when)
             for state in setup.states]
    assert found == [
        ("A-Z@TE_B0", "combinational", "positive_unate", EDGES, "(!TE_B)"),
        ("TE_B-Z@A1_enable_rise", "three_state_enable_rise", "negative_unate", ("rise",), "(A)"),
        ("TE_B-Z@A0_enable_fall", "three_state_enable_fall", "negative_unate", ("fall",), "(!A)"),
        ("TE_B-Z@A0_disable_rise", "three_state_disable_rise", "positive_unate", ("rise",), "(!A)"),
        ("TE_B-Z@A1_disable_fall", "three_state_disable_fall", "positive_unate", ("fall",), "(A)"),
    ]
    assert all(pending.KEY.fullmatch(f"ebufn_2/tt/{state.label}") for state in setup.states)


# every state and edge has its own offset, so a swapped edge, state or type shows
OFFSETS = {("A-Z@TE_B0", "rise"): 0.001, ("A-Z@TE_B0", "fall"): 0.002,
           ("TE_B-Z@A1_enable_rise", "rise"): 0.003, ("TE_B-Z@A0_enable_fall", "fall"): 0.004,
           ("TE_B-Z@A0_disable_rise", "rise"): 0.005, ("TE_B-Z@A1_disable_fall", "fall"): 0.006}


def ebufn_result(setup, errors=None):
    """Made-up ebufn_2 result; a transition is its delay plus 0.1."""
    slews, loads = [0.01, 0.1, 1.5], [0.001, 0.01, 0.05]
    base = np.add.outer(np.array(slews), np.array(loads))
    pins = []
    for pin in dict.fromkeys(state.pin for state in setup.states):
        states = [state for state in setup.states if state.pin == pin]
        result = PinResult(pin=pin, states=states, slews=slews, loads=loads)
        for index, state in enumerate(states):
            for edge in state.edges:
                result.delay[(index, edge)] = base + OFFSETS[(state.label, edge)]
                if state.kind != "disable":
                    result.transition[(index, edge)] = base + OFFSETS[(state.label, edge)] + 0.1
                result.error[(index, edge)] = (errors or {}).get((state.label, edge),
                                                                 (0.5, 2.5, 1.0))
        pins.append(result)
    capacitance = {name: PinCapacitance(states={"made_up": {"rise": 0.002, "fall": 0.0021}})
                   for name in setup.inputs}
    output = PinCapacitance(states={"Z@A1TE_B1": {"rise": 0.0031, "fall": 0.0027},
                                    "Z@A0TE_B1": {"rise": 0.0024, "fall": 0.0029}})
    return CellResult(cell=setup.cell, max_capacitance=0.1, capacitance=capacitance, pins=pins,
                      output_capacitance={"Z": output})


def written_ebufn(library, folder, errors=None):
    prepared = build.library_setup(library, "tt", ["ebufn_2"], folder / "netlists")
    (cell, kit_cell, setup), = prepared.cells
    left_out = []
    made = build.liberty_cell(library, prepared.corner, cell, kit_cell, setup,
                              ebufn_result(setup, errors), left_out)
    path = folder / f"{library}.lib"
    liberty.write_liberty(liberty.Library(name=f"faceff_{library}_ebufn",
                                          header=prepared.corner.header, cells=[made],
                                          comment="faceff test"), path)
    return path, left_out


def described(timing):
    """Each table of a group as the state and edge whose offset it carries, or a scalar."""
    tables = {}
    for name, table in timing.tables().items():
        if isinstance(table, liberty.Scalar):
            tables[name] = f"scalar {table.value}"
            continue
        offset = table.values[0][0] - 0.011 - (0.1 if name.endswith("transition") else 0.0)
        (key,) = [key for key, value in OFFSETS.items() if abs(value - offset) < 1e-6]
        tables[name] = "/".join(key)
    return (timing.related_pin, timing.timing_type, timing.timing_sense, timing.when,
            timing.sdf_cond, tables)


# the A arc keeps the kit's sdf_cond text, which names TEB
HDLL_GROUPS = [
    ("A", "combinational", "positive_unate", "(!TE_B)", "TEB==1'b0",
     {"cell_rise": "A-Z@TE_B0/rise", "rise_transition": "A-Z@TE_B0/rise",
      "cell_fall": "A-Z@TE_B0/fall", "fall_transition": "A-Z@TE_B0/fall"}),
    ("TE_B", "three_state_enable_rise", "negative_unate", "(A)", "A==1'b1",
     {"cell_rise": "TE_B-Z@A1_enable_rise/rise", "rise_transition": "TE_B-Z@A1_enable_rise/rise"}),
    ("TE_B", "three_state_enable_fall", "negative_unate", "(!A)", "A==1'b0",
     {"cell_fall": "TE_B-Z@A0_enable_fall/fall", "fall_transition": "TE_B-Z@A0_enable_fall/fall"}),
    ("TE_B", "three_state_disable_rise", "positive_unate", "(!A)", "A==1'b0",
     {"cell_rise": "TE_B-Z@A0_disable_rise/rise", "rise_transition": "scalar 0.0"}),
    ("TE_B", "three_state_disable_fall", "positive_unate", "(A)", "A==1'b1",
     {"cell_fall": "TE_B-Z@A1_disable_fall/fall", "fall_transition": "scalar 0.0"}),
]
HD_GROUPS = [
    ("A", "combinational", "positive_unate", None, None,
     {"cell_rise": "A-Z@TE_B0/rise", "rise_transition": "A-Z@TE_B0/rise",
      "cell_fall": "A-Z@TE_B0/fall", "fall_transition": "A-Z@TE_B0/fall"}),
    ("TE_B", "three_state_enable", "negative_unate", None, None,
     {"cell_rise": "TE_B-Z@A1_enable_rise/rise", "rise_transition": "TE_B-Z@A1_enable_rise/rise",
      "cell_fall": "TE_B-Z@A0_enable_fall/fall", "fall_transition": "TE_B-Z@A0_enable_fall/fall"}),
    ("TE_B", "three_state_disable", "positive_unate", None, None,
     {"cell_rise": "TE_B-Z@A0_disable_rise/rise", "rise_transition": "scalar 0.0",
      "cell_fall": "TE_B-Z@A1_disable_fall/fall", "fall_transition": "scalar 0.0"}),
]


@pytest.mark.parametrize("library, groups", [("hdll", HDLL_GROUPS), ("hd", HD_GROUPS)])
def test_ebufn_groups_in_the_kit_style(tmp_path, library, groups):
    path, left_out = written_ebufn(library, tmp_path)
    assert left_out == []
    (cell,) = liberty.read_liberty(path).cells
    z = {pin.name: pin for pin in cell.pins}["Z"]
    assert [described(timing) for timing in z.timings] == groups

    # largest rise 3.1 fF and largest fall 2.9 fF, from different A states
    assert z.three_state == "(TE_B)"
    assert z.capacitance == pytest.approx(0.0030)
    assert z.rise_capacitance is None and z.fall_capacitance is None


def test_three_state_output_without_its_capacitance_fails(tmp_path):
    prepared = build.library_setup("hd", "tt", ["ebufn_2"], tmp_path / "netlists")
    (cell, kit_cell, setup), = prepared.cells
    result = ebufn_result(setup)
    result.output_capacitance = {}
    with pytest.raises(FaceffError, match="three-state output Z has no capacitance"):
        build.liberty_cell("hd", prepared.corner, cell, kit_cell, setup, result, [])


@pytest.mark.parametrize("library, label, kept", [
    ("hdll", "TE_B-Z@A1_disable_fall", ["combinational", "three_state_enable_rise",
                                        "three_state_enable_fall", "three_state_disable_rise"]),
    ("hdll", "TE_B-Z@A0_enable_fall", ["combinational", "three_state_enable_rise",
                                       "three_state_disable_rise", "three_state_disable_fall"]),
    ("hd", "TE_B-Z@A1_disable_fall", ["combinational", "three_state_enable"]),
    ("hd", "TE_B-Z@A0_enable_fall", ["combinational", "three_state_disable"]),
])
def test_three_state_state_just_past_the_bound_is_left_out(tmp_path, library, label, kept):
    edge = "fall"
    errors = {(label, edge): (1.001, 5.005, 2.0),
              ("TE_B-Z@A1_enable_rise", "rise"): (0.999, 4.995, 1.9)}
    path, left_out = written_ebufn(library, tmp_path, errors)
    assert [(item[1], item[2]) for item in left_out] == [(label, {edge: (1.001, 5.005, 2.0)})]
    assert pending.KEY.fullmatch(f"ebufn_2/tt/{label}")
    (cell,) = liberty.read_liberty(path).cells
    z = {pin.name: pin for pin in cell.pins}["Z"]
    assert [timing.timing_type for timing in z.timings] == kept


@pytest.mark.parametrize("library", kits.LIBRARIES)
def test_report_of_a_three_state_cell_gives_each_state_its_own_edge(tmp_path, library):
    prepared = build.library_setup(library, "tt", ["ebufn_2"], tmp_path / "netlists")
    (cell, kit_cell, setup), = prepared.cells
    result = ebufn_result(setup, {("TE_B-Z@A0_disable_rise", "rise"): (0.9, 4.5, 1.5)})
    report = build.cell_report(result)
    states = {state["state"]: state for pin in report["pins"] for state in pin["states"]}
    assert set(states["TE_B-Z@A0_disable_rise"]["worst_midpoint"]) == {"rise"}
    assert set(states["A-Z@TE_B0"]["worst_midpoint"]) == {"rise", "fall"}
    assert states["TE_B-Z@A1_enable_rise"]["timing_type"] == "three_state_enable_rise"
    assert report["output_capacitance"]["Z"]["mean"] == pytest.approx(0.0030)

    written, left_out = [], []
    build.timing_groups(library, result, "Z", left_out, written)
    worst = build.arc_report(written, left_out)["worst_written"]
    expected = "TE_B-Z@A0_disable_rise" if library == "hdll" else "TE_B-Z@three_state_disable"
    assert (worst["state"], worst["edge"], worst["ratio"]) == (expected, "rise", 0.9)


@pytest.mark.parametrize("library", kits.LIBRARIES)
def test_opensta_reads_a_written_ebufn_library_without_warning(tmp_path, library):
    path, _ = written_ebufn(library, tmp_path)
    netlist = tmp_path / "top.v"
    cell = kits.kit(library).full_name("ebufn_2")
    netlist.write_text(
        "module top (a, en_b, z);\n"
        "  input a, en_b;\n"
        "  output z;\n"
        f"  {cell} u1 (.A(a), .TE_B(en_b), .Z(z));\n"
        "endmodule\n")
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {path}\n"
        f"read_verilog {netlist}\n"
        "link_design top\n"
        "set_input_transition 0.1 [all_inputs]\n"
        "set_load 0.01 [get_ports z]\n"
        "report_dcalc -from u1/TE_B -to u1/Z -digits 6\n"
        "exit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Warning" not in log and "Error" not in log, log

    # 0.1 ns and 13 fF (the load and Z's own 3 fF) give each state's offset plus 0.113
    types = {line.split(":")[1].strip() for line in log.splitlines()
             if line.startswith("Arc type:")}
    delays = sorted(float(line.split("=")[1]) for line in log.splitlines()
                    if line.startswith("Delay ="))
    assert types == {"tristate enable", "tristate disable"}, log
    assert delays == pytest.approx([0.116, 0.117, 0.118, 0.119], abs=1e-6), log
    assert log.count("Table value constant = 0.000000") == 2, log


@pytest.mark.parametrize("order", [0, 1])
def test_hd_three_state_group_takes_the_slowest_of_states_sharing_an_edge(order):
    # two made-up disable_fall states, each the slower at two of the four entries
    states = [State("TE_B", "Z", (("A", 1), ("B", value)), "positive_unate",
                    timing_type="three_state_disable_fall") for value in (0, 1)]
    delays = [np.array([[0.30, 0.40], [0.60, 0.90]]), np.array([[0.25, 0.45], [0.65, 0.85]])]
    if order:
        states.reverse()
        delays.reverse()
    result = PinResult(pin="TE_B", states=states, slews=[0.1, 0.5], loads=[0.002, 0.02])
    for index, delay in enumerate(delays):
        result.delay[(index, "fall")] = delay
        result.error[(index, "fall")] = (0.5, 2.5, 1.0)
    result.error[("three_state_disable_positive_unate", "fall")] = (0.7, 3.5, 1.4)
    cell = CellResult(cell="sky130_fd_sc_hd__test_1", max_capacitance=0.05, capacitance={},
                      pins=[result])
    written = []
    (group,) = build.timing_groups("hd", cell, "Z", [], written)
    assert group.timing_type == "three_state_disable" and group.when is None
    assert group.cell_fall.values == ((0.30, 0.45), (0.65, 0.90))
    assert group.fall_transition == liberty.Scalar(0.0)
    assert group.cell_rise is None
    assert written == [("sky130_fd_sc_hd__test_1", "TE_B-Z@three_state_disable",
                        {"fall": (0.7, 3.5, 1.4)})]


@pytest.mark.parametrize("library", kits.LIBRARIES)
def test_liberty_name_is_the_file_the_build_writes(library):
    _, corner = build.corner_of(library, "tt")
    assert build.liberty_name(library) == build.library_name(corner.header) + ".lib"
