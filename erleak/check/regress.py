"""Committed per-state baselines, and a re-run with one change held against them state by state."""

import dataclasses
import hashlib
import itertools
import math
import os
from pathlib import Path

import pandas as pd

from .. import kit
from ..errors import CacheError, ErleakError, KitError, OptionError
from ..measure import states, tables
from ..sim import cache, netlist, options, runner
from ..sim.options import option_string
from ..sim.session import ngspice_version

ROOT = Path(__file__).resolve().parent.parent.parent
BASELINES = ROOT / "baselines"
SHARE = 0.03
FLOOR = 1e-12                   # A
ROUNDING = 5e-8                 # relative, of a figure written with eight significant digits
COLUMNS = ["state", "when", "p_total", "p_vpwr", "p_vpb", "p_inputs", "i_supply"]
PARTS = ("p_vpwr", "p_vpb", "p_inputs")
FIELDS = ("cell", "corner", "process", "temp", "vdd", "options", "models", "ngspice", "netlist")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# The header fields that each kind of change may move; any other difference is unrequested
CHANGES = {"process": {"process", "models"}, "temp": {"temp"}, "vdd": {"vdd"}, "vdd_scale": {"vdd"}, "models": {"models"},
           "netlist": {"netlist"}, "gmin": {"options"}, "abstol": {"options"}, "reltol": {"options"},
           "ngbehavior": {"options"}}


class BaselineError(ErleakError):
    pass


@dataclasses.dataclass(frozen=True)
class Baseline:
    library: str
    cell: str
    corner: str
    header: dict
    table: pd.DataFrame


@dataclasses.dataclass(frozen=True)
class Move:
    library: str
    cell: str
    corner: str
    state: str
    baseline: float         # A, total leakage power over VDD
    run: float              # A
    when: str = ""
    parts: tuple = ()       # (part, baseline W, run W) of p_vpwr, p_vpb and p_inputs
    supply: tuple = ()      # (baseline A, run A) of the total supply current, kept beside the judged current

    @property
    def change(self):
        return difference(self.baseline, self.run)

    @property
    def part_changes(self):
        return {part: difference(was, now) for part, was, now in self.parts}

    @property
    def relative(self):
        if not self.change:
            return 0.0
        return self.change / self.baseline if self.baseline else math.copysign(math.inf, self.change)

    @property
    def flagged(self):
        return flagged(self.baseline, self.run)

    def line(self):
        return (f"{kit.library(self.library).cell_name(self.cell)} state {self.state} at {self.corner}: {self.baseline:.5g} A to "
                f"{self.run:.5g} A, {signed(self.relative, '+.1%')} ({signed(self.change / 1e-12, '+.3g')} pA)")


def difference(baseline, run):
    """run - baseline; a difference within the rounding of the baseline's eight significant digits is none."""
    found = run - baseline
    return 0.0 if abs(found) <= ROUNDING * abs(baseline) else found


def flagged(baseline, run):
    """A state moves too far when its current changes by more than 3% or 1 pA, whichever is larger."""
    return abs(run - baseline) > max(SHARE * abs(baseline), FLOOR)


def signed(value, spec):
    """A signed figure; one that rounds to zero is printed +0, whatever the sign of what was rounded."""
    text = format(value, spec)
    digits = [character for character in text.partition("e")[0] if character.isdigit()]
    if text.startswith("-") and digits and set(digits) == {"0"}:
        return "+" + text[1:]
    return text


def ranked(moves):
    """Largest change of current first; equal changes in a fixed order."""
    return sorted(moves, key=lambda move: (-abs(move.change), move.library, move.cell, move.corner, move.state))


def largest(moves):
    """(largest move in current, largest relative move)."""
    order = ranked(moves)
    return order[0], max(order, key=lambda move: abs(move.relative))


# HEADERS

def netlist_digest(library, cell):
    return hashlib.sha256(netlist.subcircuit(library, cell).text.encode()).hexdigest()


