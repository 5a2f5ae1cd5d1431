# =============================================================================
# tests/test_build_control.py  Ctrl-C, SIGTERM and a second build on one folder
# =============================================================================
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ngspice_processes import ngspice_in

ROOT = Path(__file__).resolve().parent.parent
POLLS = 6000


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def start_build(work):
    command = [sys.executable, "-m", "faceff", "build", "--library", "hd", "--cells", "inv_1",
               "-j", "2", "--build", str(work / "build"), "--out", str(work / "lib")]

    # A shell without job control starts background jobs with SIGINT ignored, and the
    # build would inherit that; the build is started as a terminal would start it.
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))


def wait_for_runs(process, folder, count):
    for _ in range(POLLS):
        if len(ngspice_in(folder)) >= count:
            return
        if process.poll() is not None:
            break
        time.sleep(0.01)
    process.kill()
    pytest.fail(f"no {count} ngspice runs seen under {folder}: {process.communicate()}")


def interrupt(process, number=signal.SIGINT):
    process.send_signal(number)
    out, err = process.communicate(timeout=120)
    return process.returncode, err


def assert_left_clean(work, err, line="faceff: interrupted"):
    assert err.splitlines()[-1] == line
    assert err.count("faceff:") == 1
    assert "Traceback" not in err
    assert ngspice_in(work) == []
    assert not [path for path in (work / "build" / "runs").rglob("*")
                if path.is_file() and path.name != ".spiceinit"]
    assert not [path for path in work.rglob("*.tmp")]
    assert not (work / "lib").exists() or not list((work / "lib").iterdir())


# -----------------------------------------------------------------------------
# Ctrl-C
# -----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_interrupt_during_a_single_run_exits_130_and_leaves_no_run(tmp_path):
    build = start_build(tmp_path)
    wait_for_runs(build, tmp_path, 1)

    code, err = interrupt(build)
    assert code == 130
    assert_left_clean(tmp_path, err)


@pytest.mark.ngspice
def test_interrupt_during_a_batch_exits_130_and_a_second_build_is_refused(tmp_path):
    build = start_build(tmp_path)
    wait_for_runs(build, tmp_path, 2)

    # a second build into the same folder, while the first runs
    second = start_build(tmp_path)
    out, err = second.communicate(timeout=120)
    assert second.returncode == 2
    assert f"in use by another faceff build (pid {build.pid})" in err
    assert len(err.splitlines()) == 1

    code, err = interrupt(build)
    assert code == 130
    assert_left_clean(tmp_path, err)


# -----------------------------------------------------------------------------
# SIGTERM
# -----------------------------------------------------------------------------
@pytest.mark.ngspice
@pytest.mark.parametrize("count", [1, 2])
def test_sigterm_exits_143_and_leaves_no_run(tmp_path, count):
    build = start_build(tmp_path)
    wait_for_runs(build, tmp_path, count)

    code, err = interrupt(build, signal.SIGTERM)
    assert code == 143
    assert_left_clean(tmp_path, err, "faceff: terminated")
