"""A small design mapped by Yosys onto every written library, and proved equal to its RTL with the kit's own cell models."""

import dataclasses
import itertools
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import configs
from .. import kit
from ..errors import ErleakError

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "yosys" / "map.tcl"
DESIGN = ROOT / "tests" / "cases" / "adder_mux.v"
TOP = "adder_mux"
NEEDED = ("buf_1", "nand2_1")      # ABC cannot map both phases of a node onto the six cells alone
TIME_OUT = 600                      # s; a run that takes longer is a failure
CELL_HEADER = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', re.M)
STAT_ROW = re.compile(r"^\s+(\d+)\s+[\d.]+\s+(\S+)$")


class MappingError(ErleakError):
    pass


@dataclasses.dataclass(frozen=True)
class Mapping:
    library: str
    corner: str
    cells: dict             # cell name: count


# THE KIT'S VERILOG

COMMENT = re.compile(r'//[^\n]*|/\*.*?\*/|"(?:\\.|[^"\\\n])*"', re.S)


def code_only(text):
    """The text with every comment blanked to spaces, so that offsets and line numbers stay those of the kit's file."""
    return COMMENT.sub(lambda found: found[0] if found[0].startswith('"') else re.sub(r"[^\n]", " ", found[0]), text)


def _blank(found):
    return "\n" * found[0].count("\n")


# THE KIT'S TABLE PRIMITIVES

PRIMITIVE = re.compile(r"^\s*primitive\s+([\w$]+)\s*\((.*?)\)\s*;(.*?)^\s*endprimitive\b", re.M | re.S)
LEVELS = {"0": "0", "1": "1", "x": "x", "X": "x", "?": "?", "b": "b", "B": "b"}


def primitive_names(text):
    return [found[0] for found in PRIMITIVE.findall(code_only(text))]


def _table(name, inputs, body):
    """The rows of a combinational table as (input levels, output level); a row that is not one is an error."""
    table = re.search(r"\btable\b(.*?)\bendtable\b", body, re.S)
    if not table:
        raise MappingError(f"primitive {name} has no table")
    *entries, rest = table[1].split(";")
    if rest.strip():
        raise MappingError(f"primitive {name}: the table row {rest.strip()!r} has no closing semicolon")
    rows = []
    for number, entry in enumerate(entries, 1):
        fields = entry.split(":")
        levels = [LEVELS.get(symbol) for symbol in "".join(fields[0].split())]
        output = LEVELS.get(fields[-1].strip()) if len(fields) == 2 else None
        if output not in ("0", "1", "x") or None in levels or len(levels) != len(inputs):
            raise MappingError(f"primitive {name}: table row {number} ({' '.join(entry.split())!r}) is no row of "
                               f"{len(inputs)} input levels and an output level")
        rows.append((levels, output))
    return rows


def primitives_verilog(text, used=None):
    """Every combinational table primitive (of those named in used) as a Verilog module of the same name and
    truth table.

    A primitive with a state column or edges is sequential and is left out; one whose table leaves a binary
    input combination unspecified or at x is left out too, so a design that needs it fails. A table row
    that cannot be read, or two rows that disagree, are errors.
    """
    code = code_only(text)
    found = PRIMITIVE.findall(code)
    if len(found) != len(re.findall(r"\bprimitive\b", code)):
        raise MappingError("a primitive of the kit's table primitives has no endprimitive")
    modules = []
    for name, ports, body in found:
        if used is not None and name not in used or re.search(r"\breg\b", body):
            continue
        ports = [port.strip() for port in ports.split(",")]
        rows = _table(name, ports[1:], body)
        ones, complete = [], True
        for bits in itertools.product("01", repeat=len(ports) - 1):
            outputs = {out for levels, out in rows if all(level in (bit, "?", "b") for level, bit in zip(levels, bits))}
            if len(outputs - {"x"}) > 1:
                raise MappingError(f"primitive {name}: the table gives both 0 and 1 for input {''.join(bits)}")
            if outputs not in ({"0"}, {"1"}):
                complete = False
                break
            if outputs == {"1"}:
                ones.append(bits)
        if not complete:
            continue
        terms = [" & ".join(port if bit == "1" else f"~{port}" for port, bit in zip(ports[1:], bits)) for bits in ones]
        expression = " | ".join(f"({term})" for term in terms) or "1'b0"
        modules.append(f"module {name} ({', '.join(ports)});\n  output {ports[0]};\n  input {', '.join(ports[1:])};\n"
                       f"  assign {ports[0]} = {expression};\nendmodule\n")
    return "".join(modules)


# THE KIT'S CELL MODELS

SPECIFY = re.compile(r"\bspecify\b.*?\bendspecify\b", re.S)
# Yosys 0.69 reads notif0 as notif1, so einvn_2 would drive Z with TE_B high and float it with TE_B low.
# Each notif0 is therefore written as the assignment that it stands for.
NOTIF0 = re.compile(r"\bnotif0\s*(?:[\w$]+\s*)?\(\s*([^,();]+?)\s*,\s*([^,();]+?)\s*,\s*([^,();]+?)\s*\)\s*;")