def header(library, cell, corner, options=None):
    """What made a run at a Corner: the corner, the option string, the model and netlist digests and the ngspice
    version."""
    library = kit.library(library)
    return {"cell": library.cell_name(cell), "corner": corner.name.split("+")[0], "process": corner.process,
            "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}", "options": option_string(options, library.kit),
            "models": cache.kit_digest(library.kit, corner.process), "ngspice": ngspice_version(),
            "netlist": netlist_digest(library, cell)}


def baseline_corners(library):
    """A baseline is kept at every corner that the library's kit runs."""
    return kit.library(library).kit.corners


def header_line(fields):
    return "# erleak baseline; " + "; ".join(f"{key}={fields[key]}" for key in FIELDS)


def parse_header(line, where):
    if not line.startswith("# erleak baseline; "):
        raise BaselineError(f"{where}: the first line is not an erleak baseline header")
    fields = {}
    for part in line.removeprefix("# erleak baseline; ").strip().split("; "):
        key, equals, value = part.partition("=")
        if not equals or key not in FIELDS or key in fields:
            raise BaselineError(f"{where}: header field {part!r} cannot be read")
        fields[key] = value
    missing = [key for key in FIELDS if key not in fields]
    if missing:
        raise BaselineError(f"{where}: the header has no {', '.join(missing)}")
    return fields


# BASELINE FILES

def path_of(library, cell, corner, folder=BASELINES):
    return Path(folder) / library / cell / f"{corner}.csv"


def baseline_rows(table, vdd):
    rows = table[table.klass.isin(states.WRITTEN)].copy()
    rows["i_supply"] = (rows.p_vpwr + rows.p_vpb) / vdd
    return rows[COLUMNS].reset_index(drop=True)


def write_baselines(build, libraries, cells, corners=None, folder=BASELINES, skipped=None):
    """One file per library, cell and Corner of its kit (every one where corners is None) from the cached results;
    the paths written. A cell that the build's last run left out of a corner has no result there, and gets no
    baseline: (library, cell, corner, reason) of each goes to skipped."""
    written = []
    for library in libraries:
        kept = baseline_corners(library)
        chosen = [corner for corner in corners if corner.name in kept] if corners else [kit.corner(name) for name in kept]
        for corner in chosen:
            dropped = tables.left_out(library, corner.name, build)
            mine = [cell for cell in kit.cells_of(cells, library) if cell not in dropped]
            if skipped is not None:
                skipped += [(library, cell, corner.name, reason) for cell, reason in dropped.items()
                            if cell in kit.cells_of(cells, library)]
            table = tables.results(library, mine, corner, build, flag_floor=False)
            for cell in mine:
                path = path_of(library, cell, corner.name, folder)
                path.parent.mkdir(parents=True, exist_ok=True)
                rows = baseline_rows(table[table.cell == cell], corner.vdd)
                text = header_line(header(library, cell, corner)) + "\n" + rows.to_csv(index=False, float_format="%.7e")
                path.write_text(text)
                written.append(path)
    return written


def input_states(library, cell):
    """(inputs, every input state in written order) of a cell."""
    inputs = netlist.subcircuit(library, cell).inputs
    return inputs, ["".join(bits) for bits in itertools.product("01", repeat=len(inputs))]


