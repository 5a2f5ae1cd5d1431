# =============================================================================
# tests/test_spice.py  deck rendering, ngspice runs and the deck cache
# =============================================================================
import dataclasses
from pathlib import Path

import pytest

from faceff import spice
from faceff.errors import RunError

CASES = Path(__file__).parent / "cases" / "decks"
BODY = (CASES / "rc.sp").read_text()
POINT = (CASES / "rc_point.sp").read_text()
VALUES = ("cross", "final")

NETLIST = """\
.subckt rc_load in out
r1 in out {resistance}
c1 out 0 1p
.ends
"""

MODELS = """\
* two corners for the key tests
.lib tt
* typical
.include "tt.sp"
.include "{shared}"
.param corner=0
.endl tt

.lib ff
.include "ff.sp"
.param corner=1
.endl ff
"""


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def _netlist(folder, resistance=1000, name="rc_load.sp"):
    path = folder / name
    path.write_text(NETLIST.format(resistance=resistance))
    return path


def _models(folder):
    path = folder / "models.lib"
    path.write_text(MODELS.format(shared=folder / "shared.sp"))
    for name in ("tt.sp", "ff.sp", "shared.sp"):
        (folder / name).write_text("* empty corner\n")
    return path


def _deck(netlist, levels, name="rc", rise="10p", model=()):
    points = {f"{name}_{index}": level for index, level in enumerate(levels)}
    blocks = [spice.render(POINT, {"tag": tag, "level": level}) for tag, level in points.items()]
    fields = {
        "title":   name,
        "models":  spice.model_section(*model) if model else "",
        "netlist": netlist,
        "rise":    rise,
        "points":  "\n".join(blocks),
    }
    return spice.Deck(name=name, text=spice.render(BODY, fields), tags=tuple(points),
                      values=VALUES, inputs=(str(netlist),), model=model)


def _runner(tmp_path, jobs=1):
    return spice.Runner(tmp_path / "build", jobs=jobs, progress=False)


def _refuse(*args, **kwargs):
    raise AssertionError("ngspice was started for a cached deck")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_unreached_level_fails_the_deck_by_name(tmp_path):
    deck = _deck(_netlist(tmp_path), (0.2, 1.5, 0.8), name="rc_unreached")
    with pytest.raises(RunError, match="rc_unreached"):
        _runner(tmp_path).run(deck)


@pytest.mark.ngspice
def test_reachable_levels_return_every_tag(tmp_path):
    deck = _deck(_netlist(tmp_path), (0.2, 0.5, 0.8))
    results = _runner(tmp_path).run(deck)

    assert list(results) == list(deck.tags)
    assert all(isinstance(results[tag][name], float) for tag in deck.tags for name in VALUES)
    crossings = [results[tag]["cross"] for tag in deck.tags]
    assert crossings == sorted(crossings)
    assert results["rc_1"]["cross"] == pytest.approx(0.693e-9, rel=0.05)


@pytest.mark.ngspice
def test_pool_keeps_order_and_worker_folders(tmp_path):
    resistances = (2000, 250, 1000, 500)
    decks = [_deck(_netlist(tmp_path, resistance, f"rc_{resistance}.sp"), (0.5,),
                   name=f"rc_{resistance}")
             for resistance in resistances]
    results = _runner(tmp_path, jobs=2).run_all(decks)

    for resistance, deck, result in zip(resistances, decks, results):
        assert list(result) == list(deck.tags)
        assert result[deck.tags[0]]["cross"] == pytest.approx(0.693e-12 * resistance, rel=0.05)

    folders = sorted((tmp_path / "build" / "runs").iterdir())
    assert [folder.name for folder in folders] == ["worker0", "worker1"]
    for folder in folders:
        assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
        assert list(folder.glob("*.log"))


# -----------------------------------------------------------------------------
# Cache
# -----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_second_run_is_served_from_cache(tmp_path, monkeypatch):
    runner = _runner(tmp_path)
    deck = _deck(_netlist(tmp_path), (0.5,))
    first = runner.run(deck)

    monkeypatch.setattr(spice.subprocess, "run", _refuse)
    assert runner.run(deck) == first
    assert runner.counts == {"hits": 1, "runs": 1}


