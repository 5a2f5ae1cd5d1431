# =============================================================================
# faceff/library/report.py  characterisation report from a build and signoff
# =============================================================================
import csv
import math
import re
from pathlib import Path

from faceff.errors import FaceffError
from faceff.figures import median
from faceff import files
from faceff.files import replace_text
from faceff.library import build

LIBRARIES = ("hd", "hdll")
NAMES     = ("hd_full", "hdll_full")

# signoff's arcs bound: 5% of the ngspice value or 2 ps, whichever is larger
ARC_ERROR_PCT = 5.0
ARC_ERROR_PS  = 2.0

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

_REFERENCE_TEXT = re.compile(r"\(at most ([0-9.eE+-]+)\), the median of (\d+) entries")


class ReportError(FaceffError):
    """An input of the characterisation report that is missing or cannot be read."""


# -----------------------------------------------------------------------------
# Fields
# -----------------------------------------------------------------------------
def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def need(mapping, key, kind, path, where=""):
    """mapping[key], which must be of kind ("number", "text", "list", "object" or "count")."""
    if not isinstance(mapping, dict) or key not in mapping:
        raise ReportError(f"{path}: no {where}{key}")
    value = mapping[key]
    fits = {"number": is_number(value),
            "count": isinstance(value, int) and not isinstance(value, bool) and value >= 0,
            "text": isinstance(value, str) and value.strip() != "",
            "list": isinstance(value, list),
            "object": isinstance(value, dict)}[kind]
    if not fits:
        raise ReportError(f"{path}: {where}{key} is not a {kind}: {value!r}")
    return value


def read_json(path):
    return files.read_json(path, ReportError)


def short_name(cell, library, path):
    prefix = f"sky130_fd_sc_{library}__"
    if not cell.startswith(prefix):
        raise ReportError(f"{path}: cell {cell} is not a cell of {library}")
    return cell[len(prefix):]


# -----------------------------------------------------------------------------
# Build report
# -----------------------------------------------------------------------------
def build_path(folder, library):
    return Path(folder) / Path(build.liberty_name(library)).with_suffix(".json").name


def read_build(folder, library):
    path = build_path(folder, library)
    found = read_json(path)
    if need(found, "library", "text", path) != library:
        raise ReportError(f"{path}: library is {found['library']}, not {library}")
    runs = need(found, "runs", "object", path)
    cells = [need(entry, "cell", "text", path, "cells[].")
             for entry in need(found, "cells", "list", path)]
    if not cells:
        raise ReportError(f"{path}: cells is empty")
    liberty = need(found, "liberty", "text", path)
    if "__" not in Path(liberty).stem:
        raise ReportError(f"{path}: liberty {liberty} names no kit corner")

    left_out = []
    for entry in need(found, "left_out", "list", path):
        edges = need(entry, "edges", "object", path, "left_out[].")
        if not edges:
            raise ReportError(f"{path}: an entry of left_out has no edge")
        left_out.append({
            "cell": need(entry, "cell", "text", path, "left_out[]."),
            "state": need(entry, "state", "text", path, "left_out[]."),
            "edges": {edge: (need(error, "pct", "number", path, f"left_out[].edges.{edge}."),
                             need(error, "ps", "number", path, f"left_out[].edges.{edge}."))
                      for edge, error in edges.items()}})
    drive = [{field: need(entry, field, "text", path, "left_out_drive[].")
              for field in ("cell", "state", "edge", "key")}
             for entry in need(found, "left_out_drive", "list", path)]

    return {"path": path, "library": library,
            "command": need(found, "command", "text", path),
            "commit": need(found, "commit", "text", path),
            "corner": need(found, "corner", "text", path),
            "kit_corner": Path(liberty).stem.split("__")[-1],
            "ngspice": need(found, "ngspice", "text", path),
            "seconds": need(found, "seconds", "number", path),
            "runs": need(runs, "runs", "count", path, "runs."),
            "hits": need(runs, "hits", "count", path, "runs."),
            "damaged": need(runs, "damaged", "count", path, "runs."),
            "cells": [short_name(cell, library, path) for cell in cells],
            "full_cells": cells,
            "arcs_written": need(found, "arcs_written", "count", path),
            "left_out": left_out, "left_out_drive": drive}


# -----------------------------------------------------------------------------
# Signoff report
# -----------------------------------------------------------------------------
def bound_ratio(table_ps, ngspice_ps):
    """(ratio to the bound, pct, ps) of the table value against its nearest ngspice value."""
    nearest = min(ngspice_ps, key=lambda value: abs(table_ps - value))
    distance = abs(table_ps - nearest)
    bound = max(ARC_ERROR_PCT / 100 * abs(nearest), ARC_ERROR_PS)
    return distance / bound, 100 * distance / abs(nearest), distance


