"""The erleak command."""

import argparse
import datetime
import os
import shutil
import sys
from pathlib import Path

import importlib

from . import kit
from .errors import ErleakError, LibertyError
from .measure import tables
from .sim import runner
from .study import loading, mis


def _load(*names):
    """Modules imported when a command needs them: scipy, sympy and the Liberty parser take seconds to
    import, and a regression that finds everything cached must not wait for them."""
    return [importlib.import_module(f"erleak.{name}") for name in names]


# NAMES IN THE HELP

LIBRARY_NAMES = ", ".join(kit.LIBRARIES)
CORNER_NAMES = "; ".join(f"{found.name}: {', '.join(found.corners)}"
                         for found in dict.fromkeys(library.kit for library in kit.LIBRARIES))
CELL_NAMES = (f"a cell by its short name in the kit, such as nand3_1 for {kit.LIBRARIES[0].cell_name('nand3_1')} and "
              f"{kit.LIBRARIES[-1].cell_name('nand3_1')}")


def _libraries(parser, described="all three"):
    parser.add_argument("--libraries", nargs="+", default=list(kit.LIBRARIES) if described == "all three" else None,
                        metavar="LIBRARY", help=f"{LIBRARY_NAMES}; default: {described}")


def _cells(parser, described=None, **keywords):
    """--cells, required where no default is described."""
    parser.add_argument("--cells", nargs="+", metavar="CELL", required=described is None, **keywords,
                        help=f"{CELL_NAMES}; " + (f"default: {described}" if described else
                                                  f"required, such as the eight: {', '.join(kit.CELLS)}"))


def _corners(parser, described=None):
    parser.add_argument("--corners", nargs="+", metavar="CORNER", required=described is None,
                        help=f"corners by kit, {CORNER_NAMES}; " + (f"default: {described}" if described else "required"))


def _build(parser):
    parser.add_argument("--build", type=Path, default=runner.BUILD,
                        help="the build folder of results, cache and libraries; default: ./build")


def _common(parser, jobs=False):
    _libraries(parser)
    _cells(parser)
    _corners(parser)
    _build(parser)
    if jobs:
        _jobs(parser)


def _jobs(parser):
    parser.add_argument("--jobs", type=int, default=runner.cores(),
                        help="sessions at once; default: the cores that this process may run on")


def _report(parser):
    parser.add_argument("--run", required=True, help="how the figures were made, named in the report")
    parser.add_argument("--folder", type=Path, help="where the reports are written; default: BUILD/reports")


def check_names(args):
    """Library, cell and corner names, and the job count, before any session starts or any file is removed."""
    netlist, = _load("sim.netlist")
    for option in ("libraries", "cells", "corners"):
        names = getattr(args, option, None) or []
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ErleakError(f"--{option} names {', '.join(repeated)} more than once")
    if getattr(args, "libraries", None):
        args.libraries = [kit.library(library) for library in args.libraries]
    # Each corner is resolved here, once, into the Corner that every stage receives
    if getattr(args, "corners", None):
        args.corners = [kit.corner(corner) for corner in args.corners]
    if getattr(args, "libraries", None) and getattr(args, "corners", None) and not kit.pairs(args.libraries, args.corners):
        raise ErleakError(f"no library of {', '.join(args.libraries)} runs at "
                          f"{', '.join(corner.name for corner in args.corners)}")
    if getattr(args, "cells", None):
        args.cells = resolved(args, args.libraries or kit.LIBRARIES, args.cells)
    if getattr(args, "jobs", 1) < 1:
        raise ErleakError(f"--jobs {args.jobs}: at least one session must run")


def resolved(args, libraries, asked):
    """{library: the kit short names of the cells asked for}, each named once; all and a class (combinational, tie,
    no signal) are read from the kit's catalogue, and the specification's names go through the twin table. A name
    written LIBRARY:NAME (sg13g2_stdcell:all) asks for that library only."""
    netlist, = _load("sim.netlist")
    classes = {"all", "combinational", "tie", "no signal"}
    qualified = [name.partition(":") for name in asked if ":" in name]
    for library, _, _ in qualified:
        kit.library(library)
    if any(not name for _, _, name in qualified):
        raise ErleakError(f"--cells {' '.join(asked)}: LIBRARY:NAME needs a name after the colon")
    found = {}
    for library in libraries:
        names = [name for name in asked if ":" not in name]
        names += [name for other, _, name in qualified if other == library]
        if not names:
            raise ErleakError(f"--cells names no cell of {library}")
        if classes & set(names):
            catalogue, = _load("kit.catalogue")
            cells = catalogue.resolve(library, names)
        else:
            cells = kit.cells_of(names, library)
        unknown = [cell for cell in cells if not netlist.has_cell(library, cell)]
        if unknown:
            raise ErleakError(f"unknown cell {', '.join(unknown)}: the kit's {library} netlist "
                              f"{library.netlist_path().name} has no {', '.join(map(library.cell_name, unknown))}")
        found[library] = cells
    if args.command not in ("peer", "regress"):
        catalogue, = _load("kit.catalogue")
        for library, cells in found.items():
            catalogue.refuse_storage([library], cells)
    return found


