# =============================================================================
# tests/test_cli.py  command-line arguments, interrupts, help and closing table
# =============================================================================
import json
import re

import pytest

from faceff import cli
from faceff.library import characterise, kits, spice
from faceff.nets import netset
from test_build import made_up_result

HD_JSON = "faceff_sky130_fd_sc_hd__tt_025C_1v80.json"


@pytest.fixture
def characterised(monkeypatch):
    """Cells handed to the characterisation; a deck that reaches the runner fails the test."""
    cells = []

    def refuse(runner, deck):
        raise AssertionError(f"ngspice run of {deck.name}")

    def characterise_cell(setup, runner, merged):
        cells.append(setup.cell)
        raise AssertionError(f"{setup.cell} was characterised")

    monkeypatch.setattr(spice.Runner, "run", refuse)
    monkeypatch.setattr(characterise, "characterise_cell", characterise_cell)
    monkeypatch.setattr(spice, "ngspice_version", lambda: "45")
    return cells


def build_words(tmp_path, *words):
    """A build with a list of its own, which leaves no arc out for the driver gate."""
    listed = tmp_path / "pending"
    if not listed.exists():
        listed.write_text("faceff:case1:driver  a row of no arc\n")
    return ["build", "--out", str(tmp_path / "lib"), "--build", str(tmp_path / "work"),
            "--pending", str(listed), *words]


def refusal(capsys, argv):
    """The one stderr line of a build refused with exit 2."""
    code = cli.main(argv)
    lines = capsys.readouterr().err.splitlines()
    assert code == 2
    assert len(lines) == 1 and lines[0].startswith("faceff: ")
    return lines[0]


# -----------------------------------------------------------------------------
# Arguments refused before any run
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_workers_below_one_are_refused(tmp_path, capsys, characterised, jobs):
    line = refusal(capsys, build_words(tmp_path, "-j", jobs, "--cells", "inv_1"))
    assert "-j" in line and jobs in line
    assert characterised == []
    assert not (tmp_path / "work").exists()


def test_unknown_corner_names_the_known_ones(tmp_path, capsys, characterised):
    line = refusal(capsys, build_words(tmp_path, "--corner", "nokit", "--cells", "inv_1"))
    assert "nokit" in line
    assert all(corner in line for corner in kits.CORNERS)
    assert characterised == []


@pytest.mark.parametrize("cells", ["", " ", "inv_1,,nand2_1", "inv_1,", "inv_1,nand2_1,inv_1"])
def test_cell_list_with_an_empty_or_doubled_name_is_refused(tmp_path, capsys, characterised,
                                                            cells):
    line = refusal(capsys, build_words(tmp_path, "--cells", cells))
    assert "--cells" in line
    assert characterised == []


def test_library_given_twice_is_refused(tmp_path, capsys, characterised):
    line = refusal(capsys, build_words(tmp_path, "--library", "hd", "--library", "hd",
                                       "--cells", "inv_1"))
    assert "--library" in line and "hd" in line
    assert characterised == []


@pytest.mark.parametrize("cells, library, missing", [
    ("inv_1,and2_0", "hdll", "and2_0"),          # and2_0 is an hd cell only
    ("a21oi_1,nokit", "hd", "nokit"),
])
def test_every_cell_of_every_library_is_read_before_the_first_run(tmp_path, capsys,
                                                                  characterised, cells,
                                                                  library, missing):
    line = refusal(capsys, build_words(tmp_path, "--cells", cells))
    assert missing in line and f"sky130_fd_sc_{library}__" in line
    assert characterised == []
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("option, below", [("--out", ""), ("--build", ""), ("--out", "sub")])
def test_folder_option_naming_a_file_is_refused(tmp_path, capsys, characterised, option,
                                                below):
    taken = tmp_path / "taken"
    taken.write_text("a file\n")
    words = ["build", "--cells", "inv_1", "--out", str(tmp_path / "lib"),
             "--build", str(tmp_path / "work"), option, str(taken / below) if below else str(taken)]
    line = refusal(capsys, words)
    assert option in line and str(taken) in line
    assert characterised == []
    assert taken.read_text() == "a file\n"
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("option", ["--out", "--build"])
def test_empty_folder_option_is_refused(tmp_path, capsys, characterised, option):
    line = refusal(capsys, build_words(tmp_path, "--cells", "inv_1", option, ""))
    assert option in line
    assert characterised == []


