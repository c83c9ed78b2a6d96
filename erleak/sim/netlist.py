"""Cell netlists from the kit, in the form that ngspice runs with the combined models."""

import dataclasses
import functools
import re

from .. import kit
from ..errors import ErleakError, KitError

KEPT = ("m", "w", "l", "mult", "sa", "sb", "sd")

# A SPICE number: mantissa, exponent, then letters only (a scale factor and a unit, such as 150000u)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[a-zA-Z]*")
EXPRESSION = re.compile(r"\{.*\}|'.*'")


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    library: kit.Library
    cell: str           # the kit's short name, such as nand3_1
    ports: tuple
    text: str           # .subckt ... .ends, ready for ngspice
    outputs: tuple      # the output pins, from the CDL's *.PININFO or, for a cell that it lacks, the catalogue
    view: str = "kit"
    copies: tuple = ()  # (pin, pg_type, primary pin) of each further supply that the kit ties to a primary one

    @property
    def name(self):
        return self.library.cell_name(self.cell) + ("" if self.view == "kit" else f"__{self.view}")

    @property
    def supplies(self):
        """Power pin: (pg_type, share of VDD), the library's pins and the cell's copies of them."""
        found = dict(self.library.pins)
        found.update({pin: (pg_type, self.library.pins[primary][1]) for pin, pg_type, primary in self.copies})
        return found

    @property
    def inputs(self):
        supplies = self.supplies
        return tuple(port for port in self.ports if port not in supplies and port not in self.outputs)

    @property
    def output(self):
        """The one output of a cell that has one."""
        if len(self.outputs) != 1:
            raise KitError(f"{self.name} has the outputs {', '.join(self.outputs) or 'none'}, not one")
        return self.outputs[0]


def _text(block):
    return [line for _, line in block]


def _positional(words):
    """The words of a device line before its first parameter, or None where a word without = follows one."""
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return count if all("=" in word for word in words[count:]) else None


def _hd(block, where):
    """A SPICE cell's lines; every device must be an X or M line with two or four nodes and a model."""
    lines = [(number, line) for number, line in block if line.strip() and not line.startswith("*")]
    for number, line in lines[1:-1]:
        words = line.split()
        if words[0][0] not in "XxMm" or _positional(words) not in (4, 6):
            raise KitError(f"{where(number)}: {line.strip()!r} is not a device with two or four nodes and a model")
    return [line for _, line in lines]


