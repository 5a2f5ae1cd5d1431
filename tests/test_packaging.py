# =============================================================================
# tests/test_packaging.py  an installed faceff finds its decks and Tcl
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """The files that an install of faceff holds, as setuptools lays them out.

    build_py is the step of a wheel build that places the modules and package data,
    and it needs neither the network nor the wheel package.
    """
    target = tmp_path_factory.mktemp("site")
    subprocess.run([sys.executable, "-c", "from setuptools import setup; setup()", "--quiet",
                    "build_py", "--build-lib", str(target)],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return target


def test_install_holds_every_deck_and_the_tcl_script(installed):
    names = {path.relative_to(installed).as_posix() for path in installed.rglob("*")}
    decks = {f"faceff/decks/{path.name}" for path in (ROOT / "faceff" / "decks").glob("*.sp")}
    assert decks and decks <= names
    assert "faceff/tcl/dcalc.tcl" in names
    for package in ("library", "nets", "timing", "cases"):
        assert f"faceff/{package}/__init__.py" in names


def test_installed_package_reads_its_own_files_outside_the_checkout(installed, tmp_path):
    target = installed
    probe = ("from faceff.cases import sta\n"
             "from faceff.library import spice\n"
             "print(sta.SCRIPT.resolve())\n"
             "print(spice.DECKS.resolve())\n"
             "print(len(spice.template('drive_net.sp')))\n")
    result = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, capture_output=True,
                            text=True, env={"PYTHONPATH": str(target), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    script, decks, length = result.stdout.split()
    assert Path(script).is_file() and Path(script).is_relative_to(target)
    assert Path(decks).is_dir() and Path(decks).is_relative_to(target)
    assert int(length) > 0