@pytest.mark.ngspice
def test_field_netlist_and_model_section_change_the_key(tmp_path):
    runner = _runner(tmp_path)
    netlist = _netlist(tmp_path)
    models = str(_models(tmp_path))
    base = _deck(netlist, (0.5,), model=(models, "tt"))
    keys = []

    def run(deck):
        keys.append(deck.key())
        runner.run(deck)

    # field, model section, then netlist text
    run(base)
    run(_deck(netlist, (0.5,), rise="20p", model=(models, "tt")))
    run(dataclasses.replace(base, model=(models, "ff")))
    _netlist(tmp_path, resistance=2000)
    run(base)

    assert len(set(keys)) == 4
    assert runner.counts == {"hits": 0, "runs": 4}


@pytest.mark.ngspice
def test_failed_run_leaves_no_cache_entry(tmp_path):
    runner = _runner(tmp_path)
    netlist = _netlist(tmp_path)
    broken = _deck(netlist, (1.5,))

    for _ in range(2):
        with pytest.raises(RunError):
            runner.run(broken)
        assert not list(runner.cache.iterdir())
    assert runner.counts == {"hits": 0, "runs": 0}

    assert set(runner.run(_deck(netlist, (0.5,)))) == {"rc_0"}
    assert len(list(runner.cache.glob("*.json"))) == 1


# -----------------------------------------------------------------------------
# Templates and models
# -----------------------------------------------------------------------------
def test_render_rejects_missing_and_unused_fields():
    with pytest.raises(RunError, match="level"):
        spice.render(POINT, {"tag": "a"})
    with pytest.raises(RunError, match="load"):
        spice.render(POINT, {"tag": "a", "level": 0.5, "load": "1f"})


def test_model_section_makes_includes_absolute(tmp_path):
    section = spice.model_section(str(_models(tmp_path)), "tt").splitlines()

    assert section == [f'.include "{tmp_path / "tt.sp"}"',
                       f'.include "{tmp_path / "shared.sp"}"',
                       ".param corner=0"]


def test_model_section_missing_section_or_file_raises(tmp_path):
    models = str(_models(tmp_path))
    with pytest.raises(RunError, match="ss"):
        spice.model_section(models, "ss")
    with pytest.raises(RunError, match="missing"):
        spice.model_section(str(tmp_path / "absent.lib"), "tt")


# -----------------------------------------------------------------------------
# Output parsing
# -----------------------------------------------------------------------------
GOOD = """\
No. of Data Rows : 511
FACEFF a cross=6.98151E-10 final=0.993228
FACEFF b cross=1.61E-09 final=0.993228
ngspice-45 done
"""

GARBLED = {
    "not-a-number":   GOOD.replace("cross=1.61E-09", "cross=fast"),
    "empty-value":    GOOD.replace("cross=1.61E-09", "cross="),
    "cut-in-a-value": GOOD.replace("cross=1.61E-09 final=0.993228", "cross=1.61E-"),
    "cut-after-name": GOOD.replace("cross=1.61E-09 final=0.993228", "cross=1.61E-09 fin"),
    "cut-after-tag":  GOOD.replace("FACEFF b cross=1.61E-09 final=0.993228", "FACEFF b"),
    "cut-after-mark": GOOD.replace("FACEFF b cross=1.61E-09 final=0.993228", "FACEFF "),
    "error-line":     GOOD + "Error: measure  cross  when(WHEN) : out of interval\n",
    "measure-failed": GOOD + " meas tran cross when v(out)=1.5 rise=1 failed!\n",
    "tag-twice":      GOOD + "FACEFF b cross=1.61E-09 final=0.993228\n",
    "extra-tag":      GOOD + "FACEFF c cross=1.61E-09 final=0.993228\n",
    "missing-tag":    GOOD.replace("FACEFF b cross=1.61E-09 final=0.993228\n", ""),
}


def _parse_deck():
    return spice.Deck(name="parse", text="", tags=("a", "b"), values=VALUES)


def test_parse_output_reads_every_tag():
    results = spice.parse_output(_parse_deck(), GOOD, 0)
    assert results == {"a": {"cross": 6.98151e-10, "final": 0.993228},
                       "b": {"cross": 1.61e-09, "final": 0.993228}}


@pytest.mark.parametrize("case", GARBLED)
def test_parse_output_rejects_bad_output(case):
    with pytest.raises(RunError, match="parse"):
        spice.parse_output(_parse_deck(), GARBLED[case], 0)


def test_parse_output_rejects_nonzero_exit():
    with pytest.raises(RunError, match="exited with 1"):
        spice.parse_output(_parse_deck(), GOOD, 1)
