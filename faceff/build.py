# =============================================================================
# faceff/build.py  library build from kit to Liberty
# =============================================================================
import json
import resource
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from faceff import characterise, kits, liberty, netlist
from faceff.characterise import EDGES, Corner, CellSetup, State
from faceff.errors import FaceffError
from faceff.files import replace_text

SAMPLE = ("inv_1", "nand2_1", "a21oi_1", "clkbuf_8")
SETS = {"sample": SAMPLE, "full": SAMPLE + ("o21ai_4", "xor2_2", "mux2i_2", "ebufn_2")}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# A written library may be read beside the kit's, so it carries a name of its own.
LIBRARY_PREFIX = "faceff_"


# -----------------------------------------------------------------------------
# Provenance
# -----------------------------------------------------------------------------
def commit():
    root = Path(__file__).resolve().parent.parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return head + ("-dirty" if dirty.strip() else "")


def command_line():
    return "faceff " + " ".join(shlex.quote(word) for word in sys.argv[1:])


# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------
def library_name(header):
    return LIBRARY_PREFIX + header.library


def corner_of(library, corner_name):
    kit = kits.kit(library)
    header = kits.read_header(kit.liberty(kits.CORNERS[corner_name]))
    operating = header.operating
    return kit, Corner(library=library, name=corner_name, header=header,
                       model_file=Path(kit.models), section=corner_name,
                       vdd=operating.voltage, temp=operating.temperature)


def cell_setup(library, corner, cell, netlist_folder):
    full_name = kits.kit(library).full_name(cell)
    kit_cell = kits.read_cell(library, kits.CORNERS[corner.name], cell)
    states = [State(pin=arc.related_pin, output=arc.output, side=arc.side,
                    sense=arc.timing_sense, when=arc.when,
                    sdf_cond=kits.kit_sdf_cond(kit_cell, arc),
                    timing_type=arc.timing_type)
              for arc in kits.derived_arcs(kit_cell)]
    if not any(state.kind == "combinational" for state in states):
        raise FaceffError(f"{full_name}: no combinational arc derived from its function")
    path = netlist.write_subckt(library, cell, netlist_folder).resolve()
    ports = netlist.ports(library, cell)
    outputs = {pin.name for pin in kit_cell.outputs}
    inputs = [port for port in ports if port not in SUPPLIES and port not in outputs]
    if sorted(inputs) != sorted(kit_cell.inputs):
        raise FaceffError(f"{full_name}: netlist inputs {inputs} differ from the "
                          f"Liberty inputs {list(kit_cell.inputs)}")
    setup = CellSetup(corner=corner, cell=full_name, netlist=path, ports=ports,
                      inputs=inputs, states=states)
    return kit_cell, setup


# -----------------------------------------------------------------------------
# Liberty groups
# -----------------------------------------------------------------------------
def state_timing(pin_result, index, when=True):
    """Group of one state; a disable arc's output floats, so its transition is a scalar 0."""
    state = pin_result.states[index]
    tables = {}
    for edge in state.edges:
        tables[f"cell_{edge}"] = liberty.Table(pin_result.slews, pin_result.loads,
                                               pin_result.delay[(index, edge)])
        if state.kind == "disable":
            tables[f"{edge}_transition"] = liberty.Scalar(0.0)
        else:
            tables[f"{edge}_transition"] = liberty.Table(pin_result.slews, pin_result.loads,
                                                         pin_result.transition[(index, edge)])
    return liberty.Timing(
        related_pin=state.pin, timing_sense=state.sense, timing_type=state.timing_type,
        when=state.when if when else None, sdf_cond=state.sdf_cond if when else None, **tables)


def hd_timing(pin_result, members):
    """One hd group: the slowest state at each entry, each edge from the states that have it."""
    states = [pin_result.states[i] for i in members]
    if states[0].kind == "combinational":
        return liberty.merge_slowest([state_timing(pin_result, i, when=False) for i in members])
    tables = {}
    for edge in EDGES:
        sharing = [i for i in members if edge in pin_result.states[i].edges]
        if sharing:
            merged = liberty.merge_slowest([state_timing(pin_result, i, when=False)
                                            for i in sharing])
            tables.update(merged.tables())
    return liberty.Timing(related_pin=states[0].pin, timing_sense=states[0].sense,
                          timing_type=states[0].base_type, **tables)


def misses(pin_result, index):
    """Edges of one state whose worst midpoint misses 5% or 2 ps."""
    return {edge: pin_result.error[(index, edge)] for edge in pin_result.states[index].edges
            if pin_result.error[(index, edge)][0] > 1.0}


