# =============================================================================
# faceff/cases/verdict.py  closing screen of make report
# =============================================================================
import time
from pathlib import Path

from faceff import files
from faceff.errors import FaceffError
from faceff.library import build, pending

LIBRARIES = ("hd", "hdll")
STUDIES   = ("drive", "paths", "sinks")
SIGNED    = ("PASS", "OPEN")


class VerdictError(FaceffError):
    """An input of the closing screen that is missing or cannot be read."""


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
def read_json(path, fields):
    found = files.read_json(path, VerdictError)
    lacking = [name for name in fields if name not in found]
    if lacking:
        raise VerdictError(f"{path} lacks {', '.join(lacking)}")
    return found


def study(folder, name):
    """library -> figures of one study's JSON summary."""
    path = Path(folder) / f"{name}.json"
    found = read_json(path, ("command", "commit", "libraries"))
    by_library = {}
    for item in found["libraries"]:
        if not isinstance(item, dict) or "library" not in item:
            raise VerdictError(f"{path}: a library entry has no name")
        by_library[item["library"]] = item
    return by_library


def signoff_verdict(folder, name):
    return read_json(Path(folder) / name / "report.json", ("verdict",))["verdict"]


# -----------------------------------------------------------------------------
# Screen
# -----------------------------------------------------------------------------
def _need(item, field, where):
    if field not in item:
        raise VerdictError(f"{where} lacks {field}")
    return item[field]


def driver_cell(figures, where):
    worst = _need(figures, "worst_written", where)
    missed = _need(figures, "written_missed", where)
    if worst is None:
        return "no written arc"
    return (f"{worst['pct']:+.2f}% ({worst['ps']:.2f} ps, {worst['ratio']:.2f} of bound), "
            f"{missed} past")


def worst_cell(figures, worst, missed, count, where):
    value = _need(figures, worst, where)
    if value is None:
        return "none timed"
    return f"{value:+.2f}%, {_need(figures, missed, where)} of {_need(figures, count, where)} past"


def wall_time(seconds):
    minutes, rest = divmod(round(seconds), 60)
    return f"{minutes} min {rest} s"


def table(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
            for row in rows]


def screen(lib, reports, signoff, names, rows, started, now):
    """Lines of the closing screen: per library what is written and left out, the worst
    figures of the written arcs against their bounds, signoff's verdicts, the pending count,
    the outputs and the wall time."""
    studies = {name: study(reports, name) for name in STUDIES}
    heads = ("library", "cells", "arcs written", "arcs out", "edges out",
             "driver pin (5% or 2 ps)", "path (10%)", "far-end slew (5%)",
             "far-end slew, linear (5%)", "signoff")
    lines, table_rows = [], [heads]
    for library, name in zip(LIBRARIES, names):
        built = read_json(Path(lib) / build.liberty_name(library).replace(".lib", ".json"),
                          ("cells", "arcs_written", "left_out", "left_out_drive"))
        figures = {}
        for study_name, by_library in studies.items():
            if library not in by_library:
                raise VerdictError(f"{Path(reports) / (study_name + '.json')} has no {library}")
            figures[study_name] = by_library[library]
        table_rows.append((
            library, str(len(built["cells"])), str(built["arcs_written"]),
            str(len(built["left_out"])), str(len(built["left_out_drive"])),
            driver_cell(figures["drive"], f"drive.json {library}"),
            worst_cell(figures["paths"], "worst_delay_pct", "delay_missed", "sinks",
                       f"paths.json {library}"),
            worst_cell(figures["paths"], "worst_slew_pct", "slew_missed", "far_sinks",
                       f"paths.json {library}"),
            worst_cell(figures["sinks"], "worst_slew_pct", "slew_missed", "far_sinks",
                       f"sinks.json {library}"),
            signoff_verdict(signoff, name)))
    lines += table(table_rows)

    lines += ["",
              "The driver pin and the far-end slew under linear sources are gated in CI "
              "(tests/test_drive_accuracy.py, tests/test_sink_accuracy.py); the path and the "
              "far-end slew behind the transistor driver are reported and not gated yet "
              "(signoff/pending).",
              f"pending: {len(rows)} rows in signoff/pending, printed above",
              f"outputs: {lib} (Liberty), {reports} (reports), "
              + ", ".join(f"{Path(signoff) / name}" for name in names) + " (signoff)",
              f"wall time: {wall_time(now - started)}"]
    return lines


def command(args):
    try:
        started = float(Path(args.started).read_text().strip())
    except (OSError, ValueError) as error:
        raise VerdictError(f"--started {args.started}: cannot read a start time ({error})") \
            from None
    rows = pending.read(args.pending)
    names = args.names.split(",")
    print("\n".join(screen(args.lib, args.reports, args.signoff, names, rows, started,
                           time.time())))

    # signoff's OPEN is signed off only as far as its items are listed; FAIL and ERROR fail
    failed = [name for name in names if signoff_verdict(args.signoff, name) not in SIGNED]
    if failed:
        print(f"faceff: signoff did not pass {', '.join(failed)}")
        return 1
    return 0
