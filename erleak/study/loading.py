"""The loading bench: one driver, a routing resistor and three inverter loads, against the same cells isolated."""

import dataclasses
import functools
import itertools
import math
import re
import string
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..sim import cache, netlist
from ..sim.deck import DECKS
from ..sim.kind import Kind
from ..errors import ErleakError, RejectedState
from ..sim.options import OPTIONS

RESISTANCES = (10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1e3, 2e3, 5e3, 1e4)     # ohm
LOADS = 3
LOAD_CELL = "inv_1"
# Room temperature and the hottest corner of each kit; a library runs those of its own kit
CORNERS = ("tt_025C_1v80", "tt_125C_1v80", "typ_1p20V_25C", "slow_1p08V_125C")

# The loaded float state of einvp_1 is solved by a transient to its steady state, not by an op. With
# three loads on the floating output Newton needs tens of thousands of iterations at 25 C, and at hdll
# tt_125C_1v80 state 10 it fails even at itl1 50000 and falls back to a transient operating point.
# Every source ramps from 0 V in 1 ns, the window is 10 s with the step at most a thousandth of it
# (gear), and the figures are averages over its second half. The float node is resolved only to
# abstol over its own conductance, so its figures wander between the last two quarters; the largest
# such move of a source current is kept as the row's wander.
WINDOW = 10.0               # s

# The kit's own gmin, for the floating-input finding only
KIT_GMIN = 1e-12

ABSTOL = OPTIONS["abstol"]      # A; no source current is resolved below it


@dataclasses.dataclass(frozen=True)
class LoadingBench:
    """A driver cell, R and the loads, filled into decks/loading.sp; loads = 0 leaves N1 to extra lines."""
    driver: netlist.Subcircuit
    load: netlist.Subcircuit
    loads: int = LOADS
    extra: str = ""

    @property
    def uid(self):
        return f"{self.driver.library.short}_{self.driver.cell}_ld"

    @property
    def label(self):
        return f"{self.driver.name} driving {self.loads} {self.load.cell} through R"

    @property
    def subs(self):
        return (self.driver, self.load)

    @property
    def sub(self):
        """The cell measured: the driver."""
        return self.driver

    def states(self):
        return ["".join(bits) for bits in itertools.product("01", repeat=len(self.driver.inputs))]

    # NODES AND SOURCES
    def _cell(self, name, sub, nodes):
        return f"X{self.uid}_{name} {' '.join(nodes[port] for port in sub.ports)} {sub.name}"

    def places(self):
        """{(part, port): node} of every driven port; parts: d (driver), l1.. (loads), i (isolated driver),
        j0 and j1 (isolated loads at 0 and at VDD)."""
        found = {}
        for part, sub in [("d", self.driver), ("i", self.driver)]:
            for port in sub.ports:
                if port != sub.output:
                    found[(part, port)] = f"{self.uid}_{part}_{port}"
        for part in [f"l{index}" for index in range(1, self.loads + 1)] + ["j0", "j1"]:
            for port in self.load.ports:
                if port in self.driver.library.pins or (part.startswith("j") and port in self.load.inputs):
                    found[(part, port)] = f"{self.uid}_{part}_{port}"
        return found

    def source(self, part, port):
        return f"V{self.uid}_{part}_{port}"

    def text(self):
        places = self.places()
        sources = {part: [f"{self.source(part, port)} {node} 0 dc 0 pwl(0 0 1 0)"
                          for (owner, port), node in places.items() if owner == part]
                   for part in {part for part, _ in places}}

        def nodes(part, sub, output, **others):
            found = {port: node for (owner, port), node in places.items() if owner == part}
            found[sub.output] = output
            found.update(others)
            return found

        driver = [self._cell("d", self.driver, nodes("d", self.driver, f"{self.uid}_n0")), *sources["d"]]
        loads = []
        for index in range(1, self.loads + 1):
            part = f"l{index}"
            pin = self.load.inputs[0]
            loads += [self._cell(part, self.load, nodes(part, self.load, f"{self.uid}_{part}_out",
                                                       **{pin: f"{self.uid}_{part}_in"})),
                      f"V{self.uid}_{part}_in {self.uid}_n1 {self.uid}_{part}_in 0", *sources[part]]
        isolated = [self._cell("i", self.driver, nodes("i", self.driver, f"{self.uid}_i_out")), *sources["i"]]
        for part in ("j0", "j1"):
            isolated += [self._cell(part, self.load, nodes(part, self.load, f"{self.uid}_{part}_out")), *sources[part]]
        template = string.Template((DECKS / "loading.sp").read_text())
        return template.substitute(label=self.label, uid=self.uid, resistance=f"{RESISTANCES[0]:g}",
                                   driver="\n".join(driver), loads="\n".join(loads + ([self.extra] if self.extra else [])),
                                   isolated="\n".join(isolated))

    def levels(self, state, vdd):
        """Voltage of every source in a state of the driver."""
        found, pins = {}, self.driver.library.pins
        for part, port in self.places():
            if port in pins:
                found[(part, port)] = pins[port][1] * vdd
            elif part in ("d", "i"):
                found[(part, port)] = vdd * int(state[self.driver.inputs.index(port)])
            else:
                found[(part, port)] = vdd * int(part[1])
        return found

    def part_of(self, vector):
        """The part (d, l1, i, j0 ...) that a vector of the bench belongs to; N0, N1 and R belong to the driver."""
        name = vector.lower().removeprefix("v").removeprefix(self.uid.lower() + "_").split("#")[0]
        head = name.split("_")[0]
        return "d" if head in ("n0", "n1", "r") else head

    @functools.cached_property
    def _pattern(self):
        return re.compile(rf"v?{re.escape(self.uid.lower())}_\S+")

    def owns(self, vector):
        return bool(self._pattern.fullmatch(vector))


