# =============================================================================
# tests/test_spice.py  deck rendering, ngspice runs and the deck cache
# =============================================================================
import json
import os
import shutil
import signal
import subprocess
import threading
import time
from pathlib import Path

import pytest

from faceff.library import spice
from faceff.errors import RunError
from ngspice_processes import ngspice_in

CASES = Path(__file__).parent / "cases" / "decks"
BODY = (CASES / "rc.sp").read_text()
POINT = (CASES / "rc_point.sp").read_text()
SLOW_POINT = (CASES / "rc_slow_point.sp").read_text()
FAILING = (CASES / "rc_failing.sp").read_text()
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


def _deck(netlist, levels, name="rc", rise="10p", model=(), point=POINT):
    points = {f"{name}_{index}": level for index, level in enumerate(levels)}
    blocks = [spice.render(point, {"tag": tag, "level": level} if point is POINT else {"tag": tag})
              for tag, level in points.items()]
    fields = {
        "title":   name,
        "models":  spice.model_section(*model) if model else "",
        "netlist": netlist,
        "rise":    rise,
        "points":  "\n".join(blocks),
    }
    return spice.Deck(name=name, text=spice.render(BODY, fields), tags=tuple(points),
                      values=VALUES)


def _runner(tmp_path, jobs=1):
    return spice.Runner(tmp_path / "build", jobs=jobs, progress=False)


def _run_files(runner):
    return sorted(path.name for path in (runner.build / "runs").rglob("*") if path.is_file()
                  and path.name != ".spiceinit")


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
        assert [path.name for path in folder.iterdir()] == [".spiceinit"]


# -----------------------------------------------------------------------------
# Cache
# -----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_second_run_is_served_from_cache(tmp_path, monkeypatch):
    runner = _runner(tmp_path)
    deck = _deck(_netlist(tmp_path), (0.5,))
    first = runner.run(deck)

    monkeypatch.setattr(spice.subprocess, "Popen", _refuse)
    assert runner.run(deck) == first
    assert runner.counts == {"hits": 1, "runs": 1, "damaged": 0}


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
    run(_deck(netlist, (0.5,), model=(models, "ff")))
    _netlist(tmp_path, resistance=2000)
    run(base)

    assert len(set(keys)) == 4
    assert runner.counts == {"hits": 0, "runs": 4, "damaged": 0}


@pytest.mark.ngspice
def test_failed_run_leaves_no_cache_entry(tmp_path):
    runner = _runner(tmp_path)
    netlist = _netlist(tmp_path)
    broken = _deck(netlist, (1.5,))

    for _ in range(2):
        with pytest.raises(RunError):
            runner.run(broken)
        assert not list(runner.cache.iterdir())
    assert runner.counts == {"hits": 0, "runs": 0, "damaged": 0}

    assert set(runner.run(_deck(netlist, (0.5,)))) == {"rc_0"}
    assert len(list(runner.cache.glob("*.json"))) == 1


