"""Multiple-input-switching delay: two or three inputs ramping toward one output edge, swept in skew."""

import dataclasses
import functools
import io
import itertools
import math
import string
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..sim import cache, netlist
from ..sim.deck import DECKS
from ..sim.kind import Kind
from ..errors import ErleakError, RejectedState

CELLS = ("nand2_1", "nand3_1", "nor3_2", "a21oi_1")
LEFT_OUT = ("mux2i_1", "einvp_1")
CORNERS = ("tt_025C_1v80", "ss_n40C_1v44", "typ_1p20V_25C", "slow_1p08V_125C")

SLEW_TARGETS = (0.05e-9, 0.5e-9)    # s; the kit's index_1 values nearest these
LOADS = (2e-15, 20e-15)             # F
SKEW_STEPS = 21                     # over plus and minus twice the input slew
SKEW_SPAN = 2.0                     # input slews either side of zero
SHARE = 0.05                        # MIS against single-input delay

# TRANSIENT WINDOW (s)
LEAD = 50e-12           # before the earliest ramp starts
SETTLE = 3e-9           # after the last ramp ends
MAX_STEP = 2e-12
SETTLED = 0.1           # of VDD: the output must end this close to its rail


# THE CELL'S FUNCTION

@functools.lru_cache(maxsize=32)
def function(library, cell, corner_name):
    """(inputs, output, truth table) of a cell, from the output pin's function in the kit's Liberty of that corner."""
    import sympy
    from ..liberty import reference, timing

    library = kit.library(library)
    sub = netlist.subcircuit(library, cell)
    path, _, group = timing.shipped_cell(library, corner_name, library.cell_name(cell))
    where = f"{path}: cell {library.cell_name(cell)}"
    outputs = [pin for pin in group.get_groups("pin") if pin.get("function") is not None]
    if len(outputs) != 1 or timing.unquoted(outputs[0].args[0]) != sub.output:
        raise ErleakError(f"{where} has no single function on its output {sub.output}")
    text = timing.unquoted(outputs[0].get("function"))
    expression = reference.parse_when(text, sub.inputs, f'{where}: function "{text}"')
    table = {}
    for bits in itertools.product((0, 1), repeat=len(sub.inputs)):
        levels = {sympy.Symbol(pin): bool(bit) for pin, bit in zip(sub.inputs, bits)}
        table[bits] = int(reference.holds(expression, levels))
    return sub.inputs, sub.output, table


def evaluate_function(inputs, table, levels):
    return table[tuple(levels[pin] for pin in inputs)]


# CASES

@dataclasses.dataclass(frozen=True)
class Case:
    """Inputs that move together in one direction while the others hold their levels."""
    inputs: tuple           # switching inputs in sweep order
    direction: str          # rise or fall of the inputs
    side: tuple             # (pin, level) of every other input

    @property
    def start(self):
        return 0 if self.direction == "rise" else 1

    def levels(self, moved=()):
        """Every input's level with the inputs in moved already at their final level."""
        found = dict(self.side)
        found.update({pin: 1 - self.start if pin in moved else self.start for pin in self.inputs})
        return found

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{'+'.join(self.inputs)} {self.direction}" + (f" ({side})" if side else "")


def reference_input(case, order, inputs, table):
    """The input whose arrival first changes the function when the inputs arrive in order, and the levels of the
    others at that moment; None if the function never changes."""
    moved = []
    before = evaluate_function(inputs, table, case.levels())
    for pin in order:
        moved.append(pin)
        if evaluate_function(inputs, table, case.levels(moved)) != before:
            others = {other: level for other, level in case.levels(moved[:-1]).items() if other != pin}
            return pin, tuple(sorted(others.items()))
    return None