def benches(library, cells):
    """A loading bench for every cell of the run as the driver, with inv_1 of the same library as the load."""
    load = netlist.subcircuit(library, LOAD_CELL)
    return [LoadingBench(netlist.subcircuit(library, cell), load) for cell in cells]


# A STATE AND A RESISTANCE

def measure(session, bench, state, resistance, vdd, corner_name):
    """The raw currents and voltages of the loaded cells and of the isolated ones, each group solved on its own.

    Two float nodes live at once (the loaded and the isolated driver) would couple their convergence,
    so the loaded group and the isolated group are solved in turn. A float state is solved by a
    settled transient; its convergence word is then "transient".
    """
    where = f"{state} R={resistance:g}"
    levels = bench.levels(state, vdd)
    raw = {}
    session.command(f"alter R{bench.uid} = {resistance:g}")
    for group in (("d", "l"), ("i", "j")):
        live = {key: value for key, value in levels.items() if key[0].startswith(group)}
        parts = {part for part, _ in live}
        if group == ("d", "l") and state_floats(bench.driver, state):
            found, convergence = settled(session, bench, live, where, corner_name), "transient"
        else:
            found, convergence = solved(session, bench, live, where, corner_name)
        raw.update({name: value for name, value in found.items() if bench.part_of(name) in parts or name == "wander"})
    return raw, convergence


def solved(session, bench, live, where, corner_name):
    """(vectors, convergence) of one op with the live sources at their levels."""
    try:
        for (part, port), value in live.items():
            session.command(f"alter {bench.source(part, port)} = {value:g}")
        lines, convergence = session.op()
        if convergence == "fallback":
            raise RejectedState(bench.label, where, corner_name, "ngspice fell back to a transient operating point "
                                "after Newton, gmin and source stepping failed")
        if convergence == "failed":
            raise RejectedState(bench.label, where, corner_name, "no operating point: " + " | ".join(lines[-3:]))
        return session.vectors(bench.owns), convergence
    finally:
        session.clear()
        for part, port in live:
            session.command(f"alter {bench.source(part, port)} = 0")