def characterize(args):
    """Every corner that finished gets its tables of the cells that finished and of those left out; a corner that
    failed gets none, old or new."""
    failures = runner.characterize(args.libraries, args.cells, args.corners, args.build,
                                   use_cache=not args.no_cache, jobs=args.jobs, kinds=tables.KINDS)
    for library, corner in kit.pairs(args.libraries, args.corners):
        key = (corner.name, library)
        if key in failures.corners:
            for path in tables.remove_results(library, corner.name, args.build):
                runner.progress(f"removed {path}, an earlier run's table of a corner that failed now")
            continue
        dropped = failures.cells.get(key, {})
        path, _ = tables.write_results(library, kit.cells_of(args.cells, library), corner, args.build,
                                       left_out=dropped)
        runner.progress(f"wrote {path}" + (f" without {len(dropped)} cells, named with their reasons in "
                                           f"{tables.result_paths(library, corner.name, args.build)[2]}" if dropped else ""))
        for cell, reason in dropped.items():
            runner.progress(f"left out {library.cell_name(cell)} at {corner.name}: {reason}")
    if failures.corners:
        lines = [line for found in failures.corners.values() for line in found]
        raise ErleakError(f"{len(lines)} sessions or devices failed, and their corners have no table; the other "
                          "corners' tables are written:\n  " + "\n  ".join(lines))


def written(gate):
    """A corner is written where the kit gate holds, and where the kit ships no Liberty or no leakage states to
    compare; the gate never counts those as a pass."""
    reference, = _load("liberty.reference")
    return gate.passed or gate.reason in (reference.NO_LIBERTY, reference.NO_STATES)


def clear_written(build):
    """Remove the libraries and fragments of an earlier run, so that none can stand for this run's."""
    for folder in (build / "lib", build / "liberty"):
        try:
            shutil.rmtree(folder)
        except FileNotFoundError:
            pass
        except OSError as error:
            raise ErleakError(f"{folder} cannot be removed, and an earlier run's libraries would stay there: "
                              f"{error}") from None


def merge(folder, path, library, corner):
    """One library from a corner's header and cell fragments, moved into place only once its header agrees."""
    liberty, = _load("liberty")
    parts = [folder / "header.lib"] + sorted((folder / "cells").glob("*.lib"))
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text("".join(part.read_text() for part in parts) + "}\n")
    problems = liberty.check_header(partial, library, corner)
    if problems:
        partial.unlink()
        raise ErleakError(f"{path}: the header disagrees with the kit or the corner table:\n  " + "\n  ".join(problems))
    os.replace(partial, path)
    return path


def decide(library, corner, cells, build):
    """(decision, results table) of one library and Corner from the build's tables: the decision is (library,
    corner name, written, gate, {cell: reason} left out by the run, cells that finished)."""
    reference, = _load("liberty.reference")
    dropped = tables.left_out(library, corner.name, build)
    finished = [cell for cell in kit.cells_of(cells, library) if cell not in dropped]
    table = tables.results(library, finished, corner, build)
    gate = reference.gate(table, corner, library)
    return (library, corner.name, written(gate), gate, dropped, finished), table


def write_libraries(args, decisions, merged):
    """Fragments and the merged library of every corner that is written; decisions and merged fill as it goes."""
    configs, liberty = _load("check.configs", "liberty")
    (args.build / "lib").mkdir(parents=True, exist_ok=True)
    for library, corner in kit.pairs(args.libraries, args.corners):
        decision, table = decide(library, corner, args.cells, args.build)
        _, _, _, gate, dropped, cells = decision
        decisions.append(decision)
        if not written(gate):
            runner.progress(f"left out {library} {corner.name}: {gate.reason}")
            continue
        folder = args.build / "liberty" / library / corner.name
        facts = liberty.header_facts(library, corner)
        pins = tables.capacitances(library, cells, corner, args.build)
        (folder / "cells").mkdir(parents=True)
        made = liberty.provenance(corner, library=library)
        (folder / "header.lib").write_text(liberty.write_header(library, corner, facts, made))
        for cell in cells:
            if cell in gate.left_out:
                runner.progress(f"left out {library.cell_name(cell)} at {corner.name}: median error {gate.left_out[cell]:.1%}")
                continue
            # A cell whose group cannot be written costs that cell only: it is left out with its reason, as the run
            # leaves out a cell, and stands in signoff/pending by the same rule
            try:
                text = liberty.cell_text(library, cell, corner, table, pins, facts)
            except LibertyError as error:
                dropped[cell] = f"its Liberty group cannot be written: {error}"
                runner.progress(f"left out {library.cell_name(cell)} at {corner.name}: {dropped[cell]}")
                continue
            (folder / "cells" / f"{cell}.lib").write_text(text)
        path = args.build / "lib" / f"{kit.library_name(library, corner.name)}.lib"
        merged[(library, corner.name)] = merge(folder, path, library, corner)
        runner.progress(f"wrote {path} ({gate.reason})")

    covered = [library for library in args.libraries
               if not any(configs.uncovered(library, kit.cells_of(args.cells, library), args.corners))
               and not configs.unlisted(library, kit.cells_of(args.cells, library))]
    chosen = [decision for decision in decisions if decision[0] in covered]
    problems = configs.problems(chosen) + configs.cell_problems(chosen, args.cells)
    if problems:
        raise ErleakError("the written corners disagree with the sign-off lists:\n  " + "\n  ".join(problems))
    return covered