def cases(inputs, table):
    """Every set of two or more inputs moving in one direction, at every side level, that changes the output and in
    which every moving input is the reference of some arrival order."""
    found = []
    for size in range(2, len(inputs) + 1):
        for moving in itertools.combinations(inputs, size):
            others = [pin for pin in inputs if pin not in moving]
            for direction in ("rise", "fall"):
                for levels in itertools.product((0, 1), repeat=len(others)):
                    case = Case(moving, direction, tuple(zip(others, levels)))
                    references = {reference_input(case, order, inputs, table) for order in itertools.permutations(moving)}
                    if None not in references and {pin for pin, _ in references} == set(moving):
                        found.append(case)
    return found


def output_edge(case, inputs, table):
    start = evaluate_function(inputs, table, case.levels())
    return "rise" if start == 0 else "fall"


def single_input(pin, levels, direction):
    """The single-input case of one input with the others held at levels."""
    return Case((pin,), direction, tuple(sorted(levels)))


# ARRIVALS AND SWEEP ITEMS

@dataclasses.dataclass(frozen=True)
class Item:
    case: Case
    offsets: tuple          # arrival of each moving input, s, relative to the first
    slew: float             # s, as the kit's tables give it
    load: float             # F
    thresholds: object      # timing.Thresholds of the kit's header
    edge: str               # of the output, from the function

    @property
    def skew(self):
        return self.offsets[1] if len(self.offsets) > 1 else 0.0

    @property
    def key(self):
        offsets = " ".join(f"{value:.6g}" for value in self.offsets)
        shares = " ".join(f"{value:g}" for value in dataclasses.astuple(self.thresholds))
        return (f"mis {self.case.label} output {self.edge} offsets {offsets} slew {self.slew:.6g} load {self.load:.6g} "
                f"thresholds {shares}")


def skews(slew):
    return [SKEW_SPAN * slew * (2 * index / (SKEW_STEPS - 1) - 1) for index in range(SKEW_STEPS)]


def offsets(case, skew):
    """Input k arrives at k times the skew: a pair at (0, s), the triple at (0, s, 2s)."""
    return tuple(index * skew + 0.0 for index in range(len(case.inputs)))


def arrival_order(case, item_offsets):
    """The moving inputs by arrival; equal arrivals keep the sweep order."""
    return [pin for _, _, pin in sorted(zip(item_offsets, range(len(case.inputs)), case.inputs))]


@functools.lru_cache(maxsize=64)
def slews(library, cell, corner_name):
    """The kit's index_1 values nearest SLEW_TARGETS, on the arc of the cell's first input at its first side levels
    that let that input switch the output."""
    from ..liberty import timing

    inputs, _, table = function(library, cell, corner_name)
    others = list(inputs[1:])
    side = next(dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))
                if evaluate_function(inputs, table, {inputs[0]: 0, **dict(zip(others, levels))})
                != evaluate_function(inputs, table, {inputs[0]: 1, **dict(zip(others, levels))}))
    table = timing.arc(library, corner_name, cell, inputs[0], side)["cell_rise"]
    return tuple(timing.nearest(table.slews, target) for target in SLEW_TARGETS)


def items(bench, corner_name):
    """Every MIS sweep point of a cell, then the single-input runs that its points are compared with."""
    from ..liberty import timing

    library, cell = bench.sub.library, bench.sub.cell
    inputs, _, table = function(library, cell, corner_name)
    shares = timing.thresholds(library, corner_name)
    found, singles = [], {}
    for case in cases(inputs, table):
        edge = output_edge(case, inputs, table)
        for slew in slews(library, cell, corner_name):
            for load in LOADS:
                for skew in skews(slew):
                    item = Item(case, offsets(case, skew), slew, load, shares, edge)
                    found.append(item)
                    pin, levels = reference_input(case, arrival_order(case, item.offsets), inputs, table)
                    single = Item(single_input(pin, levels, case.direction), (0.0,), slew, load, shares, edge)
                    singles.setdefault(single.key, single)
    return found + list(singles.values())


# THE BENCH

