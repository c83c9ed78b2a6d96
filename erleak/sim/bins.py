"""The transistor models and size bins of a kit's model library, checked before any session loads a deck."""

import dataclasses
import functools
import re
from pathlib import Path

from .. import kit
from . import netlist
from ..errors import KitError
from .options import compatibility

# ngspice 45 takes a bin when lmin <= l < lmax and wmin <= w < wmax, with w per finger where the
# compatibility mode is hs or spe and the line gives nf; m and mult do not change the bin. Run with
# sky130_fd_pr__special_nfet_01v8 under hsa, w=0.36 and 0.3599999995 um loaded and 0.359999999 did
# not, 0.4199999 loaded and 0.41999999999 and 0.42 did not, and l=0.18 did not.
EDGE = 1e-15            # m
MICRON = 1e-6           # m
FLOOR_WIDTH = 1.0       # netlist units, the floor devices' width where the model's bins hold it
DEPTH = 8               # subcircuits within subcircuits

PARAMETER = re.compile(r"([a-z_]\w*)=(\{[^}]*\}|'[^']*'|\"[^\"]*\"|\S+)")
BINNED = re.compile(r"(.+)\.(\d+)")


@dataclasses.dataclass(frozen=True)
class Bin:
    """One model card's range in metres."""
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, length, width):
        return inside(length, self.lmin, self.lmax) and inside(width, self.wmin, self.wmax)


def inside(value, low, high):
    return (value > low or abs(value - low) < EDGE) and value < high and abs(value - high) >= EDGE


@dataclasses.dataclass
class Subcircuit:
    name: str
    defaults: dict                  # parameter: text, from the .subckt line and its .param lines
    ports: int = 0
    lines: list = dataclasses.field(default_factory=list)      # (kind, target, parameters) of M, N and X lines
    models: dict = dataclasses.field(default_factory=dict)     # local model cards: name, Bin or None


NOWHERE = Subcircuit("", {})        # the scope of a device line outside any subcircuit


@dataclasses.dataclass
class Models:
    """What one section of a model library defines, in lower case."""
    path: Path
    section: str
    scale: float = 1.0
    subcircuits: dict = dataclasses.field(default_factory=dict)
    models: dict = dataclasses.field(default_factory=dict)      # global model cards: name, Bin or None


# READING THE LIBRARY

