# =============================================================================
# faceff/library/pending.py  the list of unmet items
# =============================================================================
import json
import re
import sys
from pathlib import Path

from faceff.errors import FaceffError

PENDING = Path("signoff/pending")

# A missed accuracy gate must fail CI, so none of these may stand on the list.
GATE_CHECKS = {"arcs", "reference"}
GATE_NAMES = ("drive_accuracy", "path_accuracy", "far_end_slew", "regress_accuracy")

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")

# Keys are NAME:CHECK or NAME:CHECK:ITEM as signoff reads them (* may stand in NAME and ITEM, and
# NAME-VARIANT narrows a NAME), the project's own rows under the name faceff, and CELL/CORNER/STATE
# for an arc left out of the Liberty. Arc keys are matched exactly and take no *. NAME and CHECK
# are lower case only, as signoff names its checks, to refuse a key such as HD:ARCS.
KEY = re.compile(r"""
      [a-z*][a-z0-9_*-]* : [a-z][a-z0-9_]* (: [\w.@/*\[\]-]+)?     # NAME:CHECK[:ITEM]
    | (?P<arc> [a-z0-9_]+ / [a-z0-9_]+ / \w+-\w+ (@\w+)? )         # CELL/CORNER/STATE
""", re.VERBOSE | re.ASCII)


# -----------------------------------------------------------------------------
# List
# -----------------------------------------------------------------------------
def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise FaceffError(f"{path} is missing")
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        number = data.count(b"\n", 0, error.start) + 1
        raise FaceffError(f"{path}:{number}: not UTF-8 text (byte 0x{data[error.start]:02x} "
                          f"at offset {error.start})") from None

    rows, lines = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line)
        if not match:
            raise FaceffError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        key = match.group(1)
        if not KEY.fullmatch(key):
            raise FaceffError(f"{path}:{number}: malformed key {key!r} (a key is "
                              f"NAME:CHECK, NAME:CHECK:ITEM or CELL/CORNER/STATE)")
        if key in lines:
            raise FaceffError(f"{path}:{number}: key {key} is listed twice, on lines "
                              f"{lines[key]} and {number}")
        lines[key] = number
        rows.append((key, match.group(2).strip()))
    return rows


def gate_rows(rows):
    """Rows whose key names an accuracy gate, in any case."""
    found = []
    for key, _ in rows:
        folded = key.lower()
        parts = folded.split(":")
        if len(parts) > 1 and parts[1] in GATE_CHECKS:
            found.append(key)
        elif any(name in folded for name in GATE_NAMES):
            found.append(key)
    return found


# -----------------------------------------------------------------------------
# Build reports
# -----------------------------------------------------------------------------
def read_report(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FaceffError(f"{path}: unreadable build report ({error})") from None


def arc_key(corner, item):
    """CELL/CORNER/STATE of one left-out entry, or None for a garbled entry."""
    if not isinstance(item, dict):
        return None
    fields = (item.get("cell"), corner, item.get("state"))
    if not all(isinstance(field, str) for field in fields):
        return None
    key = "/".join(fields)
    match = KEY.fullmatch(key)
    return key if match and match.group("arc") else None


def left_out_keys(report, source="build report"):
    """Keys of the arcs that one build report leaves out; a garbled entry fails."""
    if not isinstance(report, dict) or not isinstance(report.get("left_out"), list):
        raise FaceffError(f"{source}: no left_out list")
    keys = []
    for number, item in enumerate(report["left_out"], 1):
        key = arc_key(report.get("corner"), item)
        if key is None:
            raise FaceffError(f"{source}: left_out entry {number} is garbled: {item!r}")
        keys.append(key)
    return keys


DRIVE_PREFIX = "faceff:drive:"
_DRIVE_ITEM = re.compile(r"(?P<cell>[a-z0-9_]+)/(?P<corner>[a-z0-9_]+)/(?P<state>\w+-\w+(@\w+)?)"
                         r"/(?P<edge>rise|fall)", re.ASCII)


def drive_arcs(rows, source=PENDING):
    """(cell, corner, state, edge) of each row faceff:drive:CELL/CORNER/STATE/EDGE.

    These arcs miss the driver gate on RC nets and are left out of the written Liberty.
    A row under faceff:drive that does not name one arc fails.
    """
    found = set()
    for key, _ in rows:
        if not key.startswith(DRIVE_PREFIX):
            continue
        match = _DRIVE_ITEM.fullmatch(key[len(DRIVE_PREFIX):])
        if not match:
            raise FaceffError(f"{source}: {key} does not name an arc as "
                              f"{DRIVE_PREFIX}CELL/CORNER/STATE/EDGE")
        found.add((match["cell"], match["corner"], match["state"], match["edge"]))
    return found


def drive_keys(report, source="build report"):
    """Keys of the arcs that one build report leaves out for the driver gate."""
    items = report.get("left_out_drive") if isinstance(report, dict) else None
    if not isinstance(items, list):
        raise FaceffError(f"{source}: no left_out_drive list")
    keys = []
    for number, item in enumerate(items, 1):
        key = item.get("key") if isinstance(item, dict) else None
        if not isinstance(key, str) or not key.startswith(DRIVE_PREFIX) or \
                not _DRIVE_ITEM.fullmatch(key[len(DRIVE_PREFIX):]):
            raise FaceffError(f"{source}: left_out_drive entry {number} is garbled: {item!r}")
        keys.append(key)
    return keys


def unlisted(rows, left_out):
    """Left-out arcs that have no row."""
    keys = {key for key, _ in rows}
    return [key for key in left_out if key not in keys]


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def command(args):
    path = Path(args.pending)
    rows = read(path)
    build = Path(args.build)
    if not build.is_dir():
        raise FaceffError(f"--build {build} is not a folder")
    report_paths = sorted(build.glob("lib/*/*.json"))
    if not report_paths:
        raise FaceffError(f"--build {build} holds no build report (lib/*/*.json)")

    print(f"{path}: {len(rows)} rows")
    width = max((len(key) for key, _ in rows), default=0)
    for key, reason in rows:
        print(f"  {key:<{width}}  {reason}")

    problems = [f"accuracy gate on the pending list: {key}" for key in gate_rows(rows)]
    left_out = []
    for report_path in report_paths:
        try:
            report = read_report(report_path)
            left_out += left_out_keys(report, report_path)
            left_out += drive_keys(report, report_path)
        except FaceffError as error:
            problems.append(str(error))
    problems += [f"left out of the Liberty but not listed: {key}" for key in unlisted(rows, left_out)]
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    return 1 if problems else 0
