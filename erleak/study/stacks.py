"""The stack model against every measured state: fits per device and corner, predictions, report and pending rows."""

import dataclasses
import math
from pathlib import Path

import pandas as pd

from .. import kit
from ..check import configs
from ..errors import ErleakError
from ..measure import tables
from ..measure.states import KIND as STATE_KIND
from ..sim import cache, deck, netlist
from . import stack_model

LIMIT = 0.5                 # cell median error above which the cell is listed in signoff/pending
RAIL_SHARE = 0.1            # a gate within this share of a rail is on or off
DEPTHS = (1, 2, 3)
# Section 3 of the document: the 3-input NAND's groups from least to greatest (Figures 2 to 4), and
# the 3-input NOR's least state (Figure 5), which is all that the text gives of its order
PAPER_ORDER = {"nand3_1": [["000"], ["001", "010", "100"], ["011", "101", "110"], ["111"]], "nor3_2": [["111"]]}


@dataclasses.dataclass(frozen=True)
class Prediction:
    cell: str
    state: str
    when: str
    measured: float         # A, the smaller rail current, less the inputs' gate current
    bulk: float             # A, |I(VPB)| + |I(VNB)|
    predicted: float | None
    depth: int | None
    scope: str              # "in", or why the state is not predicted
    gate: float = 0.0       # A, the current that the inputs deliver and sink, where the kit models gate current
    input_share: float = math.nan   # of the state's power, delivered by its inputs

    @property
    def error(self):
        return None if self.predicted is None else abs(self.predicted - self.measured) / self.measured


# FITS

def fits(library, cells, corner, build=cache.BUILD):
    """{device uid: Fit or OutOfScope} for every distinct device of the cells at one corner."""
    vt = stack_model.thermal_voltage(corner.temp)
    found = {}
    for device, arrays in tables.sweeps(library, cells, corner, build).items():
        found[device.uid] = stack_model.fit(arrays["vgs"], arrays["vds"], arrays["vsb"], arrays["i_drain"],
                                            arrays["i_bulk"], vt, f"{device.label} at {corner.name}",
                                            i_gate=arrays["i_gate"])
    return found


# ONE STATE

def root(parent, node):
    """The root of node in a forest of parent links; every node on the way is then linked to it directly.

    No path of a forest of n nodes is longer than n - 1 links, so a walk that has not reached a root
    after that has met a cycle, and it fails rather than loop for ever.
    """
    path = [node]
    for _ in range(len(parent)):
        if parent[path[-1]] == path[-1]:
            break
        path.append(parent[path[-1]])
    else:
        raise ErleakError(f"the node groups hold a cycle: {node} reaches no root within {len(parent)} links "
                          f"({' -> '.join(map(str, path[:6]))}{' ...' if len(path) > 6 else ''})")
    for step in path:
        parent[step] = path[-1]
    return path[-1]


def _groups(nodes, joined):
    parent = {node: node for node in nodes}
    for first, second in joined:
        parent[root(parent, first)] = root(parent, second)
    return {node: root(parent, node) for node in nodes}


def network(bench, raw, found, vdd):
    """(elements, known group voltages, group of each port) of a state, or a str saying why it is out of scope.

    ON devices are shorts; OFF devices become the model's elements between the merged groups.
    """
    def voltage(node):
        name = bench.node(node) if node in bench.sub.ports else f"x{bench.uid}.{node}"
        value = raw.get(name.lower())
        if value is None:
            raise ErleakError(f"{bench.label}: no voltage {name.lower()} in the stored state")
        return value

    devices = netlist.devices(bench.sub)
    nodes = {node for device in devices for node in (device[1], device[3])} | set(bench.sub.ports)
    on, off = [], []
    for name, drain, gate, source, bulk, model, values in devices:
        level = voltage(gate) / vdd
        if RAIL_SHARE < level < 1 - RAIL_SHARE:
            return f"the gate of {name} is at {voltage(gate):.3g} V, neither on nor off"
        nfet = deck.polarity(model) == "n"
        (on if (level > 0.5) == nfet else off).append((name, drain, gate, source, bulk, model, values))
    group = _groups(nodes, [(device[1], device[3]) for device in on])

    known = {}
    for port in bench.sub.ports:
        known.setdefault(group[port], voltage(port))
    elements = []
    for name, drain, gate, source, bulk, model, values in off:
        if group[drain] == group[source]:
            continue
        uid = deck.sweep_uid(bench.sub.library, model, values)
        fit = found.get(uid)
        if fit is None:
            raise ErleakError(f"{bench.label}: device {name} has no sweep {uid}")
        if isinstance(fit, stack_model.OutOfScope):
            return f"device {name} ({uid}) is outside the model's scope at this corner"
        elements.append(stack_model.Element(name, deck.polarity(model), fit.parameters, voltage(gate),
                                            voltage(bulk), (group[drain], group[source])))
    return elements, known, {port: group[port] for port in bench.sub.ports}


