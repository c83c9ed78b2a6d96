"""What the kit's Liberty says a cell is, read before any session starts."""

import dataclasses
import functools
import re
import time
from pathlib import Path

import sympy
from liberty.parser import parse_boolean_function, parse_liberty

from .. import kit
from ..errors import ErleakError, LibertyError

CELL_HEADER = re.compile(r'^[ \t]*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)
BRACE_TOKEN = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', re.S)
STORAGE = ("ff", "ff_bank", "latch", "latch_bank", "statetable")
STORAGE_GROUP = re.compile(rf"^\s*({'|'.join(STORAGE)})\s*\(", re.M)


class StorageCell(ErleakError):
    pass


@functools.lru_cache(maxsize=4)
def _headers(text):
    """{cell name: the matches of its group's head} of a Liberty text; kit.read_text hands out one string per file,
    whose hash Python keeps, so a file is scanned once."""
    headers = {}
    for match in CELL_HEADER.finditer(text):
        headers.setdefault(match[1], []).append(match)
    return headers


def cell_groups(text, names, where):
    """The text of each named cell group, cut out by brace matching so that the rest of the file is never parsed."""
    headers = _headers(text)

    groups = {}
    for name in names:
        found = headers.get(name, [])
        if not found:
            raise LibertyError(f"{where} has no cell {name}")
        if len(found) > 1:
            raise LibertyError(f"{where} has {len(found)} cell groups named {name}")
        depth = 0
        for token in BRACE_TOKEN.finditer(text, found[0].end() - 1):
            if token[0] == "{":
                depth += 1
            elif token[0] == "}":
                depth -= 1
                if depth == 0:
                    groups[name] = text[found[0].start():token.end()]
                    break
        else:
            raise LibertyError(f"{where}: the group of cell {name} is not closed")
    return groups


# STORAGE CELLS

def storage_group(library, cell):
    """The first storage group (ff, latch, statetable) of a cell in the kit's Liberty of its kit's first corner,
    or None for a cell that stores nothing."""
    library = kit.library(library)
    corner = library.kit.corners[0]
    path = kit.shipped_liberty_path(library, corner)
    if path is None:
        raise ErleakError(f"the kit ships no {library} Liberty at {corner}, so its storage cells cannot be told apart")
    name = library.cell_name(cell)
    found = STORAGE_GROUP.search(cell_groups(kit.read_text(path), [name], path)[name])
    return found[1] if found else None


def refuse_storage(libraries, cells):
    """An error naming every cell asked for whose kit Liberty holds a storage group: erleak sets input
    levels only, and a stored bit would be a state that it never sets."""
    refused = [f"{kit.library(library).cell_name(cell)} ({group} group)" for library in libraries for cell in cells
               if (group := storage_group(library, cell))]
    if refused:
        raise StorageCell(_storage_message(refused))


def _storage_message(refused):
    return (f"{', '.join(refused)} {'holds' if len(refused) == 1 else 'hold'} a storage group in the kit's Liberty; "
            "erleak does not characterise sequential cells yet, so nothing was run")


# THREE-STATE ENABLES

class Enables:
    """{cell: (enable pin, the level that drives the output)} of a library's three-state cells, read from the kit's
    Liberty one cell at a time, so that a session that asks of its own cells never parses the whole file."""

    def __init__(self, library):
        self.library = kit.library(library)
        self.found = {}

    def get(self, cell, default=None):
        if cell not in self.found:
            self.found[cell] = enable(self.library, cell)
        return self.found[cell] or default

    def __contains__(self, cell):
        return self.get(cell) is not None

    def __getitem__(self, cell):
        found = self.get(cell)
        if found is None:
            raise KeyError(cell)
        return found


@functools.cache
def enables(library):
    return Enables(library)


def enable(library, cell):
    """(pin, level) of a cell whose one output has a three_state condition on one input, or None; any other
    three_state condition is an error, since a float class needs one enable."""
    library = kit.library(library)
    corner, path = reference_liberty(library)
    name = library.cell_name(cell)
    text = kit.read_text(path)
    cut = cell_groups(text, [name], path)[name]
    if "three_state" not in cut:
        return None
    group = _parsed(cut, name, path, text)
    conditions = [(_value(pin, "three_state"), str(pin.args[0]).strip('"')) for pin in group.get_groups("pin")
                  if _value(pin, "three_state")]
    if not conditions:
        return None
    if len(conditions) > 1:
        raise LibertyError(f"{path}: cell {name} has three_state on {len(conditions)} outputs, not one")
    condition, output = conditions[0]
    expression = parse_boolean_function(condition)
    pins = sorted(str(symbol.name) for symbol in expression.free_symbols)
    if len(pins) != 1:
        raise LibertyError(f'{path}: cell {name} output {output} has three_state "{condition}" on {len(pins)} pins, '
                           "not one enable")
    pin = sympy.Symbol(pins[0])
    driving = [level for level, value in (("0", sympy.false), ("1", sympy.true))
               if expression.xreplace({pin: value}) == sympy.false]
    if len(driving) != 1:
        raise LibertyError(f'{path}: cell {name} output {output} has three_state "{condition}", which no level of '
                           f"{pins[0]} turns off")
    return pins[0], driving[0]


# THE CATALOGUE

CLASSES = ("combinational", "tie", "no signal", "sequential", "special")
CHARACTERISED = ("combinational", "tie", "no signal")
KEPT_GROUPS = ("cell", "pin", "pg_pin", "bus", "bundle", *STORAGE)
# pg_type: the primary supply that it must copy. sky130's KAPWR is backup_power at VPWR's voltage, and
# in the KAPWR clock cells it powers every device, so a copy of the primary supply is a plain supply.
PLAIN_SUPPLIES = {"primary_power": "primary_power", "nwell": "primary_power", "primary_ground": "primary_ground",
                  "pwell": "primary_ground", "backup_power": "primary_power"}
PININFO = {"input": "I", "output": "O", "inout": "B"}
STATEMENT_TOKEN = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{};]', re.S)
COMMENT = re.compile(r"/\*.*?\*/", re.S)
GROUP_NAME = re.compile(r"\s*(\w*)")
VOLTAGE_MAP = re.compile(r"^[ \t]*voltage_map\s*\([^)]*\)\s*;", re.M)
SYMBOL = re.compile(r"[A-Za-z_]\w*")