def worst_arcs_item(items, path):
    """(name, ratio, pct, ps) of the arcs item furthest from ngspice; the first of a tie.
    An item for which ngspice gave no value is the worst, with a ratio of infinity."""
    worst = None
    for item in items:
        name = need(item, "name", "text", path, "checks.arcs.items[].")
        if "table_ps" not in item and "ngspice_ps" not in item:
            continue
        table_ps = need(item, "table_ps", "number", path, f"checks.arcs.items[{name}].")
        values = need(item, "ngspice_ps", "list", path, f"checks.arcs.items[{name}].")
        if not all(is_number(value) and value != 0 for value in values):
            raise ReportError(f"{path}: checks.arcs.items[{name}].ngspice_ps holds a value "
                              f"that is not a nonzero number: {values!r}")
        found = (name, *bound_ratio(table_ps, values)) if values else \
            (name, math.inf, None, None)
        if worst is None or found[1] > worst[1]:
            worst = found
    if worst is None:
        raise ReportError(f"{path}: no item of checks.arcs gives table_ps and ngspice_ps")
    return worst


def read_signoff(folder, corner):
    folder = Path(folder)
    path = folder / "report.json"
    found = read_json(path)
    name = need(found, "name", "text", path)
    if name != folder.name:
        raise ReportError(f"{path}: name is {name}, not {folder.name} as its folder")
    figure = f"kit_median_error_{corner}_plain_pct"
    checks = need(found, "checks", "object", path)
    arcs = need(checks, "arcs", "object", path, "checks.")
    items = need(arcs, "items", "list", path, "checks.arcs.")

    reference = need(checks, "reference", "object", path, "checks.")
    plain = [item for item in need(reference, "items", "list", path, "checks.reference.")
             if isinstance(item, dict) and item.get("name") == f"{corner}/plain"]
    if len(plain) != 1:
        raise ReportError(f"{path}: checks.reference holds {len(plain)} items {corner}/plain, "
                          f"not one")
    text = need(plain[0], "text", "text", path, f"checks.reference.items[{corner}/plain].")
    match = _REFERENCE_TEXT.search(text)
    if not match:
        raise ReportError(f"{path}: checks.reference.items[{corner}/plain].text gives no bound "
                          f"and entry count: {text!r}")

    return {"path": path, "name": name,
            "version": need(found, "version", "text", path),
            "verdict": need(found, "verdict", "text", path),
            "not_run": [str(check) for check in need(found, "not_run", "list", path)],
            "arcs_items": len(items),
            "worst": worst_arcs_item(items, path),
            "median": need(need(found, "figures", "object", path), figure, "number", path,
                           "figures."),
            "bound": float(match.group(1)), "entries": int(match.group(2))}


