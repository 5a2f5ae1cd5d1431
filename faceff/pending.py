# =============================================================================
# faceff/pending.py  the list of unmet items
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


def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise FaceffError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line)
        if not match:
            raise FaceffError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        rows.append((match.group(1), match.group(2).strip()))
    keys = [key for key, _ in rows]
    doubled = sorted({key for key in keys if keys.count(key) > 1})
    if doubled:
        raise FaceffError(f"{path}: keys listed twice: {', '.join(doubled)}")
    return rows


def gate_rows(rows):
    """Rows whose key names an accuracy gate."""
    found = []
    for key, reason in rows:
        parts = key.split(":")
        if len(parts) > 1 and parts[1] in GATE_CHECKS:
            found.append(key)
        elif any(name in key for name in GATE_NAMES):
            found.append(key)
    return found


def left_out_keys(report):
    return [f"{item['cell']}/{report['corner']}/{item['state']}" for item in report["left_out"]]


def unlisted(rows, reports):
    """Left-out arcs of the build reports that have no row."""
    keys = {key for key, _ in rows}
    return [key for report in reports for key in left_out_keys(report) if key not in keys]


def command(args):
    rows = read(args.pending)
    print(f"signoff/pending: {len(rows)} rows")
    width = max((len(key) for key, _ in rows), default=0)
    for key, reason in rows:
        print(f"  {key:<{width}}  {reason}")
    problems = [f"accuracy gate on the pending list: {key}" for key in gate_rows(rows)]
    reports = []
    for path in sorted(Path(args.build).glob("lib/*/*.json")):
        try:
            reports.append(json.loads(path.read_text()))
        except (OSError, json.JSONDecodeError) as error:
            problems.append(f"{path}: unreadable build report ({error})")
    problems += [f"left out of the Liberty but not listed: {key}" for key in unlisted(rows, reports)]
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    return 1 if problems else 0
