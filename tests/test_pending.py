# =============================================================================
# tests/test_pending.py  pending list and sign-off configurations
# =============================================================================
import json
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from faceff import cli
from faceff.library import pending
from faceff.library.characterise import State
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


def test_key_listed_twice_fails_naming_both_lines(tmp_path):
    listed = write(tmp_path, "a:b  one\n# note\nc:d  three\na:b  two\n")
    with pytest.raises(FaceffError, match=r"pending:4: key a:b is listed twice, on lines 1 and 4"):
        pending.read(listed)


@pytest.mark.parametrize("data, number", [(b"a:b  caf\xe9\n", 1),
                                          (b"a:b  one\n\n\xff\xfe:d  two\n", 3),
                                          (b"a:b  one\nc:d  two \xe2\x82\n", 2)])
def test_list_that_is_not_utf8_fails_naming_its_line(tmp_path, data, number):
    listed = tmp_path / "pending"
    listed.write_bytes(data)
    with pytest.raises(FaceffError, match=rf"pending:{number}: not UTF-8 text"):
        pending.read(listed)


@pytest.mark.parametrize("command", ["pending", "build"])
def test_list_that_is_not_utf8_is_one_line_from_the_command_line(tmp_path, capsys, command):
    listed = tmp_path / "pending"
    listed.write_bytes(b"faceff:case1:driver  not built yet\nhd:liberty:x  caf\xe9\n")
    build = build_report(tmp_path, [])
    words = ["--pending", str(listed), "--build", str(build)]
    if command == "build":
        words += ["--cells", "inv_1", "--out", str(tmp_path / "lib")]
    assert cli.main([command, *words]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"faceff: {listed}:2: not UTF-8 text")
    assert not (tmp_path / "lib").exists()


# -----------------------------------------------------------------------------
# Key grammar
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("key", [
    "hd", "hd:", "hd::arcs", "hd;arcs", "HD:ARCS", "Hd:arcs", "hd:Arcs", "hd:arcs:",
    "hd:arcs:a:b", "hd:*", "sky130_fd_sc_hd__inv_1/tt", "sky130_fd_sc_hd__inv_1/tt/*",
    "sky130_fd_sc_hd__inv_1/tt/A-Y/rise"])
def test_malformed_key_fails_naming_its_line(tmp_path, key):
    with pytest.raises(FaceffError, match=r"pending:2: malformed key"):
        pending.read(write(tmp_path, f"faceff:case1:driver  not built yet\n{key}  reason\n"))


@pytest.mark.parametrize("key", [
    "hd:liberty:sky130_fd_sc_hd__o21ai_4/tt/present", "hdll:liberty:tt/present", "*:liberty:*",
    "hd-dense:liberty:sky130_fd_sc_hd__inv_1/tt/present", "hd_full:goals:area_um2",
    "faceff:corners:ss_n40C_1v44", "sky130_fd_sc_hd__inv_1/tt/A-Y",
    "sky130_fd_sc_hd__a21oi_1/tt/B1-Y@slowest_negative_unate"])
def test_well_formed_key_is_read(tmp_path, key):
    assert pending.read(write(tmp_path, f"{key}  reason\n")) == [(key, "reason")]


def test_every_left_out_key_is_a_key_of_the_list(tmp_path):
    labels = [State("A", "Y", (), "negative_unate").label,
              State("B1_N", "X", (("A1", 1), ("A2", 0)), "positive_unate").label,
              "B1-Y@slowest_negative_unate"]
    report = {"corner": "tt", "left_out": [{"cell": "sky130_fd_sc_hd__a21bo_1", "state": label}
                                           for label in labels]}
    keys = pending.left_out_keys(report)
    listed = write(tmp_path, "".join(f"{key}  misses between points\n" for key in keys))
    assert [key for key, _ in pending.read(listed)] == keys