# -----------------------------------------------------------------------------
# Cache key
# -----------------------------------------------------------------------------
def _nested_models(folder):
    """A model file whose section includes a file that includes another."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.lib").write_text('.lib tt\n.include "corner/tt.sp"\n.endl tt\n')
    (folder / "corner").mkdir(exist_ok=True)
    (folder / "corner" / "tt.sp").write_text('* corner\n.include "../devices/fet.sp"\n')
    (folder / "devices").mkdir(exist_ok=True)
    (folder / "devices" / "fet.sp").write_text("* devices\n.param vth=0.45\n")
    return str(folder / "models.lib")


def test_key_changes_with_a_file_included_at_any_depth(tmp_path):
    netlist = _netlist(tmp_path)
    models = _nested_models(tmp_path / "kit")
    key = _deck(netlist, (0.5,), model=(models, "tt")).key()

    # one byte in the file two includes down, then back
    fet = tmp_path / "kit" / "devices" / "fet.sp"
    fet.write_text("* devices\n.param vth=0.46\n")
    assert _deck(netlist, (0.5,), model=(models, "tt")).key() != key
    fet.write_text("* devices\n.param vth=0.45\n")
    assert _deck(netlist, (0.5,), model=(models, "tt")).key() == key

    # the file the section includes
    corner = tmp_path / "kit" / "corner" / "tt.sp"
    corner.write_text(corner.read_text() + "* edited\n")
    assert _deck(netlist, (0.5,), model=(models, "tt")).key() != key


def test_key_changes_with_the_section_text_in_the_model_file(tmp_path):
    netlist = _netlist(tmp_path)
    models = _models(tmp_path)

    def key():
        spice.model_section.cache_clear()
        return _deck(netlist, (0.5,), model=(str(models), "tt")).key()

    # a parameter line of the tt section, includes unchanged
    before = key()
    models.write_text(models.read_text().replace(".param corner=0", ".param corner=2"))
    assert key() != before


def test_key_does_not_depend_on_where_the_files_lie(tmp_path):
    first = tmp_path / "clone_a"
    first.mkdir()
    deck = _deck(_netlist(first), (0.5,), model=(_nested_models(first / "kit"), "tt"))

    second = tmp_path / "somewhere" / "else" / "clone_b"
    shutil.copytree(first, second)
    moved = _deck(second / "rc_load.sp", (0.5,),
                  model=(str(second / "kit" / "models.lib"), "tt"))
    assert str(first) in deck.text and str(second) in moved.text
    assert moved.key() == deck.key()

    _netlist(second, resistance=1001)
    assert moved.key() != deck.key()


def test_key_changes_with_the_ngspice_version_and_the_deck_name(tmp_path, monkeypatch):
    deck = _deck(_netlist(tmp_path), (0.5,))
    key = deck.key()
    assert _deck(_netlist(tmp_path), (0.5,), name="rc_other").key() != key

    monkeypatch.setattr(spice, "ngspice_version", lambda: "45.1")
    assert deck.key() != key


def test_key_refuses_a_missing_or_relative_include(tmp_path):
    deck = _deck(tmp_path / "absent.sp", (0.5,), name="rc_absent")
    with pytest.raises(RunError, match="absent.sp"):
        deck.key()

    relative = spice.Deck(name="relative", text='.include "models/tt.sp"\n', tags=("a",),
                          values=VALUES)
    with pytest.raises(RunError, match="not an absolute path"):
        relative.key()


def test_key_refuses_an_include_cycle(tmp_path):
    (tmp_path / "a.sp").write_text('.include "b.sp"\n')
    (tmp_path / "b.sp").write_text('.include "a.sp"\n')
    deck = spice.Deck(name="cycle", text=f'.include "{tmp_path / "a.sp"}"\n', tags=("a",),
                      values=VALUES)
    with pytest.raises(RunError, match="includes itself"):
        deck.key()


def test_include_lines_and_section_headers():
    assert spice.include_target('.include "/kit/a b.sp"') == "/kit/a b.sp"
    assert spice.include_target(".INC /kit/b.sp") == "/kit/b.sp"
    assert spice.include_target(".lib '/kit/models.lib' tt") == "/kit/models.lib"
    assert spice.include_target(".lib tt") is None
    assert spice.include_target("* .include /kit/c.sp") is None
    assert spice.include_target(".param include=1") is None


# -----------------------------------------------------------------------------
# Damaged cache entries
# -----------------------------------------------------------------------------
def _entry(runner, deck):
    return runner.cache / f"{deck.key()}.json"


def _rewrite(path, change):
    entry = json.loads(path.read_text())
    change(entry)
    path.write_text(json.dumps(entry))


def _scale_cross(factor):
    def change(entry):
        entry["values"]["rc_0"]["cross"] *= factor
    return change


def _drop_point(entry):
    del entry["values"]["rc_1"]


def _drop_measure(entry):
    del entry["values"]["rc_0"]["final"]


def _extra_point(entry):
    entry["values"]["rc_2"] = dict(entry["values"]["rc_0"])


def _text_measure(entry):
    entry["values"]["rc_0"]["cross"] = "fast"


DAMAGE = {
    "value doubled":       lambda path: _rewrite(path, _scale_cross(2.0)),
    "value scaled by 1.3": lambda path: _rewrite(path, _scale_cross(1.3)),
    "one byte changed":    lambda path: path.write_bytes(
        path.read_bytes().replace(b'"cross": ', b'"cross": 1', 1)),
    "point missing":       lambda path: _rewrite(path, _drop_point),
    "measure missing":     lambda path: _rewrite(path, _drop_measure),
    "point added":         lambda path: _rewrite(path, _extra_point),
    "text for a number":   lambda path: _rewrite(path, _text_measure),
    "truncated":           lambda path: path.write_bytes(path.read_bytes()[:-20]),
    "empty":               lambda path: path.write_bytes(b""),
    "binary":              lambda path: path.write_bytes(bytes(range(256))),
    "json list":           lambda path: path.write_text("[1, 2]"),
}


@pytest.mark.ngspice
@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_entry_is_named_moved_aside_and_run_again(tmp_path, capsys, damage):
    runner = _runner(tmp_path)
    deck = _deck(_netlist(tmp_path), (0.4, 0.6))
    other = _deck(_netlist(tmp_path), (0.5,), name="rc_other")
    clean = runner.run(deck)
    runner.run(other)
    entry = _entry(runner, deck)
    DAMAGE[damage](entry)

    again = runner.run(deck)
    assert again == clean
    assert runner.counts == {"hits": 0, "runs": 3, "damaged": 1}
    message = capsys.readouterr().err
    assert str(entry) in message and "rc" in message and "damaged" in message
    assert [path.name for path in (runner.cache / "damaged").iterdir()] == [entry.name]

    # the fresh entry and the other deck's are answered from
    assert runner.run(deck) == clean and runner.run(other)
    assert runner.counts == {"hits": 2, "runs": 3, "damaged": 1}


def test_clean_entry_passes_its_own_check(tmp_path):
    deck = spice.Deck(name="clean", text="", tags=("a", "b"), values=VALUES)
    values = {"a": {"cross": 1e-9, "final": 0.99}, "b": {"cross": 2e-9, "final": 0.99}}
    path = tmp_path / "entry.json"
    path.write_text(spice.entry_text(deck, "k" * 64, values))

    assert spice.read_entry(deck, "k" * 64, path) == values
    with pytest.raises(spice.DamagedEntry, match="another deck"):
        spice.read_entry(deck, "j" * 64, path)
    renamed = spice.Deck(name="renamed", text="", tags=("a", "b"), values=VALUES)
    with pytest.raises(spice.DamagedEntry, match="another deck"):
        spice.read_entry(renamed, "k" * 64, path)

    # one point fewer, in the deck this time
    shorter = spice.Deck(name="clean", text="", tags=("a",), values=VALUES)
    with pytest.raises(spice.DamagedEntry, match="points"):
        spice.read_entry(shorter, "k" * 64, path)


@pytest.mark.parametrize("value", ["NaN", "Infinity", "-Infinity", "true", "1"])
def test_entry_with_a_value_that_is_not_a_finite_float_is_damaged(tmp_path, value):
    deck = spice.Deck(name="odd", text="", tags=("a",), values=("cross",))
    path = tmp_path / "entry.json"
    path.write_text(spice.entry_text(deck, "k" * 64, {"a": {"cross": 1.5}}))
    entry = json.loads(path.read_text())
    entry["values"]["a"]["cross"] = json.loads(value)
    body = {name: entry[name] for name in ("deck", "key", "values")}
    entry["sha256"] = spice._checksum(body)
    path.write_text(json.dumps(entry))

    with pytest.raises(spice.DamagedEntry, match="cross"):
        spice.read_entry(deck, "k" * 64, path)


# -----------------------------------------------------------------------------
# Failed runs and their logs
# -----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_failed_run_names_its_log_and_quotes_the_error(tmp_path):
    runner = _runner(tmp_path)
    deck = _deck(_netlist(tmp_path), (0.5,), name="rc_bad_model",
                 model=(str(_models(tmp_path)), "tt"))
    deck = spice.Deck(name=deck.name, text=deck.text.replace("xrc  in out rc_load",
                                                             "xrc  in out no_such_load"),
                      tags=deck.tags, values=deck.values)

    with pytest.raises(RunError) as failure:
        runner.run(deck)
    message = str(failure.value)
    log = runner.build / "runs" / "worker0" / "rc_bad_model.log"
    assert f"(log {log})" in message
    assert "no_such_load" in message
    assert _run_files(runner) == ["rc_bad_model.log", "rc_bad_model.sp"]


@pytest.mark.ngspice
def test_missing_include_names_the_file_before_any_run(tmp_path):
    runner = _runner(tmp_path)
    netlist = _netlist(tmp_path)
    deck = _deck(netlist, (0.5,), name="rc_gone")
    netlist.unlink()
    with pytest.raises(RunError, match="rc_load.sp .*missing"):
        runner.run(deck)
    assert _run_files(runner) == []


# Every run below exits with 0 and prints fixed point values, and only its failure
# lines can refuse it. Node x has no solution once v(in) passes 0.25. Node f1 has
# no DC path, and with gmin and source stepping off the singular matrix warning is
# the only sign of it. The quoted texts are those of ngspice 45.
FAULTS = {
    "error line":         ("", "let slope = v(nowhere)", ['Error: RHS "v(nowhere)" invalid']),
    "failed measure":     ("", "meas tran cross when v(out)=1.5 rise=1",
                           ["out of interval", "rise=1 failed!"]),
    "no such vector":     ("", "meas tran slope find v(nowhere) at=1n",
                           ["no such vector as v(nowhere)"]),
    "timestep too small": ("b1 x 0 v = v(x) > 0.5 ? 0 : 2*v(in)\nr3 x 0 1k", "",
                           ["Timestep too small; time = ", "tran simulation(s) aborted"]),
    "singular matrix":    (".option gminsteps=0 srcsteps=0\nc2 out f1 1p", "",
                           ["singular matrix:  check node f1"]),
}


def _failing_deck(title, fault="", commands=""):
    text = spice.render(FAILING, {"title": title, "fault": fault, "commands": commands})
    return spice.Deck(name="rc_failing", text=text, tags=("rc_0",), values=VALUES)


@pytest.mark.ngspice
def test_failing_deck_without_a_fault_runs_clean(tmp_path):
    assert _runner(tmp_path).run(_failing_deck("clean")) == {
        "rc_0": {"cross": 1e-09, "final": 1.0}}


@pytest.mark.ngspice
@pytest.mark.parametrize("way", FAULTS)
def test_real_failed_run_is_refused_on_its_failure_lines(tmp_path, way):
    fault, commands, quoted = FAULTS[way]
    runner = _runner(tmp_path)
    with pytest.raises(RunError, match="rc_failing: ngspice said: ") as failure:
        runner.run(_failing_deck(way, fault, commands))
    assert all(text in str(failure.value) for text in quoted)
    assert not list(runner.cache.glob("*.json"))


def test_parse_output_names_the_log_and_quotes_three_error_lines():
    text = GOOD + "".join(f"Error: line {index}\n" for index in range(5))
    with pytest.raises(RunError) as failure:
        spice.parse_output(_parse_deck(), text, 1, log="runs/worker0/parse.log")
    lines = str(failure.value).splitlines()
    assert lines[0] == "parse: ngspice exited with 1 (log runs/worker0/parse.log)"
    assert [line.strip() for line in lines[1:]] == ["Error: line 0", "Error: line 1",
                                                    "Error: line 2"]


def test_parse_output_quotes_the_last_lines_when_no_error_line_is_printed():
    with pytest.raises(RunError) as failure:
        spice.parse_output(_parse_deck(), GOOD, -9, log="parse.log")
    lines = str(failure.value).splitlines()
    assert lines[0] == "parse: ngspice ended on signal SIGKILL (log parse.log)"
    assert lines[-1].strip() == "ngspice-45 done"


# -----------------------------------------------------------------------------
# Workers, cancellation and the build folder
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("jobs", [0, -1, 1.5, True, "2"])
def test_runner_refuses_a_worker_count_that_is_not_a_positive_whole_number(tmp_path, jobs):
    with pytest.raises(RunError, match="ngspice workers"):
        spice.Runner(tmp_path / "build", jobs=jobs, progress=False)
    assert not (tmp_path / "build" / "runs").exists()


def test_runner_takes_one_worker(tmp_path):
    with spice.Runner(tmp_path / "build", jobs=1, progress=False) as runner:
        assert [path.name for path in (runner.build / "runs").iterdir()] == ["worker0"]


def test_second_runner_on_a_build_folder_is_refused_until_the_first_closes(tmp_path):
    first = spice.Runner(tmp_path / "build", jobs=1, progress=False)
    with pytest.raises(RunError, match=f"in use by another faceff build \\(pid {os.getpid()}\\)"):
        spice.Runner(tmp_path / "build", jobs=1, progress=False)
    first.close()
    spice.Runner(tmp_path / "build", jobs=1, progress=False).close()


def test_runner_refuses_a_build_folder_that_is_a_file(tmp_path):
    (tmp_path / "build").write_text("")
    with pytest.raises(RunError, match="is a file"):
        spice.Runner(tmp_path / "build", jobs=1, progress=False)


def _recording_popen(monkeypatch):
    started = []
    popen = subprocess.Popen

    def record(command, **options):
        if "-b" in command:
            started.append(command[-1])
        return popen(command, **options)

    monkeypatch.setattr(spice.subprocess, "Popen", record)
    return started


def _kill_when_running(folder, deck_file, polls=3000):
    """Kill the ngspice run of deck_file under folder once it is seen."""
    def watch():
        for _ in range(polls):
            for pid in ngspice_in(folder):
                try:
                    command = Path(f"/proc/{pid}/cmdline").read_bytes()
                except OSError:
                    continue
                if deck_file.encode() in command:
                    os.kill(pid, signal.SIGKILL)
                    return
            time.sleep(0.01)

    watcher = threading.Thread(target=watch)
    watcher.start()
    return watcher


@pytest.mark.ngspice
def test_killed_child_cancels_the_batch_at_once(tmp_path, monkeypatch):
    runner = _runner(tmp_path, jobs=2)
    netlist = _netlist(tmp_path)
    victim, running, pending = (_deck(netlist, (0,), name=name, point=SLOW_POINT)
                                for name in ("rc_victim", "rc_running", "rc_pending"))
    started = _recording_popen(monkeypatch)
    watcher = _kill_when_running(runner.build, "rc_victim.sp")

    with pytest.raises(RunError, match="rc_victim: ngspice ended on signal SIGKILL"):
        runner.run_all([victim, running, pending])
    watcher.join()

    # the running deck was killed, the pending one never started
    assert sorted(started) == ["rc_running.sp", "rc_victim.sp"]
    assert ngspice_in(runner.build) == []
    assert runner.counts["runs"] == 0 and not list(runner.cache.glob("*.json"))
    assert _run_files(runner) == ["rc_victim.log", "rc_victim.sp"]


@pytest.mark.ngspice
def test_interrupt_as_a_single_run_starts_leaves_no_child(tmp_path, monkeypatch):
    # The signal lands just after the child starts and before the runner records
    # it. It raises in the main thread, as Ctrl-C and SIGTERM do in faceff.
    runner = _runner(tmp_path, jobs=1)
    deck = _deck(_netlist(tmp_path), (0,), name="rc_started", point=SLOW_POINT)
    popen = subprocess.Popen

    def interrupted(number, frame):
        raise KeyboardInterrupt

    def start(command, **options):
        process = popen(command, **options)
        if "-b" in command:
            os.kill(os.getpid(), signal.SIGUSR1)
        return process

    deck.key()
    previous = signal.signal(signal.SIGUSR1, interrupted)
    monkeypatch.setattr(spice.subprocess, "Popen", start)
    try:
        with pytest.raises(KeyboardInterrupt):
            runner.run(deck)
        assert ngspice_in(runner.build) == []
        assert _run_files(runner) == []
    finally:
        signal.signal(signal.SIGUSR1, previous)
        for pid in ngspice_in(runner.build):
            os.kill(pid, signal.SIGKILL)


@pytest.mark.ngspice
def test_decks_finished_before_a_failure_stay_cached(tmp_path, monkeypatch):
    runner = _runner(tmp_path, jobs=1)
    netlist = _netlist(tmp_path)
    quick = _deck(netlist, (0.5,), name="rc_quick")
    victim, pending = (_deck(netlist, (0,), name=name, point=SLOW_POINT)
                       for name in ("rc_victim", "rc_pending"))
    started = _recording_popen(monkeypatch)
    watcher = _kill_when_running(runner.build, "rc_victim.sp")

    with pytest.raises(RunError, match="rc_victim"):
        runner.run_all([quick, victim, pending])
    watcher.join()

    assert started == ["rc_quick.sp", "rc_victim.sp"]
    assert runner.counts["runs"] == 1
    assert [path.name for path in runner.cache.glob("*.json")] == [f"{quick.key()}.json"]

    # the same runner goes on with a new batch
    assert runner.run_all([quick]) == [runner.run(quick)]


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


# ngspice prints its vector and variable messages after "Error:"; the prefix is
# dropped here so that each line meets one pattern only.
FAILURE_LINES = {
    "error line":         "Error: measure  cross  when(WHEN) : out of interval",
    "failed measure":     " meas tran cross when v(out)=1.5 rise=1 failed!",
    "timestep too small": "doAnalyses: TRAN:  Timestep too small; time = 2.5e-12, "
                          'timestep = 1.25e-23: trouble with node "x"',
    "no such vector":     "meas tran slope find v(nowhere) at=1n: no such vector as v(nowhere).",
    "no such variable":   "echo: &cross: no such variable.",
    "aborted":            "tran simulation(s) aborted",
    "singular matrix":    "Warning: singular matrix:  check node f1",
}


@pytest.mark.parametrize("case", FAILURE_LINES)
def test_parse_output_refuses_each_failure_line_alone(case):
    line = FAILURE_LINES[case]
    text = GOOD.replace("ngspice-45 done", f"{line}\nngspice-45 done")
    with pytest.raises(RunError, match="parse: ngspice said: ") as failure:
        spice.parse_output(_parse_deck(), text, 0)
    assert line.strip() in str(failure.value)


def test_parse_output_rejects_nonzero_exit():
    with pytest.raises(RunError, match="exited with 1"):
        spice.parse_output(_parse_deck(), GOOD, 1)


# -----------------------------------------------------------------------------
# Cache key on the kit's own model tree
# -----------------------------------------------------------------------------
def _copy_included_tree(model_file, section, kit_root, target):
    """Copy every file the section reaches, keeping paths below kit_root."""
    pending = [line.split('"')[1] for line in spice.model_section(model_file, section).splitlines()
               if line.startswith(".include")]
    copied = set()
    while pending:
        path = os.path.normpath(pending.pop())
        if path in copied:
            continue
        copied.add(path)
        destination = target / os.path.relpath(path, kit_root)
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, destination)
        for line in Path(path).read_text(errors="replace").splitlines():
            include = spice.include_target(line)
            if include:
                pending.append(os.path.join(os.path.dirname(path), include))
    return copied


def test_key_covers_a_file_nested_in_the_kit_tt_section(tmp_path):
    from faceff.library import kits

    model_file = kits.kit("hd").models
    kit_root = Path(model_file).parents[3]
    copied = _copy_included_tree(model_file, "tt", kit_root, tmp_path / "kit")
    nested = [path for path in copied if "special_nfet_01v8__tt.pm3" in path]
    assert len(copied) > 100 and len(nested) == 1

    # the section's includes, moved to the copy
    copy_models = tmp_path / "kit" / os.path.relpath(model_file, kit_root)
    shutil.copyfile(model_file, copy_models)
    netlist = _netlist(tmp_path)

    def key():
        spice.model_section.cache_clear()
        return _deck(netlist, (0.5,), model=(str(copy_models), "tt")).key()

    before = key()
    copy = tmp_path / "kit" / os.path.relpath(nested[0], kit_root)
    copy.write_text(copy.read_text() + "* edited in place\n")
    assert key() != before


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN", "Infinity"])
def test_parse_output_refuses_a_value_that_is_not_finite(value):
    text = GOOD.replace("cross=1.61E-09", f"cross={value}")
    with pytest.raises(RunError, match=f"parse: point b gave cross = {value}"):
        spice.parse_output(_parse_deck(), text, 0)


@pytest.mark.ngspice
def test_bad_model_include_names_both_files_before_any_run(tmp_path, monkeypatch):
    runner = _runner(tmp_path)
    models = _nested_models(tmp_path / "kit")
    corner = tmp_path / "kit" / "corner" / "tt.sp"
    corner.write_text('.include "../devices/gone.sp"\n')
    started = _recording_popen(monkeypatch)

    deck = _deck(_netlist(tmp_path), (0.5,), model=(models, "tt"))
    with pytest.raises(RunError, match=f"gone.sp \\(included by {corner}\\) is missing"):
        runner.run(deck)
    assert started == [] and _run_files(runner) == []


def test_missing_file_included_by_the_deck_names_the_deck(tmp_path):
    gone = tmp_path / "gone.sp"
    for line in (f'.include "{gone}"', f".lib {gone} tt"):
        deck = spice.Deck(name="rc_deck", text=f"* deck\n{line}\n", tags=("a",), values=VALUES)
        with pytest.raises(RunError, match=f"{gone} \\(included by deck rc_deck\\) is missing"):
            deck.key()


def test_missing_file_included_by_a_model_section_names_the_model_file(tmp_path):
    models = tmp_path / "kit" / "models.lib"
    models.parent.mkdir()
    models.write_text('.lib tt\n.include "corner/gone.sp"\n.endl tt\n')
    gone = tmp_path / "kit" / "corner" / "gone.sp"
    deck = _deck(_netlist(tmp_path), (0.5,), name="rc_model", model=(str(models), "tt"))
    with pytest.raises(RunError, match=f"{gone} \\(included by {models} section tt, "
                                       f"in deck rc_model\\) is missing"):
        deck.key()


def test_entry_edited_with_its_checksum_rewritten_is_read_as_it_stands(tmp_path):
    # The checksum finds damage, not edits: anyone can recompute it.
    deck = spice.Deck(name="edited", text="", tags=("a",), values=("cross",))
    path = tmp_path / "entry.json"
    path.write_text(spice.entry_text(deck, "k" * 64, {"a": {"cross": 1.5e-10}}))
    entry = json.loads(path.read_text())
    entry["values"]["a"]["cross"] = 1.8e-10
    entry["sha256"] = spice._checksum({name: entry[name] for name in ("deck", "key", "values")})
    path.write_text(json.dumps(entry))
    assert spice.read_entry(deck, "k" * 64, path) == {"a": {"cross": 1.8e-10}}
