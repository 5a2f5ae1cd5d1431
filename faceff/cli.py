# =============================================================================
# faceff/cli.py  thin command line
# =============================================================================
import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="faceff")
    commands = parser.add_subparsers(dest="command", required=True)

    kits = commands.add_parser("kits", help="check kit files, headers and arcs")
    kits.add_argument("--library", action="append", choices=None,
                      help="library to check (hd, hdll); default both")

    args = parser.parse_args(argv)
    try:
        if args.command == "kits":
            from faceff import kits as kits_module
            return kits_module.command(args)
    except Exception as error:  # noqa: BLE001
        from faceff.errors import FaceffError
        if isinstance(error, FaceffError):
            print(f"faceff: {error}", file=sys.stderr)
            return 2
        raise
    return 0
