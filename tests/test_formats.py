# =============================================================================
# tests/test_formats.py  written Liberty read by Yosys and the kit reader
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

import pytest

from faceff.library import build, kits, pending

ROOT = Path(__file__).resolve().parent.parent
NAMES = ("faceff_sky130_fd_sc_hd__tt_025C_1v80.lib", "faceff_sky130_fd_sc_hdll__tt_025C_1v80.lib")
COMMITTED = [ROOT / "liberty" / name for name in NAMES]
# make report reads its full build through FACEFF_SETS=full
BUILT_SETS = os.environ.get("FACEFF_SETS", "sample").split(",")
DESIGN = ROOT / "tests" / "cases" / "small_design.v"


def written_libraries():
    # make check builds the sample before pytest; run `make sample` when testing alone
    built = [pytest.param(ROOT / "build" / "lib" / name_set / name,
                          id=f"built-{name_set}-{name[:-4]}")
             for name_set in BUILT_SETS for name in NAMES]
    return [pytest.param(path, id=f"committed-{path.stem}") for path in COMMITTED] + built


def library_of(path):
    return "hdll" if "_hdll__" in path.name else "hd"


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
    prefix = kits.kit(library_of(liberty)).prefix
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
    kit_header = kits.read_header(kits.kit(library_of(liberty)).liberty("tt"))
    written = kits.read_header(liberty)
    assert written.library == build.LIBRARY_PREFIX + kit_header.library
    for field in kit_header.__dataclass_fields__:
        if field != "library":
            assert getattr(written, field) == getattr(kit_header, field), field


# -----------------------------------------------------------------------------
# Beside the kit library
# -----------------------------------------------------------------------------
# clkbuf_8 has both edges of its one arc written in both libraries; inv_1's rise is left
# out for the driver gate (signoff/pending)
TIMED_CELL, TIMED_OUTPUT = "clkbuf_8", "X"