def timing_groups(library, cell_result, output, left_out, written=None):
    """Timing groups of one output; left-out and written arcs are appended to the lists."""
    written = [] if written is None else written
    groups = []
    for pin_result in cell_result.pins:
        if pin_result.states[0].output != output:
            continue
        if library == "hdll":
            for index, state in enumerate(pin_result.states):
                missed = misses(pin_result, index)
                if missed:
                    left_out.append((cell_result.cell, state.label, missed))
                    continue
                groups.append(state_timing(pin_result, index))
                written.append((cell_result.cell, state.label,
                                {edge: pin_result.error[(index, edge)] for edge in state.edges}))
        else:
            families = {}
            for index, state in enumerate(pin_result.states):
                families.setdefault(state.group, []).append(index)
            for family, members in families.items():
                state = pin_result.states[members[0]]
                missed = {pin_result.states[i].label: misses(pin_result, i) for i in members}
                merged = {edge: pin_result.error[(family, edge)] for edge in EDGES
                          if pin_result.error.get((family, edge), (0.0,))[0] > 1.0}
                if merged:
                    missed[f"{state.pin}-{state.output}@slowest_{family}"] = merged
                missed = {label: edges for label, edges in missed.items() if edges}
                if missed:
                    for label, edges in missed.items():
                        left_out.append((cell_result.cell, label, edges))
                    continue
                groups.append(hd_timing(pin_result, members))

                # worst of the entries checked above, the merged surface's included
                label = state.label
                if state.kind != "combinational":
                    label = f"{state.pin}-{state.output}@{state.base_type}"
                elif len(members) > 1:
                    label = f"{state.pin}-{state.output}@slowest_{family}"
                errors = {}
                for edge in EDGES:
                    checked = [pin_result.error[(i, edge)] for i in members
                               if edge in pin_result.states[i].edges]
                    if (family, edge) in pin_result.error:
                        checked.append(pin_result.error[(family, edge)])
                    if checked:
                        errors[edge] = max(checked, key=lambda error: error[0])
                written.append((cell_result.cell, label, errors))
    return groups


def liberty_cell(library, corner, cell, kit_cell, setup, cell_result, left_out, written=None):
    max_transition = corner.header.default_max_transition
    pins = []
    for name in setup.inputs:
        capacitance = cell_result.capacitance[name]
        pins.append(liberty.Pin(
            name=name, direction="input",
            capacitance=capacitance.mean,
            rise_capacitance=capacitance.rise, fall_capacitance=capacitance.fall,
            max_transition=max_transition))
    for output in kit_cell.outputs:
        # the kits give a three-state output its capacitance with the driver off
        capacitance = None
        if output.three_state is not None:
            if output.name not in cell_result.output_capacitance:
                raise FaceffError(f"{setup.cell}: three-state output {output.name} has no "
                                  f"capacitance with its driver off")
            capacitance = cell_result.output_capacitance[output.name].mean
        pins.append(liberty.Pin(
            name=output.name, direction="output", capacitance=capacitance,
            function=output.function, three_state=output.three_state,
            max_capacitance=cell_result.max_capacitance, max_transition=max_transition,
            timings=timing_groups(library, cell_result, output.name, left_out, written)))
    return liberty.Cell(name=setup.cell, area=kits.cell_area(library, cell),
                        pg_pins=[(pg.name, pg.pg_type, pg.voltage_name) for pg in kit_cell.pg_pins],
                        pins=pins)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cell_report(cell_result):
    pins = []
    for pin_result in cell_result.pins:
        states = []
        for index, state in enumerate(pin_result.states):
            states.append({
                "state": state.label, "timing_type": state.timing_type, "sense": state.sense,
                "when": state.when,
                "worst_midpoint": {edge: {"ratio": round(pin_result.error[(index, edge)][0], 4),
                                          "pct": round(pin_result.error[(index, edge)][1], 3),
                                          "ps": round(pin_result.error[(index, edge)][2], 3)}
                                   for edge in state.edges},
            })
        pins.append({"pin": pin_result.pin, "slews": len(pin_result.slews),
                     "loads": len(pin_result.loads), "rounds": pin_result.rounds,
                     "points": pin_result.points, "states": states})

    def figures(capacitance):
        return {pin: {"rise": value.rise, "fall": value.fall, "mean": value.mean,
                      "states": value.states}
                for pin, value in capacitance.items()}

    return {"cell": cell_result.cell, "max_capacitance": cell_result.max_capacitance,
            "capacitance": figures(cell_result.capacitance),
            "output_capacitance": figures(cell_result.output_capacitance),
            "pins": pins,
            "points": sum(pin["points"] for pin in pins)}