def _pwl(session, source, points):
    session.command(f"alter @{source}[pwl] = [ {' '.join(f'{value:g}' for value in points)} ]")


def settled(session, bench, live, where, corner_name):
    """The second-half averages of every vector of a transient in which the live sources ramp from 0 V, and the
    largest move of a source current above abstol between the last two quarters, as a share, under "wander"."""
    try:
        for (part, port), value in live.items():
            _pwl(session, bench.source(part, port), [0, 0, 1e-9, value, 2 * WINDOW, value])
        session.command("option method=gear")
        lines = session.command(f"tran {WINDOW / 1000:g} {WINDOW:g} 0 {WINDOW / 1000:g}")
        time = np.array(session.vector("time") or [])
        if len(time) < 10 or abs(time[-1] - WINDOW) > 1e-9 * WINDOW:
            raise RejectedState(bench.label, where, corner_name, "the transient did not reach its end: "
                                + " | ".join(lines[-3:]))
        found = {"wander": 0.0}
        for name in session.vectors(bench.owns):
            values = np.array(session.vector(name) or [])
            if len(values) != len(time) or not np.all(np.isfinite(values)):
                raise RejectedState(bench.label, where, corner_name, f"vector {name} of the transient is not usable")
            found[name] = average(time, values, 0.5, 1.0)
            third, last = (average(time, values, start, stop) for start, stop in ((0.5, 0.75), (0.75, 1.0)))
            if name.endswith("#branch") and abs(last) > ABSTOL:
                found["wander"] = max(found["wander"], abs(third - last) / abs(last))
        return found
    finally:
        session.clear()
        for part, port in live:
            _pwl(session, bench.source(part, port), [0, 0, 1, 0])


def average(time, values, start, stop):
    """The time average between two shares of the window, trapezoids, both ends interpolated."""
    start, stop = start * WINDOW, stop * WINDOW
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def evaluate(bench, state, resistance, corner_name, raw, vdd):
    """One row of the bench: node voltages, currents and each cell's power, loaded and isolated."""
    where = f"{state} R={resistance:g}"

    def read(name):
        value = raw.get(name.lower())
        if value is None or not math.isfinite(value):
            raise RejectedState(bench.label, where, corner_name, f"vector {name.lower()} is {value}")
        return value

    def power(part):
        return sum(-read(node) * read(f"{bench.source(part, port)}#branch")
                   for (owner, port), node in bench.places().items() if owner == part)

    uid = bench.uid
    row = {"library": bench.driver.library, "driver": bench.driver.cell, "state": state, "resistance": resistance,
           "klass": "float" if state_floats(bench.driver, state) else "logic",
           "v_n0": read(f"{uid}_n0"), "v_n1": read(f"{uid}_n1"), "i_r": read(f"v{uid}_r#branch"),
           "p_driver": power("d"), "p_isolated_driver": power("i")}
    for index in range(1, bench.loads + 1):
        row[f"i_load{index}"] = read(f"v{uid}_l{index}_in#branch")
        row[f"p_load{index}"] = power(f"l{index}")
    row["wander"] = raw.get("wander", 0.0)
    isolated_output = read(f"{uid}_i_out")
    row["v_isolated_out"] = isolated_output
    row["p_isolated_load"] = power("j1" if isolated_output > vdd / 2 else "j0")
    row["p_loaded"] = row["p_driver"] + sum(row[f"p_load{index}"] for index in range(1, bench.loads + 1))
    row["p_isolated"] = row["p_isolated_driver"] + bench.loads * row["p_isolated_load"]
    owners = [owner for owner, _ in bench.places()]
    row["sources"] = (sum(owner == "d" or owner.startswith("l") for owner in owners) + owners.count("i")
                      + bench.loads * owners.count("j0"))
    return row