@dataclasses.dataclass(frozen=True)
class MisBench:
    """A cell with its own sources and an output load, filled into decks/mis_transient.sp."""
    sub: netlist.Subcircuit

    @property
    def uid(self):
        return f"{self.sub.library.short}_{self.sub.cell}_mis"

    @property
    def label(self):
        return f"{self.sub.name} switching"

    @property
    def subs(self):
        return (self.sub,)

    @property
    def driven(self):
        return tuple(port for port in self.sub.ports if port != self.sub.output)

    def source(self, port):
        return f"V{self.uid}_{port}"

    def node(self, port):
        return f"{self.uid}_{port}"

    def text(self):
        instance = f"X{self.uid} {' '.join(self.node(port) for port in self.sub.ports)} {self.sub.name}"
        sources = [f"{self.source(port)} {self.node(port)} 0 dc 0 pwl(0 0 1 0)" for port in self.driven]
        template = string.Template((DECKS / "mis_transient.sp").read_text())
        return template.substitute(label=self.label, uid=self.uid, instance=instance, sources="\n".join(sources),
                                   output=self.node(self.sub.output), load=f"{LOADS[0]:g}")


def benches(library, cells):
    library = kit.library(library)
    return [MisBench(netlist.subcircuit(library, cell)) for cell in cells if cell in CELLS]


# ONE TRANSIENT

def ramp_time(slew, thresholds, direction):
    """The 0 to 100% time of a linear ramp whose transition between the slew thresholds is the kit's slew."""
    lower, upper = ((thresholds.slew_lower_rise, thresholds.slew_upper_rise) if direction == "rise"
                    else (thresholds.slew_lower_fall, thresholds.slew_upper_fall))
    return slew * thresholds.slew_derate / (upper - lower)


def arrivals(item, thresholds):
    """Start of each moving input's ramp and its crossing of the input threshold, s."""
    full = ramp_time(item.slew, thresholds, item.case.direction)
    share = thresholds.input_rise if item.case.direction == "rise" else 1 - thresholds.input_fall
    base = LEAD + share * full - min(item.offsets)
    return {pin: (base + offset - share * full, base + offset) for pin, offset in zip(item.case.inputs, item.offsets)}


def window(item, thresholds):
    full = ramp_time(item.slew, thresholds, item.case.direction)
    last = max(start for start, _ in arrivals(item, thresholds).values())
    return last + full + SETTLE, min(MAX_STEP, full / 40)


def _pwl(session, source, points):
    session.command(f"alter @{source}[pwl] = [ {' '.join(f'{value:.12g}' for value in points)} ]")


def measure(session, bench, item, corner):
    """The output's crossings of its delay and slew thresholds, its last value and each input's arrival, in s and V."""
    thresholds, vdd = item.thresholds, corner.vdd
    stop, step = window(item, thresholds)
    levels = {pin: share * vdd for pin, (_, share) in bench.sub.library.pins.items()}
    levels.update({pin: level * vdd for pin, level in item.case.levels().items()})
    full = ramp_time(item.slew, thresholds, item.case.direction)
    timed = arrivals(item, thresholds)
    try:
        for port in bench.driven:
            if port in timed:
                start, final = levels[port], vdd - levels[port]
                begin = timed[port][0]
                _pwl(session, bench.source(port), [0, start, begin, start, begin + full, final, 2 * stop, final])
            else:
                _pwl(session, bench.source(port), [0, levels[port], 2 * stop, levels[port]])
        session.command(f"alter C{bench.uid}_load = {item.load:g}")
        lines = session.command(f"tran {step:.12g} {stop:.12g} 0 {step:.12g}")
        time = np.array(session.vector("time") or [])
        output = np.array(session.vector(bench.node(bench.sub.output).lower()) or [])
        if len(time) < 10 or len(time) != len(output) or not np.all(np.isfinite(output)):
            raise RejectedState(bench.label, item.key, corner.name, "the transient gave no usable output: "
                                + " | ".join(lines[-3:]))
        if time[-1] < stop * (1 - 1e-9):
            raise RejectedState(bench.label, item.key, corner.name, f"the transient stopped at {time[-1]:.3g} s")
        found = reduce(time, output, vdd, item.edge, thresholds)
        found.update({"v_start": float(output[0]), "vdd": vdd})
        found.update({f"arrival_{pin}": arrival for pin, (_, arrival) in timed.items()})
        return found
    finally:
        session.clear()
        for port in bench.driven:
            _pwl(session, bench.source(port), [0, 0, 1, 0])


