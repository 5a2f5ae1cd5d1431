# =============================================================================
# tests/test_characterisation_report.py  characterisation report generator
# =============================================================================
import csv
import json
import re
import shutil
import statistics
from pathlib import Path
from types import SimpleNamespace

import pytest

from faceff.errors import FaceffError
from faceff.library import report
from faceff.library.build import liberty_name

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "signoff"
CELLS    = {"hd": ("inv_1", "clkbuf_8"), "hdll": ("clkbuf_8",)}


def build_report(library, **changes):
    cells = [f"sky130_fd_sc_{library}__{cell}" for cell in CELLS[library]]
    found = {
        "library": library, "corner": "tt",
        "liberty": f"build/lib/sample/{liberty_name(library)}",
        "command": "faceff build --set sample -j 2", "commit": "0123456789ab",
        "ngspice": "45", "seconds": 259.5,
        "runs": {"runs": 600, "hits": 7, "damaged": 0},
        "cells": [{"cell": cell} for cell in cells],
        "arcs_written": 7, "worst_written": None, "left_out": [],
        "left_out_drive": [{"cell": cells[0], "state": "A-Y", "edge": "rise",
                            "key": f"faceff:drive:{cells[0]}/tt/A-Y/rise"}],
    }
    found.update(changes)
    return found


@pytest.fixture
def inputs(tmp_path):
    """(build folder, signoff folders) of copies that a test may change."""
    lib = tmp_path / "lib"
    lib.mkdir()
    for library in CELLS:
        (lib / Path(liberty_name(library)).with_suffix(".json").name).write_text(
            json.dumps(build_report(library)))
    shutil.copytree(FIXTURES, tmp_path / "signoff")
    return lib, {library: tmp_path / "signoff" / library for library in CELLS}


def generate(inputs):
    return report.characterisation_report(*inputs)


def edit_json(path, change):
    found = json.loads(path.read_text())
    change(found)
    path.write_text(json.dumps(found))


def reference_rows(library, cell):
    path = FIXTURES / library / "models" / "reference.tt.csv"
    with path.open(newline="") as stream:
        return [row for row in csv.DictReader(stream)
                if row["cell"] == f"sky130_fd_sc_{library}__{cell}"]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def test_cell_medians_match_an_independent_computation(inputs):
    rows = reference_rows("hd", "clkbuf_8")
    errors = [100 * abs(float(row["own_ps"]) - float(row["kit_ps"])) / float(row["kit_ps"])
              for row in rows]
    signed = [100 * (float(row["own_ps"]) - float(row["kit_ps"])) / float(row["kit_ps"])
              for row in rows]
    expected = (f"| hd | clkbuf_8 | {len(rows)} | {statistics.median(errors):.2f}% | "
                f"{statistics.median(signed):+.2f}% |")
    assert len(rows) == 288
    assert expected in generate(inputs).splitlines()


def test_every_cell_row_takes_the_median_of_the_whole_library(inputs):
    rows = reference_rows("hd", "inv_1") + reference_rows("hd", "clkbuf_8")
    errors = [100 * abs(float(row["own_ps"]) - float(row["kit_ps"])) / float(row["kit_ps"])
              for row in rows]
    lines = generate(inputs).splitlines()
    assert any(line.startswith(f"| hd | every cell | 708 | {statistics.median(errors):.2f}% |")
               for line in lines)


ITEMS = [
    # 3 ps from 100 ps, bound 5 ps: 0.6
    {"name": "a", "table_ps": 103.0, "ngspice_ps": [100.0, 100.0]},
    # 1.6 ps from the nearer 19 ps, bound 2 ps: 0.8, 8.42%
    {"name": "b", "table_ps": 20.6, "ngspice_ps": [19.0, 24.0]},
    # 1 ps from 199 ps, bound 9.95 ps: 0.1005
    {"name": "c", "table_ps": 200.0, "ngspice_ps": [199.0]},
    {"name": "capacitance"},
]


@pytest.mark.parametrize("items", [ITEMS, ITEMS[::-1]])
def test_worst_arcs_item_in_either_order(items):
    name, ratio, pct, ps = report.worst_arcs_item(items, "report.json")
    assert name == "b"
    assert ratio == pytest.approx(0.8)
    assert pct == pytest.approx(100 * 1.6 / 19.0)
    assert ps == pytest.approx(1.6)
    assert report.error_text((name, ratio, pct, ps)) == "8.42% (1.60 ps), 0.800 of the bound"


@pytest.mark.parametrize("table_ps, ngspice_ps, ratio, outside", [
    (105.01, 100.0, 1.002, True),       # 5% of 100 ps
    (104.99, 100.0, 0.998, False),
    (32.01, 30.0, 1.005, True),         # 2 ps, above 5% of 30 ps
    (31.99, 30.0, 0.995, False),
])
def test_worst_arcs_item_at_the_bound(table_ps, ngspice_ps, ratio, outside):
    worst = report.worst_arcs_item([{"name": "x", "table_ps": table_ps,
                                     "ngspice_ps": [ngspice_ps]}], "report.json")
    assert worst[1] == pytest.approx(ratio)
    assert report.error_text(worst).endswith(", outside it") == outside


def test_item_without_ngspice_value_is_the_worst():
    worst = report.worst_arcs_item(ITEMS + [{"name": "z", "table_ps": 50.0, "ngspice_ps": []}],
                                   "report.json")
    assert worst[0] == "z"
    assert report.error_text(worst) == "ngspice gave no value"


def test_wall_time():
    assert report.wall_time(259.5) == "4 min 19.5 s"
    assert report.wall_time(2.2) == "2.2 s"


