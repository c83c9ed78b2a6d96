"""The erleak command."""

import argparse
import shutil
import sys
from pathlib import Path

from . import kit, liberty, netlist, runner
from .errors import ErleakError


def _common(parser):
    parser.add_argument("--libraries", nargs="+", default=list(kit.LIBRARIES), metavar="LIBRARY")
    parser.add_argument("--cells", nargs="+", required=True, metavar="CELL")
    parser.add_argument("--corners", nargs="+", required=True, metavar="CORNER")
    parser.add_argument("--build", type=Path, default=runner.BUILD)


def characterize(args):
    for library in args.libraries:
        kit.library(library)
    for corner in args.corners:
        kit.corner(corner)
    failures = runner.characterize(args.libraries, args.cells, args.corners, args.build,
                                   use_cache=not args.no_cache, jobs=args.jobs)
    if failures:
        raise ErleakError(f"{len(failures)} states or sessions failed:\n  " + "\n  ".join(failures))
    for library in args.libraries:
        for corner in args.corners:
            path, _ = runner.write_results(library, args.cells, corner, args.build)
            runner.progress(f"wrote {path}")


def write_liberty(args):
    for library in args.libraries:
        for corner in args.corners:
            facts = liberty.header_facts(library, corner)
            unit = liberty.unit_value(facts["leakage_power_unit"])
            table = runner.results(library, args.cells, corner, args.build)
            folder = args.build / "liberty" / library / corner
            (folder / "cells").mkdir(parents=True, exist_ok=True)
            (folder / "header.lib").write_text(liberty.write_header(library, corner, facts))
            for cell in args.cells:
                sub = netlist.subcircuit(library, cell)
                text = liberty.write_cell(sub, table[table.cell == cell], corner, unit)
                (folder / "cells" / f"{cell}.lib").write_text(text)
            runner.progress(f"wrote {folder}")


def check_header(args):
    problems = liberty.check_header(args.lib, args.library, args.corner)
    if problems:
        raise ErleakError(f"{args.lib}: the header disagrees with the kit or the corner table:\n  " + "\n  ".join(problems))
    print(f"{args.lib}: units agree with the kit's {args.library} tt_025C_1v80 header, conditions with {args.corner}")


def clean(args):
    shutil.rmtree(args.build / "cache", ignore_errors=True)
    print(f"removed {args.build / 'cache'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erleak", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterize", help="measure every state in ngspice and write build/results")
    _common(command)
    command.add_argument("--no-cache", action="store_true", help="simulate every state again")
    command.add_argument("--jobs", type=int, default=8)
    command.set_defaults(run=characterize)

    command = commands.add_parser("liberty", help="write the Liberty header and cell fragments from the results")
    _common(command)
    command.set_defaults(run=write_liberty)

    command = commands.add_parser("check-header", help="compare a merged library's header with the kit and the corner")
    command.add_argument("lib", type=Path)
    command.add_argument("--library", required=True)
    command.add_argument("--corner", required=True)
    command.set_defaults(run=check_header)

    command = commands.add_parser("clean", help="remove the results cache")
    command.add_argument("--build", type=Path, default=runner.BUILD)
    command.set_defaults(run=clean)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ErleakError as error:
        print(f"erleak: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