def functional_models(text, primitives):
    """The kit's cell models as Verilog that Yosys reads: comments and specify blocks dropped, every unnamed
    instance of one of the kit's table primitives given a name, and every notif0 written as an assignment.
    Lines keep their numbers."""
    code = SPECIFY.sub(_blank, code_only(text))
    if re.search(r"\b(end)?specify\b", code):
        raise MappingError("the kit's cell models hold a specify block without its endspecify")
    code = NOTIF0.sub(lambda found: f"assign {found[1]} = {found[3]} ? 1'bz : ~({found[2]});" + _blank(found), code)
    if re.search(r"\bnotif0\b", code):
        raise MappingError("a notif0 of the kit's cell models cannot be written as an assignment")
    if not primitives:
        return code
    instance = re.compile(r"(?<![\w$])(" + "|".join(map(re.escape, primitives)) + r")(?![\w$])(\s*)(?=\()")
    count = itertools.count(1)
    return instance.sub(lambda found: f"{found[1]} erleak_table_{next(count)}{found[2]}", code)


def cell_models(library):
    """(cell models, table primitives) of a library's kit, both as Verilog that Yosys reads; only the primitives
    that the cell models instantiate are written."""
    models, primitives = kit.verilog_paths(library)
    tables = kit.read_text(primitives)
    names = primitive_names(tables)
    code = functional_models(kit.read_text(models), names)
    used = set(re.findall(r"[\w$]+", code))
    return code, primitives_verilog(tables, used)


# ONE LIBRARY

def lib_cells(path):
    return set(CELL_HEADER.findall(Path(path).read_text()))


def read_stat(text, library, where):
    """{cell: count} of the mapped design from stat -liberty; a cell outside the library or none at all fails."""
    found = {}
    for line in text.splitlines():
        row = STAT_ROW.match(line)
        if row and row[2] != "cells":
            found[row[2]] = int(row[1])
    if not found:
        raise MappingError(f"{where}: the mapped design has no cells")
    foreign = [cell for cell in found if cell not in library]
    if foreign:
        raise MappingError(f"{where}: the mapped design holds {', '.join(sorted(foreign))}, outside the written library")
    return found


def map_library(lib, library, corner, design=DESIGN, top=TOP, mapped=None):
    """Map the design onto one written library with ABC and prove it equal to the RTL; mapped names a file that
    receives the mapped netlist."""
    where = f"{library} {corner} ({lib})"
    if not Path(lib).is_file():
        raise MappingError(f"{where}: the library does not exist; run 'make lib'")
    cells = lib_cells(lib)
    missing = [cell for cell in NEEDED if kit.library(library).cell_name(cell) not in cells]
    if missing:
        raise MappingError(f"{where}: the library lacks {', '.join(missing)}, which ABC needs to map any design")
    executable = shutil.which("yosys")
    if executable is None:
        raise MappingError("Yosys is not on PATH")
    models, primitives = cell_models(library)
    with tempfile.TemporaryDirectory(prefix="erleak-yosys-", dir="/tmp") as folder:
        (Path(folder) / "models.v").write_text(models)
        (Path(folder) / "primitives.v").write_text(primitives)
        environment = dict(os.environ, ERLEAK_LIB=str(Path(lib).resolve()), ERLEAK_RTL=str(Path(design).resolve()),
                           ERLEAK_TOP=top, ERLEAK_MODELS=str(Path(folder) / "models.v"),
                           ERLEAK_PRIMITIVES=str(Path(folder) / "primitives.v"), TMPDIR="/tmp")
        try:
            done = subprocess.run([executable, "-q", "-c", str(SCRIPT)], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=TIME_OUT)
        except subprocess.TimeoutExpired:
            raise MappingError(f"{where}: Yosys did not finish within {TIME_OUT} s") from None
        output = done.stdout + done.stderr
        if done.returncode:
            errors = [line for line in output.splitlines() if "ERROR" in line or "unproven" in line.lower()]
            reason = "the mapped design is not equivalent to the RTL" if "equiv" in output and "unproven" in output.lower() \
                else "Yosys failed"
            raise MappingError(f"{where}: {reason}: " + " | ".join(errors[:4] or output.strip().splitlines()[-4:]))
        stat = Path(folder) / "stat.txt"
        if not stat.is_file():
            raise MappingError(f"{where}: Yosys wrote no statistics")
        if mapped is not None:
            shutil.copyfile(Path(folder) / "mapped.v", mapped)
        return Mapping(library, corner, read_stat(stat.read_text(), cells, where))


# EVERY WRITTEN LIBRARY

def pending_key(library, corner):
    return f"erleak:yosys:{library}/{corner}"


def check(build, libraries, corners, root=ROOT):
    """(mappings, problems): every written library of the requested corners is mapped, or lacks the cells
    that ABC needs and stands in signoff/pending; a row for a library that maps is a problem too."""
    rows = configs.pending_rows(root / configs.PENDING)
    mappings, problems = [], []
    for library, corner in kit.pairs(libraries, corners):
        listed = configs.listed_libs(root / configs.CONFIGS[library])
        key = pending_key(library, corner.name)
        for lib in listed.get(corner.name, []):
            path = Path(build) / Path(lib).relative_to("build")
            lacking = path.is_file() and any(library.cell_name(cell) not in lib_cells(path) for cell in NEEDED)
            if lacking and key in rows:
                continue
            try:
                mappings.append(map_library(path, library, corner.name))
            except MappingError as error:
                problems.append(str(error) + (f"; signoff/pending has no row {key}" if lacking else ""))
                continue
            if key in rows:
                problems.append(f"{library} {corner.name} maps, but signoff/pending still holds {key}")
    return mappings, problems