def test_malformed_key_is_one_line_from_the_command_line(tmp_path, capsys):
    build = build_report(tmp_path, [])
    listed = write(tmp_path, "HD:ARCS  reason\n")
    assert cli.main(["pending", "--pending", str(listed), "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "pending:1: malformed key 'HD:ARCS'" in error


# -----------------------------------------------------------------------------
# Gates may not be pending
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("key", [
    "hd:arcs", "hdll:arcs:sky130_fd_sc_hdll__inv_1/tt/delay/A-Y/rise", "hd:reference",
    "*:arcs:*", "HD:ARCS", "hdll:Reference", "faceff:drive_accuracy:a21oi_1",
    "faceff:path_accuracy", "faceff:far_end_slew", "faceff:regress_accuracy:hd",
    "faceff:Far_End_Slew"])
def test_gate_keys_are_refused(key):
    assert pending.gate_rows([(key, "reason")]) == [key]


@pytest.mark.parametrize("key", ["hd:arcs", "hdll:reference:*"])
def test_gate_row_fails_the_command(tmp_path, capsys, key):
    build = build_report(tmp_path, [])
    listed = write(tmp_path, f"faceff:case1:driver  not built yet\n{key}  reason\n")
    assert pending.command(SimpleNamespace(pending=listed, build=build)) == 1
    assert capsys.readouterr().err == f"pending: accuracy gate on the pending list: {key}\n"


@pytest.mark.parametrize("key", ["hd:arcs", "hdll:reference:*"])
def test_gate_row_fails_the_command_line(tmp_path, capsys, key):
    build = build_report(tmp_path, [])
    listed = write(tmp_path, f"{key}  reason\n")
    assert cli.main(["pending", "--pending", str(listed), "--build", str(build)]) == 1
    assert key in capsys.readouterr().err


@pytest.mark.parametrize("key", ["hd:liberty:sky130_fd_sc_hd__o21ai_4/tt/present",
                                 "faceff:case1:driver", "faceff:cells:xor2_2"])
def test_other_keys_are_allowed(key):
    assert pending.gate_rows([(key, "reason")]) == []


# -----------------------------------------------------------------------------
# Left-out arcs must be listed
# -----------------------------------------------------------------------------
def build_report(tmp_path, left_out, report=None, drive=()):
    folder = tmp_path / "build" / "lib" / "sample"
    folder.mkdir(parents=True)
    if report is None:
        report = {"corner": "tt", "left_out": left_out, "left_out_drive": list(drive)}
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


@pytest.mark.parametrize("report", [{"corner": "tt"}, {"corner": "tt", "left_out": {}}, []])
def test_build_report_without_left_out_fails(tmp_path, capsys, report):
    build = build_report(tmp_path, None, report)
    listed = write(tmp_path, "faceff:case1:driver  not built yet\n")
    assert cli.main(["pending", "--pending", str(listed), "--build", str(build)]) == 1
    assert capsys.readouterr().err == f"pending: {build}/lib/sample/lib.json: no left_out list\n"


@pytest.mark.parametrize("entry", [
    {"cell": "sky130_fd_sc_hd__inv_1"}, {"state": "A-Y"}, "sky130_fd_sc_hd__inv_1/tt/A-Y",
    {"cell": 5, "state": "A-Y"}, {"cell": "sky130_fd_sc_hd__inv_1", "state": ""},
    {"cell": "sky130_fd_sc_hd__inv_1", "state": "A-Y rise"},
    {"cell": "sky130_fd_sc_hd__inv_1", "state": "A-Y/rise"},
    {"cell": "hd:liberty:sky130_fd_sc_hd__inv_1", "state": "A-Y"}])
def test_garbled_left_out_entry_fails(tmp_path, capsys, entry):
    build = build_report(tmp_path, [entry])
    listed = write(tmp_path, "faceff:case1:driver  not built yet\n")
    assert cli.main(["pending", "--pending", str(listed), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "left_out entry 1 is garbled" in error


# -----------------------------------------------------------------------------
# Arcs left out for the driver gate
# -----------------------------------------------------------------------------
DRIVE_ROW = "faceff:drive:sky130_fd_sc_hd__a21oi_1/tt/B1-Y@slowest_negative_unate/fall"


def test_drive_rows_name_their_arcs(tmp_path):
    listed = write(tmp_path, f"{DRIVE_ROW}  misses\n"
                             "faceff:drive:sky130_fd_sc_hdll__inv_1/tt/A-Y/rise  misses\n"
                             "faceff:case1:driver  not built yet\n")
    assert pending.drive_arcs(pending.read(listed)) == {
        ("sky130_fd_sc_hd__a21oi_1", "tt", "B1-Y@slowest_negative_unate", "fall"),
        ("sky130_fd_sc_hdll__inv_1", "tt", "A-Y", "rise")}


@pytest.mark.parametrize("item", ["sky130_fd_sc_hd__inv_1/tt/A-Y", "sky130_fd_sc_hd__inv_1/tt/A-Y/up",
                                  "sky130_fd_sc_hd__inv_1/A-Y/rise",
                                  "sky130_fd_sc_hd__inv_1/tt/A-Y/rise/fall"])
def test_drive_row_that_names_no_arc_fails(tmp_path, item):
    listed = write(tmp_path, f"faceff:drive:{item}  misses\n")
    with pytest.raises(FaceffError, match="does not name an arc"):
        pending.drive_arcs(pending.read(listed))


def test_drive_left_out_arc_without_row_fails(tmp_path, capsys):
    build = build_report(tmp_path, [], drive=[{"cell": "sky130_fd_sc_hd__a21oi_1",
                                               "key": DRIVE_ROW}])
    listed = write(tmp_path, "faceff:case1:driver  not built yet\n")
    assert pending.command(SimpleNamespace(pending=listed, build=build)) == 1
    assert f"not listed: {DRIVE_ROW}" in capsys.readouterr().err


def test_drive_left_out_arc_with_row_passes(tmp_path):
    build = build_report(tmp_path, [], drive=[{"key": DRIVE_ROW}])
    listed = write(tmp_path, f"{DRIVE_ROW}  misses the driver gate\n")
    assert pending.command(SimpleNamespace(pending=listed, build=build)) == 0


@pytest.mark.parametrize("report", [{"corner": "tt", "left_out": []},
                                    {"corner": "tt", "left_out": [], "left_out_drive": [{}]},
                                    {"corner": "tt", "left_out": [],
                                     "left_out_drive": [{"key": "faceff:drive:inv_1"}]}])
def test_build_report_with_garbled_drive_list_fails(tmp_path, capsys, report):
    build = build_report(tmp_path, None, report)
    listed = write(tmp_path, "faceff:case1:driver  not built yet\n")
    assert pending.command(SimpleNamespace(pending=listed, build=build)) == 1
    assert "left_out_drive" in capsys.readouterr().err


def test_left_out_entry_without_corner_fails(tmp_path):
    entry = {"cell": "sky130_fd_sc_hd__inv_1", "state": "A-Y"}
    with pytest.raises(FaceffError, match="garbled"):
        pending.left_out_keys({"left_out": [entry]})


def test_missing_build_folder_fails(tmp_path, capsys):
    listed = write(tmp_path, "faceff:case1:driver  not built yet\n")
    with pytest.raises(FaceffError, match="not a folder"):
        pending.command(SimpleNamespace(pending=listed, build=tmp_path / "build"))
    assert cli.main(["pending", "--pending", str(listed), "--build", str(tmp_path / "build")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "not a folder" in error


def test_build_folder_without_report_fails(tmp_path):
    (tmp_path / "build" / "lib" / "sample").mkdir(parents=True)
    listed = write(tmp_path, "faceff:case1:driver  not built yet\n")
    with pytest.raises(FaceffError, match="no build report"):
        pending.command(SimpleNamespace(pending=listed, build=tmp_path / "build"))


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