def read_baseline(path):
    """One baseline file, with exactly one row of every input state of its cell, each under its own when."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BaselineError(f"{path} cannot be read: {error}") from None
    fields = parse_header(lines[0] if lines else "", path)
    library, cell = path.parent.parent.name, path.parent.name
    try:
        name = kit.library(library).cell_name(cell)
    except ErleakError:
        raise BaselineError(f"{path}: {library} is no library of the table") from None
    if fields["cell"] != name or path.stem != fields["corner"]:
        raise BaselineError(f"{path}: the header names {fields['cell']} at {fields['corner']}")
    found = lines[1].split(",") if len(lines) > 1 else []
    if found != COLUMNS:
        raise BaselineError(f"{path}, line 2: the table has columns {found}, not {COLUMNS}")

    # ROWS
    inputs, expected = input_states(library, cell)
    rows, seen = [], {}
    for number, line in enumerate(lines[2:], 3):
        values = line.split(",")
        state = values[0]
        where = f"{path}, line {number}, state {state or '(none)'}"
        if len(values) != len(COLUMNS):
            raise BaselineError(f"{where}: the row has {len(values)} fields, not {len(COLUMNS)}")
        if state not in expected:
            raise BaselineError(f"{where}: not an input state of {fields['cell']} (inputs {', '.join(inputs)})")
        if state in seen:
            raise BaselineError(f"{where}: a second row of the state, the first is on line {seen[state]}")
        if values[1] != states.when(inputs, state):
            raise BaselineError(f"{where}: when is {values[1]!r}, not {states.when(inputs, state)!r}")
        figures = {}
        for column, value in zip(COLUMNS[2:], values[2:]):
            try:
                figures[column] = float(value)
            except ValueError:
                figures[column] = math.nan
            if not math.isfinite(figures[column]):
                raise BaselineError(f"{where}: {column} {value!r} is missing or not a number")
        seen[state] = number
        rows.append({"state": state, "when": values[1], **figures})
    for index, state in enumerate(expected):
        if state not in seen:
            raise BaselineError(f"{path}, line {index + 3}, state {state}: the row of the state is missing "
                                "(rows are written in state order)")
    return Baseline(library, cell, fields["corner"], fields, pd.DataFrame(rows, columns=COLUMNS))


def find_baselines(libraries=None, cells=None, corners=None, folder=BASELINES, own=False):
    """Every baseline asked for, by default every library of the table, the eight cells and every corner of each
    library's kit; in a folder of the user's own (own, written by erleak baseline --folder), by default every
    baseline that it holds.

    A baseline that is missing or cannot be read fails, and so does any other file in the folder.
    """
    if own:
        return own_baselines(libraries, cells, corners, Path(folder))
    libraries = [kit.library(library) for library in dict.fromkeys(libraries or kit.LIBRARIES)]
    cells = cells or kit.CELLS
    kept = [corner for library in libraries for corner in baseline_corners(library)]
    corners = list(dict.fromkeys(corners or kept))
    for library in libraries:
        held = kit.cells_of(kit.CELLS, library)
        unknown = [cell for cell in kit.cells_of(cells, library) if cell not in held]
        if unknown:
            raise BaselineError(f"unknown cell {', '.join(unknown)}; the baselines of {library} hold {', '.join(held)}")
    unknown = [corner for corner in corners if corner not in kept]
    if unknown:
        raise BaselineError(f"no baselines of {', '.join(libraries)} are kept at {', '.join(unknown)}; they are kept at "
                            f"{', '.join(dict.fromkeys(kept))}")
    folder = Path(folder)
    if not folder.is_dir():
        raise BaselineError(f"the baseline folder {folder} does not exist")

    # FILES
    known = {path_of(library, cell, corner, folder)
             for library in kit.LIBRARIES for cell in kit.cells_of(kit.CELLS, library) for corner in baseline_corners(library)}
    problems = [f"{path}: not a baseline of a known library, cell and corner of its kit"
                for path in sorted(folder.rglob("*")) if not path.is_dir() and path not in known]
    found = []
    for library in libraries:
        paths = [path_of(library, cell, corner, folder) for cell in kit.cells_of(cells, library) for corner in corners
                 if corner in baseline_corners(library)]
        if not any(path.exists() for path in known if path.parent.parent.name == library):
            problems.append(f"{folder / library}: no baselines of {library}")
            continue
        for path in paths:
            if not path.exists():
                problems.append(f"{path}: the baseline is missing")
                continue
            try:
                found.append(read_baseline(path))
            except BaselineError as error:
                problems.append(str(error))
    if problems:
        raise BaselineError(f"the baselines in {folder} are incomplete or wrong:\n  " + "\n  ".join(problems))
    return found


def own_baselines(libraries, cells, corners, folder):
    """The baselines of a folder of the user's own, with every check of the committed ones: each file is a
    library of the table, a cell of its kit and a corner that its kit runs, read whole; the libraries, cells
    and corners asked for must each be there, and where none is asked for every file of the folder is taken."""
    if not folder.is_dir():
        raise BaselineError(f"the baseline folder {folder} does not exist")
    problems, held = [], {}
    for path in sorted(folder.rglob("*")):
        if path.is_dir():
            continue
        parts = path.relative_to(folder).parts
        library = next((found for found in kit.LIBRARIES if len(parts) == 3 and found == parts[0]), None)
        if library is None or path.suffix != ".csv" or path.stem not in baseline_corners(library):
            problems.append(f"{path}: not a baseline of a library of the table and a corner of its kit "
                            "(LIBRARY/CELL/CORNER.csv)")
            continue
        held.setdefault(library, {}).setdefault(parts[1], []).append(path.stem)
    asked = [kit.library(library) for library in dict.fromkeys(libraries or held)]
    if not asked:
        problems.append(f"{folder}: no baselines")
    found = []
    for library in asked:
        if library not in held:
            problems.append(f"{folder / str(library)}: no baselines of {library}")
            continue
        names = kit.cells_of(cells, library) if cells else list(held[library])
        for cell in names:
            if cell not in held[library]:
                problems.append(f"{folder / str(library) / cell}: no baselines of {library.cell_name(cell)}")
                continue
            for corner in (corners or held[library][cell]):
                path = path_of(str(library), cell, corner, folder)
                if not path.exists():
                    problems.append(f"{path}: the baseline is missing")
                    continue
                try:
                    found.append(read_baseline(path))
                except (BaselineError, KitError) as error:
                    problems.append(str(error))
    if problems:
        raise BaselineError(f"the baselines in {folder} are incomplete or wrong:\n  " + "\n  ".join(problems))
    return found


# ONE CHANGE

def changed_corner(corner, change):
    """The baseline Corner with the change applied, named after both."""
    name = corner.name
    kind, value = change or (None, None)
    if kind == "process":
        return kit.Corner(f"{name}+process={value}", value, corner.vdd, corner.temp)
    if kind == "temp":
        return kit.Corner(f"{name}+temp={value:g}", corner.process, corner.vdd, float(value))
    if kind == "vdd":
        return kit.Corner(f"{name}+vdd={value:g}", corner.process, float(value), corner.temp)
    if kind == "vdd_scale":
        return kit.Corner(f"{name}+vdd={corner.vdd * value:.6g}", corner.process, round(corner.vdd * value, 6), corner.temp)
    return corner


def readable(path, option):
    if not path.is_file():
        raise OptionError(f"{option}: no such file")
    if not os.access(path, os.R_OK):
        raise OptionError(f"{option}: the file cannot be read")


def writable(path, option):
    """OptionError where a file cannot be written into an existing folder; a file made to find out is removed."""
    path = Path(path)
    if path.is_dir():
        raise OptionError(f"{option} {path}: is a folder, not a file")
    if not path.parent.is_dir():
        raise OptionError(f"{option} {path}: the folder {path.parent} does not exist")
    existed = path.exists()
    try:
        with open(path, "a"):
            pass
    except OSError as error:
        raise OptionError(f"{option} {path}: cannot be written ({error.strerror})") from None
    if not existed:
        path.unlink()


def check_change(change, corners=None, libraries=None, cells=None):
    """OptionError, naming the option, where the change cannot be run."""
    if change is None:
        return
    kind, value = change
    if kind == "process" and value not in PROCESSES:
        raise OptionError(f"--process {value}: unknown process corner; known: {', '.join(PROCESSES)}")
    if kind in options.LIMITS or kind == "ngbehavior":
        try:
            options.check(kind, value)
        except OptionError as error:
            raise OptionError(f"--{kind.replace('_', '-')} {shown(value)}: {error}") from None
    if kind == "netlist":
        library, name = value
        readable(Path(name), f"--netlist {library}={name}")
        for cell in kit.cells_of(cells or kit.CELLS, library):
            netlist.subcircuit(library, cell, path=Path(name))
    if kind == "models":
        readable(Path(value), f"--models {value}")
        kits = {kit.library(library).kit for library in libraries or kit.LIBRARIES}
        if len(kits) != 1:
            raise OptionError(f"--models {value}: a model library belongs to one kit, and the libraries asked for are "
                              f"of {', '.join(sorted(found.name for found in kits))}; name them with --libraries")
        found = kits.pop()
        asked = ([corner for corner in corners if corner.name in found.corners] if corners else
                 [kit.corner(name) for name in found.corners])
        for process in sorted({corner.process for corner in asked}):
            try:
                cache.model_digest(str(Path(value).resolve()), found.section(process))
            except CacheError as error:
                raise OptionError(f"--models {value}: {error}") from None


def options_of(change):
    kind, value = change or (None, None)
    return {kind: value} if kind in ("gmin", "abstol", "reltol", "ngbehavior") else None


@dataclasses.dataclass
class Outcome:
    moves: list
    differences: list       # (baseline, field, was, now, requested)

    @property
    def flagged(self):
        return [move for move in ranked(self.moves) if move.flagged]

    @property
    def unrequested(self):
        return [item for item in self.differences if not item[4]]

    @property
    def failed(self):
        return bool(self.flagged or self.unrequested)


def compare(baselines, runs, headers, change):
    """Every state's move, and every header field that differs, with whether the change asked for it.

    A state is judged on its total leakage power over the VDD of its run, the current that would carry
    it: a kit whose inputs carry gate current delivers part of the power there, so the supply current
    alone can miss a move (it is kept beside)."""
    allowed = CHANGES.get(change[0], set()) if change else set()
    moves, differences = [], []
    for item in baselines:
        key = (item.library, item.cell, item.corner)
        for field in FIELDS:
            if item.header[field] != headers[key][field]:
                differences.append((item, field, item.header[field], headers[key][field], field in allowed))
        run = runs[key].set_index("state")
        for row in item.table.itertuples():
            if row.state not in run.index:
                raise BaselineError(f"{item.header['cell']} at {item.corner}: the run has no state {row.state}")
            parts = tuple((part, getattr(row, part), run.at[row.state, part]) for part in PARTS)
            moves.append(Move(item.library, item.cell, item.corner, row.state,
                              row.p_total / float(item.header["vdd"]), run.at[row.state, "p_total"] / float(headers[key]["vdd"]),
                              row.when, parts, (row.i_supply, run.at[row.state, "i_supply"])))
    return Outcome(moves, differences)


def regress(build, change=None, libraries=None, cells=None, corners=None, folder=BASELINES, jobs=None, own=False):
    """Re-run the states of the baselines with at most one change and hold them against the baselines."""
    check_change(change, corners, libraries, cells)
    baselines = find_baselines(libraries, cells, [corner.name for corner in corners] if corners else None, folder, own)
    options = options_of(change)
    environment = {}
    if change and change[0] == "models":
        kits = {kit.library(item.library).kit for item in baselines}
        if len(kits) != 1:
            raise OptionError(f"--models {change[1]}: a model library belongs to one kit, and the libraries asked for "
                              f"are of {', '.join(sorted(found.name for found in kits))}; name them with --libraries")
        environment[kits.pop().override] = str(Path(change[1]).resolve())
    if change and change[0] == "netlist":
        library, path = change[1]
        environment[f"ERLEAK_NETLIST_{kit.library(library).short.upper()}"] = str(Path(path).resolve())
    saved = {key: os.environ.get(key) for key in environment}
    os.environ.update(environment)
    try:
        runs, headers = {}, {}
        libraries = list(dict.fromkeys(item.library for item in baselines))
        cells = {library: list(dict.fromkeys(item.cell for item in baselines if item.library == library))
                 for library in libraries}
        # A baseline's corner is named in its file; one asked for is the Corner of the command line
        asked = {corner.name: corner for corner in corners or ()}
        targets = {name: changed_corner(asked.get(name) or kit.corner(name), change)
                   for name in dict.fromkeys(item.corner for item in baselines)}
        failures = runner.characterize(libraries, cells, list(targets.values()), build, options, jobs=jobs,
                                       kinds=(states.KIND,))
        if failures:
            raise ErleakError("the regression run failed:\n  " + "\n  ".join(
                line for found in failures.values() for line in found))
        for library in libraries:
            for corner, target in targets.items():
                group = [item.cell for item in baselines if (item.library, item.corner) == (library, corner)]
                if not group:
                    continue
                table = tables.results(library, group, target, build, options, flag_floor=False)
                for cell in group:
                    runs[(library, cell, corner)] = baseline_rows(table[table.cell == cell], target.vdd)
                    headers[(library, cell, corner)] = header(library, cell, target, options)
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
    return compare(baselines, runs, headers, change)


# PRINTED AND WRITTEN TABLES

TABLE = ["flagged", "cell", "corner", "state", "when", "i_baseline", "i_run", "i_change", "relative",
         *(f"d{part}" for part in PARTS), "i_supply_baseline", "i_supply_run"]
HEADINGS = ["flag", "cell", "corner", "state", "when", "baseline A", "run A", "change pA", "relative",
            *(f"d{part} pW" for part in PARTS), "supply change pA"]


def table_rows(outcome):
    """Every state's move, largest change of current first, in SI units."""
    rows = []
    for move in ranked(outcome.moves):
        row = {"flagged": move.flagged, "cell": kit.library(move.library).cell_name(move.cell), "corner": move.corner,
               "state": move.state, "when": move.when, "i_baseline": move.baseline, "i_run": move.run,
               "i_change": move.change, "relative": move.relative}
        row.update({f"d{part}": change for part, change in move.part_changes.items()})
        if move.supply:
            row["i_supply_baseline"], row["i_supply_run"] = move.supply
        rows.append(row)
    return rows


