"""Committed per-state baselines, and a re-run with one change held against them state by state."""

import dataclasses
import hashlib
import io
import os
from pathlib import Path

import pandas as pd

from . import cache, kit, netlist, runner, states
from .errors import ErleakError
from .options import option_string
from .session import ngspice_version

ROOT = Path(__file__).resolve().parent.parent
BASELINES = ROOT / "baselines"
BASELINE_CORNERS = ("tt_025C_1v80", "tt_125C_1v80")
SHARE = 0.03
FLOOR = 1e-12                   # A
COLUMNS = ["state", "when", "p_total", "p_vpwr", "p_vpb", "p_inputs", "i_supply"]
FIELDS = ("cell", "corner", "process", "temp", "vdd", "options", "models", "ngspice", "netlist")

# The header fields that each kind of change may move; any other difference is unrequested
CHANGES = {"process": {"process", "models"}, "temp": {"temp"}, "vdd": {"vdd"}, "models": {"models"},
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
    baseline: float         # A
    run: float              # A

    @property
    def change(self):
        return self.run - self.baseline

    @property
    def relative(self):
        return self.change / self.baseline if self.baseline else float("inf")

    @property
    def flagged(self):
        return flagged(self.baseline, self.run)

    def line(self):
        return (f"{self.library}__{self.cell} state {self.state} at {self.corner}: {self.baseline:.5g} A to "
                f"{self.run:.5g} A, {self.relative:+.1%} ({self.change / 1e-12:+.3g} pA)")


def flagged(baseline, run):
    """A state moves too far when its current changes by more than 3% or 1 pA, whichever is larger."""
    return abs(run - baseline) > max(SHARE * abs(baseline), FLOOR)


# HEADERS

def netlist_digest(library, cell):
    return hashlib.sha256(netlist.subcircuit(library, cell).text.encode()).hexdigest()


def header(library, cell, corner, options=None):
    """What made a run: the corner, the option string, the model and netlist digests and the ngspice version."""
    corner = kit.corner(corner)
    return {"cell": f"{library}__{cell}", "corner": corner.name.split("+")[0], "process": corner.process,
            "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}", "options": option_string(options),
            "models": cache.model_digest(str(kit.model_library()), corner.process), "ngspice": ngspice_version(),
            "netlist": netlist_digest(library, cell)}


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


def write_baselines(build, libraries, cells, corners=BASELINE_CORNERS, folder=BASELINES):
    """One file per library, cell and corner from the cached results; the paths written."""
    written = []
    for library in libraries:
        for corner in corners:
            vdd = kit.corner(corner).vdd
            table = runner.results(library, cells, corner, build, flag_floor=False)
            for cell in cells:
                path = path_of(library, cell, corner, folder)
                path.parent.mkdir(parents=True, exist_ok=True)
                rows = baseline_rows(table[table.cell == cell], vdd)
                text = header_line(header(library, cell, corner)) + "\n" + rows.to_csv(index=False, float_format="%.7e")
                path.write_text(text)
                written.append(path)
    return written


def read_baseline(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BaselineError(f"{path} cannot be read: {error}") from None
    first, _, rest = text.partition("\n")
    fields = parse_header(first, path)
    try:
        table = pd.read_csv(io.StringIO(rest), dtype={"state": str, "when": str})
    except (pd.errors.ParserError, pd.errors.EmptyDataError, ValueError) as error:
        raise BaselineError(f"{path}: the table cannot be read ({error})") from None
    if list(table.columns) != COLUMNS or table.empty:
        raise BaselineError(f"{path}: the table has columns {list(table.columns)}, not {COLUMNS}")
    numbers = table[COLUMNS[2:]].apply(pd.to_numeric, errors="coerce")
    if numbers.isna().any().any():
        raise BaselineError(f"{path}: a figure of the table is missing or not a number")
    table[COLUMNS[2:]] = numbers.astype(float)
    library, cell = fields["cell"].split("__", 1)
    if path.parent.name != cell or path.stem != fields["corner"] or path.parent.parent.name != library:
        raise BaselineError(f"{path}: the header names {fields['cell']} at {fields['corner']}")
    return Baseline(library, cell, fields["corner"], fields, table)


def find_baselines(libraries=None, cells=None, corners=None, folder=BASELINES):
    paths = sorted(Path(folder).glob("*/*/*.csv"))
    found = [read_baseline(path) for path in paths
             if (not libraries or path.parent.parent.name in libraries) and (not cells or path.parent.name in cells)
             and (not corners or path.stem in corners)]
    if not found:
        raise BaselineError(f"no baseline in {folder} for the libraries, cells and corners asked for")
    return found


# ONE CHANGE

def changed_corner(name, change):
    """The baseline corner with the change applied, named after both."""
    corner = kit.corner(name)
    kind, value = change or (None, None)
    if kind == "process":
        return kit.Corner(f"{name}+process={value}", value, corner.vdd, corner.temp)
    if kind == "temp":
        return kit.Corner(f"{name}+temp={value:g}", corner.process, corner.vdd, float(value))
    if kind == "vdd":
        return kit.Corner(f"{name}+vdd={value:g}", corner.process, float(value), corner.temp)
    return corner


def options_of(change):
    kind, value = change or (None, None)
    return {kind: value} if kind in ("gmin", "abstol", "reltol", "ngbehavior") else None


@dataclasses.dataclass
class Outcome:
    moves: list
    differences: list       # (baseline, field, was, now, requested)

    @property
    def flagged(self):
        return sorted((move for move in self.moves if move.flagged), key=lambda move: -abs(move.relative))

    @property
    def unrequested(self):
        return [item for item in self.differences if not item[4]]

    @property
    def failed(self):
        return bool(self.flagged or self.unrequested)


def compare(baselines, runs, headers, change):
    """Every state's move, and every header field that differs, with whether the change asked for it."""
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
                raise BaselineError(f"{item.library}__{item.cell} at {item.corner}: the run has no state {row.state}")
            moves.append(Move(item.library, item.cell, item.corner, row.state, row.i_supply, run.i_supply[row.state]))
    return Outcome(moves, differences)


def regress(build, change=None, libraries=None, cells=None, corners=None, folder=BASELINES, jobs=8):
    """Re-run the states of the baselines with at most one change and hold them against the baselines."""
    baselines = find_baselines(libraries, cells, corners, folder)
    options = options_of(change)
    environment = {}
    if change and change[0] == "models":
        environment["ERLEAK_MODEL_LIBRARY"] = str(Path(change[1]).resolve())
    if change and change[0] == "netlist":
        library, path = change[1]
        environment[f"ERLEAK_NETLIST_{kit.SHORT[kit.library(library)].upper()}"] = str(Path(path).resolve())
    saved = {key: os.environ.get(key) for key in environment}
    os.environ.update(environment)
    try:
        runs, headers = {}, {}
        libraries = list(dict.fromkeys(item.library for item in baselines))
        cells = list(dict.fromkeys(item.cell for item in baselines))
        targets = {corner: changed_corner(corner, change) for corner in dict.fromkeys(item.corner for item in baselines)}
        failures = runner.characterize(libraries, cells, list(targets.values()), build, options, jobs=jobs, kinds=("state",))
        if failures:
            raise ErleakError("the regression run failed:\n  " + "\n  ".join(
                line for found in failures.values() for line in found))
        for library in libraries:
            for corner, target in targets.items():
                group = [item.cell for item in baselines if (item.library, item.corner) == (library, corner)]
                if not group:
                    continue
                table = runner.results(library, group, target, build, options, flag_floor=False)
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


def summary(outcome, change):
    """The printed report: header differences as the stated cause, flagged states worst first, then the count."""
    lines = []
    asked = f"{change[0]}={change[1]}" if change else "no change"
    grouped = {}
    for item, field, was, now, requested in outcome.differences:
        grouped.setdefault((field, was, now, requested), []).append(f"{item.library}__{item.cell} at {item.corner}")
    for (field, was, now, requested), where in grouped.items():
        kind = "requested" if requested else "unrequested"
        lines.append(f"header {field}: {was} -> {now} ({kind}, {asked}) in {len(where)} baselines: "
                     + (", ".join(where) if len(where) <= 3 else ", ".join(where[:3]) + ", ..."))
    lines += [f"flagged {move.line()}" for move in outcome.flagged]
    largest = max(outcome.moves, key=lambda move: abs(move.relative))
    lines.append(f"{len(outcome.moves)} states compared against {len({(m.library, m.cell, m.corner) for m in outcome.moves})} "
                 f"baselines ({asked}): {len(outcome.flagged)} flagged, {len(outcome.unrequested)} unrequested header "
                 f"differences; the largest move is {largest.line()}")
    return lines


# THE FIXED LIST OF CHANGES

def fixed_changes():
    """(kind, value) of every change that make regress runs, in the report's order."""
    older = kit.pdk_root() / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    return ([("process", process) for process in ("tt", "ff", "ss", "sf", "fs")]
            + [("temp", temp) for temp in (-40.0, 25.0, 125.0)]
            + [("vdd", round(1.8 * scale, 3)) for scale in (0.9, 1.1)]
            + [("gmin", 1e-12), ("abstol", 1e-12), ("reltol", 1e-3), ("ngbehavior", None), ("models", str(older))])


def shown(value):
    """A change's value as the report gives it: a kit file by its path under $PDK_ROOT."""
    if value is None:
        return "default"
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
        largest = max(moves, key=lambda move: abs(move.relative))
        unrequested = {field for item, field, *_, requested in outcome.differences
                       if item.library == library and not requested}
        rows.append({"kind": change[0], "value": shown(change[1]), "library": library,
                     "states": len(moves), "flagged": sum(move.flagged for move in moves),
                     "largest": f"{largest.cell} {largest.state} at {largest.corner}", "move": largest.relative,
                     "unrequested": ", ".join(sorted(unrequested))})
    return rows


def write_report(build, run, libraries=None, folder=ROOT / "reports", jobs=8):
    """reports/regression.md: per change kind, the flagged states and the largest move per library."""
    rows = []
    for change in fixed_changes():
        rows += report_rows(regress(build, change, libraries, jobs=jobs), change)
    table = pd.DataFrame(rows)
    lines = ["# Regression against the baselines", "",
             "Each change below re-runs every state of the committed baselines (tt_025C_1v80 and tt_125C_1v80, "
             "the eight cells of both libraries) with that one change, and compares the total supply current of "
             f"each state. A state is flagged when it moves by more than {SHARE:.0%} or {FLOOR / 1e-12:g} pA, "
             f"whichever is larger. Figures from run {run}.", ""]
    for kind, group in table.groupby("kind", sort=False):
        lines += [f"## {kind}", "", "| Change | Library | States | Flagged | Largest move | State | Unrequested |",
                  "|---|---|---:|---:|---:|---|---|"]
        lines += [f"| {kind}={row.value} | {row.library} | {row.states} | {row.flagged} | {row.move:+.1%} | "
                  f"{row.largest} | {row.unrequested} |" for row in group.itertuples()]
        lines.append("")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "regression.md").write_text("\n".join(lines))
    return folder / "regression.md"