def make_libraries(args, first=None):
    """Write every library of the run, after first (the characterisation) where given.

    build/lib and build/liberty are cleared before anything runs, and the summary says how the run
    ended, so that a failed run leaves no library that it did not write.
    """
    configs, = _load("check.configs")
    with runner.build_lock(args.build):
        clear_written(args.build)
        decisions, merged, failure = [], {}, None
        try:
            if first:
                first(args)
            covered = write_libraries(args, decisions, merged)
        except BaseException as error:
            failure, covered = error, []
            raise
        finally:
            text = summary(decisions, merged, args.build, failure,
                           {library: configs.uncovered(library, kit.cells_of(args.cells, library), args.corners)
                            for library in args.libraries
                            if library not in covered}, covered,
                           {library: configs.unlisted(library, kit.cells_of(args.cells, library))
                            for library in args.libraries})
            (args.build / "liberty").mkdir(parents=True, exist_ok=True)
            (args.build / "liberty" / "summary.txt").write_text(text)
            print(text, end="", flush=True)


def write_liberty(args):
    make_libraries(args)


def make_lib(args):
    make_libraries(args, characterize)


def summary(decisions, merged, build, failure=None, unchecked=None, compared=(), extra=None):
    """What the run wrote and left out, a line per library and corner, and how it ended.

    unchecked holds, per library whose sign-off lists were not compared, the cells and corners of
    its configuration that the run did not cover; compared names the libraries whose lists agree;
    extra holds, per library, the cells of the run that its configuration does not list.
    """
    configs, = _load("check.configs")
    unchecked = unchecked or {}
    count = len(merged)
    if failure is None:
        lines = [f"erleak liberty: {count} of {len(decisions)} library corners written"]
    else:
        reason = "interrupted" if isinstance(failure, KeyboardInterrupt) else str(failure).splitlines()[0]
        lines = [f"erleak liberty: failed ({reason}); {count} library corners written before it stopped"]
    for library, corner, is_written, gate, dropped, finished in decisions:
        listed = "" if failure or library in unchecked else "; listed in signoff/pending"
        if (library, corner) in merged:
            lines.append(f"  written   {library} {corner}: {merged[(library, corner)]} ({gate.reason}); "
                         f"{len([cell for cell in finished if cell not in gate.left_out and cell not in dropped])} "
                         f"cells written, {len(gate.left_out)} left out by the "
                         f"kit gate, {len(dropped)} by the run")
            lines += [f"    without {cell} (its own median {value:.1%}){listed}" for cell, value in gate.left_out.items()]
            lines += [f"    without {cell}, left out by the run: {reason}{listed}" for cell, reason in dropped.items()]
        elif is_written:
            lines.append(f"  not written {library} {corner}: the run stopped before its library was merged")
        else:
            lines.append(f"  left out  {library} {corner}: {gate.reason}{listed}")
    for library in compared:
        lines.append(f"  sign-off lists of {library} agree: {configs.CONFIGS[library]} and {configs.PENDING}")
    for library, cells in (extra or {}).items():
        if cells:
            lines.append(f"  sign-off lists of {library} not compared: the run asks for {len(cells)} cells that "
                         f"{configs.CONFIGS[library]} does not list; make pending writes the whole-library "
                         "configuration from this run")
    for library, (cells, corners) in unchecked.items():
        if (extra or {}).get(library):
            continue
        if cells or corners:
            lines.append(f"  sign-off lists of {library} not compared: the run leaves out "
                         + " and ".join(part for part in (", ".join(cells), ", ".join(corners)) if part)
                         + "; a run of every cell and corner compares them")
    return "\n".join(lines) + "\n"