def state_floats(sub, state):
    enable = sub.library.enables.get(sub.cell)
    return bool(enable) and state[sub.inputs.index(enable[0])] != enable[1]


# FLOORS

def voltage_floor(resistance, vdd):
    """The drop across R of a current at abstol, and never under the rounding step of a double at VDD."""
    return max(resistance * ABSTOL, float(np.spacing(vdd)))


def power_floor(sources, vdd, spread):
    """abstol times VDD for every source of the loaded cells, or the isolated cells' own spread over R."""
    return max(sources * ABSTOL * vdd, spread)


def table(rows, vdd):
    """The report's rows with their floors and the isolated sum's spread over R of each driver state."""
    found = pd.DataFrame(rows)
    if found.empty:
        raise ErleakError("the loading bench gave no rows")
    keys = ["library", "corner", "driver", "state"]
    counts = found.groupby(keys).resistance.nunique()
    short = counts[counts != len(RESISTANCES)]
    if len(short):
        raise ErleakError(f"the loading bench has {short.iloc[0]} resistances, not {len(RESISTANCES)}, for "
                          + " ".join(str(part) for part in short.index[0]))
    found["spread"] = found.groupby(keys).p_isolated.transform(lambda values: values.max() - values.min())
    found["difference"] = found.p_loaded - found.p_isolated
    found["share"] = found.difference / found.p_isolated
    found["v_drop"] = found.v_n0 - found.v_n1
    found["i_floor"] = ABSTOL
    found["v_floor"] = [voltage_floor(resistance, vdd[corner]) for resistance, corner in zip(found.resistance, found.corner)]
    found["p_floor"] = [power_floor(sources, vdd[corner], spread)
                        for sources, corner, spread in zip(found.sources, found.corner, found.spread)]
    loads = [column for column in found.columns if re.fullmatch(r"i_load\d+", column)]
    found["i_above"] = (found.i_r.abs() > found.i_floor) | found[loads].abs().gt(found.i_floor, axis=0).any(axis=1)
    found["v_above"] = found.v_drop.abs() > found.v_floor
    found["p_above"] = found.difference.abs() > found.p_floor
    return found


def largest(found, column):
    """The row with the largest magnitude of a column; an error on an empty table."""
    if found.empty:
        raise ErleakError(f"no row to take the largest {column} from")
    return found.loc[found[column].abs().idxmax()]


# THE REPORT

REFERENCE = ("Table 4 of \"Routing Resistance Influence in Loading Effect on Leakage Analysis\" (32 nm, input 0): "
             "the load G1 leaks 8.59 uA at 10 kohm against 4.78 uA at 10 ohm, +80%")


def measured_rows(build, library, cells, corner, options):
    """Every row of one Library and Corner, from the cache."""
    rows = []
    for bench, (state, resistance), found in cache.cached(KIND, library, cells, corner, build, options):
        row = evaluate(bench, state, resistance, corner.name, found["raw"], corner.vdd)
        rows.append({"corner": corner.name, **row})
    return rows


def floating(found, kit_gmin):
    """The einvp_1 float rows per library, corner and state: the loads' input voltage and leakage against a load at a
    clean level, and the isolated driver at the kit's gmin against erleak's; kit_gmin holds those rows."""
    rows = []
    for key, group in found[found.klass == "float"].groupby(["library", "corner", "driver", "state"], sort=False):
        loads = group[[column for column in group.columns if re.fullmatch(r"p_load\d+", column)]]
        other = kit_gmin[(kit_gmin.library == key[0]) & (kit_gmin.corner == key[1]) & (kit_gmin.state == key[3])]
        rows.append({"library": key[0], "corner": key[1], "driver": key[2], "state": key[3],
                     "v_n1_low": group.v_n1.min(), "v_n1_high": group.v_n1.max(),
                     "p_load_low": loads.min().min(), "p_load_high": loads.max().max(),
                     "p_clean_load": group.p_isolated_load.mean(),
                     "p_isolated_driver": group.p_isolated_driver.mean(), "wander": group.wander.max(),
                     "p_isolated_driver_kit_gmin": other.p_isolated_driver.mean() if len(other) else math.nan})
    return pd.DataFrame(rows)