def timed(tmp_path, libraries, cell, name):
    """Linked library, table values and load of u1, a buffer driving another."""
    netlist = tmp_path / f"{name}.v"
    netlist.write_text(
        "module top (in, out);\n"
        "  input in;\n"
        "  output out;\n"
        "  wire mid;\n"
        f"  {cell} u1 (.A(in), .{TIMED_OUTPUT}(mid));\n"
        f"  {cell} u2 (.A(mid), .{TIMED_OUTPUT}(out));\n"
        "endmodule\n")
    script = tmp_path / f"{name}.tcl"
    reads = "".join(f"read_liberty {path}\n" for path in libraries)
    script.write_text(
        reads +
        f"read_verilog {netlist}\n"
        "link_design top\n"
        "set_input_transition 0.1 [get_ports in]\n"
        "set_load 0.01 [get_ports out]\n"
        "puts \"linked [get_full_name [get_lib_cells -of_objects [get_cells u1]]]\"\n"
        f"report_dcalc -from u1/A -to u1/{TIMED_OUTPUT} -digits 6\n"
        "report_net -digits 6 mid\n"
        "exit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    linked = [line.split()[1] for line in log.splitlines() if line.startswith("linked ")]
    values = [float(line.split("=")[1]) for line in log.splitlines()
              if line.startswith("Table value")]
    load = [line.split(":")[1].strip() for line in log.splitlines()
            if line.strip().startswith("Pin capacitance:")]
    assert len(linked) == 1 and len(values) == 4 and len(load) == 1, log
    return log, linked[0].split("/")[0], (values, load[0])


@pytest.mark.parametrize("liberty", written_libraries())
def test_library_read_after_the_kit_times_its_cells(liberty, tmp_path):
    source = kits.kit(library_of(liberty))
    kit_file = source.liberty("tt")
    cell = source.full_name(TIMED_CELL)
    _, own_name, own = timed(tmp_path, [liberty], cell, "own")
    _, kit_name, shipped = timed(tmp_path, [kit_file], cell, "kit")
    assert own_name != kit_name

    # the two libraries must differ here, or the runs below prove nothing
    assert max(abs(a - b) / b for a, b in zip(own[0], shipped[0])) > 0.01
    assert own[1] != shipped[1]

    # OpenSTA links an instance to the first library read that has its cell, and
    # times it with the cell of the last one read
    log, linked, figures = timed(tmp_path, [kit_file, liberty], cell, "kit_first")
    assert unexplained(log, library_of(liberty)) == [], log
    assert (linked, figures) == (kit_name, own)

    log, linked, figures = timed(tmp_path, [liberty, kit_file], cell, "faceff_first")
    assert unexplained(log, library_of(liberty)) == [], log
    assert (linked, figures) == (own_name, shipped)


# -----------------------------------------------------------------------------
# Cells with an edge left out (listed misses until the whole cell is left out)
# -----------------------------------------------------------------------------
PARTIAL_CELL = "inv_1"
PARTIAL_ROW  = "faceff:formats:partial_cells"
PARTIAL      = pytest.mark.xfail(strict=True, reason=f"listed: {PARTIAL_ROW} (signoff/pending); "
                                 "inv_1 A rise is left out of both written libraries")


def arcs_timed(tmp_path, libraries, cell, name):
    """Linked library, arcs printed by report_dcalc and their table values for u1 of a chain."""
    netlist = tmp_path / f"{name}.v"
    netlist.write_text(
        "module top (in, out);\n"
        "  input in;\n"
        "  output out;\n"
        "  wire mid;\n"
        f"  {cell} u1 (.A(in), .Y(mid));\n"
        f"  {cell} u2 (.A(mid), .Y(out));\n"
        "endmodule\n")
    script = tmp_path / f"{name}.tcl"
    script.write_text(
        "".join(f"read_liberty {path}\n" for path in libraries) +
        f"read_verilog {netlist}\n"
        "link_design top\n"
        "set_input_transition 0.1 [get_ports in]\n"
        "set_load 0.01 [get_ports out]\n"
        "puts \"linked [get_full_name [get_lib_cells -of_objects [get_cells u1]]]\"\n"
        "report_dcalc -from u1/A -to u1/Y -digits 6\n"
        "exit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    linked = [line.split()[1].split("/")[0] for line in log.splitlines()
              if line.startswith("linked ")]
    arcs = [line.strip() for line in log.splitlines() if re.fullmatch(r"A [v^] -> Y [v^]",
                                                                         line.strip())]
    values = [float(line.split("=")[1]) for line in log.splitlines()
              if line.startswith("Table value")]
    assert len(linked) == 1 and arcs, log
    return log, linked[0], arcs, values


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_arcs_timed_reads_both_edges_of_the_kit_cell(library, tmp_path):
    source = kits.kit(library)
    _, linked, arcs, values = arcs_timed(tmp_path, [source.liberty("tt")],
                                         source.full_name(PARTIAL_CELL), "kit")
    assert sorted(arcs) == ["A ^ -> Y v", "A v -> Y ^"] and len(values) == 4


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_kit_read_first_times_a_partial_cell_with_the_kit_tables_and_faceff_pins(library,
                                                                                 tmp_path):
    # Read the kit first and faceff's last, a cell with an edge left out takes its arcs from
    # the kit's cell, after Warning 1111 for the arc the two lack in common, and its pin
    # capacitance from faceff's.
    source = kits.kit(library)
    path = ROOT / "liberty" / NAMES[("hd", "hdll").index(library)]
    cell = source.full_name(PARTIAL_CELL)

    def tables_and_load(log):
        tables = {line.split()[1] for line in log.splitlines() if line.startswith("Library: ")}
        loads = {line.split("=")[1].strip() for line in log.splitlines()
                 if "total_output_net_capacitance" in line}
        return tables, loads

    kit_log, *_ = arcs_timed(tmp_path, [source.liberty("tt")], cell, "kit")
    own_log, *_ = arcs_timed(tmp_path, [path], cell, "own")
    log, linked, arcs, _ = arcs_timed(tmp_path, [source.liberty("tt"), path], cell, "last")
    assert not linked.startswith(build.LIBRARY_PREFIX)
    assert sorted(arcs) == ["A ^ -> Y v", "A v -> Y ^"] and "Warning 1111" in log
    tables, loads = tables_and_load(log)
    assert tables == tables_and_load(kit_log)[0]
    assert tables_and_load(own_log)[1] <= loads and not loads <= tables_and_load(kit_log)[1]


@PARTIAL
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_written_library_alone_times_every_edge_of_its_cells(library, tmp_path):
    # A cell is either whole or absent (Warning 198, a black box); today inv_1 is timed on
    # its falling output alone, with no warning.
    path = ROOT / "liberty" / NAMES[("hd", "hdll").index(library)]
    cell = kits.kit(library).full_name(PARTIAL_CELL)
    log, _, arcs, _ = arcs_timed(tmp_path, [path], cell, "alone")
    assert sorted(arcs) == ["A ^ -> Y v", "A v -> Y ^"] or "Warning 198" in log, log


@PARTIAL
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_kit_read_after_the_written_library_times_every_cell(library, tmp_path):
    # Read faceff's library first and the kit's last, OpenSTA links faceff's cell and times
    # it with the kit's; today a cell with an edge left out keeps faceff's partial tables.
    source = kits.kit(library)
    path = ROOT / "liberty" / NAMES[("hd", "hdll").index(library)]
    cell = source.full_name(PARTIAL_CELL)
    *_, shipped = arcs_timed(tmp_path, [source.liberty("tt")], cell, "kit")
    _, linked, arcs, values = arcs_timed(tmp_path, [path, source.liberty("tt")], cell, "first")
    assert linked.startswith(build.LIBRARY_PREFIX)
    assert values == shipped, (arcs, values, shipped)


# OpenSTA matches the arcs of a cell across the libraries that hold it, and names each arc
# that one of them lacks.
_MISSING_ARC = re.compile(r"Warning 1111: cell \S+/(\S+) (\S+) -> \S+ timing group "
                          r"combinational not found in cell \S+/(\S+)\.")


def unexplained(log, library):
    """Warning and error lines of an OpenSTA log, less those naming an arc left out for the
    driver gate (rows faceff:drive of signoff/pending)."""
    left_out = {(cell, state.split("-")[0]) for cell, _, state, _ in
                pending.drive_arcs(pending.read(ROOT / "signoff" / "pending"))
                if cell.startswith(kits.kit(library).prefix)}
    lines = []
    for line in log.splitlines():
        if "Warning" not in line and "Error" not in line:
            continue
        match = _MISSING_ARC.fullmatch(line.strip())
        if match and match.group(1) == match.group(3) and \
                (match.group(1), match.group(2)) in left_out:
            continue
        lines.append(line)
    return lines


@pytest.mark.parametrize("line, explained", [
    ("Warning 1111: cell lib/sky130_fd_sc_hd__inv_1 A -> Y timing group combinational not found "
     "in cell faceff_lib/sky130_fd_sc_hd__inv_1.", True),
    ("Warning 1111: cell lib/sky130_fd_sc_hd__nand2_1 A -> Y timing group combinational not "
     "found in cell faceff_lib/sky130_fd_sc_hd__nand2_1.", False),
    ("Warning 1111: cell lib/sky130_fd_sc_hd__inv_1 A -> Y timing group combinational not found "
     "in cell faceff_lib/sky130_fd_sc_hd__nand2_1.", False),
    ("Warning 1140: library faceff_lib already exists.", False),
    ("Error: cell sky130_fd_sc_hd__inv_1 not found.", False)])
def test_only_warnings_of_left_out_arcs_are_explained(line, explained, monkeypatch):
    monkeypatch.setattr(pending, "read", lambda path: [
        ("faceff:drive:sky130_fd_sc_hd__inv_1/tt/A-Y/rise", "misses")])
    assert unexplained(f"linked x\n{line}\n", "hd") == ([] if explained else [line])
