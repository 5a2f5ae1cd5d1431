# =============================================================================
# faceff/library/build.py  library build from kit to Liberty
# =============================================================================
import dataclasses
import json
import resource
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from faceff.library import characterise, kits, liberty, netlist
from faceff.library.characterise import EDGES, Corner, CellSetup, State
from faceff.errors import FaceffError, LibertyError
from faceff.files import Outputs

SAMPLE = ("inv_1", "nand2_1", "a21oi_1", "clkbuf_8")
SETS = {"sample": SAMPLE, "full": SAMPLE + ("o21ai_4", "xor2_2", "mux2i_2", "ebufn_2")}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# A written library may be read beside the kit's, so it carries a name of its own.
LIBRARY_PREFIX = "faceff_"

# Folder, below a build's Liberty, of the Liberty that keeps the arcs left out for the
# driver gate on RC nets.
EVERY_ARC = "all"
DRIVE_KEY = "faceff:drive:"


def liberty_name(library):
    """File name of faceff's written Liberty of a library at tt."""
    return f"{LIBRARY_PREFIX}sky130_fd_sc_{library}__tt_025C_1v80.lib"


def drive_key(cell, corner, label, edge):
    """Key of signoff/pending for an arc left out because it misses the driver gate."""
    return f"{DRIVE_KEY}{cell}/{corner}/{label}/{edge}"


# -----------------------------------------------------------------------------
# Provenance
# -----------------------------------------------------------------------------
def commit():
    root = Path(__file__).resolve().parents[2]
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


def states_label(states):
    """Label of one written hd group or hdll state, as the build report and signoff/pending
    name it."""
    state = states[0]
    if state.kind != "combinational":
        return f"{state.pin}-{state.output}@{state.base_type}"
    if len(states) > 1:
        return f"{state.pin}-{state.output}@slowest_{state.group}"
    return state.label


def group_label(pin_result, members):
    return states_label([pin_result.states[i] for i in members])


def without_edges(timing, edges):
    """The group without the tables of the given output edges; None when no table is left."""
    emptied = {}
    for edge in edges:
        emptied.update({f"cell_{edge}": None, f"{edge}_transition": None})
    kept = dataclasses.replace(timing, **emptied)
    return kept if kept.tables() else None


def timing_groups(library, cell_result, output, left_out, written=None, drive_out=frozenset(),
                  dropped=None):
    """Timing groups of one output; left-out and written arcs are appended to the lists.

    drive_out holds (cell, label, edge) of the arcs that miss the driver gate on RC nets
    (rows faceff:drive of signoff/pending); their tables are left out, and each one left
    out is appended to dropped.
    """
    written = [] if written is None else written
    dropped = [] if dropped is None else dropped
    groups = []

    def add(timing, label, errors):
        out = [edge for edge in EDGES if (cell_result.cell, label, edge) in drive_out]
        dropped.extend((cell_result.cell, label, edge) for edge in out
                       if edge in errors)
        kept = without_edges(timing, out)
        if kept is not None:
            groups.append(kept)
            written.append((cell_result.cell, label,
                            {edge: error for edge, error in errors.items() if edge not in out}))

    for pin_result in cell_result.pins:
        if pin_result.states[0].output != output:
            continue
        if library == "hdll":
            for index, state in enumerate(pin_result.states):
                missed = misses(pin_result, index)
                if missed:
                    left_out.append((cell_result.cell, state.label, missed))
                    continue
                add(state_timing(pin_result, index), state.label,
                    {edge: pin_result.error[(index, edge)] for edge in state.edges})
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

                # worst of the entries checked above, the merged surface's included
                errors = {}
                for edge in EDGES:
                    checked = [pin_result.error[(i, edge)] for i in members
                               if edge in pin_result.states[i].edges]
                    if (family, edge) in pin_result.error:
                        checked.append(pin_result.error[(family, edge)])
                    if checked:
                        errors[edge] = max(checked, key=lambda error: error[0])
                add(hd_timing(pin_result, members), group_label(pin_result, members), errors)
    return groups


def liberty_cell(library, corner, cell, kit_cell, setup, cell_result, left_out, written=None,
                 drive_out=frozenset(), dropped=None):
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
            timings=timing_groups(library, cell_result, output.name, left_out, written,
                                  drive_out, dropped)))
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
    heads = ("library", "cells", "arcs written", "arcs left out", "edges out (RC nets)",
             "worst / bound", "%", "ps", "worst arc")
    rows = []
    for report in reports:
        worst = report["worst_written"]
        figures = ("-", "-", "-", "-") if worst is None else (
            f"{worst['ratio']:.3f}", f"{worst['pct']:.2f}", f"{worst['ps']:.2f}",
            f"{worst['cell']} {worst['state']} {worst['edge']}")
        rows.append((report["library"], str(len(report["cells"])), str(report["arcs_written"]),
                     str(len(report["left_out"])), str(len(report["left_out_drive"])),
                     *figures))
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
        for item in report["left_out_drive"]:
            lines.append(f"left out: {report['library']} {item['cell']} {item['state']} "
                         f"{item['edge']} misses the driver gate on RC nets ({item['key']})")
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