def summary(found):
    """Per library and corner, the largest logic-state figure of each kind with its floor, and the rows above one."""
    rows = []
    logic = found[found.klass == "logic"]
    for (library, corner), group in logic.groupby(["library", "corner"], sort=False):
        current, drop, power = largest(group, "i_r"), largest(group, "v_drop"), largest(group, "difference")
        above = group[group.i_above | group.v_above | group.p_above]
        rows.append({"library": library, "corner": corner, "rows": len(group),
                     "i_r": current.i_r, "i_r_where": f"{current.driver} {current.state} {current.resistance:g} ohm",
                     "i_floor": current.i_floor,
                     "v_drop": drop.v_drop, "v_drop_where": f"{drop.driver} {drop.state} {drop.resistance:g} ohm",
                     "v_floor": drop.v_floor,
                     "difference": power.difference, "difference_where":
                         f"{power.driver} {power.state} {power.resistance:g} ohm", "p_floor": power.p_floor,
                     "above": len(above)})
    return pd.DataFrame(rows)


def verdict(library, logic):
    """One library's logic rows in a sentence: how many lie above each floor, and the largest change of the total
    as a share of the isolated sum."""
    rows, above = len(logic), logic[logic.i_above | logic.v_above | logic.p_above]
    if above.empty:
        reason = (" sky130's 1.8 V devices model no gate current, so the loads draw nothing through R."
                  if not kit.library(library).kit.gate_current else "")
        return (f"{library}: no loading effect above the floor; no row of a logic state carries a current, a voltage "
                f"drop or a change of the total above its floor.{reason}")
    loads = [column for column in logic.columns if re.fullmatch(r"i_load\d+", column)]
    share = largest(logic, "share")
    return (f"{library}: {len(above)} of {rows} rows of logic states lie above a floor (loading.csv marks them in "
            f"i_above, v_above and p_above): I(R) in {int(logic.i_above.sum())}, V(N0) - V(N1) in "
            f"{int(logic.v_above.sum())}, the change of the total in {int(logic.p_above.sum())}. The loads' inputs "
            f"draw up to {logic[loads].abs().max().max():.2g} A each; an input of {LOAD_CELL} reaches only gates, so "
            f"this is gate current. The largest change of the total is {share.share:+.2g} of the isolated sum "
            f"({share.corner} {share.driver} {share.state} {share.resistance:g} ohm).")