def check_header(args):
    liberty, = _load("liberty")
    problems = liberty.check_header(args.lib, args.library, kit.corner(args.corner))
    if problems:
        raise ErleakError(f"{args.lib}: the header disagrees with the kit or the corner table:\n  " + "\n  ".join(problems))
    print(f"{args.lib}: units agree with the kit's {args.library} {liberty.unit_corner(args.library)} header, "
          f"conditions with {args.corner}")


def write_reports(args):
    """Every short report and the Liberty sample, whose provenance is taken before any report is rewritten,
    so that the reports of this run do not mark the checkout as changed."""
    liberty, report, sample = _load("liberty", "report", "liberty.sample")
    folder = args.folder or args.build / "reports"
    wanted = (sample.LIBRARY in args.libraries and sample.CORNER in args.corners
              and set(sample.CELLS) <= set(kit.cells_of(args.cells, sample.LIBRARY)))
    made = liberty.provenance(sample.CORNER) if wanted else None
    paths, skipped = report.write(args.build, args.libraries, args.cells, args.corners, args.run, folder)
    if wanted:
        paths += sample.write(args.build, folder, made)
    else:
        skipped.append(f"{sample.LIBRARY_FILE} not written: it holds {', '.join(sample.CELLS)} of {sample.LIBRARY} "
                       f"at {sample.CORNER.name}, which this run leaves out")
    for path in paths:
        runner.progress(f"wrote {path}")
    for reason in skipped:
        runner.progress(reason)


def stack_model(args):
    stacks, = _load("study.stacks")
    for path in stacks.write(args.build, args.libraries, args.cells, args.corners, args.run,
                             args.folder or args.build / "reports"):
        runner.progress(f"wrote {path}")


def search_states(args):
    search, = _load("study.search")
    paths, found = search.write(args.build, args.libraries, args.cells, args.corners, args.run,
                                args.folder or args.build / "reports")
    for path in paths:
        runner.progress(f"wrote {path}")


def opensta_check(args):
    opensta, = _load("check.opensta")
    agreements, problems = opensta.check(args.build, args.libraries, args.cells, args.corners)
    if not agreements:
        raise ErleakError("no written library to check among the requested corners")
    for library, corner in dict.fromkeys((item.library, item.corner) for item in agreements):
        items = [item for item in agreements if (item.library, item.corner) == (library, corner)]
        instance, design = opensta.worst(items), opensta.worst(items, instance=False)
        # A planted fault expects "instance <cell>" from a miss alone, so this line words it otherwise
        print(f"opensta {library} {corner}: {len(items)} comparisons over {len({item.vector for item in items})} vectors; the largest "
              f"error is {instance.error:.2g} ({instance.instance} state {instance.state}), of the design total "
              f"{design.error:.2g}")
    if problems:
        raise ErleakError(f"OpenSTA disagrees with the ngspice states by more than {opensta.LIMIT:.0%}:\n  "
                          + "\n  ".join(problems))


def map_design(args):
    mapping, = _load("check.mapping")
    mappings, problems = mapping.check(args.build, args.libraries, args.corners)
    for item in mappings:
        counts = ", ".join(f"{count} {cell.split('__')[-1]}" for cell, count in sorted(item.cells.items()))
        print(f"yosys {item.library} {item.corner}: {mapping.TOP} maps onto {sum(item.cells.values())} cells "
              f"({counts}) and is proved equal to its RTL")
    if problems:
        raise ErleakError("the Yosys mapping failed:\n  " + "\n  ".join(problems))
    if not mappings:
        raise ErleakError("no written library among the requested corners could be mapped")


def peer_check(args):
    check, = _load("peer.check")
    outcomes, failures = check.check(args.build, args.libraries, args.corners or list(kit.CORNERS.values()), args.jobs,
                                     args.cells)
    for item in outcomes:
        transient = check.worst([comparison for comparison in item.comparisons if comparison.kind == "transient"])
        fresh = check.worst([comparison for comparison in item.comparisons if comparison.kind == "op"])
        print(f"peer {item.library} {item.corner}: {len(item.comparisons)} comparisons, window {item.window:g} s; "
              f"nearest its bound: {transient.line()}"
              + (f"; fresh op: {fresh.line()}" if fresh else "; no state below the fresh op's limit"))
    problems = [f"peer miss {comparison.line()}" for item in outcomes for comparison in item.misses]
    problems += [f"peer unsettled {line}" for item in outcomes for line in item.unsettled] + failures
    for path in check.write(outcomes, args.folder or args.build / "reports", args.run):
        runner.progress(f"wrote {path}")
    if problems:
        raise ErleakError(f"{len(problems)} states or library corners fail the peer:\n  " + "\n  ".join(problems))


