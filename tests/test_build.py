# =============================================================================
# tests/test_build.py  library build errors leave nothing written
# =============================================================================
import numpy as np

from faceff import build, characterise, cli
from faceff.characterise import EDGES, CellResult, PinResult, State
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
