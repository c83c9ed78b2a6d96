"""Best and worst leakage state of each cell three ways: exhaustive, the integer programme and the two-state heuristic."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pandas as pd
from scipy import optimize

from .. import kit
from ..errors import ErleakError
from ..liberty import reference
from ..measure import tables
from ..measure.states import KIND as STATE_KIND
from ..sim import cache, deck, netlist
from . import stacks

TIE_SHARE = 0.005           # of the extreme state
TIE_CURRENT = 1e-17         # A, times VDD
SOLVER_TOLERANCE = 1e-9     # on E over the largest state
SOLVER_SCALE = 1e4          # HiGHS's absolute feasibility tolerance of 1e-6 is then 1e-10 of the largest state
PARTS = ("p_vpwr", "p_vpb", "p_inputs")


@dataclasses.dataclass(frozen=True)
class Pick:
    state: str
    value: float
    tied: tuple         # the other states within the band, lowest index first


def band(extreme, vdd):
    """States within this of the extreme are tied; near-equal states are otherwise ranked by solver noise."""
    return max(TIE_SHARE * abs(extreme), TIE_CURRENT * vdd)


def _candidates(states, values, where):
    values = np.asarray(values, dtype=float)
    if len(states) == 0:
        raise ErleakError(f"{where}: no states to search")
    if len(states) != len(values):
        raise ErleakError(f"{where}: {len(states)} states and {len(values)} values")
    bad = [state for state, value in zip(states, values) if not math.isfinite(value)]
    if bad:
        raise ErleakError(f"{where}: state {', '.join(bad)} has no finite leakage")
    return list(states), values


def _settle(states, values, chosen, vdd):
    """The lowest-index state within the band of the chosen one, and the others tied with it."""
    tied = [index for index, value in enumerate(values) if abs(value - values[chosen]) <= band(values[chosen], vdd)]
    first = min(tied, key=lambda index: states[index])
    return Pick(states[first], float(values[first]), tuple(states[index] for index in sorted(tied, key=lambda i: states[i])
                                                           if index != first))


def exhaustive(states, values, vdd, worst=False, where="cell"):
    states, values = _candidates(states, values, where)
    chosen = int(np.argmax(values) if worst else np.argmin(values))
    return _settle(states, values, chosen, vdd)


def integer_programme(states, values, vdd, worst=False, where="cell"):
    """The document's ILP with one binary per state; the worst state bounds E by the chosen value from above.

    Values are divided by the largest before solving, because HiGHS treats matrix entries below 1e-9
    as zero and leakage in watts lies at 1e-14 to 1e-9, and set on a scale of SOLVER_SCALE, because
    HiGHS accepts a constraint missed by 1e-6 and two states that close would return an E of neither.
    The MIP gap is closed for the same reason.
    """
    states, values = _candidates(states, values, where)
    scale = np.max(np.abs(values))
    if scale <= 0:
        raise ErleakError(f"{where}: every state has zero leakage")
    scaled = values / scale * SOLVER_SCALE
    count = len(states)

    # x_0 .. x_n-1, then E
    one = optimize.LinearConstraint(np.concatenate([np.ones(count), [0.0]]).reshape(1, -1), 1, 1)
    if worst:
        bound = optimize.LinearConstraint(np.concatenate([-scaled, [1.0]]).reshape(1, -1), -np.inf, 0)
        objective = np.concatenate([np.zeros(count), [-1.0]])
    else:
        bound = optimize.LinearConstraint(np.hstack([np.diag(scaled), -np.ones((count, 1))]), -np.inf, 0)
        objective = np.concatenate([np.zeros(count), [1.0]])
    result = optimize.milp(objective, constraints=[one, bound], integrality=np.concatenate([np.ones(count), [0]]),
                           bounds=optimize.Bounds(np.concatenate([np.zeros(count), [-SOLVER_SCALE]]),
                                                  np.concatenate([np.ones(count), [2 * SOLVER_SCALE]])),
                           options={"mip_rel_gap": 0})
    if result.status != 0:
        raise ErleakError(f"{where}: the integer programme ended with status {result.status} ({result.message})")
    chosen = int(np.argmax(result.x[:count]))
    if abs(result.x[-1] - scaled[chosen]) / SOLVER_SCALE > SOLVER_TOLERANCE or abs(result.x[chosen] - 1) > 1e-6:
        raise ErleakError(f"{where}: the integer programme returned E = {result.x[-1] / SOLVER_SCALE:.12g} of the "
                          f"largest state with state {states[chosen]} at {scaled[chosen] / SOLVER_SCALE:.12g}")
    return _settle(states, values, chosen, vdd)


def heuristic(states, values, vdd, worst=False, where="cell"):
    """Section 5 of the document: all inputs 0 against all inputs 1."""
    states, values = _candidates(states, values, where)
    zeros, ones = ("0" * len(states[0]), "1" * len(states[0]))
    if zeros not in states or ones not in states:
        raise ErleakError(f"{where}: the all-0 and all-1 states are not both measured")
    low, high = states.index(zeros), states.index(ones)
    pair = [low, high]
    chosen = max(pair, key=lambda index: values[index]) if worst else min(pair, key=lambda index: values[index])
    other = high if chosen == low else low
    if abs(values[other] - values[chosen]) <= band(values[chosen], vdd):
        chosen = low
    return Pick(states[chosen], float(values[chosen]), ())


# WHERE THE HEURISTIC DISAGREES

def off_devices(bench, raw, vdd):
    """Names of the devices that are off in a stored state, by the measured voltage of each gate."""
    found = []
    for name, _, gate, _, _, model, _ in netlist.devices(bench.sub):
        node = bench.node(gate) if gate in bench.sub.ports else f"x{bench.uid}.{gate}"
        level = raw[node.lower()] / vdd
        off = level < 0.5 if deck.polarity(model) == "n" else level > 0.5
        if off:
            found.append(name)
    return found


def cause(rows, first, second, bench=None, raws=None, vdd=None):
    """Which part carries the difference between two states, and the devices off in each."""
    a, b = rows.loc[first], rows.loc[second]
    differences = {part: a[part] - b[part] for part in PARTS}
    carrier = max(differences, key=lambda part: abs(differences[part]))
    text = f"{carrier} carries the difference ({differences[carrier] / 1e-12:+.3g} pW)"
    if bench is not None:
        text += "; off in " + "; off in ".join(
            f"{state}: {' '.join(off_devices(bench, raws[state], vdd)) or 'none'}" for state in (first, second))
    return text


# ONE LIBRARY AND CORNER

def search(library, cells, corner, build=cache.BUILD):
    """One row per cell with the picks of every method and the heuristic's disagreements."""
    table = tables.results(library, cells, corner, build)
    raws = {}
    for bench, state, stored in cache.cached(STATE_KIND, library, cells, corner, build, None):
        if not bench.diagnostic:
            raws.setdefault(bench.sub.cell, {})[state] = (bench, stored["raw"])
    predicted = {}
    rows_predicted, _ = stacks.predictions(library, cells, corner, build)
    for item in rows_predicted:
        predicted.setdefault(item.cell, {})[item.state] = item.predicted

    records = []
    for cell in cells:
        where = f"{kit.library(library).cell_name(cell)} at {corner.name}"
        rows = table[(table.cell == cell) & table.klass.isin(reference.COMPARED)].set_index("state")
        if rows.empty:
            raise ErleakError(f"{where}: the results table holds no state of the cell")
        states, values = list(rows.index), rows.p_total.to_numpy()
        input_state = rows.p_inputs.idxmax()
        record = {"library": library, "corner": corner.name, "cell": cell,
                  "floor_limited_best": int(rows.floor_limited.fillna(False).astype(bool).sum()),
                  "input_current": rows.p_inputs[input_state] / corner.vdd, "input_current_state": input_state}
        for sense, worst in (("best", False), ("worst", True)):
            picks = {"exhaustive": exhaustive(states, values, corner.vdd, worst, where),
                     "ilp": integer_programme(states, values, corner.vdd, worst, where),
                     "heuristic": heuristic(states, values, corner.vdd, worst, where)}
            for method, pick in picks.items():
                record[f"{sense}_{method}"] = pick.state
            record[f"{sense}_tied"] = " ".join(picks["exhaustive"].tied)
            record[f"{sense}_value"] = picks["exhaustive"].value
            record[f"{sense}_ilp_agrees"] = picks["ilp"].state == picks["exhaustive"].state
            heuristic_value = rows.p_total[picks["heuristic"].state]
            outside = abs(heuristic_value - picks["exhaustive"].value) > band(picks["exhaustive"].value, corner.vdd)
            record[f"{sense}_heuristic_agrees"] = not outside
            record[f"{sense}_cause"] = ""
            if outside:
                bench = raws[cell][picks["heuristic"].state][0]
                record[f"{sense}_cause"] = cause(rows, picks["heuristic"].state, picks["exhaustive"].state, bench,
                                                 {state: raw for state, (_, raw) in raws[cell].items()}, corner.vdd)
                record[f"{sense}_heuristic_value"] = heuristic_value
            model = predicted.get(cell, {})
            if model and all(value is not None for value in model.values()):
                ordered = sorted(model, key=lambda state: (model[state], state))
                record[f"{sense}_model"] = ordered[-1] if worst else ordered[0]
            else:
                record[f"{sense}_model"] = None
        if cell in PAPER and record["best_exhaustive"] != PAPER[cell][0]:
            record["paper_cause"] = cause(rows, PAPER[cell][0], record["best_exhaustive"])
        records.append(record)
    return pd.DataFrame(records)