def table_lines(outcome):
    """The rows of table_rows as printed: currents in A and pA, parts in pW."""
    cells = [HEADINGS]
    for row in table_rows(outcome):
        parts = [signed(row[f"d{part}"] / 1e-12, "+.4g") if f"d{part}" in row else "" for part in PARTS]
        supply = ""
        if "i_supply_run" in row:
            supply = signed(difference(row["i_supply_baseline"], row["i_supply_run"]) / 1e-12, "+.4g")
        cells.append(["*" if row["flagged"] else "", row["cell"], row["corner"], row["state"], row["when"],
                      f"{row['i_baseline']:.5g}", f"{row['i_run']:.5g}", signed(row["i_change"] / 1e-12, "+.4g"),
                      signed(row["relative"], "+.1%"), *parts, supply])
    widths = [max(len(line[index]) for line in cells) for index in range(len(HEADINGS))]
    return ["  ".join(text.ljust(width) if index < 5 else text.rjust(width)
                      for index, (text, width) in enumerate(zip(line, widths))).rstrip() for line in cells]


def write_table(outcome, path, change=None, revision=""):
    """table_rows under two comment lines that name the change and erleak's revision."""
    path = Path(path)
    text = pd.DataFrame(table_rows(outcome), columns=TABLE).to_csv(index=False, float_format="%.7e")
    path.write_text(f"# change: {named(change)}\n# revision: {revision}\n{text}")
    return path


