"""The levels of a cell's supplies and the simulator's mode, as the kit's own files give them."""

import dataclasses
import functools
import re
from pathlib import Path

from liberty.parser import parse_liberty

from .. import kit as kits
from ..errors import KitError

# The kit's ngspice start-up file, by kit: set variables, and the compiled models that it loads
INIT_FILES = {"sky130A": "sky130A/libs.tech/ngspice/spinit", "ihp-sg13g2": "ihp-sg13g2/libs.tech/ngspice/.spiceinit"}
POWER_TYPES = ("primary_power", "backup_power", "internal_power", "nwell", "deepnwell")
GROUND_TYPES = ("primary_ground", "backup_ground", "internal_ground", "pwell", "deeppwell")


@dataclasses.dataclass(frozen=True)
class Init:
    path: str
    commands: tuple     # the lines to send before a deck is loaded
    mode: str | None    # ngbehavior, or None where the kit leaves it unset


@dataclasses.dataclass(frozen=True)
class Supplies:
    source: str         # the file the levels were read from, and how they were scaled
    levels: dict        # power pin: V
    high: dict          # input pin: V of the pin it is related to


# THE KIT'S START-UP FILE

def init(kit_name, root):
    """The kit's set, unset and osdi lines, with $PDK_ROOT and $PDK filled in; any other command is an error."""
    if kit_name not in INIT_FILES:
        raise KitError(f"the peer knows no start-up file of the kit {kit_name}")
    path = Path(root) / INIT_FILES[kit_name]
    if not path.is_file():
        raise KitError(f"the kit {kit_name} has no ngspice start-up file at {path}")
    commands, mode = [], None
    for number, line in enumerate(kits.read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        if words[0] == "set":
            match = re.fullmatch(r"set\s+(\w+)(?:\s*=\s*(\S+))?", line.strip())
            if not match:
                raise KitError(f"{where}: the peer cannot read '{line.strip()}'")
            name, value = match[1], match[2]
            commands.append(f"set {name}" if value is None else f"set {name}={value}")
            if name == "ngbehavior":
                mode = value
        elif words[0] == "unset" and len(words) == 2:
            commands.append(line.strip())
            if words[1] == "ngbehavior":
                mode = None
        elif words[0] == "osdi" and len(words) == 2:
            model = words[1].strip("'\"").replace("$PDK_ROOT", str(root)).replace("$PDK", kit_name)
            if not Path(model).is_file():
                raise KitError(f"{where}: the compiled model {model} is not there")
            commands.append(f"osdi {model}")
        elif words[0] == "setcs" and len(words) > 1 and words[1].startswith("sourcepath"):
            # A search path for relative file names; the peer's deck names every file in full
            continue
        else:
            raise KitError(f"{where}: the peer cannot read '{line.strip()}'")
    if mode is None:
        commands.append("unset ngbehavior")
    return Init(str(path), tuple(commands), mode)


# THE KIT'S LIBERTY

@functools.lru_cache(maxsize=4)
def _cell_groups(text):
    """{cell name: [the text of each cell group of that name, from its head to its closing brace]} of a whole
    Liberty, found in one pass; a group that does not close before the next cell's head is left out."""
    heads = list(re.finditer(r'^\s*cell\s*\(\s*"?([^")]*?)"?\s*\)\s*\{', text, re.M))
    found = {}
    for number, head in enumerate(heads):
        stop = heads[number + 1].start() if number + 1 < len(heads) else len(text)
        depth = 0
        for brace in re.finditer(r"[{}]", text[head.end() - 1:stop]):
            depth += 1 if brace[0] == "{" else -1
            if depth == 0:
                found.setdefault(head[1], []).append(text[head.start():head.end() - 1 + brace.end()])
                break
    return found


def _header(text, where):
    """voltage_map and nom_voltage of a shipped Liberty's library group."""
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[:cut.start()] if cut else text
    voltages = {name: float(value) for name, value in
                re.findall(r'^\s*voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([-+\d.eE]+)\s*\)', head, re.M)}
    nominal = re.findall(r"^\s*nom_voltage\s*:\s*([-+\d.eE]+)\s*;", head, re.M)
    if len(nominal) != 1:
        raise KitError(f"{where}: the header has {len(nominal)} nom_voltage attributes, not one")
    return voltages, float(nominal[0])


def _lef_uses(path, cell):
    """USE POWER and USE GROUND pins of a cell's LEF macro."""
    text = kits.read_text(path)
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{path} has no macro {cell}")
    return {pin: use for pin, use in re.findall(r"^\s*PIN\s+(\S+)\s*$.*?^\s*USE\s+(\w+)\s*;", match[1], re.M | re.S)
            if use in ("POWER", "GROUND")}


def liberty_file(pattern, corner_name):
    """(path, scaled): the kit's Liberty of the corner, or where it ships none the first of its others by name,
    whose levels are then scaled to the corner's supply."""
    path = Path(pattern.format(corner=corner_name))
    if path.is_file():
        return path, False
    others = sorted(Path(pattern).parent.glob(Path(pattern).name.format(corner="*")))
    if not others:
        raise KitError(f"the kit ships no Liberty like {path.name}")
    return others[0], True


def supplies(pattern, lef, cell, vdd, corner_name):
    """The level of every power pin and the high level of every input of a cell.

    sky130's Liberty gives each pg_pin's voltage_name and the voltage_map; SG13G2's has no pg_pin,
    so its power and ground pins are those of the kit's LEF, at nom_voltage and 0 V.
    """
    path, scaled = liberty_file(pattern, corner_name)
    text = kits.read_text(path)
    voltages, nominal = _header(text, str(path))
    scale = vdd / nominal if scaled else 1.0
    found = _cell_groups(text).get(cell, [])
    if len(found) != 1:
        raise KitError(f"{path} holds {len(found)} cells named {cell}, not one")
    try:
        group = parse_liberty(found[0])
    except Exception as error:
        raise KitError(f"{path}: cell {cell} cannot be parsed ({str(error).splitlines()[0][:200]})") from None

    levels, primary = {}, None
    for pin in group.get_groups("pg_pin"):
        name = str(pin.args[0]).strip('"')
        kind = str(pin["pg_type"]).strip('"')
        voltage = str(pin["voltage_name"]).strip('"')
        if voltage not in voltages:
            raise KitError(f"{path}: cell {cell} pg_pin {name} names voltage {voltage}, which voltage_map lacks")
        if kind not in POWER_TYPES + GROUND_TYPES:
            raise KitError(f"{path}: cell {cell} pg_pin {name} has pg_type {kind}")
        levels[name] = voltages[voltage] * scale
        primary = name if kind == "primary_power" else primary
    if not levels:
        for name, use in _lef_uses(lef, cell).items():
            levels[name] = nominal * scale if use == "POWER" else 0.0
        powered = [name for name, use in _lef_uses(lef, cell).items() if use == "POWER"]
        if len(powered) != 1:
            raise KitError(f"{lef}: cell {cell} has {len(powered)} power pins and {path} no pg_pin to tell them apart")
        primary = powered[0]
    if primary is None:
        raise KitError(f"{path}: cell {cell} has no primary_power pg_pin")

    high = {}
    for pin in group.get_groups("pin"):
        if str(pin["direction"]).strip('"') != "input":
            continue
        name = str(pin.args[0]).strip('"')
        related = str(pin["related_power_pin"]).strip('"') if pin["related_power_pin"] is not None else primary
        if related not in levels:
            raise KitError(f"{path}: cell {cell} pin {name} names related_power_pin {related}, not a power pin")
        high[name] = levels[related]
    how = f"{path.name}, scaled to {vdd:g} V" if scaled else path.name
    return Supplies(how, levels, high)
