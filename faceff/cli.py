# =============================================================================
# faceff/cli.py  thin command line
# =============================================================================
import argparse
import os
import signal
import sys
from pathlib import Path

from faceff import __version__
from faceff.errors import FaceffError
from faceff.files import Outputs


class Terminated(KeyboardInterrupt):
    """SIGTERM, stopped the way Ctrl-C is."""


def terminate(number, frame):
    raise Terminated


def main(argv=None):
    parser = argparse.ArgumentParser(prog="faceff")
    parser.add_argument("--version", action="version", version=f"faceff {__version__}")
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
    build.add_argument("--pending", default="signoff/pending",
                       help="list whose faceff:drive rows name the arcs left out for the "
                            "driver gate (default signoff/pending)")
    build.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                       help="ngspice workers (default: every core)")

    pending = commands.add_parser("pending", help="print signoff/pending and check its rows")
    pending.add_argument("--pending", default="signoff/pending",
                         help="list of pending rows to print and check (default signoff/pending)")
    pending.add_argument("--build", default="build",
                         help="work folder whose build reports lib/*/*.json are checked "
                              "against the list (default build)")

    nets = commands.add_parser("nets", help="write a generated set of RC nets as SPEF and Verilog")
    nets.add_argument("--set", required=True, choices=("development", "far_end", "unseen"),
                      help="net set")
    nets.add_argument("--library", action="append",
                      help="library of the cells (hd, hdll); default both")
    nets.add_argument("--seed", help="seed of the draws (default: the set's own; unseen needs one)")
    nets.add_argument("--liberty", help="faceff Liberty of the cells "
                                        "(default: the committed sample of the library)")
    nets.add_argument("--out", default=None, help="output folder (default tests/cases/nets)")

    sink = net_set_parser(commands, "sinks", "far-end sink metrics on a net set beside "
                                             "linear ngspice runs", runs=True, reads=EVERY_ARC)
    sink.add_argument("--report", help="Markdown report to write")

    path = net_set_parser(commands, "paths", "paths from the driver input to each sink, "
                                             "faceff beside ngspice", runs=True, reads=WRITTEN)
    path.add_argument("--report", help="Markdown report to write")

    sdf = net_set_parser(commands, "sdf", "SDF of a net set from faceff's delays", runs=False,
                         reads=WRITTEN)
    sdf.add_argument("--slew", type=float, default=0.12,
                     help="table slew of every driver input in ns (default 0.12)")
    sdf.add_argument("--out", default="build/sdf", help="output folder (default build/sdf)")

    drive = net_set_parser(commands, "drive", "driver-pin delay on a net set, faceff beside "
                                              "ngspice", runs=True,
                           reads="times the every-arc Liberty under LIB/all/ and marks the "
                                 "arcs that the written Liberty under LIB leaves out")
    drive.add_argument("--slews", help="comma-separated table slews in ns (default: 0.03,0.2,0.9, "
                       "and 0.015,0.12,1.3 for the unseen set)")
    drive.add_argument("--report", help="Markdown report to write, with the ngspice play-back "
                                        "of the pi model and of Ceff")

    characterisation = commands.add_parser(
        "characterisation", help="characterisation report from a build and signoff's reports")
    characterisation.add_argument("--lib", default="build/lib/full",
                                  help="folder of the build's JSON reports (default "
                                       "build/lib/full)")
    characterisation.add_argument("--signoff", default="build/signoff",
                                  help="folder of signoff's NAME folders (default build/signoff)")
    characterisation.add_argument("--names", nargs=2, metavar=("HD", "HDLL"),
                                  default=["hd_full", "hdll_full"],
                                  help="signoff names of hd and hdll (default hd_full hdll_full)")
    characterisation.add_argument("--report", default="build/report/characterisation.md",
                                  help="Markdown report to write (default "
                                       "build/report/characterisation.md)")

    verdict = commands.add_parser("verdict", help="closing screen of make report")
    verdict.add_argument("--lib", default="build/lib/full",
                         help="folder of the build's JSON reports (default build/lib/full)")
    verdict.add_argument("--reports", default="build/report",
                         help="folder of the studies' JSON summaries (default build/report)")
    verdict.add_argument("--signoff", default="build/signoff",
                         help="folder of signoff's NAME folders (default build/signoff)")
    verdict.add_argument("--names", default="hd_full,hdll_full",
                         help="signoff names of hd and hdll (default hd_full,hdll_full)")
    verdict.add_argument("--pending", default="signoff/pending",
                         help="list of pending rows (default signoff/pending)")
    verdict.add_argument("--started", required=True,
                         help="file holding the run's start time in seconds since the epoch")

    args = parser.parse_args(argv)

    # SIGTERM raises in the main thread as Ctrl-C does, so the runner kills its
    # children and clears its run folders on the way out.
    previous = signal.signal(signal.SIGTERM, terminate)
    try:
        if getattr(args, "report", None) is not None:
            report_file(args.report, "--report")
        if args.command == "kits":
            from faceff.library import kits as kits_module
            return kits_module.command(args)
        if args.command == "build":
            return build_command(args)
        if args.command == "drive":
            from faceff.cases import drive as drive_study
            return drive_study.command(args)
        if args.command == "paths":
            from faceff.cases import paths as path_study
            return path_study.command(args)
        if args.command == "sdf":
            from faceff.timing import sdf as sdf_module
            return sdf_module.command(args)
        if args.command == "sinks":
            from faceff.cases import sinks as sink_study
            return sink_study.command(args)
        if args.command == "nets":
            from faceff.cases import drive as drive_study
            from faceff.nets import generate
            designs = generate.command(args)
            if args.set == "far_end":
                drive_study.print_fault_margins(designs, args.liberty)
            return 0
        if args.command == "pending":
            from faceff.library import pending as pending_module
            return pending_module.command(args)
        if args.command == "characterisation":
            from faceff.library import report
            return report.command(args)
        if args.command == "verdict":
            from faceff.cases import verdict as closing
            return closing.command(args)
    except FaceffError as error:
        print(f"faceff: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"faceff: {error}", file=sys.stderr)
        return 2
    except Terminated:
        print("faceff: terminated", file=sys.stderr)
        return 128 + signal.SIGTERM
    except KeyboardInterrupt:
        print("faceff: interrupted", file=sys.stderr)
        return 130
    finally:
        signal.signal(signal.SIGTERM, previous)
    return 0


# -----------------------------------------------------------------------------
# Build arguments
# -----------------------------------------------------------------------------
def name_list(names, option):
    """Names of a repeated or comma-separated option; an empty or doubled name fails."""
    names = [name.strip() for name in names]
    if "" in names:
        raise FaceffError(f"{option} holds an empty name")
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise FaceffError(f"{option} names {', '.join(doubled)} more than once")
    return names


EVERY_ARC = "reads the every-arc Liberty under LIB/all/"
WRITTEN   = "reads the written Liberty under LIB"


def net_set_parser(commands, name, text, runs, reads):
    """A command on a net set of tests/cases/nets and a faceff build's Liberty."""
    command = commands.add_parser(name, help=text)
    command.add_argument("--set", required=True, choices=("development", "far_end", "unseen"),
                         help="net set under --nets")
    command.add_argument("--library", action="append", choices=("hd", "hdll"),
                         help="library (hd, hdll); default both")
    command.add_argument("--lib", default="build/lib/sample",
                         help=f"folder of a faceff build (default build/lib/sample); {reads}")
    command.add_argument("--nets", default="tests/cases/nets",
                         help="folder of the net sets (default tests/cases/nets)")
    if runs:
        command.add_argument("--build", default="build", help="work folder (default build)")
        command.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                             help="ngspice workers (default: every core)")
    return command