def crossing(time, values, level, edge):
    """The last time the waveform passes level in the direction of edge, linearly interpolated; None if never."""
    values = np.asarray(values) - level
    sign = 1 if edge == "rise" else -1
    found = np.nonzero((sign * values[:-1] < 0) & (sign * values[1:] >= 0))[0]
    if not len(found):
        return None
    index = found[-1]
    share = values[index] / (values[index] - values[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def reduce(time, output, vdd, edge, thresholds):
    """The output's crossings of its delay and slew thresholds, from the waveform."""
    if edge == "rise":
        delay_share, low, high = thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        delay_share, low, high = thresholds.output_fall, thresholds.slew_lower_fall, thresholds.slew_upper_fall
    return {"t_output": crossing(time, output, delay_share * vdd, edge), "t_low": crossing(time, output, low * vdd, edge),
            "t_high": crossing(time, output, high * vdd, edge), "v_end": float(output[-1])}


# ONE POINT

def levels_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels)


def evaluate(bench, item, corner_name, raw):
    """One sweep point: its reference input, the delay from that input's arrival to the output's, and the output
    slew; a point whose output does not complete its edge is rejected."""
    def reject(reason):
        raise RejectedState(bench.label, item.key, corner_name, reason)

    for name, what in (("t_output", "delay"), ("t_low", "lower slew"), ("t_high", "upper slew")):
        value = raw.get(name)
        if value is None or not math.isfinite(value):
            reject(f"the output never crosses its {what} threshold on its {item.edge} edge")
    vdd = raw["vdd"]
    target = vdd if item.edge == "rise" else 0.0
    if abs(raw["v_end"] - target) > SETTLED * vdd:
        reject(f"the output ends at {raw['v_end']:.3g} V, not within {SETTLED:.0%} of VDD of its rail")

    library, cell = bench.sub.library, bench.sub.cell
    inputs, _, table = function(library, cell, corner_name)
    found = reference_input(item.case, arrival_order(item.case, item.offsets), inputs, table)
    if found is None:
        reject("no input's arrival changes the function")
    pin, levels = found
    arrival = raw.get(f"arrival_{pin}")
    if arrival is None or not math.isfinite(arrival):
        reject(f"the arrival of {pin} is missing")
    return {"library": str(library), "corner": corner_name, "cell": cell, "case": item.case.label,
            "kind": "single" if len(item.case.inputs) == 1 else "mis", "direction": item.case.direction,
            "edge": item.edge, "slew": item.slew, "load": item.load, "skew": item.skew, "reference": pin,
            "levels": levels_text(levels), "delay": raw["t_output"] - arrival,
            "output_slew": abs(raw["t_high"] - raw["t_low"]) / item.thresholds.slew_derate}


# SWEEPS

def deviation_range(skew, deviation, share=SHARE):
    """(first, last, clipped): the skews between which |deviation| exceeds share, each edge interpolated between the
    sweep points either side of it; clipped where the range reaches an end of the sweep. None where it never does."""
    skew, deviation = np.asarray(skew, dtype=float), np.abs(np.asarray(deviation, dtype=float))
    if len(skew) < 2 or len(skew) != len(deviation) or not np.all(np.isfinite(deviation)):
        raise ErleakError(f"a sweep of {len(skew)} skews and {len(deviation)} finite deviations cannot be read")
    if np.any(np.diff(skew) <= 0):
        raise ErleakError("the skews of a sweep must rise")
    above = np.nonzero(deviation > share)[0]
    if not len(above):
        return None

    def edge(inside, outside):
        part = (share - deviation[outside]) / (deviation[inside] - deviation[outside])
        return float(skew[outside] + part * (skew[inside] - skew[outside]))

    first, last = above[0], above[-1]
    low = float(skew[0]) if first == 0 else edge(first, first - 1)
    high = float(skew[-1]) if last == len(skew) - 1 else edge(last, last + 1)
    return low, high, bool(first == 0 or last == len(skew) - 1)


def largest(summary):
    """The summary row with the largest deviation in magnitude; an error on an empty one."""
    if summary.empty:
        raise ErleakError("no sweep to take the largest deviation from")
    return summary.loc[summary.largest_deviation.abs().idxmax()]


KEYS = ["library", "corner", "cell", "case", "slew", "load"]


def analyse(rows):
    """(points, summary): every MIS point with its single-input delay and deviation, and one row per sweep."""
    found = pd.DataFrame(rows)
    if found.empty:
        raise ErleakError("the MIS sweep gave no rows")
    single = found[found.kind == "single"].set_index(["library", "corner", "cell", "reference", "levels",
                                                      "direction", "slew", "load"]).delay
    if single.index.has_duplicates:
        raise ErleakError("two single-input runs share one reference input, side and point")
    points = found[found.kind == "mis"].copy()
    lookup = list(zip(points.library, points.corner, points.cell, points.reference, points.levels, points.direction,
                      points.slew, points.load))
    missing = [key for key in lookup if key not in single.index]
    if missing:
        raise ErleakError(f"no single-input run of {missing[0][3]} ({missing[0][4]}) for {missing[0][2]} at "
                          f"{missing[0][1]}")
    points["single"] = [single[key] for key in lookup]
    points["deviation"] = points.delay / points.single - 1

    records = []
    for key, sweep in points.groupby(KEYS, sort=False):
        sweep = sweep.sort_values("skew")
        if len(sweep) != SKEW_STEPS:
            raise ErleakError(f"{key[2]} {key[3]} at {key[1]}: {len(sweep)} skews, not {SKEW_STEPS}")
        zero = sweep.iloc[int(np.argmin(np.abs(sweep["skew"].to_numpy())))]
        span = deviation_range(sweep["skew"], sweep.deviation)
        worst = sweep.loc[sweep.deviation.abs().idxmax()]
        records.append({**dict(zip(KEYS, key)), "edge": zero.edge, "reference": zero.reference,
                        "single": zero.single, "mis": zero.delay, "ratio": zero.delay / zero.single,
                        "range_low": span[0] if span else math.nan, "range_high": span[1] if span else math.nan,
                        "clipped": bool(span and span[2]), "largest_deviation": worst.deviation,
                        "largest_skew": worst["skew"]})
    return points, pd.DataFrame(records)


# THE KIT'S OWN TABLES

def kit_comparison(found):
    """Every single-input delay against the kit's table of its arc, bilinear in slew and load."""
    from ..liberty import timing

    rows = []
    for row in found[found.kind == "single"].itertuples():
        side = dict((pin, int(level)) for pin, level in (part.split("=") for part in row.levels.split()))
        table = timing.arc(row.library, row.corner, row.cell, row.reference, side)[f"cell_{row.edge}"]
        value = timing.bilinear(table, row.slew, row.load)
        rows.append({"library": row.library, "corner": row.corner, "cell": row.cell, "pin": row.reference,
                     "levels": row.levels, "edge": row.edge, "slew": row.slew, "load": row.load,
                     "erleak": row.delay, "kit": value, "error": row.delay / value - 1})
    return pd.DataFrame(rows)


# REPORT

def _ps(value):
    return f"{value / 1e-12:.4g}"


def _range(row):
    if math.isnan(row.range_low):
        return "none"
    text = f"{row.range_low / 1e-12:.3g} to {row.range_high / 1e-12:.3g}"
    return text + " (clipped)" if row.clipped else text


def markdown(summary, kits, run, plots=()):
    lines = ["# Multiple-input-switching delay", "",
             "Liberty's delay tables hold single-input switching: one input moves while the others hold the level "
             "at which it alone controls the output. Here two or three inputs of nand2_1, nand3_1, nor3_2 and a21oi_1 "
             "ramp in one direction toward one output edge, on the cell's own transient deck "
             "(decks/mis_transient.sp, in the sessions of the leakage path). Input k of a set arrives at k times the "
             f"skew, swept over plus and minus {SKEW_SPAN:g} input slews in {SKEW_STEPS} steps, at the kit's index_1 "
             f"slews nearest {SLEW_TARGETS[0] / 1e-9:g} and {SLEW_TARGETS[1] / 1e-9:g} ns and at "
             f"{LOADS[0] / 1e-15:g} and {LOADS[1] / 1e-15:g} fF. Each input is a linear ramp whose time between the "
             "slew thresholds of the kit's Liberty header is the slew, and every threshold is that header's. The "
             "delay runs from the input whose arrival first changes the cell's function, taken from the function "
             "and the order of arrival, to the output's crossing, and each point is compared with the single-input "
             "delay of that input with the others at the levels they hold when it arrives. mux2i_1 and einvp_1 are "
             "left out: no two of their inputs steer the output toward one edge through parallel or series devices "
             "of one stage. Nothing is written to Liberty, which has no construct for it. Figures from run "
             f"{run}.", "",
             f"The skew range is where the delay differs from the single-input delay by more than {SHARE:.0%}, each "
             "end interpolated between sweep points; clipped means it reaches an end of the sweep.", ""]
    for (library, corner), group in summary.groupby(["library", "corner"], sort=False):
        fastest, slowest = group.loc[group.ratio.idxmin()], group.loc[group.ratio.idxmax()]
        lines += [f"## {library} at {corner}", "",
                  f"{len(group)} sweeps. The zero-skew delay ranges from {fastest.ratio:.3g} times the single-input "
                  f"delay ({fastest.cell} {fastest.case}, {_ps(fastest.slew)} ps, {fastest.load / 1e-15:g} fF) to "
                  f"{slowest.ratio:.3g} times ({slowest.cell} {slowest.case}, {_ps(slowest.slew)} ps, "
                  f"{slowest.load / 1e-15:g} fF). Clipped ranges: {int(group.clipped.sum())}.", "",
                  "| Cell | Inputs | Output | Slew (ps) | Load (fF) | Reference | Single-input (ps) | MIS at zero skew "
                  "(ps) | Ratio | Beyond 5% (ps) | Largest deviation |",
                  "|---|---|---|---:|---:|---|---:|---:|---:|---|---:|"]
        for row in group.itertuples():
            lines.append(f"| {row.cell} | {row.case} | {row.edge} | {_ps(row.slew)} | {row.load / 1e-15:g} | "
                         f"{row.reference} | {_ps(row.single)} | {_ps(row.mis)} | {row.ratio:.3f} | {_range(row)} | "
                         f"{row.largest_deviation:+.1%} at {row.largest_skew / 1e-12:.3g} ps |")
        lines.append("")
    lines += ["## Against the kit's tables", "",
              "Each single-input delay against the kit's cell_rise or cell_fall table of that arc at the same corner, "
              "interpolated bilinearly in slew and load. The kit's tables were made from extracted layouts with "
              "their parasitics, which erleak's netlists lack, and with the kit's own input waveform; this is a "
              "comparison, not a gate.", "",
              "| Library | Corner | Cell | Points | Median error | Worst error |", "|---|---|---|---:|---:|---|"]
    for (library, corner, cell), group in kits.groupby(["library", "corner", "cell"], sort=False):
        worst = group.loc[group.error.abs().idxmax()]
        lines.append(f"| {library} | {corner} | {cell} | {len(group)} | {group.error.median():+.1%} | "
                     f"{worst.error:+.1%} ({worst.pin} {worst.levels} {worst.edge}, {_ps(worst.slew)} ps, "
                     f"{worst.load / 1e-15:g} fF) |")
    if plots:
        lines += ["", "## Plots", ""] + [f"- [{path.name}]({path.name})" for path in plots]
    return "\n".join(lines) + "\n"


def plot(points, cell, edge, run, path):
    """Delay against skew of one cell and output edge: a panel per library, corner and input set."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    chosen = points[(points.cell == cell) & (points.edge == edge)]
    if chosen.empty:
        return False
    rows = list(dict.fromkeys(zip(chosen.library, chosen.corner)))
    columns = list(dict.fromkeys(chosen.case))
    figure, axes = pyplot.subplots(len(rows), len(columns), figsize=(3.2 * len(columns), 2.4 * len(rows)),
                                   squeeze=False)
    for row, (library, corner) in enumerate(rows):
        for column, case in enumerate(columns):
            panel = axes[row][column]
            sweep = chosen[(chosen.library == library) & (chosen.corner == corner) & (chosen.case == case)]
            for (slew, load), line in sweep.groupby(["slew", "load"]):
                line = line.sort_values("skew")
                panel.plot(line["skew"] / slew, line.delay / 1e-12, marker=".", markersize=3, linewidth=0.8,
                           label=f"{slew / 1e-12:.3g} ps, {load / 1e-15:g} fF")
            panel.set_title(f"{kit.SHORT.get(kit.library(library), library)} {corner}\n{case}", fontsize=7)
            panel.tick_params(labelsize=6)
            if row == len(rows) - 1:
                panel.set_xlabel("skew (input slews)", fontsize=7)
            if column == 0:
                panel.set_ylabel("delay (ps)", fontsize=7)
                # Each library has its own kit's slews, so each row names its own
                panel.legend(fontsize=5)
    figure.suptitle(f"{cell}, output {edge}: delay against skew", fontsize=9)
    figure.text(0.01, 0.005, f"run {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    # Saved in 64 colours: the full-colour file of 24 panels is four times the size and looks the same
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=72)
    pyplot.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, "PNG", optimize=True)
    return True


def write(found, run, folder):
    """mis_delay.md, mis_delay.csv (every point) and a plot per cell and output edge; the paths written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points, summary = analyse(found)
    kits = kit_comparison(pd.DataFrame(found))
    plots = []
    for cell in dict.fromkeys(points.cell):
        for edge in ("rise", "fall"):
            path = folder / f"mis_delay_{cell}_{edge}.png"
            if plot(points, cell, edge, run, path):
                plots.append(path)
    points.to_csv(folder / "mis_delay.csv", index=False, float_format="%.6g")
    (folder / "mis_delay.md").write_text(markdown(summary, kits, run, plots))
    return [folder / "mis_delay.md", folder / "mis_delay.csv", *plots]


def measured_rows(build, library, cells, corner):
    """Every point of one Library and Corner, from the cache."""
    return [evaluate(bench, item, corner.name, found["raw"])
            for bench, item, found in cache.cached(KIND, library, cells, corner, build, None)]


# THE KIND

class MisKind(Kind):
    """Every MIS sweep point of a cell and its single-input runs, one transient each, in sessions of their own."""
    name = "mis"
    own = True
    weight = 20

    def benches(self, library, cells):
        return benches(library, cells)

    def jobs(self, bench, corner):
        return [(item, item.key) for item in items(bench, corner.name)] if isinstance(bench, MisBench) else []

    def label(self, item):
        return item.key

    def measure(self, session, bench, item, corner, options=None):
        raw = measure(session, bench, item, corner)
        evaluate(bench, item, corner.name, raw)
        return raw, "transient"


KIND = MisKind()
