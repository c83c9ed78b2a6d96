"""The kit gate: erleak's leakage states against the kit's shipped leakage_power tables."""

import dataclasses
import itertools
import math
import re
from pathlib import Path

import pandas as pd
import sympy
from liberty.parser import parse_boolean_function, parse_liberty

from .. import kit, liberty
from ..kit.catalogue import CELL_HEADER, cell_groups
from ..measure.states import WRITTEN
from ..errors import ErleakError, KitError, LibertyError

LIMIT = 0.5
BAND = (1 - LIMIT, 1 + LIMIT)       # erleak/kit within the gate's limit

# A plot has a series for each shipped library corner, up to 13, and tab10 has ten colours, so the
# colours repeat with a hatch
HATCHES = ("", "////", "xxxx")

# The specification's six cells decide whether a library corner is written at all; every cell, the
# six included, is then held to LIMIT on its own median and left out of a written corner where it misses.
SPECIFICATION_CELLS = ("nand3_1", "nor3_2", "a21oi_1", "mux2i_1", "einvp_1", "inv_8")
FINDING_RATIO = 10.0
COMPARED = WRITTEN

# A cell with no signal input (a tie, a decap) has one measured state, the empty string with an empty when. The
# kit ships no leakage_power group for it, so it is gated on its cell_leakage_power, on its own and outside the
# six cells' median.
ONE_STATE = ""

# hd prints ten decimals of nW, and its tie and decap figures part only in the sixth significant digit
# (tt_025C_1v80: conb_1 0.0032400370, decap_8 0.0032400690), so figures within this fraction of each other
# count as one figure
REPEATED = 1e-4

SHIPPED_CORNERS = {"sky130_fd_sc_hd": ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95", "tt_100C_1v80"),
                   "sky130_fd_sc_hdll": ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"),
                   "sg13g2_stdcell": kit.SG13G2.corners}
TWINS = {"sky130_fd_sc_hd": "sky130_fd_sc_hdll", "sky130_fd_sc_hdll": "sky130_fd_sc_hd"}

NO_STATES = "not compared, the kit ships no leakage states"
NO_LIBERTY = "no kit table to compare: the kit ships no Liberty for this corner"
NOTHING_COMPARED = "not compared, the kit ships no leakage state or cell_leakage_power for any cell of the run"

# Why a cell of a compared corner is not compared
NO_STATE = "no leakage state"
NO_FIGURE = "neither a leakage state nor a cell_leakage_power"

STATE_COLUMNS = ["cell", "state", "when", "kit_when", "p_erleak", "p_kit", "error"]


def specification_cells(library):
    """The kit short names of the specification's six cells in a library."""
    return [kit.library(library).kit_cell(cell) for cell in SPECIFICATION_CELLS]


@dataclasses.dataclass(frozen=True)
class ShippedState:
    when: str
    expression: sympy.Basic
    value: float


@dataclasses.dataclass(frozen=True)
class ShippedCell:
    name: str
    path: str
    inputs: tuple
    states: tuple
    outputs: tuple = ()     # SG13G2's whens name the output level too
    total: float | None = None      # cell_leakage_power in W, None where the cell has none

    def where(self, when=None):
        place = f"{self.path}: cell {self.name}"
        return place if when is None else f'{place}: when "{when}"'


@dataclasses.dataclass
class Gate:
    library: str
    corner: str
    status: str
    median: float | None
    states: pd.DataFrame
    cells: dict
    reason: str
    population: int = 0             # states of the specification's cells behind the median
    left_out: dict = dataclasses.field(default_factory=dict)   # cells over LIMIT on their own: their median
    shipped_total: dict = dataclasses.field(default_factory=dict)  # cell_leakage_power (W) of a kit with no states
    unshipped: list = dataclasses.field(default_factory=list)      # "cell state" of float states the kit lacks
    not_compared: dict = dataclasses.field(default_factory=dict)   # cells the kit ships nothing for: why
    repeated: list = dataclasses.field(default_factory=list)       # {cell: W} of one shipped figure over families
    conditions: kit.Corner | None = None                            # the Corner judged, whose name is corner

    @property
    def passed(self):
        return self.status == "pass"