def folder(text, option):
    """A folder that is there or can be made; a file on its path fails."""
    if not text:
        raise FaceffError(f"{option} is empty")
    path = Path(text)
    for part in (path, *path.parents):
        if part.exists():
            if part == path and not part.is_dir():
                raise FaceffError(f"{option} {text} is a file, not a folder")
            if not part.is_dir():
                raise FaceffError(f"{option} {text}: {part} is a file, not a folder")
            break
    return path


def report_file(text, option):
    """A file to write in a folder that is there, checked before the first run."""
    if not text:
        raise FaceffError(f"{option} is empty")
    path = Path(text)
    if path.is_dir():
        raise FaceffError(f"{option} {text} is a folder, not a file")
    for part in (path.parent, *path.parent.parents):
        if part.exists():
            if not part.is_dir():
                raise FaceffError(f"{option} {text}: {part} is a file, not a folder")
            if part != path.parent:
                raise FaceffError(f"{option} {text}: folder {path.parent} is missing")
            break
    return path


def build_command(args):
    from faceff.library import build, kits, pending, spice

    # every argument is checked before the first run
    if args.jobs < 1:
        raise FaceffError(f"-j must be 1 or more ngspice workers, not {args.jobs}")
    if args.corner not in kits.CORNERS:
        raise FaceffError(f"unknown corner {args.corner!r} (known: {', '.join(kits.CORNERS)})")
    libraries = list(kits.LIBRARIES)
    if args.library is not None:
        libraries = name_list(args.library, "--library")
        for library in libraries:
            if library not in kits.LIBRARIES:
                raise FaceffError(f"unknown library {library!r} "
                                  f"(known: {', '.join(kits.LIBRARIES)})")
    cells = list(build.SETS[args.set])
    if args.cells is not None:
        cells = name_list(args.cells.split(","), "--cells")
    work = folder(args.build, "--build")
    out = folder(args.out if args.out is not None else str(work / "lib" / args.set), "--out")

    drive_out = pending.drive_arcs(pending.read(args.pending), args.pending)

    with spice.Runner(work, jobs=args.jobs) as runner:
        # kit cells and netlists of every library before the first run
        prepared = [build.library_setup(library, args.corner, cells,
                                        runner.build / "netlists" / library)
                    for library in libraries]

        # no library's files are replaced unless every library is built
        reports = []
        with Outputs() as outputs:
            for setup in prepared:
                reports.append(build.build_library(setup, out, runner, drive_out, outputs))

    for report in reports:
        runs = report["runs"]
        print(f"{report['liberty']}: {len(cells)} cells in {report['seconds']} s, "
              f"{runs.get('runs', 0)} ngspice runs, {runs.get('hits', 0)} cache hits")
    print()
    print("\n".join(build.summary(reports)))
    return 0
