"""Thresholds, delay and transition tables of the kit's shipped Liberty, and lookups in those tables."""

import bisect
import dataclasses
import functools
import math

import sympy

from .. import kit, liberty
from . import reference
from ..errors import ErleakError, KitError, LibertyError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
COMBINATIONAL = (None, "combinational")     # timing_type of a delay arc; absent means combinational

THRESHOLD_ATTRIBUTES = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}
DERATE = "slew_derate_from_library"


@dataclasses.dataclass(frozen=True)
class Thresholds:
    """Measurement points of the library as shares of VDD."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float


@dataclasses.dataclass(frozen=True)
class Table:
    """values[i][j] (s) at slews[i] (s) and loads[j] (F)."""
    slews: tuple
    loads: tuple
    values: tuple


def unquoted(value):
    return None if value is None else str(value).strip('"')


def shipped_text(library, corner_name):
    """(path, text) of the kit's Liberty for a library and corner; a file the kit lacks is an error."""
    library = kit.library(library)
    path = library.shipped_liberty_path(corner_name)
    if path is None:
        raise KitError(f"the kit has no {library} Liberty for {corner_name} at "
                       f"{kit.pdk_root() / library.liberty.format(corner=corner_name)}")
    return path, kit.read_text(path)


# THRESHOLDS