def _into(group, elements, currents):
    """Current into a group through the elements that touch it."""
    total = 0.0
    for element in elements:
        if element.ends[1] == group:
            total += currents[element.name]
        elif element.ends[0] == group:
            total -= currents[element.name]
    return total


def gate_currents(bench, raw):
    """(delivered, sunk) in A: the gate current that flows in through the inputs at VDD and out through those at 0.

    A source's branch current runs into its positive node, so an input that delivers current reads negative.
    """
    delivered = sunk = 0.0
    for pin in bench.sub.inputs:
        value = -raw[f"{bench.source(pin)}#branch".lower()]
        if value > 0:
            delivered += value
        else:
            sunk -= value
    return delivered, sunk


def predict(bench, state, when, raw, found, vdd, temp):
    """The model's channel current of one state against the measured one, the smaller rail current.

    Where the kit models gate current, each rail current is taken less the gate current that the
    inputs exchange on its side, so that only the current between the rails is compared.
    """
    library = bench.sub.library
    power, ground = library.pin_of("primary_power"), library.pin_of("primary_ground")
    wells = [pin for pin in (library.pin_of("nwell"), library.pin_of("pwell")) if pin]
    current = {port: abs(raw[f"{bench.source(port)}#branch".lower()]) for port in (power, ground, *wells)}
    delivered, sunk = gate_currents(bench, raw) if library.kit.gate_current else (0.0, 0.0)
    measured = min(current[power] - sunk, current[ground] - delivered)
    bulk = sum(current[pin] for pin in wells)
    gate = delivered + sunk
    result = dict(cell=bench.sub.cell, state=state, when=when, measured=measured, bulk=bulk, gate=gate)
    if gate and measured <= 0:
        return Prediction(**result, predicted=None, depth=None, scope="the inputs' gate current carries the whole rail current")
    if bulk > measured:
        return Prediction(**result, predicted=None, depth=None, scope="bulk current exceeds the channel current")
    built = network(bench, raw, found, vdd)
    if isinstance(built, str):
        return Prediction(**result, predicted=None, depth=None, scope=built)
    elements, known, ports = built
    _, currents = stack_model.solve(elements, known, stack_model.thermal_voltage(temp))

    ground, power, output = ports[ground], ports[power], ports[bench.sub.output]
    into_ground = _into(ground, elements, currents)
    out_of_power = -_into(power, elements, currents)
    level = raw[bench.node(bench.sub.output).lower()] / vdd
    if level >= 1 - RAIL_SHARE:
        predicted, depth = into_ground, stack_model.depth(elements, {output}, {ground})
    elif level <= RAIL_SHARE:
        predicted, depth = out_of_power, stack_model.depth(elements, {power}, {output})
    elif into_ground <= out_of_power:
        predicted, depth = into_ground, stack_model.depth(elements, {output}, {ground})
    else:
        predicted, depth = out_of_power, stack_model.depth(elements, {power}, {output})
    if depth is None:
        return Prediction(**result, predicted=None, depth=None, scope="no path of off devices carries the current")
    return Prediction(**result, predicted=predicted, depth=depth, scope="in")


