"""A block's leakage from the kit's Liberty and from erleak's measured figures, per corner."""

import dataclasses
import functools
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pandas as pd

from .. import kit, liberty
from ..check.opensta import IGNORED, POWER_ROW
from ..errors import ErleakError, LibertyError
from ..kit import catalogue
from ..liberty import reference
from ..measure import states, tables

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "sta" / "block.tcl"
TIME_OUT = 600              # s; a run that takes longer is a failure
WRAPPER = "erleak_block"    # the module that holds the netlist's top and the placed design's physical cells

# OpenSTA prints seven significant digits and the study library holds six, so two figures of the same states
# can part by half a unit of the sixth digit on each side
PRECISION = 1e-5

PHYSICAL = ("tie", "no signal")
NOT_IN_LIBERTY = "not in the Liberty"
STORAGE = "a storage cell"
REFUSED = "a refused cell"
NO_DEVICE = "no device"
RUN = "left out by the run"
UNWRITABLE = "no Liberty group"

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
MISSING_MODULE = re.compile(r"module (\S+) not found")


class BlockError(ErleakError):
    pass


@dataclasses.dataclass
class CellType:
    cell: str               # the kit's short name
    name: str               # the kit's full name
    klass: str              # a catalogue class, or NOT_IN_LIBERTY
    count: int              # instances in the block
    placed: int             # of them, instances that only the DEF holds
    reason: str | None      # why erleak does not measure it: one of the reasons above, then its detail
    in_liberty: bool = True


@dataclasses.dataclass
class Design:
    library: kit.Library
    netlist: Path
    top: str
    placed: Path | None             # the DEF, where one was given
    types: dict                     # short name: CellType, most instances first
    physical: dict                  # instance name: short name, of the DEF's cells that the netlist lacks
    unplaced: list                  # netlist instances that the DEF does not hold
    warnings: list

    @property
    def measured(self):
        """The short names of the types that erleak characterises."""
        return [cell for cell, found in self.types.items() if found.reason is None]

    @property
    def physical_types(self):
        return [found for found in self.types.values() if found.klass in PHYSICAL + (NOT_IN_LIBERTY,)]


@dataclasses.dataclass
class Reading:
    """What OpenSTA reports of one design: instance name: short cell name, the Leakage column's total and each
    instance's leakage, in W."""
    instances: dict
    total: float
    leakage: dict
    missing: list           # modules that the link did not find
    warnings: list
    constants: dict = dataclasses.field(default_factory=dict)     # instance: {input pin: level a tie cell holds}


@dataclasses.dataclass
class CornerResult:
    corner: kit.Corner
    shipped: Reading
    study: Reading
    study_path: Path
    gate: reference.Gate
    written: bool                   # whether make lib writes the library of this corner
    left_out: dict                  # short name: reason, of the types that the run or the writer left out
    measured: list                  # short names of the types whose measured figures the study library holds
    second: float                   # the second computation, W
    study_measured: float           # the study library's total over the measured types, W
    held: int = 0                   # instances of measured types whose every input a tie cell holds

    def shipped_of(self, cell):
        return _of(self.shipped, cell)

    def study_of(self, cell):
        return _of(self.study, cell)

    @property
    def agrees(self):
        return agree(self.study_measured, self.second)


def _of(reading, cell):
    return sum(reading.leakage.get(name, 0.0) for name, found in reading.instances.items() if found == cell)


def agree(first, second):
    """Whether two totals of the same types agree within the printed precision."""
    return abs(first - second) <= PRECISION * max(abs(first), abs(second))


# OPENSTA

def run(lib, netlist, top, library, wrapper=None):
    """OpenSTA's reading of a netlist with one Liberty; an error, a crash or the time-out is a failure, and a
    module that the link does not find is reported, not failed, so that the caller names it."""
    executable = shutil.which("sta")
    if executable is None:
        raise BlockError("OpenSTA (sta) is not on PATH")
    environment = dict(os.environ, ERLEAK_LIB=str(Path(lib).resolve()), ERLEAK_VERILOG=str(Path(netlist).resolve()),
                       ERLEAK_TOP=WRAPPER if wrapper else top)
    if wrapper:
        environment["ERLEAK_WRAPPER"] = str(Path(wrapper).resolve())
    with tempfile.TemporaryDirectory(prefix="erleak-block-") as folder:
        try:
            done = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                                  env=environment, capture_output=True, text=True, timeout=TIME_OUT)
        except subprocess.TimeoutExpired:
            raise BlockError(f"{netlist}: OpenSTA did not finish within {TIME_OUT} s") from None
    output = done.stdout + done.stderr
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*(Error|erleak-error)", line)]
    if done.returncode or errors or "erleak-linked" not in output:
        raise BlockError(f"OpenSTA cannot read {netlist} with top {top} and {Path(lib).name}: "
                         + " | ".join(errors[:5] or output.strip().splitlines()[-5:]))
    return parse(done.stdout, output, library, f"{Path(netlist).name} with {Path(lib).name}")