def convert_cdl_device(line):
    """One CDL transistor line as an X instance of the kit's sky130_fd_pr__ subcircuit model."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise KitError(f"unreadable CDL device line: {line}")
    name, nodes, model = words[0], words[1:5], words[5]
    values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    kept = " ".join(f"{key}={values[key]}" for key in KEPT if key in values)
    return f"X{name} {' '.join(nodes)} sky130_fd_pr__{model} {kept}"


def _cdl(block, where):
    out = []
    for number, line in block:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        head = stripped.split()[0]
        if head[0] in "Mm":
            try:
                out.append(convert_cdl_device(stripped))
            except KitError as error:
                raise KitError(f"{where(number)}: {error}") from None
        elif head.lower() in (".subckt", ".ends"):
            out.append(stripped)
        elif head[0] in "RrDd":
            # The CDL's resistors carry no size and its diodes name bare model cards, so neither converts
            raise KitError(f"{where(number)}: {stripped!r} is a CDL {'resistor' if head[0] in 'Rr' else 'diode'} "
                           "line, and erleak converts the CDL's transistor lines only")
        else:
            raise KitError(f"{where(number)}: unexpected line in a CDL cell: {stripped}")
    return out


def has_cell(library, cell):
    """Whether the netlist that erleak characterises holds the cell, garbled or not."""
    library = kit.library(library)
    return library.cell_name(cell).lower() in kit.subckt_blocks(library.netlist_path())


def subcircuit(library, cell, view="kit", path=None):
    """The cell as erleak characterises it, or as the kit's CDL has it (view "cdl" where the library has it, renamed);
    path names another netlist of the same form to read it from."""
    library = kit.library(library)
    cell = library.kit_cell(cell)
    if view not in library.views:
        raise KitError(f"no {view!r} view of {library}: its views are {', '.join(library.views)}")
    path = path or (library.cdl_path() if view == "cdl" else library.netlist_path())
    name = library.cell_name(cell)
    block = kit.subckt_blocks(path).get(name.lower())
    if block is None:
        raise KitError(f"{name} is not a cell of the {library} netlist {path}")

    def where(number):
        return f"{path}, line {number}, cell {name}"

    lines = _hd(block, where) if path.suffix == ".spice" else _cdl(block, where)
    if len(lines) < 3:
        raise KitError(f"{name} holds no device in {path.name}, so it has nothing to measure")
    if view != "kit":
        lines = [f".subckt {name}__{view} {' '.join(lines[0].split()[2:])}", *lines[1:-1], ".ends"]
    check_values(name, lines)
    ports = tuple(lines[0].split()[2:])
    outputs = output_pins(library, cell)
    copies = further_supplies(library, cell)
    missing = [pin for pin in [*library.pins, *(pin for pin, _, _ in copies), *outputs] if pin not in ports]
    if missing:
        raise KitError(f"{name} has no port {', '.join(sorted(missing))}")
    return Subcircuit(library, cell, ports, "\n".join(lines) + "\n", outputs, view, copies)


def output_pins(library, cell):
    """The cell's outputs, from the *.PININFO line of the kit's CDL, or from the catalogue where the CDL lacks
    the cell."""
    library = kit.library(library)
    name = library.cell_name(cell)
    block = kit.subckt_blocks(library.cdl_path()).get(name.lower())
    if block is None:
        return _entry(library, cell).outputs
    info = [line for line in _text(block) if line.lower().startswith("*.pininfo")]
    if len(info) != 1:
        raise KitError(f"{name} has {len(info)} *.PININFO lines in the kit's CDL, so its pins are not known")
    return tuple(word.split(":")[0] for word in info[0].split()[1:] if word.upper().endswith(":O"))


def further_supplies(library, cell):
    """(pin, pg_type, primary pin) of each pg_pin of the kit's Liberty beyond the library's own, each of which
    the catalogue found to be at its primary supply's voltage (sky130's KAPWR); a cell whose further supply is
    no such copy cannot be run."""
    from ..kit.catalogue import PLAIN_SUPPLIES

    library = kit.library(library)
    found = _entry(library, cell)
    further = {pin: pg_type for pin, pg_type in found.pg_pins.items() if pin not in library.pins}
    if further and found.klass == "special":
        raise KitError(f"{found.name} has the further supplies {', '.join(further)}, which erleak cannot set: "
                       f"{found.refused}")
    return tuple((pin, pg_type, library.pin_of(PLAIN_SUPPLIES[pg_type])) for pin, pg_type in further.items())


def _entry(library, cell):
    from ..kit.catalogue import entry

    try:
        return entry(library, cell)
    except ErleakError as error:
        raise KitError(f"the pins of {library.cell_name(cell)} cannot be read from the kit's Liberty: {error}") from None


def check_values(name, lines):
    """Every instance parameter must be a number or a braced expression; ngspice would otherwise refuse
    the whole session deck with a message that names neither the cell nor the line."""
    for line in lines[1:-1]:
        for word in line.split()[1:]:
            key, equals, value = word.partition("=")
            if equals and not (NUMBER.fullmatch(value) or EXPRESSION.fullmatch(value)):
                raise KitError(f"{name}: {key}={value} is not a number, in the netlist line: {line}")


@functools.cache
def common_values(library, model):
    """The most common l and sa of a model's device lines over the library's whole CDL, as numbers.

    These size the junction-floor devices, which must not follow the cells of a run.
    """
    counts = {"l": {}, "sa": {}}
    for block in kit.subckt_blocks(kit.library(library).cdl_path()).values():
        for line in _text(block):
            words = line.split()
            if len(words) > 6 and words[0][0] in "Mm" and f"sky130_fd_pr__{words[5]}" == model:
                values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                for key in counts:
                    if key in values:
                        counts[key][values[key]] = counts[key].get(values[key], 0) + 1
    if not all(counts.values()):
        raise KitError(f"the {library} CDL has no {model} line with l and sa")
    return {key: number(max(found, key=lambda value: (found[value], value))) for key, found in counts.items()}


def number(text):
    """A SPICE number such as 650000u, 1e+06u or 0.15, in plain units; 2meg is 2e6 and 1m is 1e-3."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise KitError(f"{text!r} is not a SPICE number")
    letters = match[2].lower()
    scale = next((SCALES[prefix] for prefix in ("meg", "mil") if letters.startswith(prefix)), None)
    if scale is None:
        scale = SCALES.get(letters[:1], 1.0)
    return float(match[1]) * scale


def elements(sub):
    """(name, nodes, model, values) for every device of a subcircuit, transistors and two-terminal devices alike."""
    found = []
    for line in sub.text.splitlines()[1:-1]:
        words = line.split()
        count = _positional(words)
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words[count:])}
        found.append((words[0], tuple(words[1:count - 1]), words[count - 1], values))
    return found


def devices(sub):
    """(name, drain, gate, source, bulk, model, values) for every transistor of a subcircuit."""
    return [(name, *nodes, model, values) for name, nodes, model, values in elements(sub) if len(nodes) == 4]


def two_terminal(sub):
    """(name, first node, second node, model, values) for every resistor or diode of a subcircuit."""
    return [(name, *nodes, model, values) for name, nodes, model, values in elements(sub) if len(nodes) == 2]


def area(library, cell):
    """Width times height from the kit's LEF SIZE, in square micrometres."""
    library = kit.library(library)
    name = library.cell_name(cell)
    text = kit.read_text(library.lef_path())
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{name} has no MACRO in {kit.lef_path(library)}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match[1], re.M)
    if not size:
        raise KitError(f"the LEF MACRO of {name} has no SIZE")
    return round(float(size[1]) * float(size[2]), 6)