def predictions(library, cells, corner, build=cache.BUILD):
    """Every logic and float state of the cells at one corner, with the fits it used."""
    found = fits(library, cells, corner, build)
    rows = []
    table = tables.results(library, cells, corner, build)
    measured = {(row.bench, row.state): row for row in table.itertuples()}
    for bench, state, stored in cache.cached(STATE_KIND, library, cells, corner, build, None):
        row = measured.get((bench.uid, state))
        if bench.diagnostic or row is None:
            continue
        item = predict(bench, state, row.when, stored["raw"], found, corner.vdd, corner.temp)
        rows.append(dataclasses.replace(item, input_share=row.p_inputs / row.p_total))
    return rows, found


# REPORT TABLES

def state_table(found):
    """found: {(library, corner): [Prediction]}; one row per state."""
    return pd.DataFrame([{"library": library, "corner": corner, **dataclasses.asdict(item), "error": item.error}
                         for (library, corner), items in found.items() for item in items])


def by_depth(states):
    """Count, median and worst error per library, corner and depth, with the state that is worst."""
    records = []
    inside = states[states.scope == "in"]
    for (library, corner, depth), group in inside.groupby(["library", "corner", "depth"], sort=True):
        worst = group.loc[group.error.idxmax()]
        records.append({"library": library, "corner": corner, "depth": int(depth), "states": len(group),
                        "median_error": group.error.median(), "worst_error": worst.error,
                        "worst_state": f"{worst.cell} {worst.when}"})
    return pd.DataFrame(records, columns=["library", "corner", "depth", "states", "median_error", "worst_error",
                                          "worst_state"])


def cell_medians(states):
    inside = states[states.scope == "in"]
    return {(row.library, row.cell, row.corner): row.error
            for row in inside.groupby(["library", "cell", "corner"], sort=False).error.median().reset_index().itertuples()}


def parameter_table(found):
    """found: {(library, corner): {uid: Fit or OutOfScope}}; one row per device and corner."""
    records = []
    for (library, corner), fitted in found.items():
        for uid, fit in sorted(fitted.items()):
            if isinstance(fit, stack_model.OutOfScope):
                records.append({"library": library, "corner": corner, "device": uid, "scope": "out",
                                "points": fit.points, "kept": fit.kept, "channel_over_bulk": fit.channel_over_bulk,
                                "limit": fit.limit})
            else:
                records.append({"library": library, "corner": corner, "device": uid, "scope": "in",
                                "points": fit.points, "kept": fit.kept, "vds_kept": fit.vds_kept,
                                "log_i0": fit.parameters.log_i0, "n": fit.parameters.n, "eta": fit.parameters.eta,
                                "gamma": fit.parameters.gamma, "rms_log": fit.rms})
    return pd.DataFrame(records, columns=["library", "corner", "device", "scope", "points", "kept", "channel_over_bulk",
                                          "limit", "vds_kept", "log_i0", "n", "eta", "gamma", "rms_log"])


def follows(order, groups):
    """Whether a measured order (least first) puts the document's least state first and keeps its groups in turn."""
    if order[0] not in groups[0]:
        return False, False
    rank = {state: index for index, group in enumerate(groups) for state in group}
    ranks = [rank[state] for state in order if state in rank]
    return True, len(groups) > 1 and ranks == sorted(ranks)


def order_table(tables):
    """nand3_1 and nor3_2 of hd: measured states from least to greatest total leakage, next to the paper's groups."""
    lines = []
    for cell, groups in PAPER_ORDER.items():
        paper = " < ".join("{" + ", ".join(group) + "}" for group in groups) + (" least" if len(groups) == 1 else "")
        for (library, corner), table in tables.items():
            rows = table[(table.bench == f"{kit.SHORT[library]}_{cell}") & (library == "sky130_fd_sc_hd")]
            if not rows.empty:
                order = list(rows.sort_values("p_total").state)
                lines.append((cell, corner, order, paper, *follows(order, groups)))
    return lines


# PENDING ROWS

def pending_key(library, cell, corner):
    return f"erleak:stack_model:{library}/{cell}/{corner}"