@dataclasses.dataclass(frozen=True)
class Finding:
    library: str
    corner: str
    cell: str
    when: str
    p_shipped: float
    p_twin: float
    p_erleak: float


# READING THE SHIPPED LIBERTY

def parse_when(when, inputs, where, outputs=()):
    """A when's expression; it may name the outputs only where outputs are given."""
    try:
        expression = parse_boolean_function(when)
    except Exception as error:
        raise LibertyError(f"{where} cannot be parsed ({str(error).splitlines()[0][:120]})") from None
    unknown = sorted(symbol.name for symbol in expression.free_symbols if symbol.name not in inputs + outputs)
    if unknown:
        pins = f"inputs {', '.join(inputs)}" + (f"; outputs {', '.join(outputs)}" if outputs else "")
        raise LibertyError(f"{where} names {', '.join(unknown)}, not {'a' if outputs else 'an input'} pin of the cell "
                           f"({pins})")
    return expression


def parse_cell(cut, name, path):
    try:
        return parse_liberty("library (cut) {\n" + cut + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        raise LibertyError(f"{path}: cell {name} cannot be parsed ({str(error).splitlines()[0][:200]})") from None


def shipped_groups(library, corner_name, cells):
    """(path, header facts, {short name: parsed cell group}) of the kit's Liberty, or None for an unshipped corner.

    corner_name may also name a shipped file of a corner that erleak does not run, such as ff_n40C_1v95.
    """
    kit.library(library)
    path = kit.shipped_liberty_path(library, corner_name)
    if path is None:
        kit.corner(corner_name)
        if corner_name in SHIPPED_CORNERS[library]:
            raise KitError(f"the kit has no {library} Liberty for {corner_name}, a corner that it ships; "
                           f"check PDK_ROOT")
        return None
    text = kit.read_text(path)
    first = CELL_HEADER.search(text)
    header = liberty.read_header(text[:first.start()] if first else text, str(path))
    names = {cell: kit.library(library).cell_name(cell) for cell in cells}
    cuts = cell_groups(text, names.values(), path)
    return path, header, {cell: parse_cell(cuts[name], name, path) for cell, name in names.items()}


def number(value, where, what):
    """A finite number of the kit's Liberty; anything else is an error that names its place."""
    try:
        found = float(value)
    except (TypeError, ValueError):
        found = None
    if found is None or not math.isfinite(found):
        raise LibertyError(f"{where}: {what} is {value}, not a number")
    return found


def read_total(group, where, unit):
    """cell_leakage_power in W, or None where the cell has none."""
    values = group.get_attributes("cell_leakage_power")
    if len(values) > 1:
        raise LibertyError(f"{where} has {len(values)} cell_leakage_power attributes")
    return number(values[0], where, "cell_leakage_power") * unit if values else None


def read_cell(group, name, path, unit, output_whens=False):
    where = f"{path}: cell {name}"
    inputs, outputs = (tuple(str(pin.args[0]).strip('"') for pin in group.get_groups("pin")
                             if str(pin.get("direction", "")).strip('"') == direction) for direction in ("input", "output"))

    states = []
    for power in group.get_groups("leakage_power"):
        whens, values = power.get_attributes("when"), power.get_attributes("value")
        if len(whens) != 1 or len(values) != 1:
            raise LibertyError(f"{where}: a leakage_power group has {len(whens)} when and {len(values)} value attributes")
        when = str(whens[0]).strip('"')
        value = number(values[0], f'{where}: when "{when}"', "the value") * unit
        states.append(ShippedState(when, parse_when(when, inputs, f'{where}: when "{when}"',
                                                    outputs if output_whens else ()), value))
    return ShippedCell(name, str(path), inputs, tuple(states), outputs if output_whens else (),
                       read_total(group, where, unit))


def shipped_cells(library, corner_name, cells):
    """The shipped cells by short name, or None where the kit ships no Liberty for an unshipped corner."""
    found = shipped_groups(library, corner_name, cells)
    if found is None:
        return None
    path, header, groups = found
    unit = liberty.unit_value(header["leakage_power_unit"])
    library = kit.library(library)
    return {cell: read_cell(group, library.cell_name(cell), path, unit, library.output_whens)
            for cell, group in groups.items()}


def shipped_totals(shipped):
    """cell_leakage_power of each shipped cell in W; a cell without the attribute is an error."""
    for cell in shipped.values():
        if cell.total is None:
            raise LibertyError(f"{cell.where()} has no cell_leakage_power")
    return {name: cell.total for name, cell in shipped.items()}


# MATCHING STATES

def holds(expression, assignment):
    return expression.xreplace(assignment) == sympy.true


def measured_assignment(row):
    """Input levels of a measured row, read from its when string and checked against its state bits."""
    terms = row.when.split("&")
    found = [re.fullmatch(r"(!?)(\w+)", term) for term in terms]
    if not all(found):
        raise ErleakError(f"{row.cell} state {row.state}: measured when {row.when!r} is not a product of inputs such as !A&B")
    bits = "".join("0" if match[1] else "1" for match in found)
    if not str(row.state).startswith(bits):
        raise ErleakError(f"{row.cell} state {row.state}: measured when {row.when!r} gives bits {bits}")
    return {match[2]: bool(int(bit)) for match, bit in zip(found, bits)}


def match_states(shipped, rows, vdd=None):
    """The shipped state of every measured row, after checking that each when covers a state and no state has two.

    Where a shipped when names the output, the row's output level is read from v_out (within 10% of a
    rail, at vdd). A float row that no when covers is None: the kit ships no state with the driver
    off. Any other row must match exactly one shipped state.
    """
    pins = shipped.inputs + shipped.outputs
    covered = {}
    for levels in itertools.product((False, True), repeat=len(pins)):
        assignment = {sympy.Symbol(pin): sympy.true if level else sympy.false for pin, level in zip(pins, levels)}
        covered[levels] = [state for state in shipped.states if holds(state.expression, assignment)]
    for state in shipped.states:
        if not any(state in found for found in covered.values()):
            raise LibertyError(f"{shipped.where(state.when)} matches no state of pins {', '.join(pins)}")

    matched = []
    for row in rows.itertuples():
        assignment = measured_assignment(row)
        if sorted(assignment) != sorted(shipped.inputs):
            raise LibertyError(f"{shipped.where()}: erleak's state {row.state} names {', '.join(assignment)}, "
                               f"the shipped inputs are {', '.join(shipped.inputs)}")
        output = liberty.logic_level(row.v_out, vdd) if shipped.outputs and vdd is not None else None
        symbols = {sympy.Symbol(pin): sympy.true if assignment[pin] else sympy.false for pin in shipped.inputs}
        if output is not None and row.klass != "float":
            symbols.update({sympy.Symbol(pin): sympy.true if output else sympy.false for pin in shipped.outputs})
        found = [state for state in shipped.states if holds(state.expression, symbols)]
        if not found and row.klass == "float":
            matched.append(None)
            continue
        if len(found) != 1:
            whens = ", ".join(f'"{state.when}"' for state in found) or "none"
            raise LibertyError(f"{shipped.where()}: state {row.state} ({row.when}) matches "
                               f"{len(found)} shipped leakage_power groups: {whens}")
        matched.append(found[0])
    return matched


# THE GATE

def compared_rows(table, library=None):
    rows = table[table.klass.isin(COMPARED)]
    if rows.empty:
        raise ErleakError("the results table holds no logic or float states to compare")
    libraries = sorted(set(rows.library))
    if len(libraries) != 1:
        raise ErleakError(f"the results table holds {', '.join(libraries)}; the gate takes one library at a time")
    if library and libraries != [library]:
        raise ErleakError(f"the results table holds {libraries[0]}, not {library}")
    bad = rows[~(pd.to_numeric(rows.p_total, errors="coerce").abs() < math.inf)]
    if len(bad):
        row = bad.iloc[0]
        raise ErleakError(f"{row.cell} state {row.state!r}: the measured power {row.p_total} is not a number")
    return libraries[0], rows


def one_state_cells(rows, shipped):
    """The cells measured in one state, after checking each against its rows and against the kit."""
    found = []
    for cell, cell_rows in rows.groupby("cell", sort=False):
        if not (cell_rows.state == ONE_STATE).any():
            continue
        if len(cell_rows) != 1:
            raise ErleakError(f'{cell}: the results table holds its state "" (a cell with no input) and '
                              f"{len(cell_rows) - 1} more")
        if cell_rows.when.iloc[0] != ONE_STATE:
            raise ErleakError(f'{cell}: its one state "" has the when {cell_rows.when.iloc[0]!r}, where a cell with no '
                              "input has none")
        if shipped[cell].states:
            raise LibertyError(f'{shipped[cell].where()} ships {len(shipped[cell].states)} leakage states, but erleak '
                               f'measured {cell} in one state ""')
        found.append(cell)
    return found


def error(measured, shipped):
    if shipped == 0:
        return 0.0 if measured == 0 else float("inf")
    return abs(measured - shipped) / shipped


def compare(rows, shipped, vdd=None):
    """The per-state table of one library and corner; a float state that the kit does not ship is left out."""
    records = []
    for cell, cell_rows in rows.groupby("cell", sort=False):
        for row, state in zip(cell_rows.itertuples(), match_states(shipped[cell], cell_rows, vdd)):
            if state is None:
                continue
            records.append({"cell": cell, "state": row.state, "when": row.when, "kit_when": state.when,
                            "p_erleak": row.p_total, "p_kit": state.value, "error": error(row.p_total, state.value)})
    return pd.DataFrame(records, columns=STATE_COLUMNS)


def compare_totals(rows, shipped):
    """The one state of each one-state cell against its shipped cell_leakage_power."""
    records = [{"cell": row.cell, "state": ONE_STATE, "when": ONE_STATE, "kit_when": ONE_STATE, "p_erleak": row.p_total,
                "p_kit": shipped[row.cell].total, "error": error(row.p_total, shipped[row.cell].total)}
               for row in rows.itertuples()]
    return pd.DataFrame(records, columns=STATE_COLUMNS)


def same_figure(first, second):
    return abs(first - second) <= REPEATED * max(abs(first), abs(second))


def repeated_figures(totals):
    """Groups of one shipped figure (neighbours within REPEATED) over cells of more than one family, as {cell: W}."""
    groups = []
    for cell, value in sorted(totals.items(), key=lambda item: (item[1], item[0])):
        if groups and same_figure(groups[-1][-1][1], value):
            groups[-1].append((cell, value))
        else:
            groups.append([(cell, value)])
    return [dict(group) for group in groups if len({family(cell) for cell, _ in group}) > 1]


def gate(table, corner, library=None):
    """The kit gate of one library and corner: the median error over the compared states against LIMIT, and
    each cell's own median against it."""
    library, rows = compared_rows(table, library)
    cells = list(dict.fromkeys(rows.cell))
    empty = pd.DataFrame(columns=STATE_COLUMNS)
    shipped = shipped_cells(library, corner.name, cells)
    if shipped is None:
        return Gate(library, corner.name, "not compared", None, empty, {}, NO_LIBERTY, conditions=corner)
    single = one_state_cells(rows, shipped)
    stated = [cell for cell in cells if cell not in single]
    if stated and not any(shipped[cell].states for cell in stated):
        return Gate(library, corner.name, "not compared", None, empty, {}, NO_STATES,
                    shipped_total=shipped_totals(shipped), conditions=corner)

    # CELLS THE KIT SHIPS NOTHING FOR
    not_compared = {cell: NO_STATE for cell in stated if not shipped[cell].states}
    not_compared |= {cell: NO_FIGURE for cell in single if shipped[cell].total is None}
    rows = rows[~rows.cell.isin(list(not_compared))]
    single = [cell for cell in single if cell not in not_compared]

    # STATES AND ONE-STATE FIGURES
    stated_rows = rows[~rows.cell.isin(single)]
    states = compare(stated_rows, shipped, corner.vdd)
    totals = compare_totals(rows[rows.cell.isin(single)], shipped)
    compared = set(zip(states.cell, states.state))
    unshipped = [f"{row.cell} {row.state}" for row in stated_rows.itertuples() if (row.cell, row.state) not in compared]

    # The corner's median is over the specification's cells, failing those over every compared state, and over
    # the one-state figures only where no state of a cell with inputs was compared
    population = states[states.cell.isin(specification_cells(library))]
    if population.empty:
        population = states if not states.empty else totals
    if population.empty:
        return Gate(library, corner.name, "not compared", None, empty, {}, NOTHING_COMPARED,
                    not_compared=not_compared, conditions=corner)
    everything = pd.concat([frame for frame in (states, totals) if not frame.empty], ignore_index=True)
    median = float(population.error.median())
    medians = {cell: float(errors.median()) for cell, errors in everything.groupby("cell", sort=False).error}
    left_out = {cell: value for cell, value in medians.items() if value > LIMIT}
    status, word = ("pass", "within") if median <= LIMIT else ("miss", "above")
    return Gate(library, corner.name, status, median, everything, medians,
                f"median error {median:.1%} is {word} {LIMIT:.0%}", len(population), left_out, unshipped=unshipped,
                not_compared=not_compared, repeated=repeated_figures({cell: shipped[cell].total for cell in single}),
                conditions=corner)


# FINDINGS ON THE SHIPPED LIBRARY

def spread(first, second):
    """How many times the larger magnitude is the smaller; infinite where only one is zero."""
    low, high = sorted((abs(first), abs(second)))
    if high == 0:
        return 1.0
    return float("inf") if low == 0 else high / low


def findings(table, corner, library=None):
    """Shipped states more than FINDING_RATIO off both the twin library's shipped state and erleak's measured one."""
    library, rows = compared_rows(table, library)
    cells = list(dict.fromkeys(rows.cell))
    if library not in TWINS:
        return []
    shipped = shipped_cells(library, corner.name, cells)
    if shipped is None or shipped_cells(TWINS[library], corner.name, []) is None:
        return []

    # The twin library lacks many cells of a whole library, and those have no twin state to compare
    twin_library = kit.library(TWINS[library])
    held = set(CELL_HEADER.findall(kit.read_text(twin_library.shipped_liberty_path(corner.name))))
    twin = shipped_cells(twin_library, corner.name, [cell for cell in cells if twin_library.cell_name(cell) in held])

    found = []
    for cell, cell_rows in rows.groupby("cell", sort=False):
        if cell not in twin or not shipped[cell].states or not twin[cell].states:
            continue
        pairs = zip(cell_rows.itertuples(), match_states(shipped[cell], cell_rows), match_states(twin[cell], cell_rows))
        for row, state, twin_state in pairs:
            if spread(state.value, twin_state.value) > FINDING_RATIO and spread(state.value, row.p_total) > FINDING_RATIO:
                found.append(Finding(library, corner.name, cell, state.when, state.value, twin_state.value, row.p_total))
    return found


# REPORTS

def family(cell):
    return re.sub(r"_\d+$", "", cell)


def median_table(gates):
    cells = list(dict.fromkeys(cell for result in gates for cell in result.cells))
    records = [{"library": result.library, "corner": result.corner, "status": result.status,
                "states": result.population, "median": result.median, **{cell: result.cells.get(cell) for cell in cells}}
               for result in gates]
    return pd.DataFrame(records, columns=["library", "corner", "status", "states", "median"] + cells)


def percent(value):
    return "" if value is None or pd.isna(value) else f"{value:.1%}"


def picowatts(value, digits=4):
    return f"{value / 1e-12:.{digits}g}"


def table_row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def separator(aligns):
    """The separator row of a markdown table: one "<" (left) or ">" (right) per column."""
    return "|" + "|".join("---" if align == "<" else "---:" for align in aligns) + "|"


def markdown(gates, run, found, plots=()):
    """The kit gate's text; plots names the kit_gate_<family>.png files that were written beside it."""
    table = median_table(gates)
    cells = list(table.columns[5:])
    if plots:
        shown = (f"erleak/kit of every state is plotted per cell family on a log axis, with the band of the gate's "
                 f"{LIMIT:.0%} shaded, in {', '.join(plots)}.")
    else:
        shown = "No plot was written, because no compared state has a finite ratio to the kit above zero."
    lines = ["# Kit gate", "",
             f"Each logic and float state that erleak measured is compared with the kit's leakage_power group whose "
             f"when holds for its inputs, and the error is |erleak - kit| / kit. A library and corner passes when the "
             f"median error over the states of the specification's six cells is at most {LIMIT:.0%}. Every cell, the six "
             f"included, is held to the same bound on its own median and left out of a written corner where it misses. "
             f"A cell with no signal input (a tie or a decap) has one state, for which the kit ships no leakage_power "
             f"group, so that state is compared with the cell's cell_leakage_power. It is held to the same bound on its "
             f"own and takes no part in the six cells' median. A cell for which the shipped file holds nothing to compare "
             f"is listed by name as not compared and never counts as a pass. "
             f"The figures come from run {run}. {shown}", "",
             table_row(["Library", "Corner", "Status", "States", "Median", *cells]),
             separator("<<<>>" + ">" * len(cells))]
    for row in table.itertuples(index=False):
        lines.append(table_row([row.library, row.corner, row.status, row.states, percent(row.median),
                                *(percent(value) for value in row[5:])]))
    for result in gates:
        if result.left_out and result.passed:
            lines += ["", f"Left out of {result.library} at {result.corner}: " + ", ".join(
                f"{cell} (median {value:.1%})" for cell, value in result.left_out.items()) + "."]
    skipped = [result for result in gates if result.status == "not compared"]
    if skipped:
        lines += [""] + [f"{result.library} at {result.corner}: {result.reason}." for result in skipped]
    for result in gates:
        if result.unshipped:
            lines += ["", f"{result.library} at {result.corner}: the float states {', '.join(result.unshipped)} are not "
                          "compared, because the kit ships no leakage state with the driver off. The kit's whens name the "
                          "output level too, which is read from the measured output."
                          if kit.library(result.library).output_whens else
                          f"{result.library} at {result.corner}: the float states {', '.join(result.unshipped)} are not "
                          "compared, because the kit ships no leakage state with the driver off."]
    for result in gates:
        if result.not_compared:
            parts = [f"{why} for {', '.join(cell for cell, found in result.not_compared.items() if found == why)}"
                     for why in dict.fromkeys(result.not_compared.values())]
            subject = "these cells are not compared and count" if len(result.not_compared) > 1 else \
                "this cell is not compared and counts"
            lines += ["", f"{result.library} at {result.corner}: the shipped file holds {', and '.join(parts)}, so "
                          f"{subject} as no pass."]
    for result in gates:
        if result.reason == NO_STATES:
            zeros = [cell for cell, value in result.shipped_total.items() if value == 0]
            lines += ["", f"Finding on the shipped library: {result.library} at {result.corner} has no leakage_power "
                          f"group for any of the {len(result.shipped_total)} cells compared, and "
                          + ("cell_leakage_power 0 for all of them" if len(zeros) == len(result.shipped_total) else
                             f"cell_leakage_power 0 for {', '.join(zeros) or 'none of them'}")
                          + ". erleak writes that corner from its own states, as it writes the corners for which the kit "
                          "ships no Liberty, and the gate counts it as no pass."]
    if found:
        lines += ["", f"Shipped states more than {FINDING_RATIO:g} times off both the twin library's shipped state "
                      f"and erleak's measured state:", "",
                  table_row(["Library", "Corner", "Cell", "when", "Shipped (pW)", "Twin (pW)", "erleak (pW)"]),
                  separator("<<<<>>>")]
        lines += [table_row([item.library, item.corner, item.cell, item.when, picowatts(item.p_shipped),
                             picowatts(item.p_twin), picowatts(item.p_erleak)]) for item in found]
    repeated = [(result, group) for result in gates for group in result.repeated]
    if repeated:
        lines += ["", f"Finding on the shipped library: the same cell_leakage_power, to 1 part in {1 / REPEATED:.0f}, is "
                      "shipped for one-state cells of different families:", "",
                  table_row(["Library", "Corner", "Cells", "cell_leakage_power (pW)"]), separator("<<<>")]
        lines += [table_row([result.library, result.corner, ", ".join(group),
                             ", ".join(picowatts(value, 8) for value in group.values())]) for result, group in repeated]
    return "\n".join(lines) + "\n"


def bin_edges(ratios, count=40):
    """Log-spaced histogram edges over every ratio and the gate's band, with a margin on each side.

    ratios must be finite and above zero, because a log axis has no place for the others.
    """
    values = pd.Series(ratios, dtype=float)
    if values.empty:
        raise ValueError("no ratio to place in the histogram")
    bad = values[~((values > 0) & (values < float("inf")))]
    if len(bad):
        raise ValueError(f"{len(bad)} ratios are not finite and above zero, such as {bad.iloc[0]}")
    low = min(values.min(), BAND[0]) / 1.2
    high = max(values.max(), BAND[1]) * 1.2
    return [low * (high / low) ** (step / count) for step in range(count + 1)]


def ratio_plot(ratios, name, run, path):
    """Histogram of erleak/kit per library and corner on a log axis, with the gate's 50% band."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    finite = {label: values[(values > 0) & (values < float("inf"))] for label, values in ratios.items()}
    finite = {label: values for label, values in finite.items() if len(values)}
    if not finite:
        return False
    styles = list(itertools.product(HATCHES, matplotlib.colormaps["tab10"].colors))
    if len(finite) > len(styles):
        raise ErleakError(f"{name}: {len(finite)} library corners to plot, more than the {len(styles)} styles of the plot")
    bins = bin_edges(pd.concat(list(finite.values())))
    figure, axes = pyplot.subplots(figsize=(7, 4))
    axes.axvspan(*BAND, color="0.9", label=f"within {LIMIT:.0%} of the kit")
    _, _, bars = axes.hist(list(finite.values()), bins=bins, label=list(finite), histtype="barstacked",
                           color=[colour for _, colour in styles[:len(finite)]])
    for series, (hatch, _) in zip(bars if len(finite) > 1 else [bars], styles):
        for patch in series:
            patch.set_hatch(hatch)
    axes.axvline(1, color="black", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("erleak / kit")
    axes.set_ylabel("states")
    axes.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    axes.set_title(f"{name}: each leakage state against the kit")
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, f"run {run}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return True


def write_reports(gates, run, folder, found=(), causes=""):
    """kit_gate.csv, kit_gate.md (with the causes text after the gate) and one kit_gate_<family>.png per cell family
    with a ratio to plot; the paths written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # PLOTS
    by_family = {}
    for result in gates:
        for cell, states in result.states.groupby("cell", sort=False):
            label = f"{kit.SHORT[result.library]} {result.corner}"
            ratios = (states.p_erleak / states.p_kit).astype(float)
            by_family.setdefault(family(cell), {}).setdefault(label, []).append(ratios)
    plots = []
    for name, ratios in by_family.items():
        path = folder / f"kit_gate_{name}.png"
        if ratio_plot({label: pd.concat(parts) for label, parts in ratios.items()}, name, run, path):
            plots.append(path)

    # TABLES
    written = [folder / "kit_gate.csv", folder / "kit_gate.md"]
    median_table(gates).to_csv(written[0], index=False, float_format="%.6g")
    written[1].write_text(markdown(gates, run, list(found), [path.name for path in plots]) + causes)
    return written + plots