class RefusedCell(ErleakError):
    pass


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    three_state: str | None


@dataclasses.dataclass(frozen=True)
class Entry:
    library: str
    name: str               # the kit's full cell name
    short: str              # the name without the library prefix
    klass: str              # one of CLASSES
    pins: tuple             # Pin, in the Liberty's order
    pg_pins: dict = dataclasses.field(hash=False)     # name: pg_type
    refused: str | None     # why erleak cannot characterise the cell
    storage: str | None = None

    @property
    def inputs(self):
        return tuple(pin.name for pin in self.pins if pin.direction == "input")

    @property
    def outputs(self):
        return tuple(pin.name for pin in self.pins if pin.direction == "output")

    @property
    def three_state(self):
        return {pin.name: pin.three_state for pin in self.pins if pin.direction == "output" and pin.three_state}


@dataclasses.dataclass(frozen=True)
class Catalogue:
    library: str
    corner: str
    liberty: Path           # the reference Liberty
    netlist: Path           # the netlist whose subcircuits the pins are held against
    entries: dict           # short name: Entry
    netlist_only: tuple     # the netlist's cells that the Liberty lacks
    seconds: float          # time taken to read it


def descriptive(text, lines=False):
    """A cell group without its table groups: only the cell, its pins, pg_pins, buses and storage groups stay.
    With lines, each dropped group leaves its line breaks, so that a parser's line numbers count the file's."""
    pieces, kept, statement, depth, dropped = [], 0, 0, 0, None
    for token in STATEMENT_TOKEN.finditer(text):
        mark = token[0]
        if mark == "{":
            depth += 1
            if dropped is None and GROUP_NAME.match(COMMENT.sub("", text[statement:token.start()]))[1] not in KEPT_GROUPS:
                dropped = depth
                pieces.append(text[kept:statement])
                kept = statement
            statement = token.end()
        elif mark == "}":
            if depth == dropped:
                dropped = None
                pieces.append("\n" * text.count("\n", kept, token.end()) if lines else "")
                kept = token.end()
            depth -= 1
            statement = token.end()
        elif mark == ";":
            statement = token.end()
    pieces.append(text[kept:])
    return "".join(pieces)