def error_fields(error):
    ratio, pct, ps = error
    return {"ratio": round(ratio, 4), "pct": round(pct, 3), "ps": round(ps, 3)}


def arc_report(written, left_out):
    """Written and left-out arc figures of one library."""
    worst = None
    for cell, label, errors in written:
        for edge, error in errors.items():
            if worst is None or error[0] > worst[3][0]:
                worst = (cell, label, edge, error)
    worst_written = None
    if worst:
        cell, label, edge, error = worst
        worst_written = {"cell": cell, "state": label, "edge": edge, **error_fields(error)}
    return {
        "arcs_written": len(written),
        "worst_written": worst_written,
        "left_out": [{"cell": cell, "state": label,
                      "edges": {edge: error_fields(error) for edge, error in edges.items()}}
                     for cell, label, edges in left_out],
    }


def summary(reports):
    """Lines of the closing table of a build, then one line per left-out arc."""
    heads = ("library", "cells", "arcs written", "arcs left out", "worst / bound", "%", "ps",
             "worst arc")
    rows = []
    for report in reports:
        worst = report["worst_written"]
        figures = ("-", "-", "-", "-") if worst is None else (
            f"{worst['ratio']:.3f}", f"{worst['pct']:.2f}", f"{worst['ps']:.2f}",
            f"{worst['cell']} {worst['state']} {worst['edge']}")
        rows.append((report["library"], str(len(report["cells"])), str(report["arcs_written"]),
                     str(len(report["left_out"])), *figures))
    widths = [max(len(row[i]) for row in (heads, *rows)) for i in range(len(heads))]
    lines = []
    for row in (heads, *rows):
        padded = [text.ljust(width) if i in (0, len(heads) - 1) else text.rjust(width)
                  for i, (text, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(padded).rstrip())

    # left-out arcs and their reasons
    for report in reports:
        for item in report["left_out"]:
            edges = ", ".join(f"{edge} {error['pct']:.2f}% {error['ps']:.2f} ps"
                              for edge, error in item["edges"].items())
            lines.append(f"left out: {report['library']} {item['cell']} {item['state']} "
                         f"misses 5% or 2 ps between points ({edges})")
    return lines


# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------
@dataclass
class LibrarySetup:
    library: str
    corner: Corner
    cells: list                 # (cell, kit cell, CellSetup) in build order


def library_setup(library, corner_name, cells, netlist_folder):
    """Kit cells and netlists of one library; nothing is simulated."""
    _, corner = corner_of(library, corner_name)
    setups = []
    for cell in cells:
        kit_cell, setup = cell_setup(library, corner, cell, netlist_folder)
        setups.append((cell, kit_cell, setup))
    return LibrarySetup(library=library, corner=corner, cells=setups)


def build_library(prepared, out_folder, runner):
    """Characterise the cells of one library and write its Liberty; returns the report."""
    start = time.time()
    library, corner = prepared.library, prepared.corner
    counts = dict(runner.counts)
    out_folder = Path(out_folder)
    cells, reports, left_out, written = [], [], [], []
    for cell, kit_cell, setup in prepared.cells:
        print(f"{library} {corner.name} {cell}", file=sys.stderr)
        before, cell_start = child_seconds(), time.time()
        result = characterise.characterise_cell(setup, runner, merged=(library == "hd"))
        cells.append(liberty_cell(library, corner, cell, kit_cell, setup, result, left_out,
                                  written))
        report = cell_report(result)
        report["wall_seconds"] = round(time.time() - cell_start, 2)
        report["ngspice_seconds"] = round(child_seconds() - before, 2)
        reports.append(report)

    name = library_name(corner.header)
    comment = f"Generated by {command_line()} at commit {commit()}; do not edit"
    out_folder.mkdir(parents=True, exist_ok=True)
    path = out_folder / f"{name}.lib"
    liberty.write_liberty(liberty.Library(name=name, header=corner.header, cells=cells,
                                          comment=comment), path)
    report = {
        "library": library, "corner": corner.name, "liberty": str(path), "command": command_line(),
        "commit": commit(), "ngspice": characterise.spice.ngspice_version(),
        "seconds": round(time.time() - start, 1),
        "runs": {key: value - counts.get(key, 0) for key, value in runner.counts.items()},
        "cells": reports,
        **arc_report(written, left_out),
    }
    replace_text(out_folder / f"{name}.json", json.dumps(report, indent=1) + "\n")
    return report