def _statements(path):
    """The statements of a SPICE file, continuation lines joined and comments dropped."""
    if not path.is_file():
        raise KitError(f"the model library file {path} does not exist")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        line = re.sub(r"\s\$.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if found:
                found[-1] += " " + line[1:].strip()
            continue
        found.append(line)
    return [re.sub(r"\s*=\s*", "=", statement) for statement in found]


def _split(statement):
    """(positional words, parameters) of a statement in lower case."""
    statement, words = statement.lower(), []
    for word in statement.split():
        if "=" in word:
            break
        words.append(word)
    return words, dict(PARAMETER.findall(statement))


def _path(text, where):
    path = Path(text.strip("'\""))
    return path if path.is_absolute() else where.parent / path


def _bin(name, parameters, where):
    limits = [parameters.get(key) for key in ("lmin", "lmax", "wmin", "wmax")]
    if not BINNED.fullmatch(name) or None in limits:
        return None
    try:
        return Bin(name, *map(netlist.number, limits))
    except KitError:
        raise KitError(f"{where}: the model {name} has bin limits that are not numbers") from None


def _read(found, path, section, stack, depth=0):
    """Add the statements of a file to found: those of its section where one is named, or all but its sections."""
    if depth > DEPTH:
        raise KitError(f"{path} is included more than {DEPTH} levels deep")
    inside_section, skipping = section is None, 0
    for statement in _statements(path):
        words, parameters = _split(statement)
        head = words[0] if words else ""
        if head == ".lib" and len(words) == 2:
            if section is not None and words[1] == section and not inside_section:
                inside_section = True
            else:
                skipping += 1
            continue
        if head == ".endl":
            if skipping:
                skipping -= 1
            elif section is not None and inside_section:
                return
            continue
        if skipping or not inside_section:
            continue

        # File names keep their case
        if head in (".include", ".inc") and len(words) >= 2:
            _read(found, _path(statement.split()[1], path), None, stack, depth + 1)
        elif head == ".lib" and len(words) >= 3:
            _read(found, _path(statement.split()[1], path), words[2], stack, depth + 1)
        elif head in (".option", ".options") and "scale" in parameters:
            found.scale = netlist.number(parameters["scale"])
        elif head == ".subckt" and len(words) >= 2:
            stack.append(Subcircuit(words[1], dict(parameters), len(words) - 2))
            found.subcircuits.setdefault(words[1], stack[-1])
        elif head == ".ends":
            if stack:
                stack.pop()
        elif head == ".model" and len(words) >= 2:
            scope = stack[-1].models if stack else found.models
            scope[words[1]] = _bin(words[1], parameters, path)
        elif head == ".param" and stack:
            stack[-1].defaults.update(parameters)
        elif stack and head[:1] in ("m", "n") and len(words) >= 6:
            stack[-1].lines.append((head[0], words[5], parameters))
        elif stack and head[:1] == "x" and len(words) >= 2:
            stack[-1].lines.append(("x", words[-1], parameters))
    if section is not None and not inside_section:
        raise KitError(f"{path} has no section {section!r}")


@functools.cache
def _parse(path, section):
    found = Models(path, section)
    _read(found, path, section, [])
    return found


def models(library, process):
    """The parsed section of a library's model library for a process corner, kept per file and section."""
    found = kit.library(library).kit
    return _parse(found.model_library(), found.section(process).lower())


# CHECKING DEVICES

def _value(text, parameters, seen=()):
    """A number from an instance value, following a bare or braced parameter name; None for an expression."""
    text = text.strip("{}'\"")
    if text in parameters and text not in seen:
        return _value(parameters[text], parameters, (*seen, text))
    try:
        return netlist.number(text)
    except KitError:
        return None


def _cards(found, scope, name):
    """(bins, defined) of a model name: its numbered bin cards, and whether it is a model at all."""
    bins = [item for models in (scope.models, found.models) for key, item in models.items()
            if item is not None and BINNED.fullmatch(key)[1] == name]
    return bins, bool(bins) or name in scope.models or name in found.models


def _extent(bins, length):
    """The sizes that a model's bins hold, in words."""
    holding = [item for item in bins if inside(length, item.lmin, item.lmax)]
    if not holding:
        return (f"its bins hold l from {min(item.lmin for item in bins) / MICRON:g} "
                f"to {max(item.lmax for item in bins) / MICRON:g} um")
    return (f"its bins at that l hold w from {min(item.wmin for item in holding) / MICRON:g} "
            f"to {max(item.wmax for item in holding) / MICRON:g} um")


def _sized(found, bins, model, parameters, divides):
    """The reason that a binned model cannot take the sizes of a line, or None."""
    length, width = (_value(parameters[key], parameters) if key in parameters else None for key in ("l", "w"))
    if length is None or width is None:
        return (f"{model} needs l and w as numbers to find its bin, and the line gives "
                f"l={parameters.get('l')} w={parameters.get('w')}")
    fingers = _value(parameters["nf"], parameters) if divides and "nf" in parameters else 1.0
    if not fingers or fingers <= 0:
        return f"{model} has nf={parameters['nf']}, which is not a positive number"
    length, width = length * found.scale, width / fingers * found.scale
    if any(item.holds(length, width) for item in bins):
        return None
    per = f" per finger of {fingers:g}" if fingers != 1 else ""
    return (f"{model} at w={width / MICRON:g} um{per} l={length / MICRON:g} um is in no bin of section "
            f"{found.section} of {found.path.name}; {_extent(bins, length)}")


def _problem(found, model, values, divides, depth=0):
    """The reason that a device of this model and these instance values would not load, or None."""
    sub = found.subcircuits.get(model)
    if sub is None:
        bins, defined = _cards(found, NOWHERE, model)
        if not defined:
            return f"{model} is no subcircuit or model of section {found.section} of {found.path.name}"
        return _sized(found, bins, model, values, divides) if bins else None
    if depth > DEPTH:
        return f"{model} nests subcircuits more than {DEPTH} deep"
    parameters = {**sub.defaults, **values}
    for kind, target, given in sub.lines:
        resolved = {key: parameters.get(text.strip("{}'\""), text) for key, text in given.items()}
        if kind == "x":
            reason = _problem(found, target, resolved, divides, depth + 1)
        else:
            bins, defined = _cards(found, sub, target)
            if not defined:
                return (f"{model} uses the model {target}, which section {found.section} of {found.path.name} "
                        "does not define")
            reason = _sized(found, bins, model, resolved, divides) if bins else None
        if reason:
            return reason
    return None


def check(library, process, devices):
    """{key: reason} of the devices that the library's model library cannot load at a process corner.

    devices maps a key to (model, instance values as the netlist gives them), such as
    ("sky130_fd_pr__nfet_01v8", {"w": "650000u", "l": "150000u"}), or to (model, values, node count), whose
    model must then be a subcircuit of that many ports.
    """
    library = kit.library(library)
    found = models(library, process)
    divides = bool({"hs", "spe"} & set(compatibility(library.kit.ngbehavior)))
    problems = {}
    for key, (model, values, *nodes) in devices.items():
        reason = _ports(found, model.lower(), nodes[0]) if nodes else None
        if not reason and nodes != [2]:
            reason = _problem(found, model.lower(), {name.lower(): text for name, text in values.items()}, divides)
        if reason:
            problems[key] = reason
    return problems


def _ports(found, model, nodes):
    """The reason that a line of this many nodes cannot instantiate a model, or None; a model card takes the
    four nodes of a transistor."""
    sub = found.subcircuits.get(model)
    if sub is None and not _cards(found, NOWHERE, model)[1]:
        return f"{model} is no subcircuit or model of section {found.section} of {found.path.name}"
    ports = 4 if sub is None else sub.ports
    if ports != nodes:
        return (f"{model} takes {ports} nodes in section {found.section} of {found.path.name}, and the line "
                f"gives it {nodes}")
    return None


def values(text):
    """The instance values of a device's parameter text, such as "w=1 l=0.15"."""
    return dict(word.split("=", 1) for word in text.split() if "=" in word)


# FLOOR DEVICE WIDTH

def processes(library):
    """The process corners at which a library's kit is run."""
    return sorted({kit.corner(name).process for name in kit.library(library).kit.corners})


def _bins(found, model):
    """The bin cards that a device of a model is placed in: the model's own, or those of its subcircuit's
    first M or N line."""
    sub = found.subcircuits.get(model)
    if sub is None:
        return _cards(found, NOWHERE, model)[0]
    target = next((target for kind, target, _ in sub.lines if kind != "x"), None)
    return _cards(found, sub, target)[0] if target else []


@functools.cache
def _floor_width(library, model, length, path):
    candidates = [FLOOR_WIDTH]
    for process in processes(library):
        found = models(library, process)
        holding = [item for item in _bins(found, model.lower()) if inside(length * found.scale, item.lmin, item.lmax)]
        holding.sort(key=lambda item: (round((item.wmin - item.wmax) / MICRON, 6), -item.wmax))
        candidates += [float(f"{(item.wmin + item.wmax) / 2 / found.scale:.6g}") for item in holding]
    for width in candidates:
        size = {"w": f"{width:g}", "l": f"{length:g}"}
        if not any(check(library, process, {model: (model, size)}) for process in processes(library)):
            return width
    raise KitError(f"{model} has no width at l={length:g} that a bin holds in every section of {path.name} "
                   f"({', '.join(processes(library))}), so its junction-floor device cannot be sized")


def floor_width(library, model, length):
    """The width of a model's junction-floor devices at a length, in netlist units.

    FLOOR_WIDTH where the model's bins of every process corner that the kit runs hold it, so that
    the floor devices' cache keys stay; otherwise the middle of the widest bin that holds the length,
    of two as wide the one of wider devices.
    """
    library = kit.library(library)
    return _floor_width(library, model, length, library.kit.model_library())


# REFUSED CELLS

def refusals(library, cells, process):
    """{cell: reason} of the cells that a session of the process corner could not load, checked before any session.

    A cell is refused where its netlist cannot be read or holds no device, where a device names a model
    that the model library does not define as a subcircuit of as many ports as the line has nodes, where
    a transistor has a size in none of its model's bins, or where its junction-floor device cannot be
    sized. A two-terminal device (sky130's res_generic_po and diode_pw2nd_05v5) is a subcircuit of two
    ports in the model library, and only its name and ports are checked, since it has no bins.
    """
    library = kit.library(library)
    found = {}
    for cell in cells:
        try:
            sub = netlist.subcircuit(library, cell)
            devices = {name: (model, given, len(nodes)) for name, nodes, model, given in netlist.elements(sub)}
            problems = check(library, process, devices)
            if library.floor and not problems:
                for model in sorted({device[5] for device in netlist.devices(sub)}):
                    floor_width(library, model, netlist.common_values(library, model)["l"])
        except KitError as error:
            found[cell] = str(error)
            continue
        if problems:
            grouped = {}
            for name, reason in problems.items():
                grouped.setdefault(reason, []).append(name)
            found[cell] = f"{sub.name}: " + "; ".join(f"{reason} (devices {', '.join(names)})"
                                                     for reason, names in grouped.items())
    return found