def test_build_folder_held_by_another_build_is_refused(tmp_path, capsys, characterised):
    with spice.Runner(tmp_path / "work", jobs=1, progress=False):
        line = refusal(capsys, build_words(tmp_path, "--cells", "inv_1"))
    assert str((tmp_path / "work").resolve()) in line
    assert characterised == []


# -----------------------------------------------------------------------------
# Ctrl-C
# -----------------------------------------------------------------------------
def test_interrupt_prints_one_line_and_returns_130(tmp_path, capsys, monkeypatch,
                                                   characterised):
    def interrupted(setup, runner, merged):
        raise KeyboardInterrupt

    monkeypatch.setattr(characterise, "characterise_cell", interrupted)
    code = cli.main(build_words(tmp_path, "--cells", "inv_1"))
    error = capsys.readouterr().err
    assert code == 130
    assert error.splitlines()[-1] == "faceff: interrupted"
    assert error.count("faceff:") == 1 and "Traceback" not in error
    assert not (tmp_path / "lib").exists()

    # the build folder is free again
    with spice.Runner(tmp_path / "work", jobs=1, progress=False):
        pass


# -----------------------------------------------------------------------------
# Closing table
# -----------------------------------------------------------------------------
def test_build_ends_with_the_table_of_both_libraries(tmp_path, capsys, monkeypatch,
                                                    characterised):
    ratios = {"hd": 0.5, "hdll": 0.25}

    def characterise_cell(setup, runner, merged):
        runner.counts["runs"] += 1
        return made_up_result(setup, ratio=ratios[setup.corner.library])

    monkeypatch.setattr(characterise, "characterise_cell", characterise_cell)
    code = cli.main(build_words(tmp_path, "-j", "1", "--cells", "inv_1"))
    output = capsys.readouterr().out.splitlines()
    assert code == 0
    assert output[-3].split()[:5] == ["library", "cells", "arcs", "written", "arcs"]
    assert output[-2].split()[:8] == ["hd", "1", "1", "0", "0", "0.500", "2.50", "1.00"]
    assert output[-1].split()[:8] == ["hdll", "1", "1", "0", "0", "0.250", "1.25", "0.50"]
    report = json.loads((tmp_path / "lib" / HD_JSON).read_text())
    assert report["runs"] == {"hits": 0, "runs": 1, "damaged": 0}
    assert report["arcs_written"] == 1 and report["left_out"] == []


def test_build_without_its_pending_list_is_one_line(tmp_path, capsys):
    words = build_words(tmp_path, "--cells", "inv_1")
    (tmp_path / "pending").unlink()
    line = refusal(capsys, words)
    assert "pending is missing" in line
    assert not (tmp_path / "lib").exists()


def test_build_with_a_drive_row_of_no_arc_is_one_line(tmp_path, capsys):
    (tmp_path / "pending").write_text("faceff:drive:sky130_fd_sc_hd__inv_1/tt/A-Y  misses\n")
    line = refusal(capsys, build_words(tmp_path, "--cells", "inv_1"))
    assert "does not name an arc" in line
    assert not (tmp_path / "lib").exists()


def test_build_folder_that_cannot_be_made_is_one_line(tmp_path, capsys, characterised):
    # /proc takes no new folder, whatever the user
    line = refusal(capsys, ["build", "--build", "/proc/self/faceff_build", "--out",
                            str(tmp_path / "lib"), "--cells", "inv_1"])
    assert "faceff_build" in line and "No such file or directory" in line


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("command", ["drive", "sinks", "paths"])
@pytest.mark.parametrize("where, message", [
    ("missing/report.md",        "missing is missing"),
    ("missing/deeper/report.md", "missing/deeper is missing"),
    ("taken/report.md",          "taken is a file, not a folder"),
    ("folder",                   "is a folder, not a file"),
    ("",                         "is empty")])