def loading_bench(args):
    corners = args.corners or [kit.corner(name) for name in loading.CORNERS]
    outside = [corner.name for corner in corners if corner.name not in loading.CORNERS]
    if outside:
        raise ErleakError(f"the loading bench does not run at {', '.join(outside)}; it runs at {', '.join(loading.CORNERS)}")
    kit_gmin = {"gmin": loading.KIT_GMIN}
    floating = {library: [cell for cell in kit.cells_of(args.cells, library) if cell in library.enables]
                for library in args.libraries}
    failures = {}
    # A three-state driver runs in a deck of its own: its float states are solved by transients, which
    # cost in proportion to the whole deck
    steady = {library: [cell for cell in kit.cells_of(args.cells, library) if cell not in floating[library]]
              for library in args.libraries}
    for options, cells in ((None, steady), (None, floating), (kit_gmin, floating)):
        if any(cells.values()):
            for key, found in runner.characterize(args.libraries, cells, corners, args.build, options, jobs=args.jobs,
                                                  kinds=(loading.KIND,)).items():
                failures.setdefault(key, []).extend(found)
    if failures:
        raise ErleakError("the loading bench failed:\n  " + "\n  ".join(line for found in failures.values() for line in found))

    vdd = {corner.name: corner.vdd for corner in corners}
    rows, kit_rows = [], []
    for library, corner in kit.pairs(args.libraries, corners):
        rows += loading.measured_rows(args.build, library, steady[library], corner, None)
        rows += loading.measured_rows(args.build, library, floating[library], corner, None)
        if floating[library]:
            kit_rows += loading.measured_rows(args.build, library, floating[library], corner, kit_gmin)
    found = loading.table(rows, vdd)
    floats = loading.floating(found, loading.table(kit_rows, vdd) if kit_rows else found.iloc[:0])
    for path in loading.write(found, floats, args.run, args.folder or args.build / "reports"):
        runner.progress(f"wrote {path}")


def mis_delay(args):
    cells = args.cells
    outside = list(dict.fromkeys(cell for found in cells.values() for cell in found if cell not in mis.CELLS))
    if outside:
        raise ErleakError(f"{', '.join(outside)} {'is not an MIS cell' if len(outside) == 1 else 'are not MIS cells'}; "
                          f"the MIS cells are {', '.join(mis.CELLS)}")
    corners = args.corners or [kit.corner(name) for name in mis.CORNERS]
    failures = runner.characterize(args.libraries, cells, corners, args.build, None, jobs=args.jobs, kinds=(mis.KIND,))
    if failures:
        raise ErleakError("the MIS sweep failed:\n  " + "\n  ".join(line for found in failures.values() for line in found))
    rows = []
    for library, corner in kit.pairs(args.libraries, corners):
        rows += mis.measured_rows(args.build, library, kit.cells_of(cells, library), corner)
    for path in mis.write(rows, args.run, args.folder or args.build / "reports"):
        runner.progress(f"wrote {path}")


def write_baselines(args):
    regress, = _load("check.regress")
    skipped = []
    for path in regress.write_baselines(args.build, args.libraries, args.cells, args.corners,
                                        args.folder or regress.BASELINES, skipped):
        runner.progress(f"wrote {path}")
    for library, cell, corner, reason in skipped:
        runner.progress(f"no baseline of {library.cell_name(cell)} at {corner}: the run left it out ({reason})")


def change_of(args):
    """The one change of a regression, as (kind, value), or None."""
    kinds = ("process", "temp", "vdd", "vdd_scale", "models", "netlist", "gmin", "abstol", "reltol", "ngbehavior")
    asked = [(kind, getattr(args, kind)) for kind in kinds if getattr(args, kind) is not None]
    if len(asked) > 1:
        raise ErleakError("a regression takes one change at a time, not "
                          + ", ".join(kind.replace("_", "-") for kind, _ in asked))
    if not asked:
        return None
    kind, value = asked[0]
    if kind == "netlist":
        library, equals, path = value.partition("=")
        if not equals or library not in kit.LIBRARIES:
            raise ErleakError(f"--netlist {value}: takes LIBRARY=PATH, with LIBRARY one of {', '.join(kit.LIBRARIES)}")
        value = (library, path)
    if kind == "ngbehavior" and value == "default":
        return "ngbehavior", None
    return kind, value


class Moved(ErleakError):
    """A regression that ran and found a state flagged or a header field changed unasked."""