# -----------------------------------------------------------------------------
# Report text
# -----------------------------------------------------------------------------
def test_report_holds_the_run_and_the_verdicts(inputs):
    text = generate(inputs)
    assert text.startswith("<!-- Generated by faceff ")
    assert text.splitlines()[0].endswith("; do not edit -->")
    assert ("| hd | `faceff build --set sample -j 2` | 0123456789ab | 45 | 4 min 19.5 s | 600 "
            "| 7 | 0 |") in text
    assert "The hd build read 7 of its 607 decks from the cache." in text
    assert "| hd | hd | SIGNOFF PASS | 14 |" in text
    assert "9.50% of 708 entries (bound 25%)" in text
    assert "Every check of each configuration was run." in text


def test_verdict_other_than_pass_is_reported(inputs):
    def fail(found):
        found["verdict"] = "FAIL"
        found["not_run"] = ["faults"]
    edit_json(inputs[1]["hdll"] / "report.json", fail)
    text = generate(inputs)
    assert "| hdll | hdll | SIGNOFF FAIL |" in text
    assert "The checks faults of hdll were not run." in text


def test_left_out_arcs_are_listed_by_name(inputs):
    path = inputs[0] / Path(liberty_name("hd")).with_suffix(".json").name
    path.write_text(json.dumps(build_report("hd", left_out=[
        {"cell": "sky130_fd_sc_hd__clkbuf_8", "state": "A-X",
         "edges": {"rise": {"ratio": 1.2, "pct": 6.0, "ps": 3.1}}}])))
    text = generate(inputs)
    assert "| hd | 7 | 1 | 1 |" in text
    assert "| hd | clkbuf_8 | A-X | rise 6.00% (3.10 ps) |" in text
    assert "| hd | inv_1 | A-Y | rise | `faceff:drive:sky130_fd_sc_hd__inv_1/tt/A-Y/rise` |" in text
    assert "No arc was left out between points." not in text


def test_command_writes_the_report(inputs, tmp_path):
    target = tmp_path / "characterisation.md"
    args = SimpleNamespace(lib=str(inputs[0]), signoff=str(tmp_path / "signoff"),
                           report=str(target), names=["hd", "hdll"])
    assert report.command(args) == 0
    assert target.read_text() == generate(inputs)


def test_command_needs_two_names(inputs, tmp_path):
    args = SimpleNamespace(lib=str(inputs[0]), signoff=str(tmp_path / "signoff"),
                           report=str(tmp_path / "out.md"), names=["hd"])
    with pytest.raises(FaceffError, match="--names"):
        report.command(args)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def test_missing_report_json_fails(inputs):
    path = inputs[1]["hd"] / "report.json"
    path.unlink()
    with pytest.raises(FaceffError, match=re.escape(f"{path} is missing")):
        generate(inputs)


def test_missing_csv_fails(inputs):
    path = inputs[1]["hdll"] / "models" / "reference.tt.csv"
    path.unlink()
    with pytest.raises(FaceffError, match=re.escape(f"{path} is missing")):
        generate(inputs)


@pytest.mark.parametrize("row", [
    "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,44.3",
    "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,44.3,n/a",
    "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,44.3,0",
])
def test_garbled_csv_row_fails(inputs, row):
    path = inputs[1]["hd"] / "models" / "reference.tt.csv"
    lines = path.read_text().splitlines()
    lines[5] = row
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FaceffError, match=re.escape(f"{path}:6: ")):
        generate(inputs)


def test_report_without_arcs_check_fails(inputs):
    path = inputs[1]["hd"] / "report.json"
    edit_json(path, lambda found: found["checks"].pop("arcs"))
    with pytest.raises(FaceffError, match=re.escape(f"{path}: no checks.arcs")):
        generate(inputs)


def test_arcs_item_without_ngspice_values_fails(inputs):
    path = inputs[1]["hd"] / "report.json"
    edit_json(path, lambda found: found["checks"]["arcs"]["items"][1].pop("ngspice_ps"))
    where = re.escape(f"{path}: no checks.arcs.items[")
    with pytest.raises(FaceffError, match=where + ".*ngspice_ps"):
        generate(inputs)


def test_csv_rows_other_than_signoff_count_fail(inputs):
    path = inputs[1]["hd"] / "models" / "reference.tt.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(FaceffError, match=re.escape(f"{path} holds 707 entries")):
        generate(inputs)


def test_built_cell_without_entries_fails(inputs):
    path = inputs[0] / Path(liberty_name("hdll")).with_suffix(".json").name
    found = build_report("hdll")
    found["cells"].append({"cell": "sky130_fd_sc_hdll__inv_1"})
    path.write_text(json.dumps(found))
    with pytest.raises(FaceffError, match="no entry of sky130_fd_sc_hdll__inv_1"):
        generate(inputs)


@pytest.mark.parametrize("field", ["runs", "left_out", "command"])
def test_build_report_without_a_field_fails(inputs, field):
    path = inputs[0] / Path(liberty_name("hd")).with_suffix(".json").name
    found = build_report("hd")
    found.pop(field)
    path.write_text(json.dumps(found))
    with pytest.raises(FaceffError, match=re.escape(f"{path}: no {field}")):
        generate(inputs)


def test_missing_build_report_fails(inputs):
    path = inputs[0] / Path(liberty_name("hdll")).with_suffix(".json").name
    path.unlink()
    with pytest.raises(FaceffError, match=re.escape(f"{path} is missing")):
        generate(inputs)


def test_signoff_folder_of_another_name_fails(inputs):
    folder = inputs[1]["hd"]
    renamed = folder.with_name("hd_full")
    folder.rename(renamed)
    with pytest.raises(FaceffError, match="name is hd, not hd_full"):
        report.characterisation_report(inputs[0], {"hd": renamed, "hdll": inputs[1]["hdll"]})