def parse(stdout, output, library, where):
    warnings = [line.strip() for line in output.splitlines() if re.match(r"\s*Warning", line)]
    missing = list(dict.fromkeys(found[1] for line in warnings if (found := MISSING_MODULE.search(line))))
    instances, constants, total, section, rows = {}, {}, None, None, []
    for line in stdout.splitlines():
        if line.startswith("erleak-instance "):
            words = line.split()
            if len(words) != 3:
                raise BlockError(f"{where}: unreadable instance line {line!r}")
            instances[words[1]] = words[2]
        elif line.startswith("erleak-constant "):
            words = line.split()
            if len(words) != 4 or words[3] not in ("0", "1"):
                raise BlockError(f"{where}: unreadable constant line {line!r}")
            constants.setdefault(words[1], {})[words[2]] = words[3] == "1"
        elif line in ("erleak-power", "erleak-instances", "erleak-end"):
            section = line
        elif section == "erleak-power":
            if not line.strip() or IGNORED.match(line):
                continue
            row = POWER_ROW.match(line.rstrip())
            if not row:
                raise BlockError(f"{where}: unreadable line in the power report: {line!r}")
            if row[1] == "Total":
                total = _watts(row[4], f"{where}: the design's leakage")
        elif section == "erleak-instances":
            rows.append(line)
    if total is None or section != "erleak-end":
        raise BlockError(f"{where}: OpenSTA's report has no total or no instance table")
    try:
        table = json.loads("\n".join(rows))
    except json.JSONDecodeError as error:
        raise BlockError(f"{where}: the instance table cannot be read ({error})") from None
    leakage = {}
    for row in table:
        if not isinstance(row, dict) or "name" not in row or "leakage" not in row:
            raise BlockError(f"{where}: an instance row lacks its name or leakage: {row!r}")
        leakage[row["name"]] = _watts(str(row["leakage"]), f"{where}: instance {row['name']}")
    library = kit.library(library)
    cells = {name: ref.removeprefix(library.prefix) for name, ref in instances.items()}
    return Reading(cells, total, leakage, missing, [line for line in warnings if not MISSING_MODULE.search(line)],
                   constants)