def regression(args):
    """One change against the baselines; regress checks both, and the CSV's path, before any session starts."""
    regress, = _load("check.regress")
    change = change_of(args)
    if args.csv:
        liberty, = _load("liberty")
        regress.writable(args.csv, "--csv")
        revision = liberty.revision()
    outcome = regress.regress(args.build, change, args.libraries, args.cells, args.corners,
                              folder=args.baselines or regress.BASELINES, jobs=args.jobs, own=bool(args.baselines))
    for line in regress.summary(outcome, change):
        print(line)
    if args.csv:
        runner.progress(f"wrote {regress.write_table(outcome, args.csv, change, revision)}")
    if outcome.failed:
        raise Moved(f"{len(outcome.flagged)} states moved by more than {regress.SHARE:.0%} or "
                    f"{regress.FLOOR / 1e-12:g} pA, and {len(outcome.unrequested)} header fields differ unasked")


def regression_report(args):
    regress, = _load("check.regress")
    folder = args.folder or args.build / "reports"
    runner.progress(f"wrote {regress.write_report(args.build, args.run, args.libraries, folder, args.jobs, args.changes)}")


def clean(args):
    folder = args.build / "cache"
    if not folder.exists():
        print(f"{folder} does not exist; nothing to remove")
        return
    refused = []
    shutil.rmtree(folder, onerror=lambda function, path, error: refused.append(f"{path}: {error[1]}"))
    if refused or folder.exists():
        raise ErleakError(f"{folder} could not be removed, the cache is still there:\n  " + "\n  ".join(refused))
    print(f"removed {folder}")


class Version(argparse.Action):
    """--version: erleak's revision and the ngspice version, asked only when the option is given."""

    def __init__(self, option_strings, dest, **keywords):
        super().__init__(option_strings, dest, nargs=0, default=argparse.SUPPRESS, **keywords)

    def __call__(self, parser, namespace, values, option_string=None):
        liberty, session = _load("liberty", "sim.session")
        try:
            print(f"erleak {liberty.revision()}, ngspice {session.ngspice_version()}")
        except ErleakError as error:
            parser.exit(1, f"erleak: {error}\n")
        parser.exit()


def write_audit(args):
    audit, = _load("liberty.audit")
    for path in audit.write(args.build, args.libraries, args.cells, args.corners, args.run,
                            args.folder or args.build / "reports"):
        runner.progress(f"wrote {path}")


def write_pending(args):
    """The whole-library configuration of each library asked for and its generated rows of signoff/pending, from
    the kit gate of the build's tables."""
    configs, = _load("check.configs")
    unknown = [str(library) for library in args.libraries if library not in configs.WHOLE]
    if unknown:
        raise ErleakError(f"{', '.join(unknown)} has no whole-library configuration; make pending writes those of "
                          f"{', '.join(configs.WHOLE)}")
    for library in args.libraries:
        decisions = [decide(library, corner, args.cells, args.build)[0] for corner in args.corners
                     if (library, corner) in kit.pairs([library], [corner])]
        command = f"make pending (erleak pending, from {args.build}, run {args.run})"
        for path in configs.write_whole(library, decisions, {corner.name: corner for corner in args.corners}, command):
            runner.progress(f"wrote {path}")


def block_leakage(args):
    """The block's types from its netlist (and DEF), every type that erleak can measure characterised at every
    corner (the specification's six cells too, so that the kit gate decides the corner as make lib does), then
    the report and the second computation, which fails the command where it disagrees."""
    block, reference, session = _load("study.block", "liberty.reference", "sim.session")
    library = args.libraries[0]
    corners = [corner for _, corner in kit.pairs([library], args.corners)]
    outside = [corner.name for corner in args.corners if corner not in corners]
    if outside:
        raise ErleakError(f"{library} does not run at {', '.join(outside)}; its corners are "
                          f"{', '.join(library.kit.corners)}")
    for corner in corners:
        block.shipped_path(library, corner)
    design = block.read_design(library, corners[0], args.netlist, args.top, args.placed)
    runner.progress(f"{args.top}: {sum(found.count for found in design.types.values())} instances of "
                    f"{len(design.types)} cell types, {len(design.measured)} of them measured by erleak")

    cells = list(dict.fromkeys(design.measured + reference.specification_cells(library)))
    failures = runner.characterize([library], {library: cells}, corners, args.build, jobs=args.jobs, kinds=tables.KINDS)
    results = []
    for corner in corners:
        if (corner.name, library) in failures.corners:
            raise ErleakError(f"{library} {corner.name} did not finish, so the block has no measured figures there:\n  "
                              + "\n  ".join(failures.corners[(corner.name, library)]))
        # The results tables of the build stay those of its last make lib: the block's figures are evaluated
        # from the cache, and a run of a few types must not replace a whole corner's table
        dropped = failures.cells.get((corner.name, library), {})
        results.append(block.evaluate(design, corner, args.build, dropped, args.build / "block" / args.top))

    run = args.run or (f"erleak block {args.netlist.name} --top {args.top} --library {library} --corners "
                       f"{' '.join(corner.name for corner in corners)}"
                       + (f" --def {args.placed.name}" if args.placed else "")
                       + f", {datetime.datetime.now(datetime.timezone.utc).date().isoformat()}, "
                       f"ngspice-{session.ngspice_version()}")
    path = block.write(design, results, run, args.folder or args.build / "reports")
    runner.progress(f"wrote {path}")
    for result in results:
        shipped, study = result.shipped.total, result.study.total
        print(f"block {args.top} {result.corner.name}: kit {block.picowatts(shipped)} pW, erleak "
              f"{block.picowatts(study)} pW; {len(result.measured)} of {len(design.types)} types measured; second computation "
              + ("agrees" if result.agrees else "disagrees"))
    block.check(results)