def summary(outcome, change):
    """The printed report: header differences as the stated cause, flagged states, every state's move, the count."""
    lines = []
    asked = named(change)
    grouped = {}
    for item, field, was, now, requested in outcome.differences:
        grouped.setdefault((field, was, now, requested), []).append(f"{item.library}__{item.cell} at {item.corner}")
    for (field, was, now, requested), where in grouped.items():
        kind = "requested" if requested else "unrequested"
        lines.append(f"header {field}: {was} -> {now} ({kind}, {asked}) in {len(where)} baselines: "
                     + (", ".join(where) if len(where) <= 3 else ", ".join(where[:3]) + ", ..."))
    lines += [f"flagged {move.line()}" for move in outcome.flagged]
    lines += table_lines(outcome)
    current, relative = largest(outcome.moves)
    lines.append(f"{len(outcome.moves)} states compared against {len({(m.library, m.cell, m.corner) for m in outcome.moves})} "
                 f"baselines ({asked}): {len(outcome.flagged)} flagged, {len(outcome.unrequested)} unrequested header "
                 f"differences; the largest move is {current.line()}; the largest relative move is {relative.line()}")
    return lines


# THE FIXED LIST OF CHANGES

def fixed_changes():
    """(kind, value) of every change that make regress runs, in the report's order; kind none is the run with
    nothing changed."""
    older = kit.pdk_root() / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    return ([("none", None)] + [("process", process) for process in ("tt", "ff", "ss", "sf", "fs")]
            + [("temp", temp) for temp in (-40.0, 25.0, 125.0)]
            + [("vdd_scale", scale) for scale in (0.9, 1.1)]
            + [("gmin", 1e-12), ("abstol", 1e-12), ("reltol", 1e-3), ("ngbehavior", None), ("models", str(older))])