def _watts(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BlockError(f"{where} is {text}")
    return value


# THE PLACED DESIGN

def read_def(path, top):
    """Instance name: cell name, of every component of a DEF's COMPONENTS section; a statement that is not
    `- NAME CELL [+ ...] ;`, a count that differs from the section's, or a DESIGN other than top fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"the DEF {path} cannot be read: {error.strerror}") from None
    text = re.sub(r"#[^\n]*", "", text)
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if design and design[1] != top:
        raise BlockError(f"{path}: the DEF is of design {design[1]}, not {top}")
    start = re.search(r"^\s*COMPONENTS\s+(\S+)\s*;", text, re.M)
    if not start:
        raise BlockError(f"{path} has no COMPONENTS section")
    if not start[1].isdigit():
        raise BlockError(f"{path}, line {_line(text, start.start(1))}: COMPONENTS {start[1]} is not a count")
    end = re.search(r"^\s*END\s+COMPONENTS\b", text[start.end():], re.M)
    if not end:
        raise BlockError(f"{path}: the COMPONENTS section has no END COMPONENTS")
    body_start, body = start.end(), text[start.end():start.end() + end.start()]

    components, offset = {}, 0
    for statement in body.split(";"):
        where = body_start + offset + len(statement) - len(statement.lstrip())
        offset += len(statement) + 1
        words = statement.split()
        if not words:
            continue
        line = _line(text, where)
        if (len(words) < 3 or words[0] != "-" or not IDENTIFIER.fullmatch(words[2])
                or (len(words) > 3 and words[3] != "+") or statement.count("(") != statement.count(")")):
            raise BlockError(f"{path}, line {line}: {' '.join(words)!r} is not a component statement "
                             "(- NAME CELL [+ ...] ;)")
        name = _plain(words[1])
        if name in components:
            raise BlockError(f"{path}, line {line}: component {words[1]} is placed twice")
        components[name] = words[2]
    if len(components) != int(start[1]):
        raise BlockError(f"{path}: COMPONENTS {start[1]} holds {len(components)} components")
    return components


def _line(text, offset):
    return text.count("\n", 0, offset) + 1


def _plain(name):
    """An instance name without the escapes that DEF and Verilog put before brackets and slashes."""
    return name.replace("\\", "")


def wrapper_text(top, physical, library):
    """The module that holds the netlist's top, unconnected, and one instance of each physical cell of the
    placed design that the kit's Liberty holds."""
    lines = ["// Generated by erleak.study.block from the placed design's COMPONENTS; regenerate rather than edit.",
             f"module {WRAPPER} ();", f"  {top} core ();"]
    lines += [f"  {library.cell_name(cell)} physical_{number} ();" for number, cell in enumerate(physical, 1)]
    return "\n".join(lines + ["endmodule"]) + "\n"


# THE BLOCK'S CELL TYPES

@functools.cache
def _liberty_cells(path):
    return frozenset(match[1] for match in catalogue.CELL_HEADER.finditer(kit.read_text(path)))


def classify(library, cell):
    """(class, reason) of one type: reason is None for a type that erleak characterises."""
    library = kit.library(library)
    name = library.cell_name(cell)
    _, path = catalogue.reference_liberty(library)
    if name not in _liberty_cells(path):
        block = kit.subckt_blocks(library.netlist_path()).get(name.lower())
        devices = [line for _, line in (block or [])[1:-1] if line.strip() and not line.lstrip().startswith("*")]
        detail = "the kit's Liberty has no group for it" + (" and its netlist subcircuit holds no device"
                                                            if not devices else "")
        return NOT_IN_LIBERTY, f"{NO_DEVICE if not devices else NOT_IN_LIBERTY}: {detail}"
    entry = catalogue.entry(library, cell)
    if entry.storage:
        return entry.klass, f"{STORAGE}: {entry.storage} group"
    if entry.refused and "no device in the netlist" in entry.refused:
        return entry.klass, f"{NO_DEVICE}: {entry.refused}"
    if entry.refused:
        return entry.klass, f"{REFUSED}: {entry.refused}"
    if entry.klass not in catalogue.CHARACTERISED:
        return entry.klass, f"{REFUSED}: erleak does not characterise {entry.klass} cells"
    return entry.klass, None


def read_design(library, corner, netlist, top, placed=None):
    """The block's cell types from OpenSTA's reading of the netlist with the kit's Liberty of a corner, and the
    physical cells that only the placed design's COMPONENTS hold."""
    library = kit.library(library)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BlockError(f"the netlist {netlist} does not exist")
    if top == WRAPPER:
        raise BlockError(f"--top {top} is the name that erleak gives its own wrapper module")
    lib = shipped_path(library, corner)
    reading = run(lib, netlist, top, library)

    # A module that the kit's Liberty lacks is a black box to OpenSTA; only the kit's physical cells (taps, fill)
    # may stand so in the netlist
    netlist_cells = kit.subckt_blocks(library.netlist_path())
    unknown = [name for name in reading.missing if name.lower() not in netlist_cells]
    if unknown:
        raise BlockError(f"{netlist} names {', '.join(unknown)}, which {'is' if len(unknown) == 1 else 'are'} "
                         f"neither a cell of the kit's {library} Liberty ({lib.name}) nor a module of the netlist")
    foreign = sorted(ref for ref in set(reading.instances.values())
                     if library.cell_name(ref).lower() not in netlist_cells)
    if foreign:
        raise BlockError(f"{netlist}: the cells {', '.join(foreign)} are not cells of the kit's {library} netlist")

    counts = pd.Series(list(reading.instances.values()), dtype=object).value_counts()
    physical, unplaced = {}, []
    if placed is not None:
        components = read_def(placed, top)
        instances = {_plain(name): cell for name, cell in reading.instances.items()}
        for name, cell in components.items():
            if not cell.startswith(library.prefix):
                raise BlockError(f"{placed}: component {name} is {cell}, not a cell of {library}")
            short = library.cell_of(cell)
            if name in instances and instances[name] != short:
                raise BlockError(f"{placed}: component {name} is {cell}, the netlist's instance "
                                 f"{library.cell_name(instances[name])}")
            if name not in instances:
                if cell.lower() not in netlist_cells:
                    raise BlockError(f"{placed}: component {name} is {cell}, which is not a cell of the kit's "
                                     f"{library} netlist")
                physical[name] = short
        unplaced = sorted(name for name in instances if name not in components)

    added = pd.Series(list(physical.values()), dtype=object).value_counts()
    total = counts.add(added, fill_value=0).astype(int).sort_index()
    order = sorted(total.index, key=lambda cell: (-total[cell], cell))
    types = {}
    for cell in order:
        klass, reason = classify(library, cell)
        types[cell] = CellType(cell, library.cell_name(cell), klass, int(total[cell]), int(added.get(cell, 0)), reason,
                               klass != NOT_IN_LIBERTY)
    return Design(library, netlist, top, Path(placed) if placed else None, types, physical, unplaced,
                  reading.warnings)


def shipped_path(library, corner):
    path = kit.shipped_liberty_path(library, corner.name)
    if path is None:
        raise BlockError(f"the kit ships no {library} Liberty at {corner.name}, so the block has no shipped leakage "
                         "there")
    return path


# THE STUDY LIBRARY

def study_text(library, corner, table, pins, cells, gate, top):
    """The kit's Liberty of the corner with the group of every cell in cells replaced by erleak's; returns the
    text and {cell: reason} of the cells whose group cannot be written, which keep the kit's."""
    library = kit.library(library)
    path = shipped_path(library, corner)
    text = kit.read_text(path)
    shipped = liberty.shipped_header(library, corner.name)
    facts = liberty.header_facts(library, corner)
    facts.update({key: shipped[key] for key in ("leakage_power_unit", "capacitive_load_unit")})
    groups = catalogue.cell_groups(text, [library.cell_name(cell) for cell in cells], path)

    spans, unwritable = [], {}
    for cell in cells:
        name = library.cell_name(cell)
        try:
            group = liberty.cell_text(library, cell, corner, table, pins, facts).strip("\n")
        except LibertyError as error:
            unwritable[cell] = f"{UNWRITABLE}: its Liberty group cannot be written, {error}"
            continue
        median = gate.cells.get(cell)
        note = "erleak's measured figures replace the kit's"
        if cell in gate.left_out:
            note += (f"; it misses the kit gate at {corner.name}, its own median error {median:.1%} above "
                     f"{reference.LIMIT:.0%}, so no written library holds it")
        elif cell in gate.not_compared:
            note += f"; the kit gate does not compare it ({gate.not_compared[cell]})"
        start = text.index(groups[name])
        spans.append((start, start + len(groups[name]), f"/* {note} */\n{group}"))

    pieces, last = [], 0
    for start, end, replacement in sorted(spans):
        pieces += [text[last:start], replacement]
        last = end
    pieces.append(text[last:])
    study = "".join(pieces)
    opening = re.search(r"library\s*\([^)]*\)\s*\{", study)
    comment = (f"\n/* erleak study library of block {top} at {corner.name}: the kit's {path.name} with erleak's "
               f"measured figures in {len(spans)} cells. It is never a written library. */\n")
    return study[:opening.end()] + comment + study[opening.end():], unwritable


# ONE CORNER

def evaluate(design, corner, build, left_out, folder):
    """The block at one corner: the kit's and the study library's leakage, the kit gate and the second
    computation. left_out holds {cell: reason} of the cells that the run left out."""
    library = design.library
    specification = reference.specification_cells(library)
    finished = [cell for cell in design.measured if cell not in left_out]
    gated = list(dict.fromkeys(finished + [cell for cell in specification if cell not in left_out]))
    table = tables.results(library, gated, corner, build)
    gate = reference.gate(table, corner, library)
    written = gate.passed or gate.reason in (reference.NO_LIBERTY, reference.NO_STATES)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pins = tables.capacitances(library, finished, corner, build)
    text, unwritable = study_text(library, corner, table, pins, finished, gate, design.top)
    study_path = folder / f"{library}__{corner.name}.lib"
    study_path.write_text(text)
    wrapper = None
    if design.physical:
        listed = [cell for cell in design.physical.values() if design.types[cell].in_liberty]
        wrapper = folder / "physical.v"
        wrapper.write_text(wrapper_text(design.top, listed, library))

    shipped = run(shipped_path(library, corner), design.netlist, design.top, library, wrapper)
    study = run(study_path, design.netlist, design.top, library, wrapper)
    measured = [cell for cell in finished if cell not in unwritable]
    held = held_instances(table, measured, study.constants, study.instances)
    second = second_computation(table, design.types, measured, held, study.instances, corner)
    study_measured = sum(study.leakage.get(name, 0.0) for name, cell in study.instances.items() if cell in measured)
    return CornerResult(corner, shipped, study, study_path, gate, written,
                        {cell: f"{RUN}: {reason}" for cell, reason in left_out.items() if cell in design.types}
                        | unwritable, measured, second, study_measured, len(held))


def held_instances(table, measured, constants, instances):
    """{instance: {pin: level}} of the instances of measured types whose every input a tie cell holds. OpenSTA
    (sta 3.1.0) reads such an instance at the state that the levels select, and a cell with any free input at the
    mean of its states, however many of its inputs are held."""
    held = {}
    for name, levels in constants.items():
        cell = instances.get(name)
        if cell not in measured:
            continue
        rows = table[(table.cell == cell) & table.klass.isin(states.WRITTEN)]
        if not rows.empty and set(levels) == set(reference.measured_assignment(next(rows.itertuples()))):
            held[name] = levels
    return held


def second_computation(table, types, measured, held, instances, corner):
    """The instance counts times the mean of each type's measured states, from the results table alone; an
    instance whose every input a tie cell holds is taken at the state that those levels select."""
    rows = table[table.klass.isin(states.WRITTEN)]
    found = {cell: rows[rows.cell == cell] for cell in measured}
    empty = [cell for cell, cell_rows in found.items() if cell_rows.empty]
    if empty:
        raise BlockError(f"the results table at {corner.name} holds no written state of {', '.join(empty)}")
    total = sum(types[cell].count * float(found[cell].p_total.mean()) for cell in measured)
    for name, levels in held.items():
        cell = instances[name]
        total += held_mean(found[cell], levels, f"{corner.name}: instance {name}") - float(found[cell].p_total.mean())
    return total


def held_mean(rows, held, where):
    """The mean power of the rows whose inputs sit at the held levels ({pin: level}); all rows where none is held."""
    chosen = [row.p_total for row in rows.itertuples()
              if all(reference.measured_assignment(row).get(pin) == level for pin, level in held.items())]
    if not chosen:
        levels = ", ".join(f"{pin}={int(level)}" for pin, level in held.items())
        raise BlockError(f"{where}: no measured state of {rows.cell.iloc[0]} has {levels}")
    return sum(chosen) / len(chosen)


def check(results):
    """An error naming every corner whose second computation disagrees with the study library."""
    misses = [f"{result.corner.name}: the study library gives {result.study_measured:.7g} W for the "
              f"{len(result.measured)} measured types, the instance counts times the mean of their measured "
              f"states {result.second:.7g} W" for result in results if not result.agrees]
    if misses:
        raise BlockError(f"the second computation disagrees by more than {PRECISION:g} of the total:\n  "
                         + "\n  ".join(misses))


# REPORT

def picowatts(value):
    """Four significant digits, and whole picowatts from 10 nW up."""
    found = value / 1e-12
    return f"{found:.0f}" if abs(found) >= 1e4 else f"{found:.4g}"


def share(part, whole):
    return f"{part / whole:.1%}" if whole > 0 else "none, the block ships 0 W"


def table_row(cells):
    return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"


def reason_of(design, result, cell):
    found = design.types[cell]
    return found.reason or result.left_out.get(cell)


def corner_lines(design, result):
    corner, shipped, study = result.corner, result.shipped.total, result.study.total
    measured_shipped = sum(result.shipped_of(cell) for cell in result.measured)
    change = f" ({(study - shipped) / shipped:+.1%})" if shipped > 0 else ""
    gate = result.gate
    if result.written:
        decision = f"make lib writes this corner's library ({gate.reason})."
    else:
        decision = (f"make lib writes no library at this corner: the kit gate's {gate.reason}, over the "
                    f"specification's six cells, which were measured with the block's types.")
    lines = [f"## {corner.name}", "",
             f"The kit's Liberty gives the block {picowatts(shipped)} pW and the study library "
             f"{picowatts(study)} pW{change}. erleak measured {len(result.measured)} of the {len(design.types)} cell "
             f"types, {share(measured_shipped, shipped)} of the block's shipped leakage. {decision}", "",
             "| Type | Class | Count | Shipped (pW) | Measured (pW) | Shipped total (pW) | Measured total (pW) | "
             "Share of the block | Kit-gate median | Written |",
             "|---|---|---:|---:|---:|---:|---:|---:|---:|---|"]
    for cell in result.measured:
        found = design.types[cell]
        total, mine = result.shipped_of(cell), result.study_of(cell)
        median = gate.cells.get(cell)
        misses = cell in gate.left_out
        if not result.written:
            written = "no, the corner is not written" + (" and the type misses the kit gate" if misses else "")
        else:
            written = "no, it misses the kit gate" if misses else "yes"
        lines.append(table_row([cell, found.klass, found.count, picowatts(total / found.count),
                                picowatts(mine / found.count), picowatts(total), picowatts(mine), share(total, shipped),
                                f"{median:.1%}" if median is not None else "not compared", written]))
    missed = [cell for cell in design.types if cell not in result.measured]
    if missed:
        lines += ["", "Types that erleak did not measure keep the kit's figures in the study library:", "",
                  "| Type | Class | Count | Shipped total (pW) | Share of the block | Reason |",
                  "|---|---|---:|---:|---:|---|"]
        for cell in missed:
            found = design.types[cell]
            total = result.shipped_of(cell)
            lines.append(table_row([cell, found.klass, found.count, picowatts(total), share(total, shipped),
                                    reason_of(design, result, cell)]))
    instances = "1 instance has" if result.held == 1 else f"{result.held} instances have"
    held = (f" {instances} every input held by tie cells, and OpenSTA reads each at the state that those levels "
            "select, so the second computation takes that state for it. An instance with any free input is read at "
            "the mean of its states, however many of its inputs are held." if result.held else "")
    lines += ["", f"Second computation: the study library gives the measured types {result.study_measured:.7g} W "
                  f"in OpenSTA, and their instance counts times the mean of each type's measured states in the results "
                  f"table give {result.second:.7g} W. "
              + ("They agree within " if result.agrees else "They differ by more than ")
              + f"{PRECISION:g} of the total.{held}",
              "", f"The study library is {result.study_path}."]
    return lines


def write(design, results, run, folder):
    """block_<top>.md in folder; the path written."""
    library = design.library
    placed = len(design.physical)
    lines = [f"# Block leakage of {design.top}", "",
             f"The gate-level netlist {design.netlist} (top {design.top}) is read by OpenSTA with the kit's "
             f"{library} Liberty. Every corner's leakage comes from report_power with every activity at zero and no "
             "case analysis (the Leakage column), once with the kit's Liberty and once with a study library, in "
             "which erleak's measured figures replace the kit's for every type that erleak measured. The study "
             "library is never a written library. A cell that misses the kit gate is marked so in a comment of its "
             f"group. The figures come from run {run}.", ""]
    if design.placed:
        lines.append(f"The placed design {design.placed} adds {placed} physical instances that the netlist lacks "
                     f"to the counts, from its COMPONENTS."
                     + (f" {len(design.unplaced)} instances of the netlist are not among its components."
                        if design.unplaced else ""))
    elif not design.physical_types:
        lines.append("The netlist holds no physical cell (no tie, decap, tap or fill), and no DEF was given, so the "
                     "figures leave out every physical cell of the placed block.")
    else:
        lines.append("No DEF was given, so the physical cells are those that the netlist holds.")
    lines += ["", "| Type | Class | Instances | From the DEF | Characterised |", "|---|---|---:|---:|---|"]
    for found in design.types.values():
        lines.append(table_row([found.cell, found.klass, found.count, found.placed,
                                "yes" if found.reason is None else f"no, {found.reason}"]))
    if design.warnings:
        lines += ["", "OpenSTA warned while reading the netlist: " + "; ".join(design.warnings[:5]) + "."]
    for result in results:
        lines += [""] + corner_lines(design, result)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"block_{design.top}.md"
    path.write_text("\n".join(lines) + "\n")
    return path