def pending_problems(medians, rows, scope=None):
    """The disagreements between the cells that miss LIMIT and the rows of signoff/pending.

    scope holds the (library, cell, corner) keys that a subset run measured; a row outside it is
    left for the full run, which passes no scope and so holds every row to its cell.
    """
    found = []
    if scope is not None:
        keys = {pending_key(*key) for key in scope}
        rows = {key: reason for key, reason in rows.items() if key in keys}
    missed = {pending_key(*key): median for key, median in medians.items() if median > LIMIT}
    for key, median in missed.items():
        if key not in rows:
            found.append(f"{key} misses with a median error of {median:.1%}, and signoff/pending has no row for it")
        elif f"{median:.1%}" not in rows[key]:
            found.append(f"the row {key} must give the measured median {median:.1%}")
    for key in rows:
        if key.startswith("erleak:stack_model:") and key not in missed:
            found.append(f"signoff/pending holds {key}, but that cell is within {LIMIT:.0%} or was not run")
    return found


def check_pending(medians, path=configs.PENDING, scope=None):
    return pending_problems(medians, configs.pending_rows(path), scope)


def _percent(value):
    return "" if value is None or pd.isna(value) else f"{value:.1%}"


def _outside(item):
    return f"{item.device} ({item.channel_over_bulk:.2g}{', gate' if item.limit == 'gate' else ''})"


