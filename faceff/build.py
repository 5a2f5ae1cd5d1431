# =============================================================================
# faceff/build.py  library build from kit to Liberty
# =============================================================================
import json
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

from faceff import characterise, kits, liberty, netlist
from faceff.characterise import EDGES, Corner, CellSetup, State
from faceff.errors import FaceffError
from faceff.files import replace_text

SAMPLE = ("inv_1", "nand2_1", "a21oi_1", "clkbuf_8")
SETS = {"sample": SAMPLE, "full": SAMPLE}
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
                    sense=arc.timing_sense, when=arc.when, sdf_cond=arc.sdf_cond)
              for arc in kits.derived_arcs(kit_cell) if arc.timing_type == "combinational"]
    if not states:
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
    state = pin_result.states[index]

    def table(figures, edge):
        return liberty.Table(pin_result.slews, pin_result.loads, figures[(index, edge)])

    return liberty.Timing(
        related_pin=state.pin, timing_sense=state.sense,
        when=state.when if when else None, sdf_cond=state.sdf_cond if when else None,
        cell_rise=table(pin_result.delay, "rise"), cell_fall=table(pin_result.delay, "fall"),
        rise_transition=table(pin_result.transition, "rise"),
        fall_transition=table(pin_result.transition, "fall"))


def misses(pin_result, index):
    """Edges of one state whose worst midpoint misses 5% or 2 ps."""
    return {edge: pin_result.error[(index, edge)] for edge in EDGES
            if pin_result.error[(index, edge)][0] > 1.0}


def timing_groups(library, cell_result, output, left_out):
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
        else:
            senses = {}
            for index, state in enumerate(pin_result.states):
                senses.setdefault(state.sense, []).append(index)
            for sense, members in senses.items():
                missed = {pin_result.states[i].label: misses(pin_result, i) for i in members}
                merged = {edge: pin_result.error[(sense, edge)] for edge in EDGES
                          if pin_result.error.get((sense, edge), (0.0,))[0] > 1.0}
                if merged:
                    state = pin_result.states[members[0]]
                    missed[f"{state.pin}-{state.output}@slowest_{sense}"] = merged
                missed = {label: edges for label, edges in missed.items() if edges}
                if missed:
                    for label, edges in missed.items():
                        left_out.append((cell_result.cell, label, edges))
                    continue
                groups.append(liberty.merge_slowest(
                    [state_timing(pin_result, i, when=False) for i in members]))
    return groups


def liberty_cell(library, corner, cell, kit_cell, setup, cell_result, left_out):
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
        pins.append(liberty.Pin(
            name=output.name, direction="output", function=output.function,
            three_state=output.three_state,
            max_capacitance=cell_result.max_capacitance, max_transition=max_transition,
            timings=timing_groups(library, cell_result, output.name, left_out)))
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
                "state": state.label, "sense": state.sense, "when": state.when,
                "worst_midpoint": {edge: {"ratio": round(pin_result.error[(index, edge)][0], 4),
                                          "pct": round(pin_result.error[(index, edge)][1], 3),
                                          "ps": round(pin_result.error[(index, edge)][2], 3)}
                                   for edge in EDGES},
            })
        pins.append({"pin": pin_result.pin, "slews": len(pin_result.slews),
                     "loads": len(pin_result.loads), "rounds": pin_result.rounds,
                     "points": pin_result.points, "states": states})
    return {"cell": cell_result.cell, "max_capacitance": cell_result.max_capacitance,
            "capacitance": {pin: {"rise": value.rise, "fall": value.fall, "mean": value.mean,
                                  "states": value.states}
                            for pin, value in cell_result.capacitance.items()},
            "pins": pins,
            "points": sum(pin["points"] for pin in pins)}


# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------
def build_library(library, corner_name, cells, out_folder, runner):
    """Characterise cells and write one Liberty file; returns the report."""
    start = time.time()
    kit, corner = corner_of(library, corner_name)
    out_folder = Path(out_folder)
    netlist_folder = runner.build / "netlists" / library
    written, reports, left_out = [], [], []
    for cell in cells:
        print(f"{library} {corner_name} {cell}", file=sys.stderr)
        kit_cell, setup = cell_setup(library, corner, cell, netlist_folder)
        before, cell_start = child_seconds(), time.time()
        result = characterise.characterise_cell(setup, runner, merged=(library == "hd"))
        written.append(liberty_cell(library, corner, cell, kit_cell, setup, result, left_out))
        report = cell_report(result)
        report["wall_seconds"] = round(time.time() - cell_start, 2)
        report["ngspice_seconds"] = round(child_seconds() - before, 2)
        reports.append(report)

    name = library_name(corner.header)
    comment = f"Generated by {command_line()} at commit {commit()}; do not edit"
    out_folder.mkdir(parents=True, exist_ok=True)
    path = out_folder / f"{name}.lib"
    liberty.write_liberty(liberty.Library(name=name, header=corner.header, cells=written,
                                          comment=comment), path)
    report = {
        "library": library, "corner": corner_name, "liberty": str(path), "command": command_line(),
        "commit": commit(), "ngspice": characterise.spice.ngspice_version(),
        "seconds": round(time.time() - start, 1), "runs": dict(runner.counts),
        "cells": reports,
        "left_out": [{"cell": cell, "state": label,
                      "edges": {edge: {"pct": round(error[1], 2), "ps": round(error[2], 2)}
                                for edge, error in edges.items()}}
                     for cell, label, edges in left_out],
    }
    replace_text(out_folder / f"{name}.json", json.dumps(report, indent=1) + "\n")
    return report