def build_library(prepared, out_folder, runner, drive_out=frozenset(), outputs=None):
    """Characterise the cells of one library and write its Liberty; returns the report.

    drive_out holds (cell, corner, label, edge) of the arcs left out because they miss
    the driver gate on RC nets. The Liberty under out_folder/all keeps them, for faceff's
    own gate to time; the Liberty under out_folder is the one written for use. With
    outputs, the files are put in place when its block ends, with those of the other
    libraries.
    """
    if outputs is None:
        with Outputs() as outputs:
            return build_library(prepared, out_folder, runner, drive_out, outputs)

    start = time.time()
    library, corner = prepared.library, prepared.corner
    counts = dict(runner.counts)
    out_folder = Path(out_folder)
    ours = {(cell, label, edge) for cell, corner_name, label, edge in drive_out
            if corner_name == corner.name}
    cells, every, reports, left_out, written, dropped = [], [], [], [], [], []
    for cell, kit_cell, setup in prepared.cells:
        print(f"{library} {corner.name} {cell}", file=sys.stderr)
        before, cell_start = child_seconds(), time.time()
        result = characterise.characterise_cell(setup, runner, merged=(library == "hd"))
        cells.append(liberty_cell(library, corner, cell, kit_cell, setup, result, left_out,
                                  written, ours, dropped))
        every.append(liberty_cell(library, corner, cell, kit_cell, setup, result, []))
        report = cell_report(result)
        report["wall_seconds"] = round(time.time() - cell_start, 2)
        report["ngspice_seconds"] = round(child_seconds() - before, 2)
        reports.append(report)

    # a row for a built cell must name one of its arcs
    built = {setup.cell for _, _, setup in prepared.cells}
    stale = sorted(item for item in ours if item[0] in built and item not in set(dropped))
    if stale:
        names = ", ".join(drive_key(cell, corner.name, label, edge)
                          for cell, label, edge in stale)
        message = f"signoff/pending names arcs that the {library} build does not write: {names}"

        # An arc that misses between points is left out before a drive row can take
        # it, so the row's cell is searched for one, whatever its label.
        named = {cell for cell, _, _ in stale}
        missed = [f"{cell} {label}, which misses 5% or 2 ps between points ("
                  + ", ".join(f"{edge} {error[1]:.2f}% {error[2]:.2f} ps"
                              for edge, error in edges.items()) + ")"
                  for cell, label, edges in left_out if cell in named]
        if missed:
            message += f". The build left out {' and '.join(missed)}"
        raise FaceffError(message)

    name = library_name(corner.header)
    comment = f"Generated by {command_line()} at commit {commit()}; do not edit"
    out_folder.mkdir(parents=True, exist_ok=True)
    path = out_folder / f"{name}.lib"
    (out_folder / EVERY_ARC).mkdir(exist_ok=True)
    stage_liberty(outputs, liberty.Library(
        name=name, header=corner.header, cells=every,
        comment=f"{comment}. Every arc that meets the characterisation bound, those left out "
                f"for the driver gate on RC nets too; for faceff's own tests, not for use"),
        out_folder / EVERY_ARC / f"{name}.lib")
    stage_liberty(outputs, liberty.Library(name=name, header=corner.header, cells=cells,
                                           comment=comment), path)
    report = {
        "library": library, "corner": corner.name, "liberty": str(path), "command": command_line(),
        "commit": commit(), "ngspice": characterise.spice.ngspice_version(),
        "seconds": round(time.time() - start, 1),
        "runs": {key: value - counts.get(key, 0) for key, value in runner.counts.items()},
        "cells": reports,
        **arc_report(written, left_out),
        "left_out_drive": [{"cell": cell, "state": label, "edge": edge,
                            "key": drive_key(cell, corner.name, label, edge)}
                           for cell, label, edge in dropped],
    }
    outputs.write(out_folder / f"{name}.json", json.dumps(report, indent=1) + "\n")
    return report


def stage_liberty(outputs, library, path):
    """Liberty written to a temporary of outputs; an error names path."""
    staged = outputs.path(path)
    try:
        liberty.write_liberty(library, staged)
    except LibertyError as error:
        raise LibertyError(str(error).replace(str(staged), str(path))) from None
