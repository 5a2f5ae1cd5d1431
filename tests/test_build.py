# =============================================================================
# tests/test_build.py  library build errors leave nothing written
# =============================================================================
from faceff import build, characterise, cli
from faceff.errors import RunError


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


def test_sets_hold_the_sample():
    assert build.SETS["sample"] == ("inv_1", "nand2_1", "a21oi_1", "clkbuf_8")