def test_report_that_cannot_be_written_is_refused_before_any_run(tmp_path, capsys, monkeypatch,
                                                                 command, where, message):
    def refuse(*args, **kwargs):
        raise AssertionError("a net set was opened")

    monkeypatch.setattr(netset, "open_set", refuse)
    (tmp_path / "taken").write_text("a file\n")
    (tmp_path / "folder").mkdir()
    report = str(tmp_path / where) if where else ""
    line = refusal(capsys, [command, "--set", "development", "--report", report,
                            "--build", str(tmp_path / "work")])
    assert "--report" in line and message in line
    assert not re.search(r"\.[0-9a-f]{12}\.tmp", line)
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("where", ["report.md", "old.md"])
def test_report_in_a_folder_that_is_there_is_taken(tmp_path, where):
    (tmp_path / "old.md").write_text("old report\n")
    assert cli.report_file(str(tmp_path / where), "--report") == tmp_path / where


# -----------------------------------------------------------------------------
# Drive rows of arcs left out between points
# -----------------------------------------------------------------------------
def test_drive_row_of_an_arc_left_out_between_points_says_so(tmp_path, capsys, monkeypatch,
                                                            characterised):
    # As after a cache entry was edited and its sha256 rewritten to match: the
    # entry is read as it stands and the arc misses between points.
    def characterise_cell(setup, runner, merged):
        result = made_up_result(setup)
        result.pins[0].error[(0, "rise")] = (2.142, 10.71, 47.49)
        return result

    monkeypatch.setattr(characterise, "characterise_cell", characterise_cell)
    row = "faceff:drive:sky130_fd_sc_hd__inv_1/tt/A-Y/rise"
    (tmp_path / "pending").write_text(f"{row}  misses the driver gate\n")
    assert cli.main(build_words(tmp_path, "--library", "hd", "--cells", "inv_1")) == 2
    line = capsys.readouterr().err.splitlines()[-1]
    assert line == (f"faceff: signoff/pending names arcs that the hd build does not write: "
                    f"{row}. The build left out sky130_fd_sc_hd__inv_1 A-Y, which misses 5% "
                    f"or 2 ps between points (rise 10.71% 47.49 ps)")
    assert not (tmp_path / "lib").exists() or not list((tmp_path / "lib").rglob("*.lib"))


# -----------------------------------------------------------------------------
# Version and help
# -----------------------------------------------------------------------------
def help_text(capsys, *words):
    with pytest.raises(SystemExit) as ended:
        cli.main([*words, "--help"])
    assert ended.value.code == 0
    return " ".join(capsys.readouterr().out.split())


def test_version_is_the_package_version(capsys):
    import faceff

    with pytest.raises(SystemExit) as ended:
        cli.main(["--version"])
    assert ended.value.code == 0
    assert capsys.readouterr().out == f"faceff {faceff.__version__}\n"


def test_pending_options_have_help(capsys):
    text = help_text(capsys, "pending")
    assert "--pending PENDING list of pending rows to print and check (default signoff/pending)" \
        in text
    assert "--build BUILD work folder whose build reports lib/*/*.json are checked against " \
           "the list (default build)" in text


@pytest.mark.parametrize("command, reads", [
    ("drive", "times the every-arc Liberty under LIB/all/ and marks the arcs that the "
              "written Liberty under LIB leaves out"),
    ("sinks", "reads the every-arc Liberty under LIB/all/"),
    ("paths", "reads the written Liberty under LIB"),
    ("sdf", "reads the written Liberty under LIB")])
def test_lib_help_gives_its_default_and_the_liberty_read(capsys, command, reads):
    text = help_text(capsys, command)
    assert f"--lib LIB folder of a faceff build (default build/lib/sample); {reads}" in text