def gate_section(states, parameters, vdd):
    """The lines on gate current, for the libraries whose kit models it; none where the run holds no such library.
    vdd holds the VDD of each corner by name."""
    modelled = [library for library in dict.fromkeys(states.library) if kit.library(library).kit.gate_current]
    if not modelled:
        return []
    lines = ["", "## Gate current", "",
             "SG13G2's PSP models carry gate current, which the closed-form model does not describe. In the sweeps "
             "the current of the gate source is taken out of the drain current with the bulk current, and a point is "
             "kept only where the channel carries ten times their sum. In the states each rail current is taken less "
             "the gate current that the inputs exchange on its side (in through the inputs at VDD towards VSS, out "
             "through the inputs at 0 from VDD), after which both rails carry the same current. The cells have no bulk "
             "pins, so the junction current of their drawn diffusions stays in the measured figure.", "",
             "The fits in scope:", "",
             "| Library | Corner | Device | Points kept | Largest kept Vds (V) | VDD (V) | n | eta | gamma | RMS of ln I |",
             "|---|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    fitted = parameters[parameters.library.isin(modelled) & (parameters.scope == "in")]
    fitted = fitted.assign(vdd=[vdd[name] for name in fitted.corner])
    for row in fitted.itertuples():
        lines.append(f"| {row.library} | {row.corner} | {row.device} | {row.kept} of {row.points} | {row.vds_kept:.3g} | "
                     f"{row.vdd:g} | {row.n:.3f} | {row.eta:.3f} | {row.gamma:.3f} | {row.rms_log:.3f} |")
    if fitted.empty:
        lines.append("| none | | | | | | | | | |")
    short = fitted[fitted.vds_kept < fitted.vdd * (1 - 1e-9)]
    if len(short):
        corners = ", ".join(dict.fromkeys(short.corner))
        lines += ["", f"At {corners} the ten-times rule drops every point of some fitted devices at Vds = VDD, where "
                  "the gate current is largest, so a single off device across the rails is predicted there by "
                  "extrapolation in Vds."]

    found = states[states.library.isin(modelled)].copy()
    found["over"] = found.gate > found.measured
    lines += ["", "The inputs' part of each state, over every logic and float state, and the error of the predicted "
              "states with more gate current than channel current beside the rest:", "",
              "| Library | Corner | States | Median input share of power | Largest input share of power | "
              "States with gate over channel current | Predicted among them | Their median error | Median error of the rest |",
              "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    for (library, corner), group in found.groupby(["library", "corner"], sort=True):
        inside = group[group.scope == "in"]
        over, rest = inside[inside.over], inside[~inside.over]
        lines.append(f"| {library} | {corner} | {len(group)} | {group.input_share.median():.1%} | {group.input_share.max():.1%} | "
                     f"{int(group.over.sum())} | {len(over)} | {_percent(over.error.median() if len(over) else None)} | "
                     f"{_percent(rest.error.median() if len(rest) else None)} |")
    worst = found[(found.scope == "in") & found.over]
    if len(worst):
        row = worst.loc[worst.error.idxmax()]
        lines += ["", f"The worst of these states is {row.cell} {row.when} at {row.corner} ({row.error:.1%}). Where an "
                  "input at VDD turns on a device between two off devices (nand3_1 with B high and A and C low), its "
                  "gate current enters the inner node of the off network, which the model's series chain, one current "
                  "through every device, cannot describe. An input at 0 delivers no power while it takes gate current "
                  "out of the cell, so the input share of power understates the gate current."]
    return lines


def markdown(states, depths, parameters, medians, run, tables, vdd):
    lines = ["# Stack model", "",
             "The closed-form subthreshold model of \"Leakage Power Estimation and Minimization in VLSI Circuits\", "
             "section 2, is fitted to single-device sweeps at each cell's own device sizes and then predicts every "
             "logic and float state of the six cells. Every cell state is left out of the fit, which uses single "
             f"devices only. Figures from run {run}.", "",
             "The fit is least squares on the log of the channel current, the drain current less the bulk "
             "current (and less the gate current where the kit models it), over Vgs from -0.3 V to 0, Vds from 3 vT "
             "to VDD and Vsb from 0 to VDD/2. Points under 3 vT of Vds or where the channel carries less than ten "
             "times the bulk and gate current are dropped, and a device left with fewer than three Vgs, two Vds or two "
             "Vsb values is outside the model's scope at that corner. "
             "A state is predicted by solving the network of its off devices for its inner node voltages by KCL "
             "(equal current in a series chain, as sections 2.2 to 2.4 split Vds; parallel paths add), with the "
             "on devices as shorts and the measured output voltage. The measured figure is the off network's channel "
             "current, the smaller of the two rail currents (|I(VPWR)| and |I(VGND)| in sky130, |I(VDD)| and |I(VSS)| "
             "in SG13G2). The depth is the least count of off devices on a path that carries it.", "",
             "## Error by stack depth", "",
             "| Library | Corner | Depth | States | Median error | Worst error | Worst state |",
             "|---|---|---:|---:|---:|---:|---|"]
    lines += [f"| {row.library} | {row.corner} | {row.depth} | {row.states} | {_percent(row.median_error)} | "
              f"{_percent(row.worst_error)} | {row.worst_state} |" for row in depths.itertuples()]

    scope = states.groupby(["library", "corner"]).apply(
        lambda group: pd.Series({"states": len(group), "in": int((group.scope == "in").sum())}), include_groups=False)
    lines += ["", "## Scope", "",
              "| Library | Corner | States | Predicted | Devices in scope | Devices out of scope (largest channel/bulk) |",
              "|---|---|---:|---:|---|---|"]
    for (library, corner), row in scope.iterrows():
        devices = parameters[(parameters.library == library) & (parameters.corner == corner)]
        inside = devices[devices.scope == "in"]
        outside = devices[devices.scope == "out"]
        lines.append(f"| {library} | {corner} | {row['states']} | {row['in']} | {len(inside)} of {len(devices)} | "
                     + (", ".join(_outside(item) for item in outside.itertuples()) or "none") + " |")
    if (parameters.limit == "gate").any():
        lines += ["", "Where the kit models gate current, the ratio is taken over the bulk and gate current together, "
                  "and \"gate\" marks a device where the gate current exceeds the bulk current at most of the dropped points."]
    reasons = states[states.scope != "in"].groupby(["library", "corner", "scope"]).size().reset_index(name="states")
    lines += ["", "Why states were not predicted, by library and corner:", "",
              "| Library | Corner | Reason | States |", "|---|---|---|---:|"]
    lines += [f"| {row.library} | {row.corner} | {row.scope} | {row.states} |" for row in reasons.itertuples()]
    bulky = states[states.scope == "bulk current exceeds the channel current"]
    if len(bulky):
        share = (bulky.bulk / (bulky.bulk + bulky.measured))
        lines += ["", f"In the {len(bulky)} states whose bulk current exceeds the channel current, the bulk share of "
                  f"their current lies between {share.min():.0%} and {share.max():.0%} (median {share.median():.0%}). "
                  "The model knows only subthreshold channel current, so these are reported, not fitted."]

    lines += gate_section(states, parameters, vdd)

    missed = {key: median for key, median in medians.items() if median > LIMIT}
    lines += ["", "## Cells", "",
              f"A cell whose median error over its predicted states exceeds {LIMIT:.0%} at a corner stands in "
              "signoff/pending as erleak:stack_model:<library>/<cell>/<corner>. That is a listed miss of a comparison; "
              "the model gates nothing.", "",
              "| Library | Cell | Corner | Median error |", "|---|---|---|---:|"]
    lines += [f"| {library} | {cell} | {corner} | {median:.1%} |" for (library, cell, corner), median in sorted(medians.items())]
    lines += ["", f"{len(missed)} of {len(medians)} cell corners exceed {LIMIT:.0%}." if medians else "No cell was predicted."]

    orders = order_table(tables)
    document = ("Section 3 of the document (Figures 2 to 5) orders the 3-input NAND by the count of off nfets, from "
                "{000} (least) to {111} (greatest), and gives {111} as the least state of the 3-input NOR.")
    lines += ["", "## State order", ""]
    if not orders:
        lines.append(f"{document} The run holds neither nand3_1 nor nor3_2 of hd, so no measured order is compared.")
        return "\n".join(lines) + "\n"
    lines += [f"{document} The measured hd order, by total leakage:", "",
              "| Cell | Corner | Measured, least first | Document | Least agrees | Groups in turn |", "|---|---|---|---|---|---|"]
    lines += [f"| {cell} | {corner} | {' < '.join(order)} | {paper} | {'yes' if least else 'no'} | "
              f"{'yes' if grouped else ('no' if cell == 'nand3_1' else '')} |" for cell, corner, order, paper, least, grouped in orders]
    disagree = [f"{cell} at {corner}" for cell, corner, _, _, least, _ in orders if not least]
    lines += ["", ("The least state differs from the document's for " + ", ".join(disagree) + ". " if disagree else
                   "The least state agrees with the document's everywhere. ")
              + "The document's model has subthreshold channel current only. Where a state is bulk-carried (GIDL into "
              "VPB, or the junction floor of the plain netlist, as at tt_025C_1v80 and ss_n40C_1v44 in the scope table "
              "above), its place in the order follows those currents instead; and within a group of equal off count "
              "the off device's place in the stack moves its figure through body effect and DIBL, which the "
              "document's grouping leaves out."]
    return "\n".join(lines) + "\n"


def write(build, libraries, cells, corners, run, folder, pending=configs.PENDING):
    """stack_model.md and stack_model.csv in folder; the paths written, after checking the pending rows."""
    folder = Path(folder)
    found, fitted, measured = {}, {}, {}
    resolved = kit.pairs(libraries, corners)
    pairs = [(str(library), corner.name) for library, corner in resolved]
    for library, corner in resolved:
        mine = kit.cells_of(cells, library)
        key = (str(library), corner.name)
        found[key], fitted[key] = predictions(library, mine, corner, build)
        measured[key] = tables.results(library, mine, corner, build)
    vdd = {corner.name: corner.vdd for _, corner in resolved}
    states = state_table(found)
    depths = by_depth(states)
    parameters = parameter_table(fitted)
    medians = cell_medians(states)
    folder.mkdir(parents=True, exist_ok=True)
    parameters.to_csv(folder / "stack_model.csv", index=False, float_format="%.6g")
    (folder / "stack_model.md").write_text(markdown(states, depths, parameters, medians, run, measured, vdd))
    full = (all({found.kit_cell(cell) for cell in kit.CELLS} <= set(kit.cells_of(cells, found)) for found in kit.LIBRARIES)
            and set(kit.LIBRARIES) <= set(libraries)
            and all(set(library.kit.corners) <= {corner.name for corner in corners} for library in kit.LIBRARIES))
    scope = None if full else {(library, cell, corner) for library, corner in pairs for cell in kit.cells_of(cells, library)}
    problems = check_pending(medians, pending, scope)
    if problems:
        raise ErleakError("the stack model's misses disagree with signoff/pending:\n  " + "\n  ".join(problems))
    return [folder / "stack_model.csv", folder / "stack_model.md"]
