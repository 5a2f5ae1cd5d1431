# =============================================================================
# faceff/cli.py  thin command line
# =============================================================================
import argparse
import os
import sys
from pathlib import Path

from faceff.errors import FaceffError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="faceff")
    commands = parser.add_subparsers(dest="command", required=True)

    kits = commands.add_parser("kits", help="check kit files, headers and arcs")
    kits.add_argument("--library", action="append",
                      help="library to check (hd, hdll); default both")

    build = commands.add_parser("build", help="characterise cells and write Liberty")
    build.add_argument("--set", default="sample", choices=("sample", "full"),
                       help="cell set (default sample)")
    build.add_argument("--library", action="append",
                       help="library to build (hd, hdll); default both")
    build.add_argument("--corner", default="tt", help="corner (default tt)")
    build.add_argument("--cells", help="comma-separated cells, in place of the set")
    build.add_argument("--out", default=None, help="output folder (default build/lib/SET)")
    build.add_argument("--build", default="build", help="work folder (default build)")
    build.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                       help="ngspice workers (default: every core)")

    pending = commands.add_parser("pending", help="print signoff/pending and check its rows")
    pending.add_argument("--pending", default="signoff/pending")
    pending.add_argument("--build", default="build")

    args = parser.parse_args(argv)
    try:
        if args.command == "kits":
            from faceff import kits as kits_module
            return kits_module.command(args)
        if args.command == "build":
            return build_command(args)
        if args.command == "pending":
            from faceff import pending as pending_module
            return pending_module.command(args)
    except FaceffError as error:
        print(f"faceff: {error}", file=sys.stderr)
        return 2
    return 0


def build_command(args):
    from faceff import build, kits, spice

    libraries = args.library or list(kits.LIBRARIES)
    cells = args.cells.split(",") if args.cells else list(build.SETS[args.set])
    out = Path(args.out or Path(args.build) / "lib" / args.set)
    runner = spice.Runner(Path(args.build), jobs=args.jobs)
    for library in libraries:
        report = build.build_library(library, args.corner, cells, out, runner)
        print(f"{report['liberty']}: {len(cells)} cells in {report['seconds']} s, "
              f"{len(report['left_out'])} states left out")
    return 0