def number(group, name, where, default=None):
    """A plain numeric attribute of a group, given once; absent is an error unless a default is given."""
    found = group.get_attributes(name)
    if not found:
        if default is None:
            raise LibertyError(f"{where}: the header has no {name}")
        return default
    if len(found) > 1:
        raise LibertyError(f"{where}: the header has {len(found)} {name} attributes")
    value = found[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {name} is {value}, not a number")
    return float(value)


def read_thresholds(text, where):
    """The thresholds of a Liberty header; the text may be the header alone or the whole library."""
    header = liberty.parsed_header(text, where)
    percent = {}
    for field, name in THRESHOLD_ATTRIBUTES.items():
        value = number(header, name, where)
        if not 0 <= value <= 100:
            raise LibertyError(f"{where}: {name} is {value:g}, outside 0 to 100")
        percent[field] = value
    for edge in ("rise", "fall"):
        if percent[f"slew_lower_{edge}"] >= percent[f"slew_upper_{edge}"]:
            raise LibertyError(f"{where}: slew_lower_threshold_pct_{edge} {percent[f'slew_lower_{edge}']:g} is not "
                               f"below slew_upper_threshold_pct_{edge} {percent[f'slew_upper_{edge}']:g}")

    # Liberty's own default where the attribute is absent
    derate = number(header, DERATE, where, default=1.0)
    if not 0 < derate <= 1:
        raise LibertyError(f"{where}: {DERATE} is {derate:g}, outside (0, 1]")
    return Thresholds(**{field: value / 100 for field, value in percent.items()}, slew_derate=derate)


def thresholds(library, corner_name):
    path, found = shipped_text(library, corner_name)
    return read_thresholds(found, str(path))


# TABLES

def numbers(value, where):
    """The floats of one quoted list such as "0.01, 0.02"."""
    try:
        found = [float(item) for item in unquoted(value).split(",")]
    except ValueError:
        raise LibertyError(f'{where}: "{unquoted(value)}" is not a list of numbers') from None
    if not all(math.isfinite(item) for item in found):
        raise LibertyError(f'{where}: "{unquoted(value)}" holds a value that is not finite')
    return found


def index(table, template, name, where):
    """index_1 or index_2 of a table, or of its template where the table has none."""
    for group in (table, template):
        found = group.get_attributes(name)
        if len(found) > 1 or (found and len(found[0]) != 1):
            raise LibertyError(f"{where}: {name} is not one quoted list")
        if found:
            values = numbers(found[0][0], f"{where}: {name}")
            if any(low >= high for low, high in zip(values, values[1:])):
                raise LibertyError(f"{where}: {name} does not increase: {', '.join(f'{value:g}' for value in values)}")
            return values
    raise LibertyError(f"{where}: no {name} in the table or its template")


def templates(header, where):
    found = {}
    for group in header.get_groups("lu_table_template"):
        name = unquoted(group.args[0])
        if name in found:
            raise LibertyError(f"{where}: two lu_table_template groups named {name}")
        found[name] = group
    return found


def read_table(table, known, units, where):
    """A delay or transition table as slew by load, in s and F, whichever order its template gives."""
    name = unquoted(table.args[0]) if table.args else None
    if name not in known:
        raise LibertyError(f"{where}: template {name} is not an lu_table_template of the header")
    template = known[name]
    variables = tuple(unquoted(template.get(f"variable_{axis}")) for axis in (1, 2))
    if sorted(variables, key=str) != sorted((SLEW, LOAD)):
        raise LibertyError(f"{where}: template {name} has variables {', '.join(map(str, variables))}, "
                           f"not {SLEW} and {LOAD}")
    first, second = (index(table, template, f"index_{axis}", where) for axis in (1, 2))

    rows = table.get_attributes("values")
    if len(rows) != 1:
        raise LibertyError(f"{where}: {len(rows)} values attributes")
    grid = [numbers(row, f"{where}: values") for row in rows[0]]
    if len(grid) != len(first) or any(len(row) != len(second) for row in grid):
        raise LibertyError(f"{where}: values are {len(grid)} rows of {', '.join(str(len(row)) for row in grid)}, "
                           f"the index is {len(first)} by {len(second)}")

    time, capacitance = units
    if variables[0] == LOAD:
        first, second, grid = second, first, [list(column) for column in zip(*grid)]
    return Table(tuple(value * time for value in first), tuple(value * capacitance for value in second),
                 tuple(tuple(value * time for value in row) for row in grid))


def header_units(header, where):
    """(s, F) of the header's time_unit and capacitive_load_unit."""
    times = header.get_attributes("time_unit")
    loads = header.get_attributes("capacitive_load_unit")
    if len(times) != 1 or len(loads) != 1 or len(loads[0]) != 2:
        raise LibertyError(f"{where}: the header has no single time_unit and capacitive_load_unit (number, unit)")
    try:
        return liberty.unit_value(unquoted(times[0])), float(loads[0][0]) * liberty.unit_value(unquoted(loads[0][1]))
    except (LibertyError, ValueError):
        raise LibertyError(f"{where}: time_unit {times[0]} or capacitive_load_unit {loads[0]} cannot be read") from None


# CHOOSING THE ARC

def pins(cell, direction):
    return tuple(unquoted(pin.args[0]) for pin in cell.get_groups("pin") if unquoted(pin.get("direction")) == direction)


def side_levels(side):
    return ", ".join(f"{pin}={level}" for pin, level in sorted(side.items())) or "none"


def fits(timing, inputs, side, where):
    """Whether a timing group's when holds at the side levels; a when that names a pin without a level is an error."""
    when = unquoted(timing.get("when"))
    where = f'{where}: when "{when}"'
    expression = reference.parse_when(when, inputs, where)
    unknown = sorted(symbol.name for symbol in expression.free_symbols if symbol.name not in side)
    if unknown:
        raise LibertyError(f"{where} needs the level of {', '.join(unknown)}; side levels given: {side_levels(side)}")
    return reference.holds(expression, {sympy.Symbol(pin): sympy.true if level else sympy.false
                                        for pin, level in side.items()})


def choose(timings, inputs, side, where):
    """The one timing group whose when holds at the side levels.

    SG13G2 ships an arc without when beside the conditional arcs of a pin (a21oi_1 B1), a copy of one of
    them for tools that ignore conditions. Where any arc of the pin carries a when, only those arcs are
    chosen from, so that a side state that does not sensitise the pin fails instead of reading that copy.
    """
    conditional = [timing for timing in timings if timing.get("when") is not None]
    found = timings if not conditional else [timing for timing in conditional if fits(timing, inputs, side, where)]
    if len(found) != 1:
        whens = ", ".join(f'"{unquoted(timing.get("when"))}"' for timing in conditional) or "none"
        raise LibertyError(f"{where}: {len(found)} timing arcs fit side levels {side_levels(side)} (whens: {whens})")
    return found[0]


def cell_arc(header, cell, where, related_pin, side=None, output=None):
    """The four tables and timing_sense of one arc of a parsed cell group."""
    side = dict(side or {})
    inputs = pins(cell, "input")
    outputs = pins(cell, "output")
    if output is None:
        if len(outputs) != 1:
            raise LibertyError(f"{where} has outputs {', '.join(outputs) or 'none'}; name the one to read")
        output = outputs[0]
    if output not in outputs:
        raise LibertyError(f"{where} has no output pin {output}")
    if related_pin not in inputs:
        raise LibertyError(f"{where} has no input pin {related_pin}")
    for pin, level in side.items():
        if pin not in inputs or pin == related_pin or level not in (0, 1):
            raise LibertyError(f"{where}: side level {pin}={level} is not a level 0 or 1 of another input "
                               f"({', '.join(pin for pin in inputs if pin != related_pin)})")

    where = f"{where}: pin {output}: related pin {related_pin}"
    group = next(pin for pin in cell.get_groups("pin") if unquoted(pin.args[0]) == output)
    timings = [timing for timing in group.get_groups("timing")
               if related_pin in unquoted(timing.get("related_pin") or "").split()
               and unquoted(timing.get("timing_type")) in COMBINATIONAL]
    if not timings:
        raise LibertyError(f"{where}: no combinational timing arc")
    timing = choose(timings, inputs, side, where)
    if timing.get("when") is not None:
        where = f'{where}: when "{unquoted(timing.get("when"))}"'

    known, units = templates(header, where), header_units(header, where)
    found = {}
    for name in TABLES:
        tables = timing.get_groups(name)
        if len(tables) != 1:
            raise LibertyError(f"{where}: {len(tables)} {name} tables")
        found[name] = read_table(tables[0], known, units, f"{where}: {name}")
    sense = unquoted(timing.get("timing_sense"))
    if sense is None:
        raise LibertyError(f"{where}: no timing_sense")
    found["timing_sense"] = sense
    return found


def cell_group(text, name, where):
    cut = reference.cell_groups(text, [name], where)[name]
    return reference.parse_cell(cut, name, where)


def read_arc(text, where, name, related_pin, side=None, output=None):
    """One arc of cell name in a Liberty text."""
    return cell_arc(liberty.parsed_header(text, where), cell_group(text, name, where), f"{where}: cell {name}",
                    related_pin, side, output)


@functools.lru_cache(maxsize=32)
def shipped_cell(library, corner_name, name):
    """(path, parsed header, parsed cell) of the kit; the study reads many arcs of a few cells."""
    path, found = shipped_text(library, corner_name)
    return path, liberty.parsed_header(found, str(path)), cell_group(found, name, str(path))


def arc(library, corner_name, cell, related_pin, side=None, output=None):
    """{cell_rise, cell_fall, rise_transition, fall_transition: Table, timing_sense: str} of an erleak cell."""
    library = kit.library(library)
    name = library.cell_name(cell)
    path, header, group = shipped_cell(library, corner_name, name)
    return cell_arc(header, group, f"{path}: cell {name}", related_pin, side, output)


def slews(found):
    """The index_1 slews shared by the four tables of an arc."""
    first = found[TABLES[0]].slews
    for name in TABLES[1:]:
        if found[name].slews != first:
            raise LibertyError(f"the {name} slews of the arc differ from its {TABLES[0]} slews")
    return first


# LOOKUPS

def nearest(values, target):
    """The value nearest the target; of two equally near, the smaller."""
    values = list(values)
    if not values:
        raise ErleakError("no value to choose from")
    return min(values, key=lambda value: (abs(value - target), value))


def interval(axis, value, what):
    """(low index, high index, fraction) of a value within an increasing axis."""
    if not axis[0] <= value <= axis[-1]:
        raise ErleakError(f"{what} {value:g} is outside the table's {axis[0]:g} to {axis[-1]:g}; "
                          f"a delay table is not extrapolated")
    if len(axis) == 1:
        return 0, 0, 0.0
    low = min(bisect.bisect_right(axis, value), len(axis) - 1) - 1
    return low, low + 1, (value - axis[low]) / (axis[low + 1] - axis[low])


def bilinear(table, slew, load):
    """The table at (slew, load), linear in each axis between grid points and exact on them."""
    i, k, t = interval(table.slews, slew, "slew")
    j, m, u = interval(table.loads, load, "load")
    values = table.values
    return ((1 - t) * (1 - u) * values[i][j] + (1 - t) * u * values[i][m]
            + t * (1 - u) * values[k][j] + t * u * values[k][m])