# REPORT

PAPER = {"nand3_1": ("000", "111")}


def _blank(value):
    return "" if value is None or pd.isna(value) else value


def markdown(found, run):
    lines = ["# Best and worst state", "",
             "Each cell's least and greatest leakage state is found three ways on the measured table: exhaustive "
             "search, the integer programme of \"Leakage Power Estimation and Minimization in VLSI Circuits\" "
             "(section 4, solved with scipy.optimize.milp on values divided by the cell's largest state) and the "
             "two-state heuristic of section 5 (all inputs 0 against all inputs 1). States within "
             f"max({TIE_SHARE:.1%}, {TIE_CURRENT:g} A times VDD) of the extreme are tied, and the lowest state among "
             "them is taken. The stack model's column ranks the states by their predicted channel current, and is "
             "empty where the model does not predict every state of the cell at that corner. Figures from run "
             f"{run}.", "",
             "| Library | Corner | Cell | Best | ILP | Heuristic | Model | Worst | ILP | Heuristic | Model | Ties |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in found.itertuples():
        ties = "; ".join(f"{sense} with {getattr(row, f'{sense}_tied')}" for sense in ("best", "worst")
                         if getattr(row, f"{sense}_tied"))
        lines.append(f"| {row.library} | {row.corner} | {row.cell} | {row.best_exhaustive} | {row.best_ilp} | "
                     f"{row.best_heuristic} | {_blank(row.best_model)} | {row.worst_exhaustive} | {row.worst_ilp} | "
                     f"{row.worst_heuristic} | {_blank(row.worst_model)} | {ties} |")
    ilp = int((~found.best_ilp_agrees).sum() + (~found.worst_ilp_agrees).sum())
    lines += ["", f"The integer programme agrees with the exhaustive search in every pick but {ilp}." if ilp else
              "The integer programme agrees with the exhaustive search in every pick."]

    disagree = found[~found.best_heuristic_agrees | ~found.worst_heuristic_agrees]
    cells = disagree[["library", "cell"]].drop_duplicates()
    lines += ["", "## Where the heuristic disagrees", "",
              f"The heuristic's pick lies outside the band of the exhaustive one in {len(disagree)} of {len(found)} "
              f"cell corners ({len(cells)} of {len(found[['library', 'cell']].drop_duplicates())} cells at one corner "
              "or more):", "",
              "| Library | Corner | Cell | Sense | Heuristic (pW) | Exhaustive (pW) | Cause |", "|---|---|---|---|---|---|---|"]
    for row in disagree.itertuples():
        for sense in ("best", "worst"):
            if not getattr(row, f"{sense}_heuristic_agrees"):
                lines.append(f"| {row.library} | {row.corner} | {row.cell} | {sense} | "
                             f"{getattr(row, f'{sense}_heuristic')} ({getattr(row, f'{sense}_heuristic_value') / 1e-12:.4g}) | "
                             f"{getattr(row, f'{sense}_exhaustive')} ({getattr(row, f'{sense}_value') / 1e-12:.4g}) | "
                             f"{getattr(row, f'{sense}_cause')} |")

    lines += ["", "## Against the document", "",
              "Section 3 gives 000 as the 3-input NAND's best state and 111 as its worst.", "",
              "| Library | Corner | Best | Worst | Agrees |", "|---|---|---|---|---|"]
    for row in found[found.cell.isin(PAPER)].itertuples():
        best, worst = PAPER[row.cell]
        agrees = row.best_exhaustive == best and row.worst_exhaustive == worst
        lines.append(f"| {row.library} | {row.corner} | {row.best_exhaustive} | {row.worst_exhaustive} | "
                     f"{'yes' if agrees else 'no'} |")
    differs = found[(found.cell == "nand3_1") & (found.best_exhaustive != PAPER["nand3_1"][0])]
    for row in differs.itertuples():
        head = f"{row.library} at {row.corner}: {row.best_exhaustive} is least, " + (
            f"tied with {row.best_tied}; " if row.best_tied else "")
        if row.floor_limited_best:
            lines += ["", head + f"{row.floor_limited_best} of the cell's states below 3 times their junction floor, "
                      "so the order among them is the netlist's floor and not the subthreshold order that the document "
                      "ranks."]
        else:
            lines += ["", head + f"no state below its floor; against {PAPER[row.cell][0]}, {row.paper_cause}. The "
                      f"inputs at 1 draw up to {row.input_current:.3g} A (state {row.input_current_state}); an input "
                      "reaches only gates, so this is gate current, which the document's ranking by subthreshold "
                      "current leaves out."]
    return "\n".join(lines) + "\n"


def write(build, libraries, cells, corners, run, folder):
    folder = Path(folder)
    found = pd.concat([search(library, kit.cells_of(cells, library), corner, build)
                       for library, corner in kit.pairs(libraries, corners)], ignore_index=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "state_search.md").write_text(markdown(found, run))
    columns = [column for column in found.columns if not column.endswith("_value") or column in ("best_value", "worst_value")]
    found[columns].to_csv(folder / "state_search.csv", index=False, float_format="%.6g")
    return [folder / "state_search.md", folder / "state_search.csv"], found