def write_catalogue(args):
    """Every library's classes from its reference Liberty, printed and written to catalogue.md."""
    catalogue, = _load("kit.catalogue")
    for library in args.libraries:
        for line in catalogue.lines(library):
            print(line)
    runner.progress(f"wrote {catalogue.write(args.libraries, args.folder or args.build / 'reports')}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erleak", description=__doc__)
    parser.add_argument("--version", action=Version, help="print erleak's revision (git describe of its checkout) "
                        "and the version of the ngspice that sessions load")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterize", help="measure every state in ngspice and write build/results")
    _common(command, jobs=True)
    command.add_argument("--no-cache", action="store_true", help="simulate every state again")
    command.set_defaults(handler=characterize)

    command = commands.add_parser("lib", help="characterize, then write and merge every library that passes the kit gate")
    _common(command, jobs=True)
    command.add_argument("--no-cache", action="store_true", help="simulate every state again")
    command.set_defaults(handler=make_lib)

    command = commands.add_parser("liberty", help="write and merge every library that passes the kit gate, from the results")
    _common(command)
    command.set_defaults(handler=write_liberty)

    command = commands.add_parser("check-header", help="compare a merged library's header with the kit and the corner")
    command.add_argument("lib", type=Path)
    command.add_argument("--library", required=True, help=LIBRARY_NAMES)
    command.add_argument("--corner", required=True, help=f"corners by kit, {CORNER_NAMES}")
    command.set_defaults(handler=check_header)

    command = commands.add_parser("report", help="write the kit gate, ratio, float and capacitance reports")
    _common(command)
    _report(command)
    command.set_defaults(handler=write_reports)

    command = commands.add_parser("stack-model", help="fit the stack model and write its report against every state")
    _common(command)
    _report(command)
    command.set_defaults(handler=stack_model)

    command = commands.add_parser("search", help="best and worst state of each cell: exhaustive, integer programme, heuristic")
    _common(command)
    _report(command)
    command.set_defaults(handler=search_states)

    command = commands.add_parser("opensta", help="OpenSTA's leakage of every written library against the states")
    _common(command)
    command.set_defaults(handler=opensta_check)

    command = commands.add_parser("map", help="map a small design onto every written library with Yosys and prove it")
    _common(command)
    command.set_defaults(handler=map_design)

    command = commands.add_parser("peer", help="every written state against the peer's own transient and fresh op")
    _libraries(command)
    _cells(command, "every written cell of each library")
    _corners(command, "every corner of each library's kit")
    _build(command)
    _jobs(command)
    command.add_argument("--folder", type=Path, help="where peer.md and peer.csv are written; default BUILD/reports")
    command.add_argument("--run", required=True, help="how the figures were made, named in the report")
    command.set_defaults(handler=peer_check)

    command = commands.add_parser("loading", help="the loading bench: every cell drives three inv_1 through R")
    _libraries(command)
    _cells(command)
    _corners(command, f"{', '.join(loading.CORNERS)}, the only corners that the bench runs")
    _build(command)
    _jobs(command)
    command.add_argument("--folder", type=Path, help="where loading.md and loading.csv are written; default BUILD/reports")
    command.add_argument("--run", required=True, help="how the figures were made, named in the report")
    command.set_defaults(handler=loading_bench)

    command = commands.add_parser("mis", help="multiple-input-switching delay against single-input delay, swept in skew")
    _libraries(command)
    _cells(command, f"{', '.join(mis.CELLS)}, the only MIS cells", default=list(mis.CELLS))
    _corners(command, ", ".join(mis.CORNERS))
    _build(command)
    _jobs(command)
    command.add_argument("--folder", type=Path, help="where mis_delay.md, its plots and mis_delay.csv are written; "
                         "default BUILD/reports")
    command.add_argument("--run", required=True, help="how the figures were made, named in the report")
    command.set_defaults(handler=mis_delay)

    command = commands.add_parser("baseline", help="write the regression baselines from the cached results")
    _common(command)
    command.add_argument("--folder", type=Path, help="where the baselines are written, for any cells and corners; "
                         "default: the committed baselines of the eight cells, ./baselines")
    command.set_defaults(handler=write_baselines)

    command = commands.add_parser("regress", help="re-run the baselines' states with at most one change and compare")
    _libraries(command, "all three, or every library of --baselines")
    _cells(command, f"the eight of the committed baselines, {', '.join(kit.CELLS)}, or every cell of --baselines")
    _corners(command, "every corner of each library's kit, or every corner of --baselines")
    command.add_argument("--baselines", type=Path, help="a folder of baselines written by erleak baseline --folder; "
                         "default: the committed baselines, ./baselines")
    _build(command)
    _jobs(command)
    command.add_argument("--process", help="tt, ss, ff, sf or fs in place of the baseline's")
    command.add_argument("--temp", type=float, help="temperature in C")
    command.add_argument("--vdd", type=float, help="supply in V, at every corner")
    command.add_argument("--vdd-scale", type=float, metavar="FACTOR", help="each corner's own supply times FACTOR")
    command.add_argument("--models", help="another model library, such as libs.tech/ngspice/sky130.lib.spice")
    command.add_argument("--netlist", help="LIBRARY=PATH, another netlist for one library")
    command.add_argument("--gmin", type=float, help="in S, above 0")
    command.add_argument("--abstol", type=float, help="in A, above 0")
    command.add_argument("--reltol", type=float, help="above 0 and below 1")
    command.add_argument("--ngbehavior", help="a compatibility mode joined from hs, ps, xs, lt, ki, ll, s3, eg, spe "
                                              "and a (such as hsa, ltpsa or all), or 'default' to leave it unset")
    command.add_argument("--csv", type=Path, metavar="FILE", help="write every state's move to FILE, in SI units")
    command.set_defaults(handler=regression)

    command = commands.add_parser("regression-report", help="run the fixed list of changes and write reports/regression.md")
    _libraries(command)
    _build(command)
    _jobs(command)
    command.add_argument("--run", required=True, help="how the figures were made, named in the report")
    command.add_argument("--folder", type=Path, help="where regression.md is written; default BUILD/reports")
    command.add_argument("--changes", nargs="+", metavar="KIND", help="only these kinds of the fixed list, such as none")
    command.set_defaults(handler=regression_report)

    command = commands.add_parser("catalogue", help="the classes of every cell of each library's reference Liberty, "
                                  "printed and written to catalogue.md")
    _libraries(command)
    _build(command)
    command.add_argument("--folder", type=Path, help="where catalogue.md is written; default BUILD/reports")
    command.set_defaults(handler=write_catalogue)

    command = commands.add_parser("audit", help="the kit audit: every cell's kit-gate median by family, what carries "
                                  "each miss, shipped states off their twin and ngspice, hd over hdll per cell")
    _common(command)
    _report(command)
    command.set_defaults(handler=write_audit)

    command = commands.add_parser("pending", help="write the whole-library sign-off configuration of hd and hdll and "
                                  "its generated rows of signoff/pending from the build's tables")
    _common(command)
    command.add_argument("--run", required=True, help="how the tables were made, named in the generated files")
    command.set_defaults(handler=write_pending)

    command = commands.add_parser("block", help="a gate-level netlist's leakage from the kit's Liberty and from "
                                  "erleak's measured figures, per corner, in block_<top>.md")
    command.add_argument("netlist", type=Path, help="the gate-level Verilog netlist")
    command.add_argument("--top", required=True, help="the netlist's top module")
    command.add_argument("--library", dest="libraries", nargs=1, required=True, metavar="LIBRARY", help=LIBRARY_NAMES)
    _corners(command)
    command.add_argument("--def", dest="placed", type=Path, metavar="FILE",
                         help="the placed design, whose COMPONENTS add the physical cells that the netlist lacks")
    _build(command)
    _jobs(command)
    command.add_argument("--folder", type=Path, help="where block_<top>.md is written; default BUILD/reports")
    command.add_argument("--run", help="how the figures were made, named in the report; default: the command, the "
                         "date and the ngspice version")
    command.set_defaults(handler=block_leakage)

    command = commands.add_parser("clean", help="remove the results cache, BUILD/cache (default ./build/cache)")
    _build(command)
    command.set_defaults(handler=clean)

    args = parser.parse_args(argv)
    try:
        check_names(args)
        args.handler(args)
    except ErleakError as error:
        print(f"erleak: {error}", file=sys.stderr)
        # A regression that cannot run exits 2, so that a script tells it from one that found a move
        return 2 if args.command == "regress" and not isinstance(error, Moved) else 1
    except KeyboardInterrupt:
        # The peer stores nothing, so its interrupt promises no cache
        print("erleak: interrupted" if args.command == "peer" else
              "erleak: interrupted; every state stored so far stays in the cache, and a re-run takes it from there",
              file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