# -----------------------------------------------------------------------------
# Reference entries
# -----------------------------------------------------------------------------
def read_reference(path, library):
    """[(cell, own_ps, kit_ps)] of signoff's comparison with the kit's tables."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            lines = list(enumerate(csv.reader(stream), 1))
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None
    except (OSError, UnicodeError, csv.Error) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None
    if not lines or tuple(lines[0][1]) != COLUMNS:
        raise ReportError(f"{path}: the header is not {','.join(COLUMNS)}")

    rows = []
    for number, row in lines[1:]:
        if len(row) != len(COLUMNS):
            raise ReportError(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
        fields = dict(zip(COLUMNS, row))
        if fields["table"] not in TABLES:
            raise ReportError(f"{path}:{number}: table {fields['table']!r} is not a delay or "
                              f"transition table")
        try:
            own, kit = float(fields["own_ps"]), float(fields["kit_ps"])
        except ValueError:
            raise ReportError(f"{path}:{number}: own_ps {fields['own_ps']!r} or kit_ps "
                              f"{fields['kit_ps']!r} is not a number") from None
        if not (math.isfinite(own) and math.isfinite(kit) and kit != 0):
            raise ReportError(f"{path}:{number}: own_ps {own} and kit_ps {kit} must be finite, "
                              f"and kit_ps nonzero")
        short_name(fields["cell"], library, f"{path}:{number}")
        rows.append((fields["cell"], own, kit))
    if not rows:
        raise ReportError(f"{path}: no entry")
    return rows


def error_figures(rows):
    """(entries, median of |own - kit| / kit in %, median of (own - kit) / kit in %)."""
    return (len(rows),
            median([100 * abs(own - kit) / abs(kit) for _, own, kit in rows]),
            median([100 * (own - kit) / abs(kit) for _, own, kit in rows]))


def cell_errors(rows, built, path):
    """[(cell, figures)] in build order, then ("every cell", figures)."""
    by_cell = {cell: [] for cell in built["full_cells"]}
    for row in rows:
        if row[0] not in by_cell:
            raise ReportError(f"{path}: cell {row[0]} is not in {built['path']}")
        by_cell[row[0]].append(row)
    lacking = [cell for cell, found in by_cell.items() if not found]
    if lacking:
        raise ReportError(f"{path}: no entry of {', '.join(lacking)}, built in {built['path']}")
    return ([(short_name(cell, built["library"], path), error_figures(found))
             for cell, found in by_cell.items()]
            + [("every cell", error_figures(rows))])


# -----------------------------------------------------------------------------
# Text
# -----------------------------------------------------------------------------
def table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    return lines + ["| " + " | ".join(str(field) for field in row) + " |" for row in rows]


def error_text(worst):
    _, ratio, pct, ps = worst
    if math.isinf(ratio):
        return "ngspice gave no value"
    text = f"{pct:.2f}% ({ps:.2f} ps), {ratio:.3f} of the bound"
    return text + ", outside it" if ratio > 1 else text


def wall_time(seconds):
    minutes, rest = divmod(seconds, 60)
    return f"{int(minutes)} min {rest:.1f} s" if minutes else f"{rest:.1f} s"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def run_section(lib_folder, builds, signoffs):
    libraries = list(builds)
    cells = {library: builds[library]["cells"] for library in libraries}
    if all(found == cells[libraries[0]] for found in cells.values()):
        cell_text = f"{listing(cells[libraries[0]])}, in {listing(libraries)}"
    else:
        cell_text = "; ".join(f"{listing(found)} in {library}" for library, found in cells.items())
    corners = sorted({f"{found['corner']} ({found['kit_corner']})" for found in builds.values()})
    corner = builds[libraries[0]]["corner"]
    read = [f"`{found['path'].parent}`" for found in signoffs.values()]

    lines = ["## 1. Run", "",
             f"The figures below are read from the JSON build reports in `{lib_folder}` and from "
             f"signoff's `report.json` and `models/reference.{corner}.csv` in {listing(read)}. "
             "Nothing is simulated to write this report.", "",
             "The run is described below.", ""]
    lines += table(("item", "value"), [
        ("cells", cell_text),
        ("corner", ", ".join(corners)),
        ("netlists", "the kit CDL of both libraries, converted alike"),
        ("signoff configurations", ", ".join(f"{found['name']} (signoff {found['version']})"
                                             for found in signoffs.values())),
    ])
    lines += ["", "Each library was built by the command below.", ""]
    lines += table(("library", "command", "commit", "ngspice", "wall time", "ngspice runs",
                    "cache hits", "damaged entries"),
                   [(library, f"`{found['command']}`", found["commit"], found["ngspice"],
                     wall_time(found["seconds"]), found["runs"], found["hits"],
                     found["damaged"])
                    for library, found in builds.items()])
    lines.append("")
    lines.append("A cache hit is a deck whose measures were read from the build's cache instead "
                 "of being run, so the wall time of a build with hits is not that of a build "
                 "from an empty cache.")
    for library, found in builds.items():
        decks = found["runs"] + found["hits"]
        if not found["hits"]:
            lines.append(f"The {library} build ran each of its {decks} decks in ngspice.")
        elif not found["runs"]:
            lines.append(f"The {library} build read each of its {decks} decks from the cache "
                         f"and ran none.")
        else:
            lines.append(f"The {library} build read {found['hits']} of its {decks} decks from "
                         f"the cache.")
    return lines


def verdict_section(signoffs, corner):
    rows = []
    for library, found in signoffs.items():
        worst = found["worst"]
        rows.append((library, found["name"], f"SIGNOFF {found['verdict']}", found["arcs_items"],
                     f"`{worst[0]}`", error_text(worst),
                     f"{found['median']:.2f}% of {found['entries']} entries "
                     f"(bound {found['bound']:g}%)"))
    lines = ["## 2. Verdicts", "",
             "The verdict of signoff on each library is given below. The worst arcs item is "
             "the one whose table value lies furthest from the nearest ngspice value that "
             f"signoff lists for it, as a share of the larger of {ARC_ERROR_PCT:g}% of that "
             f"value and {ARC_ERROR_PS:g} ps. The reference median is the median error of "
             f"faceff's delays and slews against the kit's tables at {corner}, over every "
             "entry of the library.", ""]
    lines += table(("library", "configuration", "verdict", "arcs items", "worst arcs item",
                    "error", "reference median"), rows)
    lines.append("")
    skipped = {library: found["not_run"] for library, found in signoffs.items()
               if found["not_run"]}
    if skipped:
        lines += [f"The checks {listing(checks)} of {signoffs[library]['name']} were not run."
                  for library, checks in skipped.items()]
    else:
        lines.append("Every check of each configuration was run.")
    return lines


def arcs_section(builds):
    lines = ["## 3. Arcs written and left out", "",
             "The build reports count the timing groups written to each Liberty. An arc is "
             "left out between points when a table misses 5% or 2 ps at a midpoint between "
             "grid points, and an output edge is left out for the driver gate when its row "
             "stands on `signoff/pending`. The counts are given below.", ""]
    lines += table(("library", "arcs written", "arcs left out between points",
                    "edges left out for the driver gate"),
                   [(library, found["arcs_written"], len(found["left_out"]),
                     len(found["left_out_drive"])) for library, found in builds.items()])
    lines.append("")

    between = [(library, short_name(item["cell"], library, found["path"]), item["state"],
                ", ".join(f"{edge} {pct:.2f}% ({ps:.2f} ps)"
                          for edge, (pct, ps) in item["edges"].items()))
               for library, found in builds.items() for item in found["left_out"]]
    if between:
        lines += ["The arcs below were left out between points, with the miss of each edge.", ""]
        lines += table(("library", "cell", "state", "missed edges"), between)
    else:
        lines.append("No arc was left out between points.")
    lines.append("")

    drive = [(library, short_name(item["cell"], library, found["path"]), item["state"],
              item["edge"], f"`{item['key']}`")
             for library, found in builds.items() for item in found["left_out_drive"]]
    if drive:
        lines += ["The output edges below were left out for the driver gate, each under its "
                  "row of `signoff/pending`.", ""]
        lines += table(("library", "cell", "state", "edge", "row"), drive)
    else:
        lines.append("No output edge was left out for the driver gate.")
    return lines


def cells_section(errors, corner):
    rows = [(library, cell, entries, f"{error:.2f}%", f"{signed:+.2f}%")
            for library, split in errors.items()
            for cell, (entries, error, signed) in split]
    lines = ["## 4. Reference error per cell", "",
             f"The reference error is split by cell below, from the entries that signoff wrote "
             f"to `models/reference.{corner}.csv`. The error of an entry is |own - kit| / kit, "
             "and its signed error (own - kit) / kit, where own is faceff's value and kit the "
             "kit's. The row `every cell` takes the median over every entry of the library, as "
             "signoff's reference median does, so it is not a median of the cell medians. "
             "signoff takes its median from values that are not rounded for the CSV.", ""]
    return lines + table(("library", "cell", "entries", "median error", "signed median"), rows)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def characterisation_report(lib_folder, signoff_folders):
    """Markdown report of a build folder and signoff's folder of each library
    (signoff_folders maps library to folder, in library order)."""
    builds = {library: read_build(lib_folder, library) for library in signoff_folders}
    corners = {found["corner"] for found in builds.values()}
    if len(corners) != 1:
        raise ReportError(f"{lib_folder}: the build reports are at corners "
                          f"{', '.join(sorted(corners))}, not at one")
    corner = corners.pop()

    signoffs, errors = {}, {}
    for library, folder in signoff_folders.items():
        signoffs[library] = read_signoff(folder, corner)
        path = Path(folder) / "models" / f"reference.{corner}.csv"
        rows = read_reference(path, library)
        if len(rows) != signoffs[library]["entries"]:
            raise ReportError(f"{path} holds {len(rows)} entries, but "
                              f"{signoffs[library]['path']} gives the median of "
                              f"{signoffs[library]['entries']}")
        errors[library] = cell_errors(rows, builds[library], path)

    stamp = f"<!-- Generated by {build.command_line()} at commit {build.commit()}; do not edit -->"
    lines = [stamp, f"# faceff characterisation at {corner}", ""]
    lines += run_section(lib_folder, builds, signoffs) + [""]
    lines += verdict_section(signoffs, corner) + [""]
    lines += arcs_section(builds) + [""]
    lines += cells_section(errors, corner)
    return "\n".join(lines) + "\n"


def command(args):
    names = NAMES if args.names is None else tuple(args.names)
    if len(names) != len(LIBRARIES) or len(set(names)) != len(names):
        raise ReportError(f"--names takes {len(LIBRARIES)} different signoff names, for "
                          f"{' and '.join(LIBRARIES)} in that order, not {' '.join(names)}")
    folders = {library: Path(args.signoff) / name for library, name in zip(LIBRARIES, names)}
    text = characterisation_report(Path(args.lib), folders)
    replace_text(args.report, text)
    print(f"{args.report}: written")
    return 0
