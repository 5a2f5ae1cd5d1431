# =============================================================================
# tests/test_verdict.py  closing screen of make report
# =============================================================================
import json

import pytest

from faceff import cli
from faceff.cases import verdict
from faceff.library import build

NAMES = ("hd_full", "hdll_full")


def write_inputs(folder, drop=None, garble=None):
    """A build, three study summaries and two signoff reports of made-up figures."""
    lib, reports, signoff = folder / "lib", folder / "report", folder / "signoff"
    for path in (lib, reports, signoff / NAMES[0], signoff / NAMES[1]):
        path.mkdir(parents=True)
    files = {}
    for library, cells, edges in (("hd", 8, 4), ("hdll", 8, 1)):
        files[lib / build.liberty_name(library).replace(".lib", ".json")] = {
            "cells": [{}] * cells, "arcs_written": 21 if library == "hd" else 29,
            "left_out": [], "left_out_drive": [{}] * edges}
    files[reports / "drive.json"] = {"command": "faceff drive", "commit": "abc", "libraries": [
        {"library": "hd", "written_missed": 0, "worst_written":
         {"pct": -4.08, "ps": 23.55, "ratio": 0.82}},
        {"library": "hdll", "written_missed": 1, "worst_written":
         {"pct": 5.46, "ps": 3.85, "ratio": 1.09}}]}
    files[reports / "paths.json"] = {"command": "faceff paths", "commit": "abc", "libraries": [
        {"library": library, "sinks": 204, "delay_missed": 3, "worst_delay_pct": 12.5,
         "far_sinks": 60, "slew_missed": 7, "worst_slew_pct": -9.25}
        for library in ("hd", "hdll")]}
    files[reports / "sinks.json"] = {"command": "faceff sinks", "commit": "abc", "libraries": [
        {"library": library, "far_sinks": 575, "slew_missed": 0, "worst_slew_pct": 2.14}
        for library in ("hd", "hdll")]}
    files[signoff / NAMES[0] / "report.json"] = {"verdict": "PASS"}
    files[signoff / NAMES[1] / "report.json"] = {"verdict": "FAIL"}
    for path, content in files.items():
        if drop and path.name == drop[0] and path.parent.name == drop[1]:
            continue
        text = json.dumps(content)
        if garble and path.name == garble:
            text = text[:len(text) // 2]
        path.write_text(text)
    return lib, reports, signoff


def test_screen_gives_each_library_and_the_run(tmp_path):
    lib, reports, signoff = write_inputs(tmp_path)
    lines = verdict.screen(lib, reports, signoff, NAMES, [("a", "b")] * 21, 100.0, 100.0 + 754)
    hd = next(line for line in lines if line.startswith("hd "))
    hdll = next(line for line in lines if line.startswith("hdll "))
    assert "-4.08% (23.55 ps, 0.82 of bound), 0 past" in hd and "PASS" in hd
    assert "+5.46% (3.85 ps, 1.09 of bound), 1 past" in hdll and hdll.endswith("FAIL")
    assert "+12.50%, 3 of 204 past" in hd and "-9.25%, 7 of 60 past" in hd
    assert "+2.14%, 0 of 575 past" in hd
    assert hd.split()[1:5] == ["8", "21", "0", "4"]
    assert "pending: 21 rows in signoff/pending, printed above" in lines
    assert lines[-1] == "wall time: 12 min 34 s"


@pytest.mark.parametrize("drop", [("drive.json", "report"), ("sinks.json", "report"),
                                  ("report.json", "hdll_full"),
                                  ("faceff_sky130_fd_sc_hd__tt_025C_1v80.json", "lib")])
def test_missing_input_fails(tmp_path, drop):
    lib, reports, signoff = write_inputs(tmp_path, drop=drop)
    with pytest.raises(verdict.VerdictError, match=f"{drop[0]} is missing"):
        verdict.screen(lib, reports, signoff, NAMES, [], 0.0, 1.0)


def test_garbled_input_fails(tmp_path):
    lib, reports, signoff = write_inputs(tmp_path, garble="paths.json")
    with pytest.raises(verdict.VerdictError, match="paths.json: cannot read"):
        verdict.screen(lib, reports, signoff, NAMES, [], 0.0, 1.0)


def test_summary_without_a_library_fails(tmp_path):
    lib, reports, signoff = write_inputs(tmp_path)
    found = json.loads((reports / "sinks.json").read_text())
    found["libraries"] = found["libraries"][:1]
    (reports / "sinks.json").write_text(json.dumps(found))
    with pytest.raises(verdict.VerdictError, match="sinks.json has no hdll"):
        verdict.screen(lib, reports, signoff, NAMES, [], 0.0, 1.0)


def test_summary_without_a_figure_fails(tmp_path):
    lib, reports, signoff = write_inputs(tmp_path)
    found = json.loads((reports / "paths.json").read_text())
    del found["libraries"][1]["worst_slew_pct"]
    (reports / "paths.json").write_text(json.dumps(found))
    with pytest.raises(verdict.VerdictError, match="paths.json hdll lacks worst_slew_pct"):
        verdict.screen(lib, reports, signoff, NAMES, [], 0.0, 1.0)


def test_command_without_a_start_time_fails(tmp_path, capsys):
    lib, reports, signoff = write_inputs(tmp_path)
    code = cli.main(["verdict", "--lib", str(lib), "--reports", str(reports),
                     "--signoff", str(signoff), "--started", str(tmp_path / "none")])
    assert code == 2
    assert "cannot read a start time" in capsys.readouterr().err


@pytest.mark.parametrize("second, code", [("FAIL", 1), ("ERROR", 1), ("OPEN", 0), ("PASS", 0)])
def test_command_fails_when_signoff_fails(tmp_path, capsys, second, code):
    from types import SimpleNamespace

    lib, reports, signoff = write_inputs(tmp_path)
    (signoff / NAMES[1] / "report.json").write_text(json.dumps({"verdict": second}))
    (tmp_path / "started").write_text("0\n")
    (tmp_path / "pending").write_text("faceff:case3:survey  not built yet: the survey\n")
    args = SimpleNamespace(lib=lib, reports=reports, signoff=signoff, names=",".join(NAMES),
                           pending=tmp_path / "pending", started=tmp_path / "started")
    assert verdict.command(args) == code
    out = capsys.readouterr().out
    assert "pending: 1 rows" in out
    assert ("did not pass hdll_full" in out) == bool(code)