def named(change):
    return f"{change[0]}={shown(change[1])}" if change else "no change"


def shown(value):
    """A change's value as the report gives it: a kit file by its path under $PDK_ROOT."""
    if value is None:
        return "default"
    if isinstance(value, tuple):
        return "=".join(shown(item) for item in value)
    if isinstance(value, str) and Path(value).is_absolute():
        try:
            return "$PDK_ROOT/" + str(Path(value).relative_to(kit.pdk_root()))
        except ValueError:
            return Path(value).name
    return f"{value:g}" if isinstance(value, float) else str(value)


def report_rows(outcome, change):
    rows = []
    for library in dict.fromkeys(move.library for move in outcome.moves):
        moves = [move for move in outcome.moves if move.library == library]
        current, relative = largest(moves)
        unrequested = {field for item, field, *_, requested in outcome.differences
                       if item.library == library and not requested}
        rows.append({"kind": change[0], "value": shown(change[1]), "library": library,
                     "states": len(moves), "flagged": sum(move.flagged for move in moves),
                     "current": signed(current.change / 1e-12, "+.4g"),
                     "current_state": f"{current.cell} {current.state} at {current.corner}",
                     "relative": signed(relative.relative, "+.1%"),
                     "relative_state": f"{relative.cell} {relative.state} at {relative.corner}",
                     "unrequested": ", ".join(sorted(unrequested))})
    return rows