def _value(group, key):
    value = group.get(key)
    return None if value is None else str(value).strip('"').strip()


def _parsed(group, name, path, text, lines=False):
    """The parsed descriptive part of one cell group. A group that fails is parsed again with its line breaks kept,
    which is slower, so that the error names the file's line."""
    try:
        return parse_liberty("library (cut) {\n" + descriptive(group, lines) + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        if not lines:
            return _parsed(group, name, path, text, lines=True)
        line = getattr(error, "line_num", None)
        where = path if line is None else f"{path}, line {text.count(chr(10), 0, text.find(group)) + line}"
        reason = str(getattr(error, "e", error)).splitlines()[0][:200]
        raise LibertyError(f"{where}: cell {name} cannot be parsed ({reason})") from None


def voltage_map(header, path):
    """Voltage name: volts, from the header's voltage_map statements."""
    statements = VOLTAGE_MAP.findall(header)
    try:
        found = parse_liberty("library (cut) {\n" + "\n".join(statements) + "\n}\n").get_attributes("voltage_map")
        return {str(name).strip('"'): float(volts) for name, volts in found}
    except Exception as error:
        raise LibertyError(f"{path}: the voltage_map cannot be read ({str(error).splitlines()[0][:200]})") from None


def reference_liberty(library):
    """(corner, path) of the Liberty that the catalogue reads: the one of the first corner of the library's kit."""
    library = kit.library(library)
    corner = library.kit.corners[0]
    path = kit.shipped_liberty_path(library, corner)
    if path is None:
        raise ErleakError(f"the kit ships no {library} Liberty at {corner}, so its cells cannot be catalogued")
    return corner, path


def read(library):
    """The library's catalogue, read once per process."""
    library = kit.library(library)
    corner, path = reference_liberty(library)
    return _read(library, corner, path, library.netlist_path(), library.cdl_path())


def catalogue(library):
    """Short name: Entry, for every cell of the library's reference Liberty."""
    return read(library).entries


def entry(library, cell):
    """One cell's Entry, read from its own group, so that a session never parses the whole Liberty."""
    library = kit.library(library)
    _, path = reference_liberty(library)
    return _entry_of(library, library.cell_name(library.kit_cell(cell)), path, library.netlist_path(),
                     library.cdl_path())


@functools.cache
def _entry_of(library, name, path, netlist_path, cdl_path):
    text = kit.read_text(path)
    header = CELL_HEADER.search(text)
    if header is None:
        raise LibertyError(f"{path} holds no cell group")
    cell = _parsed(cell_groups(text, [name], path)[name], name, path, text)
    return _entry(library, name, cell, voltage_map(text[:header.start()], path), kit.subckt_blocks(netlist_path),
                  kit.subckt_blocks(cdl_path).get(name.lower()), netlist_path)


@functools.cache
def _read(library, corner, path, netlist_path, cdl_path):
    start = time.perf_counter()
    text = kit.read_text(path)
    names = list(dict.fromkeys(match[1] for match in CELL_HEADER.finditer(text)))
    if not names:
        raise LibertyError(f"{path} holds no cell group")
    voltages = voltage_map(text[:CELL_HEADER.search(text).start()], path)
    groups = cell_groups(text, names, path)
    blocks, cdl = kit.subckt_blocks(netlist_path), kit.subckt_blocks(cdl_path)
    entries = {}
    for name in names:
        if not name.startswith(library.prefix):
            raise LibertyError(f"{path}: cell {name} does not begin with the library's prefix {library.prefix}")
        cell = _parsed(groups[name], name, path, text)
        entry = _entry(library, name, cell, voltages, blocks, cdl.get(name.lower()), netlist_path)
        entries[entry.short] = entry
    known = {name.lower() for name in names}
    netlist_only = tuple(block[0][1].split()[1] for key, block in blocks.items() if key not in known)
    return Catalogue(library, corner, path, netlist_path, entries, netlist_only, time.perf_counter() - start)


# CLASSES

def _entry(library, name, cell, voltages, blocks, info_block, netlist_path):
    pins = tuple(Pin(str(group.args[0]).strip('"'), _value(group, "direction") or "", _value(group, "function"),
                     _value(group, "three_state")) for group in cell.get_groups("pin"))
    supplies = {str(group.args[0]).strip('"'): (_value(group, "pg_type"), _value(group, "voltage_name"))
                for group in cell.get_groups("pg_pin")}
    storage = next((group.group_name for group in cell.groups if group.group_name in STORAGE), None)
    special = _special(library, cell, supplies, voltages)
    inputs = [pin for pin in pins if pin.direction == "input"]
    outputs = [pin for pin in pins if pin.direction == "output"]

    if storage:
        klass = "sequential"
    elif special:
        klass = "special"
    elif not outputs:
        klass = "no signal"
    elif not inputs and all(pin.function and not SYMBOL.search(pin.function) for pin in outputs):
        klass = "tie"
    else:
        klass = "combinational"

    reasons = [f"{storage} group; erleak does not characterise sequential cells yet"] if storage else []
    reasons += special
    buses = [str(group.args[0]).strip('"') for kind in ("bus", "bundle") for group in cell.get_groups(kind)]
    if buses:
        reasons.append(f"bus pins {', '.join(buses)}, which erleak does not read")
    reasons += [f"{pin.name} is an inout pin, which erleak neither sets nor measures" for pin in pins
                if pin.direction == "inout"]
    if not storage:
        reasons += _functions(pins)
    reasons += _views(library, name, pins, supplies, buses, blocks, info_block, netlist_path)
    return Entry(library, name, name.removeprefix(library.prefix), klass, pins,
                 {pin: pg_type for pin, (pg_type, _) in supplies.items()}, "; ".join(reasons) or None, storage)


def _special(library, cell, supplies, voltages):
    """Why a cell is special, or nothing."""
    reasons = [f"marked {flag}" for flag in ("is_isolation_cell", "is_level_shifter")
               if _value(cell, flag) == "true"]
    footprint = _value(cell, "cell_footprint") or ""
    if footprint.removeprefix(library.prefix).startswith("probe"):
        reasons.append(f"a probe cell (cell_footprint {footprint})")
    if not supplies:
        return reasons
    for pin, (pg_type, voltage_name) in supplies.items():
        kind = PLAIN_SUPPLIES.get(pg_type)
        if kind is None:
            reasons.append(f"{pin} is {pg_type}")
            continue
        primary = library.pin_of(kind)
        if primary not in supplies:
            reasons.append(f"no {kind} pin {primary}")
            continue
        volts, reference = voltages.get(voltage_name), voltages.get(supplies[primary][1])
        if voltage_name is None:
            reasons.append(f"{pin} has no voltage_name")
        elif volts is None:
            reasons.append(f"{pin}'s voltage {voltage_name} is not in the voltage_map")
        elif reference is not None and volts != reference:
            reasons.append(f"{pin} at {volts:g} V, {primary} at {reference:g} V")
    return list(dict.fromkeys(reasons))


def _functions(pins):
    """Outputs without a function, and functions or three_state conditions that name no input of the cell."""
    inputs = {pin.name for pin in pins if pin.direction == "input"}
    reasons = []
    for pin in pins:
        if pin.direction != "output":
            continue
        if pin.function is None:
            reasons.append(f"output {pin.name} has no function")
        for kind, expression in (("function", pin.function), ("three_state", pin.three_state)):
            unknown = sorted(set(SYMBOL.findall(expression or "")) - inputs)
            if unknown:
                reasons.append(f"the {kind} of {pin.name} names {', '.join(unknown)}, not an input")
    return reasons


def _views(library, name, pins, supplies, buses, blocks, info_block, netlist_path):
    """How the netlist's subcircuit and the CDL's *.PININFO disagree with the Liberty's pins, and a subcircuit
    that erleak cannot run on its own."""
    block = blocks.get(name.lower())
    if block is None:
        return [f"not in the netlist {netlist_path.name}"]
    reasons = []
    ports = [port for port in block[0][1].split()[2:] if not any(re.fullmatch(rf"{re.escape(bus)}\[\d+\]", port)
                                                                 for bus in buses)]
    devices = [line.split() for _, line in block[1:-1] if line.strip() and not line.lstrip().startswith("*")]
    if not devices:
        reasons.append("no device in the netlist")
    cells = sorted({words[-1] for words in devices if words[0][0] in "Xx" and words[-1].lower() in blocks})
    if cells:
        reasons.append(f"its subcircuit instantiates the kit cells {', '.join(cells)}")
    signal = [pin.name for pin in pins if pin.direction != "internal"]
    if supplies:
        expected = signal + list(supplies)
    else:
        # The Liberty names no supply, so every other port must be one of the library's
        others = [port for port in ports if port not in signal]
        strange = [port for port in others if port not in library.pins]
        if strange:
            reasons.append(f"the netlist ports {', '.join(strange)} are neither pins of the Liberty nor supplies of "
                           f"{library}")
        expected = signal + list(library.pins)
    missing = [pin for pin in expected if pin not in ports]
    if missing:
        reasons.append(f"the pins {', '.join(missing)} are not ports of the netlist subcircuit")
    if supplies:
        extra = [port for port in ports if port not in expected]
        if extra:
            reasons.append(f"the netlist ports {', '.join(extra)} are not pins of the Liberty")
    info = [word for _, line in info_block or () if line.lower().startswith("*.pininfo") for word in line.split()[1:]]
    if info:
        directions = dict(word.rpartition(":")[::2] for word in info)
        unlisted = [port for port in ports if port not in directions]
        if unlisted:
            reasons.append(f"the ports {', '.join(unlisted)} are not in the CDL *.PININFO")
        for pin in pins:
            found = directions.get(pin.name) if pin.direction != "internal" else None
            if found is not None and found.upper() != PININFO.get(pin.direction):
                reasons.append(f"{pin.name} is {pin.direction} in the Liberty, {found} in the CDL *.PININFO")
    return reasons


# NAMES ASKED FOR

def resolve(library, names):
    """The kit short names that names ask for, in order and once each: all (every cell that erleak characterises),
    a class, the specification's names through the twin table, the kit's short names and its full names."""
    library = kit.library(library)
    found = read(library)
    entries = found.entries
    asked, unknown, refused = [], [], []
    for name in names:
        if name == "all":
            asked += [short for short, entry in entries.items() if entry.klass in CHARACTERISED and not entry.refused]
        elif name in CHARACTERISED:
            asked += [short for short, entry in entries.items() if entry.klass == name and not entry.refused]
        elif name in CLASSES:
            raise RefusedCell(f"erleak does not characterise {name} cells; the {library} catalogue refuses all of them")
        else:
            short = library.twins.get(name, name)
            entry = entries.get(short.removeprefix(library.prefix) if short.startswith(library.prefix) else short)
            if entry is None:
                unknown.append(name)
            elif entry.refused:
                refused.append(entry)
            else:
                asked.append(entry.short)
    if unknown:
        netlist_only = {name.lower() for name in found.netlist_only}
        only = [name for name in unknown if library.cell_name(name).lower() in netlist_only]
        raise ErleakError(f"unknown cell: {library} has no cell {', '.join(unknown)} in its Liberty "
                          f"{found.liberty.name}" + (f" ({', '.join(only)} only in the netlist)" if only else ""))
    storage = [entry for entry in refused if entry.storage]
    if storage:
        raise StorageCell(_storage_message([f"{entry.name} ({entry.storage} group)" for entry in storage]))
    if refused:
        raise RefusedCell("erleak cannot characterise " + "; ".join(f"{entry.name} ({entry.klass}), {entry.refused}"
                                                                      for entry in refused))
    return list(dict.fromkeys(asked))


# REPORT

def figures(library):
    """The counts of the architecture's catalogue table; states, inputs, outputs and enables are counted over the
    combinational cells that are not refused."""
    entries = list(catalogue(library).values())
    classes = {klass: [entry for entry in entries if entry.klass == klass] for klass in CLASSES}
    measured = [entry for entry in classes["combinational"] if not entry.refused]
    wide = [entry for entry in measured if len(entry.inputs) > 4]
    return {"cells": len(entries), "classes": classes,
            "refused": {klass: sum(bool(entry.refused) for entry in found) for klass, found in classes.items()},
            "states": sum(2 ** len(entry.inputs) for entry in measured),
            "wide": wide, "wide_states": sum(2 ** len(entry.inputs) for entry in wide),
            "multi_output": [entry for entry in measured if len(entry.outputs) > 1],
            "three_state": [entry for entry in measured if entry.three_state]}


def lines(library):
    """What the command prints for one library."""
    found, counts = read(library), figures(library)
    printed = [f"catalogue {found.library}: {counts['cells']} cells in {found.liberty.name} ({found.corner}), "
               f"read in {found.seconds:.1f} s"]
    printed += [f"  {klass} {len(members)}, {counts['refused'][klass]} refused"
                for klass, members in counts["classes"].items()]
    printed.append(f"  leakage states {counts['states']}; {len(counts['wide'])} cells with more than 4 inputs "
                   f"({counts['wide_states']} states); {len(counts['multi_output'])} multi-output; "
                   f"{len(counts['three_state'])} three-state")
    if found.netlist_only:
        printed.append(f"  in the netlist only: {_names(found, found.netlist_only)}")
    return printed


def _names(found, names):
    return ", ".join(name.removeprefix(kit.library(found.library).prefix) for name in names)


def _cell(text):
    return text.replace("|", "\\|")


def _shown(path):
    """A kit file as $PDK_ROOT/..., and a file named from elsewhere as it was named."""
    try:
        return f"$PDK_ROOT/{path.relative_to(kit.pdk_root())}"
    except ValueError:
        return str(path)


def write(libraries, folder):
    """catalogue.md: the architecture's counts per library, then each library's classes and refused cells."""
    folder.mkdir(parents=True, exist_ok=True)
    text = ["# Cell catalogue", "",
            "Each library's cells, pins and classes are read from the kit's shipped Liberty of its reference corner, "
            "and each cell's pins are held against its netlist subcircuit and the CDL *.PININFO. erleak characterises "
            "the combinational, tie and no-signal cells that are not refused. The leakage states (2^n over the n "
            "inputs), the cells with more than 4 inputs, the multi-output and the three-state cells are counted "
            "over the combinational cells that are not refused. Physical or special counts the tie, no-signal and "
            "special cells.", "",
            "| Library | Corner | Cells | Combinational | Sequential | Physical or special | Leakage states | "
            "More than 4 inputs | Multi-output | Three-state |",
            "|---|---|---:|---:|---:|---:|---:|---|---:|---:|"]
    for library in libraries:
        found, counts = read(library), figures(library)
        classes = counts["classes"]
        other = sum(len(classes[klass]) for klass in ("tie", "no signal", "special"))
        text.append(f"| {found.library} | {found.corner} | {counts['cells']} | {len(classes['combinational'])} | "
                    f"{len(classes['sequential'])} | {other} | {counts['states']} | {len(counts['wide'])} "
                    f"({counts['wide_states']} states) | {len(counts['multi_output'])} | {len(counts['three_state'])} |")
    for library in libraries:
        found, counts = read(library), figures(library)
        text += ["", f"## {found.library}", "",
                 f"The Liberty read is {_shown(found.liberty)}, of the corner {found.corner}. The pins are held against "
                 f"the subcircuits of {_shown(found.netlist)} and the *.PININFO lines of "
                 f"{_shown(kit.library(library).cdl_path())}.", "",
                 "| Class | Cells | Refused | Members |", "|---|---:|---:|---|"]
        for klass, members in counts["classes"].items():
            listed = "not listed" if klass == "combinational" else ", ".join(entry.short for entry in members) or "none"
            text.append(f"| {klass} | {len(members)} | {counts['refused'][klass]} | {listed} |")
        for title, members in (("Multi-output cells", counts["multi_output"]), ("Three-state cells", counts["three_state"])):
            if members:
                text += ["", f"{title}: {', '.join(entry.short for entry in members)}."]
        refused = [entry for entry in found.entries.values() if entry.refused]
        if refused:
            text += ["", "| Refused cell | Class | Reason |", "|---|---|---|"]
            text += [f"| {entry.short} | {entry.klass} | {_cell(entry.refused)} |" for entry in refused]
        if found.netlist_only:
            text += ["", f"The netlist holds {len(found.netlist_only)} cells that the Liberty lacks, which erleak "
                     f"does not characterise: {_names(found, found.netlist_only)}."]
    path = folder / "catalogue.md"
    path.write_text("\n".join(text) + "\n")
    return path
