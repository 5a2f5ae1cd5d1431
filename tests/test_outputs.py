# =============================================================================
# tests/test_outputs.py  outputs of one command put in place together
# =============================================================================
import json
import shutil
from pathlib import Path

import pytest

from faceff import cli, files
from faceff.errors import FaceffError, RunError
from faceff.library import build, characterise, liberty, spice
from test_build import made_up_result

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"
OLD = "old file\n"


def leftovers(folder):
    return sorted(path.name for path in Path(folder).rglob("*.tmp"))


# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
def test_outputs_are_put_in_place_only_at_the_end(tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    first.write_text(OLD)
    with files.Outputs() as outputs:
        outputs.write(first, "new first\n")
        outputs.write(second, "new second\n")
        assert first.read_text() == OLD and not second.exists()
    assert first.read_text() == "new first\n" and second.read_text() == "new second\n"
    assert leftovers(tmp_path) == []


def test_failure_in_the_block_leaves_every_old_file(tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    first.write_text(OLD)
    with pytest.raises(FaceffError, match="second library"):
        with files.Outputs() as outputs:
            outputs.write(first, "new first\n")
            outputs.write(second, "new second\n")
            raise FaceffError("second library failed")
    assert first.read_text() == OLD and not second.exists()
    assert leftovers(tmp_path) == []


def test_interrupt_in_the_block_leaves_every_old_file(tmp_path):
    first = tmp_path / "first.txt"
    first.write_text(OLD)
    with pytest.raises(KeyboardInterrupt):
        with files.Outputs() as outputs:
            outputs.write(first, "new first\n")
            raise KeyboardInterrupt
    assert first.read_text() == OLD and leftovers(tmp_path) == []


def test_staged_path_is_written_by_another_writer(tmp_path):
    target = tmp_path / "lib.lib"
    target.write_text(OLD)
    with files.Outputs() as outputs:
        staged = outputs.path(target)
        assert staged.parent == tmp_path and staged != target
        files.replace_text(staged, "new\n")
        assert target.read_text() == OLD
    assert target.read_text() == "new\n" and leftovers(tmp_path) == []


def test_staged_path_left_unwritten_fails_and_replaces_nothing(tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    first.write_text(OLD)
    with pytest.raises(FaceffError, match="second.txt was not written"):
        with files.Outputs() as outputs:
            outputs.write(first, "new first\n")
            outputs.path(second)
    assert first.read_text() == OLD and not second.exists()
    assert leftovers(tmp_path) == []


def test_target_that_is_a_folder_fails_before_any_file_is_replaced(tmp_path):
    first, taken = tmp_path / "first.txt", tmp_path / "taken"
    first.write_text(OLD)
    taken.mkdir()
    with pytest.raises(FaceffError, match="taken is a folder"):
        with files.Outputs() as outputs:
            outputs.write(first, "new first\n")
            outputs.write(taken, "new\n")
    assert first.read_text() == OLD and leftovers(tmp_path) == []


def test_later_write_of_one_target_wins(tmp_path):
    target = tmp_path / "first.txt"
    with files.Outputs() as outputs:
        outputs.write(target, "one\n")
        outputs.write(target, "two\n")
    assert target.read_text() == "two\n" and leftovers(tmp_path) == []


# -----------------------------------------------------------------------------
# faceff sdf
# -----------------------------------------------------------------------------
def test_sdf_of_both_libraries_with_a_truncated_hdll_spef_writes_neither(tmp_path, capsys):
    nets = tmp_path / "nets"
    nets.mkdir()
    for library in ("hd", "hdll"):
        for suffix in ("spef", "v"):
            shutil.copy(NETS / f"unseen_{library}.{suffix}", nets)
    spef = nets / "unseen_hdll.spef"
    spef.write_text(spef.read_text()[: len(spef.read_text()) // 2])
    out = tmp_path / "sdf"
    out.mkdir()
    for library in ("hd", "hdll"):
        (out / f"unseen_{library}.sdf").write_text(OLD)

    code = cli.main(["sdf", "--set", "unseen", "--lib", str(ROOT / "liberty"),
                     "--nets", str(nets), "--out", str(out)])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.err.count("\n") == 1 and "unseen_hdll.spef" in captured.err
    assert captured.out == ""
    for library in ("hd", "hdll"):
        assert (out / f"unseen_{library}.sdf").read_text() == OLD
    assert leftovers(out) == []


# -----------------------------------------------------------------------------
# faceff build
# -----------------------------------------------------------------------------
def old_outputs(folder):
    """Old Liberty, every-arc Liberty and report of both libraries."""
    paths = []
    for library in ("hd", "hdll"):
        name = build.liberty_name(library)
        paths += [folder / name, folder / build.EVERY_ARC / name,
                  folder / Path(name).with_suffix(".json")]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(OLD)
    return paths


def test_build_whose_second_library_fails_leaves_the_first_librarys_files(tmp_path, capsys,
                                                                          monkeypatch):
    def characterise_cell(setup, runner, merged):
        if setup.corner.library == "hdll":
            raise RunError(f"{setup.cell}.maxcap: ngspice exited with 1")
        return made_up_result(setup)

    monkeypatch.setattr(characterise, "characterise_cell", characterise_cell)
    monkeypatch.setattr(spice, "ngspice_version", lambda: "45")
    listed = tmp_path / "pending"
    listed.write_text("faceff:case1:driver  a row of no arc\n")
    out = tmp_path / "lib"
    paths = old_outputs(out)

    code = cli.main(["build", "--cells", "inv_1", "-j", "1", "--out", str(out),
                     "--build", str(tmp_path / "work"), "--pending", str(listed)])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.err.splitlines()[-1] == ("faceff: sky130_fd_sc_hdll__inv_1.maxcap: "
                                             "ngspice exited with 1")
    assert all(path.read_text() == OLD for path in paths)
    assert leftovers(out) == []
    assert "faceff_sky130_fd_sc_hd__tt_025C_1v80.lib:" not in captured.out


def test_build_of_both_libraries_replaces_every_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(characterise, "characterise_cell",
                        lambda setup, runner, merged: made_up_result(setup))
    monkeypatch.setattr(spice, "ngspice_version", lambda: "45")
    listed = tmp_path / "pending"
    listed.write_text("faceff:case1:driver  a row of no arc\n")
    out = tmp_path / "lib"
    paths = old_outputs(out)

    code = cli.main(["build", "--cells", "inv_1", "-j", "1", "--out", str(out),
                     "--build", str(tmp_path / "work"), "--pending", str(listed)])
    assert code == 0
    assert all(path.read_text() != OLD for path in paths)
    assert leftovers(out) == []
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines[:2]] == [str(paths[0]), str(paths[3])]


def test_liberty_that_cannot_be_written_is_named_by_its_own_path(tmp_path):
    _, corner = build.corner_of("hd", "tt")
    path = tmp_path / build.liberty_name("hd")
    bad = liberty.Library(name="faceff_test", header=corner.header, cells=[],
                          comment="two */ comments")
    with pytest.raises(FaceffError) as failure:
        with files.Outputs() as outputs:
            build.stage_liberty(outputs, bad, path)
    assert str(failure.value).startswith(f"{path}: comment")
    assert not path.exists() and leftovers(tmp_path) == []


@pytest.mark.parametrize("write", [files.replace_text,
                                   lambda path, text: files.Outputs().write(path, text)])
def test_write_into_a_missing_folder_names_the_file_asked_for(tmp_path, write):
    path = tmp_path / "missing" / "report.md"
    with pytest.raises(FileNotFoundError) as failure:
        write(path, "text\n")
    assert failure.value.filename == str(path) and ".tmp" not in str(failure.value)


def test_report_and_its_summary_are_written_together(tmp_path):
    report = tmp_path / "drive.md"
    files.write_report(report, "# report\n", {"libraries": [{"library": "hd"}]})
    assert report.read_text() == "# report\n"
    assert json.loads((tmp_path / "drive.json").read_text()) == {"libraries": [{"library": "hd"}]}

    # a summary that cannot be written leaves the old report as it was
    with pytest.raises(TypeError):
        files.write_report(report, "# new\n", {"value": object()})
    assert report.read_text() == "# report\n"
    assert not list(tmp_path.glob("*.tmp")) and not list(tmp_path.glob(".*.tmp"))