def write_report(build, run, libraries=None, folder=ROOT / "reports", jobs=None, kinds=None):
    """regression.md: per change of the fixed list (or of its kinds asked for) and library, the flagged states
    and the largest moves."""
    known = list(dict.fromkeys(kind for kind, _ in fixed_changes()))
    unknown = [kind for kind in kinds or () if kind not in known]
    if unknown:
        raise ErleakError(f"unknown change kind {', '.join(unknown)}; the fixed list holds {', '.join(known)}")
    rows = []
    libraries = [kit.library(library) for library in libraries or kit.LIBRARIES]
    for change in fixed_changes():
        if kinds and change[0] not in kinds:
            continue
        # The older model set is sky130's own
        chosen = [library for library in libraries if library.kit == kit.SKY130] if change[0] == "models" else libraries
        if chosen:
            rows += report_rows(regress(build, None if change[0] == "none" else change, chosen, jobs=jobs), change)
    table = pd.DataFrame(rows)
    lines = ["# Regression against the baselines", "",
             "Each change below re-runs every state of the committed baselines (the eight cells of each library at "
             "every corner of its kit) with that one change, and judges each state on its total leakage power over "
             f"VDD, the current that would carry it. A state is flagged when that moves by more than {SHARE:.0%} or "
             f"{FLOOR / 1e-12:g} pA, whichever is larger. The largest move is the largest change of current, and the "
             f"largest relative move may be another state. The older model set is sky130's and runs on hd and hdll "
             f"only. Figures from run {run}.", ""]
    for kind, group in table.groupby("kind", sort=False):
        lines += [f"## {kind}", "",
                  "| Change | Library | States | Flagged | Largest move (pA) | State | Largest relative move | State "
                  "| Unrequested |",
                  "|---|---|---:|---:|---:|---|---:|---|---|"]
        lines += [f"| {'no change' if kind == 'none' else f'{kind}={row.value}'} | {row.library} | {row.states} | {row.flagged} | {row.current} | "
                  f"{row.current_state} | {row.relative} | {row.relative_state} | {row.unrequested} |"
                  for row in group.itertuples()]
        lines.append("")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "regression.md").write_text("\n".join(lines))
    return folder / "regression.md"
