# =============================================================================
# tests/test_formats.py  written Liberty read by Yosys and the kit reader
# =============================================================================
import re
import subprocess
from pathlib import Path

import pytest

from faceff import kits

ROOT = Path(__file__).resolve().parent.parent
NAMES = ("sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hdll__tt_025C_1v80.lib")
COMMITTED = [ROOT / "liberty" / name for name in NAMES]
BUILT = ROOT / "build" / "lib" / "sample"
DESIGN = ROOT / "tests" / "cases" / "small_design.v"


def written_libraries():
    # make check builds the sample before pytest; run `make sample` when testing alone
    return [pytest.param(path, id=f"committed-{path.stem}") for path in COMMITTED] + \
           [pytest.param(BUILT / name, id=f"built-{name[:-4]}") for name in NAMES]


# -----------------------------------------------------------------------------
# Yosys mapping
# -----------------------------------------------------------------------------
def yosys_map(liberty, tmp_path):
    script = tmp_path / "map.ys"
    netlist = tmp_path / "mapped.v"
    script.write_text(
        f"read_verilog {DESIGN}\n"
        "synth -top small_design -flatten\n"
        f"abc -liberty {liberty}\n"
        "opt_clean\n"
        f"stat -liberty {liberty}\n"
        f"write_verilog -noattr {netlist}\n")
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-s", str(script)],
                            capture_output=True, text=True, cwd=tmp_path,
                            env={"PATH": subprocess.os.environ["PATH"], "TMPDIR": "/tmp" if
                                 Path("/tmp").is_dir() else str(tmp_path), "TERM": "xterm"})
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    return result, log, netlist


@pytest.mark.parametrize("liberty", written_libraries())
def test_yosys_maps_small_design(liberty, tmp_path):
    assert liberty.is_file(), f"{liberty} is missing"
    result, log, netlist = yosys_map(liberty, tmp_path)
    assert result.returncode == 0, result.stderr + log[-2000:]
    text = netlist.read_text()
    prefix = "sky130_fd_sc_hdll__" if "hdll" in liberty.name else "sky130_fd_sc_hd__"
    cells = re.findall(r"^\s*(\S+)\s+\S+\s*\(", text, re.M)
    library_cells = [cell for cell in cells if cell.startswith(prefix)]
    generic = [cell for cell in cells if cell.startswith("\\$") or cell.startswith("$")]
    assert library_cells, "no library cell in the mapped netlist"
    assert not generic, f"unmapped cells: {generic}"


def test_yosys_fails_on_a_library_it_cannot_use(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(COMMITTED[0].read_text().replace("function", "funktion", 3))
    result, log, _ = yosys_map(broken, tmp_path)
    assert result.returncode != 0


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("liberty", written_libraries())
def test_written_header_equals_kit_header(liberty):
    library = "hdll" if "hdll" in liberty.name else "hd"
    kit_header = kits.read_header(kits.kit(library).liberty("tt"))
    written = kits.read_header(liberty)
    for field in kit_header.__dataclass_fields__:
        assert getattr(written, field) == getattr(kit_header, field), field