def markdown(found, floats, run):
    totals = summary(found)
    lines = ["# Loading effect", "",
             "The bench is Figure 4 of \"Routing Resistance Influence in Loading Effect on Leakage Analysis\" "
             f"(section 3.3): one driver cell drives {LOADS} {LOAD_CELL} of its own library through one resistor R "
             "between its output N0 and the loads' inputs N1. Every cell of the run drives in turn, in every input "
             f"state, with R of {', '.join(f'{value:g}' for value in RESISTANCES)} ohm. The driver and each load have "
             "supply sources of their own, and zero-volt sources measure I(R) and each load's input current. An "
             "isolated driver and an isolated load, at the rail nearest the isolated driver's output, run beside "
             "them in the same state, and the loaded total (driver and loads) is compared with the isolated sum "
             f"(driver and {LOADS} loads). Figures from run {run}. loading.csv beside this report holds every row; "
             "it is bulk and is not committed.", "",
             "Each figure stands beside the floor under which ngspice cannot resolve it:", "",
             f"- a current, I(R) and each load's input current, beside abstol ({ABSTOL:g} A);",
             "- V(N0) - V(N1) beside R times abstol, and never under the rounding step of a double at VDD;",
             "- the loaded total less the isolated sum beside abstol times VDD for every source of both, or the "
             "spread of the isolated sum over the ten values of R where that is larger.", "",
             "| Library | Corner | Logic rows | Largest I(R) (A) | Floor | Largest V(N0) - V(N1) (V) | Floor | "
             "Largest loaded - isolated (W) | Floor | Rows above a floor |",
             "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for row in totals.itertuples():
        lines.append(f"| {row.library} | {row.corner} | {row.rows} | {row.i_r:.2g} ({row.i_r_where}) | {row.i_floor:.2g} | "
                     f"{row.v_drop:.2g} ({row.v_drop_where}) | {row.v_floor:.2g} | {row.difference:.2g} "
                     f"({row.difference_where}) | {row.p_floor:.2g} | {row.above} |")
    lines.append("")
    for library, group in found[found.klass == "logic"].groupby("library", sort=False):
        lines.append("- " + verdict(library, group))
    lines += ["", f"The reference's own figure for comparison: {REFERENCE}, with gate leakage of the same size as "
                  "the subthreshold leakage."]
    if len(floats):
        lines += ["", "## A floating input, not loading", "",
                  "With its enable off (TE low on einvp_1, TE_B high on its SG13G2 twin einvn_2) the three-state "
                  "driver leaves N0 floating, and the loads' inputs sit between the rails. Each load then "
                  "leaks far more than at a clean level. Newton cannot solve the loaded float node (at hdll tt_125C_1v80 "
                  "state 10 it fails even at itl1 50000), so these rows come from a 10 s transient in which every "
                  "source ramps from 0 V, averaged over its second half. The float node is set by leakage alone and "
                  "is resolved only to abstol over its own small conductance, so the figures move between the last "
                  "two quarters of the window (Wander, the largest move of a source current) and over the ten values "
                  "of R. The isolated driver at the kit's default gmin (1e-12) reads the power of the driver alone "
                  "with gmin conductance on every node.", "",
                  "| Library | Corner | State | V(N1) (V) | Load leakage (W) | Load at a clean level (W) | Ratio | "
                  "Wander | Driver alone (W) | Driver at gmin 1e-12 (W) |",
                  "|---|---|---|---:|---:|---:|---:|---:|---:|---:|"]
        for row in floats.itertuples():
            lines.append(f"| {row.library} | {row.corner} | {row.state} | {row.v_n1_low:.3g} to {row.v_n1_high:.3g} | "
                         f"{row.p_load_low:.3g} to {row.p_load_high:.3g} | {row.p_clean_load:.3g} | "
                         f"{row.p_load_low / row.p_clean_load:.3g} to {row.p_load_high / row.p_clean_load:.3g} | "
                         f"{row.wander:.1%} | "
                         f"{row.p_isolated_driver:.3g} | {row.p_isolated_driver_kit_gmin:.3g} |")
    return "\n".join(lines) + "\n"


def write(found, floats, run, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found.to_csv(folder / "loading.csv", index=False, float_format="%.5g")
    (folder / "loading.md").write_text(markdown(found, floats, run))
    return [folder / "loading.md", folder / "loading.csv"]


# THE KIND

class LoadingKind(Kind):
    """Every state of a driver against each series resistance, in sessions of their own."""
    name = "loading"
    own = True

    def benches(self, library, cells):
        return benches(library, cells)

    def jobs(self, bench, corner):
        if not isinstance(bench, LoadingBench):
            return []
        return [((state, resistance), f"loading {state} R={resistance:g}")
                for state in bench.states() for resistance in RESISTANCES]

    def label(self, item):
        return f"loading {item[0]} R={item[1]:g}"

    def measure(self, session, bench, item, corner, options=None):
        raw, convergence = measure(session, bench, *item, corner.vdd, corner.name)
        evaluate(bench, *item, corner.name, raw, corner.vdd)
        return raw, convergence


KIND = LoadingKind()
