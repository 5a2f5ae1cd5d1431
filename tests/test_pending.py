# =============================================================================
# tests/test_pending.py  pending list and sign-off configurations
# =============================================================================
import json
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from faceff import pending
from faceff.errors import FaceffError

ROOT = Path(__file__).resolve().parent.parent


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def test_project_pending_list_reads_and_holds_no_gate():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert rows
    assert pending.gate_rows(rows) == []


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(FaceffError, match="key and a reason"):
        pending.read(write(tmp_path, "faceff:case1:driver\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(FaceffError, match="missing"):
        pending.read(tmp_path / "pending")


def test_key_listed_twice_fails(tmp_path):
    with pytest.raises(FaceffError, match="twice"):
        pending.read(write(tmp_path, "a:b  one\na:b  two\n"))


# -----------------------------------------------------------------------------
# Gates may not be pending
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("key", [
    "hd:arcs", "hdll:arcs:sky130_fd_sc_hdll__inv_1/tt/delay/A-Y/rise", "hd:reference",
    "faceff:drive_accuracy:a21oi_1", "faceff:path_accuracy", "faceff:far_end_slew",
    "faceff:regress_accuracy:hd"])
def test_gate_keys_are_refused(key):
    assert pending.gate_rows([(key, "reason")]) == [key]


@pytest.mark.parametrize("key", ["hd:liberty:sky130_fd_sc_hd__o21ai_4/tt/present",
                                 "faceff:case1:driver", "faceff:cells:xor2_2"])
def test_other_keys_are_allowed(key):
    assert pending.gate_rows([(key, "reason")]) == []


# -----------------------------------------------------------------------------
# Left-out arcs must be listed
# -----------------------------------------------------------------------------
def build_report(tmp_path, left_out):
    folder = tmp_path / "build" / "lib" / "sample"
    folder.mkdir(parents=True)
    report = {"corner": "tt", "left_out": left_out}
    (folder / "lib.json").write_text(json.dumps(report))
    return tmp_path / "build"


def test_left_out_state_without_row_fails(tmp_path, capsys):
    build = build_report(tmp_path, [{"cell": "sky130_fd_sc_hd__a21oi_1", "state": "B1-Y@A11A20",
                                     "edges": {"rise": {"pct": 6.1, "ps": 9.0}}}])
    listed = write(tmp_path, "faceff:case1:driver  not built yet\n")
    assert pending.command(SimpleNamespace(pending=listed, build=build)) == 1
    assert "sky130_fd_sc_hd__a21oi_1/tt/B1-Y@A11A20" in capsys.readouterr().err


def test_left_out_state_with_row_passes(tmp_path):
    build = build_report(tmp_path, [{"cell": "sky130_fd_sc_hd__a21oi_1", "state": "B1-Y@A11A20",
                                     "edges": {"rise": {"pct": 6.1, "ps": 9.0}}}])
    listed = write(tmp_path, "sky130_fd_sc_hd__a21oi_1/tt/B1-Y@A11A20  misses 6.1% between points\n")
    assert pending.command(SimpleNamespace(pending=listed, build=build)) == 0


def test_garbled_build_report_fails(tmp_path):
    folder = tmp_path / "build" / "lib" / "sample"
    folder.mkdir(parents=True)
    (folder / "lib.json").write_text("{")
    listed = write(tmp_path, "faceff:case1:driver  not built yet\n")
    assert pending.command(SimpleNamespace(pending=listed, build=tmp_path / "build")) == 1


# -----------------------------------------------------------------------------
# Bounds come only from the locked limits
# -----------------------------------------------------------------------------
def all_keys(table, prefix=""):
    for key, value in table.items():
        yield prefix + key
        if isinstance(value, dict):
            yield from all_keys(value, prefix + key + ".")


def widens(text, name):
    table = tomllib.loads(text)
    if any(key.endswith("wider") or ".wider." in key for key in all_keys(table)):
        return True
    return "limits" in table and not name.endswith(".limits.toml")


@pytest.mark.parametrize("config", sorted((ROOT / "signoff").glob("*.toml")), ids=lambda p: p.name)
def test_no_configuration_widens_a_bound(config):
    assert not widens(config.read_text(), config.name)


@pytest.mark.parametrize("text", ['[models]\nwider = {slew = {factor = 2, reason = "x"}}\n',
                                  '[limits]\narc_error_pct = 5\n'])
def test_widening_is_seen(text):
    assert widens(text, "hd.toml")
