"""Why the kit gate misses, from erleak's own runs: output level, carrier, temperature, netlist view, junction floor."""

import numpy as np
import pandas as pd
from scipy import stats

from ..measure import floor
from .. import kit, liberty
from . import reference

HD = "sky130_fd_sc_hd"
LEVELS = {0: "output low", 1: "output high", None: "float"}
OFF_NETWORK = {"output low": "pfet network off", "output high": "nfet network off", "float": "both networks off"}

# Shipped corners that show GIDL in off pfet stacks, against which the tt table is read
GIDL_CORNERS = ("ss_n40C_1v44", "ff_n40C_1v95")


def _level(voltage, vdd):
    return LEVELS[liberty.logic_level(voltage, vdd)]


def off_network(voltage, vdd):
    """The network that an output at voltage leaves off: pfet, nfet or both (float)."""
    return OFF_NETWORK[_level(voltage, vdd)]


def carriers(table, vdd):
    """channel or bulk for each row: the channel current of the off network is the smaller rail current,
    because junction and GIDL current enter or leave by VPB and VNB and bypass one rail."""
    channel = np.minimum((table.p_vpwr / vdd).abs(), table.i_vgnd.abs())
    bulk = (table.p_vpb / vdd).abs() + table.i_vnb.abs()
    return np.where(channel >= bulk, "channel", "bulk")


def population(gate):
    """The gate's states of the specification's six cells, over which its median is taken."""
    return gate.states[gate.states.cell.isin(reference.specification_cells(gate.library))]


def compared(gate, table):
    """The gate's population with erleak's measured row: output level, carrier and the ratio erleak/kit."""
    vdd = gate.conditions.vdd
    rows = table[table.klass.isin(reference.COMPARED)].drop(columns=["when"])
    merged = population(gate).merge(rows, on=["cell", "state"], how="left", validate="one_to_one")
    if merged.p_total.isna().any():
        raise ValueError(f"{gate.library} {gate.corner}: a compared state has no measured row")
    merged["ratio"] = merged.p_erleak / merged.p_kit
    merged["level"] = [_level(voltage, vdd) for voltage in merged.v_out]
    merged["carrier"] = carriers(merged, vdd)
    return merged


# OUTPUT LEVEL AND RANK

def by_level(gates, tables):
    """Per compared library and corner and output level: the count and the median, least and greatest ratio."""
    records = []
    for gate in gates:
        if gate.states.empty:
            continue
        rows = compared(gate, tables[(gate.library, gate.corner)])
        rank = stats.spearmanr(rows.p_erleak, rows.p_kit).statistic
        for level, group in rows.groupby("level", sort=True):
            records.append({"library": gate.library, "corner": gate.corner, "level": level,
                            "off": OFF_NETWORK[level], "states": len(group), "median_ratio": group.ratio.median(),
                            "least_ratio": group.ratio.min(), "greatest_ratio": group.ratio.max(), "rank_correlation": rank})
    return pd.DataFrame(records)


def temperature_rise(gates, tables, library=HD, cold="tt_025C_1v80", hot="tt_100C_1v80"):
    """Median over the states of hot over cold, for the kit's tables and for erleak; None where a side is missing."""
    found = {gate.corner: gate for gate in gates if gate.library == library and not gate.states.empty}
    if cold not in found or hot not in found:
        return None
    both = population(found[cold]).merge(population(found[hot]), on=["cell", "state"], suffixes=("_cold", "_hot"))
    return {"states": len(both), "kit": float((both.p_kit_hot / both.p_kit_cold).median()),
            "erleak": float((both.p_erleak_hot / both.p_erleak_cold).median())}


# CARRIER

def by_carrier(gates, tables):
    records = []
    for gate in gates:
        if gate.states.empty:
            continue
        rows = compared(gate, tables[(gate.library, gate.corner)])
        for carrier, group in rows.groupby("carrier", sort=True):
            records.append({"library": gate.library, "corner": gate.corner, "carrier": carrier, "states": len(group),
                            "median_error": group.error.median(), "median_ratio": group.ratio.median()})
    return pd.DataFrame(records)


def bulk_states_across_corners(gates, tables, library=HD, corner="tt_025C_1v80", others=GIDL_CORNERS):
    """The bulk-carried states of one corner with the kit's value of the same state at the other corners."""
    gate = next((gate for gate in gates if gate.library == library and gate.corner == corner), None)
    if gate is None or gate.states.empty:
        return pd.DataFrame()
    rows = compared(gate, tables[(library, corner)])
    rows = rows[rows.carrier == "bulk"].copy()
    cells = list(dict.fromkeys(rows.cell))
    for other in others:
        shipped = reference.shipped_cells(library, other, cells)
        values = []
        for cell, group in rows.groupby("cell", sort=False):
            values += [(index, state.value) for index, state in zip(group.index, reference.match_states(shipped[cell], group))]
        rows[f"p_kit_{other}"] = pd.Series(dict(values))
    rows["vpb_share"] = rows.p_vpb / rows.p_total
    return rows


# NETLIST VIEW

def view_ratio(tables, corners):
    """hd's CDL view (sa, sb, sd kept) over its SPICE view, per corner and output level; corners holds the Corner
    of each key of tables."""
    records = []
    for (library, corner), table in tables.items():
        if library != HD:
            continue
        vdd = corners[(library, corner)].vdd

        # One-state cells (ties, decaps) are kept out, because this table splits states by the level their inputs set
        kit_view = table[table.klass.isin(reference.COMPARED) & (table.state != reference.ONE_STATE)]
        cdl = table[(table.klass == "view") & (table.state != reference.ONE_STATE)]
        both = kit_view.merge(cdl, on=["cell", "state"], suffixes=("", "_cdl"), validate="one_to_one")
        if len(both) != len(kit_view):
            raise ValueError(f"{library} {corner}: {len(kit_view) - len(both)} states have no CDL-view row")
        both["ratio"] = both.p_total_cdl / both.p_total
        both["level"] = [_level(voltage, vdd) for voltage in both.v_out]
        for level, group in both.groupby("level", sort=True):
            records.append({"corner": corner, "level": level, "off": OFF_NETWORK[level], "states": len(group),
                            "median_ratio": group.ratio.median(), "least_ratio": group.ratio.min(),
                            "greatest_ratio": group.ratio.max()})
    return pd.DataFrame(records)


# JUNCTION FLOOR

def floor_table(floors):
    """Per library, corner and model: the junction current with zero area and with the drawn area."""
    records = []
    for (library, corner), frame in floors.items():
        for model, group in frame.groupby("model", sort=True):
            zero, drawn = (group[group.drawn == flag].junction_current for flag in (False, True))
            if len(zero) != 1 or len(drawn) != 1:
                raise ValueError(f"{library} {corner} {model}: the floor needs one zero-area and one drawn device")
            records.append({"library": library, "corner": corner, "model": model.removeprefix("sky130_fd_pr__"),
                            "zero_area": zero.item(), "drawn_area": drawn.item()})
    return pd.DataFrame(records)


def flagged(tables):
    """The written states (logic and float) that read the junction floor, per library and corner."""
    records = []
    for (library, corner), table in tables.items():
        rows = table[table.klass.isin(reference.COMPARED)]
        if rows.floor_limited.isna().any():
            raise ValueError(f"{library} {corner}: a state has no floor flag")
        limited = rows[rows.floor_limited.astype(bool)]
        six = rows.cell.isin(reference.specification_cells(library))
        records.append({"library": library, "corner": corner, "states": len(rows), "flagged": len(limited),
                        "six_cells": f"{int((six & rows.floor_limited.astype(bool)).sum())} of {int(six.sum())}",
                        "which": "; ".join(" ".join([cell, *group.state]).strip() for cell, group in limited.groupby("cell", sort=False))})
    return pd.DataFrame(records)


# REPORT

def _ratio(value):
    return f"{value:.3g}"


def markdown(gates, tables, floors, run):
    levels = by_level(gates, tables)
    lines = ["", "## Why the gate misses", "",
             f"Every figure in this part comes from run {run}, with the kit's shipped Liberty read in place, over "
             "the states of the specification's six cells that the gate's median covers. A ratio is erleak over "
             "the kit for the same state.", "",
             "### Output level and rank", "",
             "The states are split by the measured output: output high means the nfet network is off, output low "
             "the pfet network, and float is einvp_1 with TE low. The rank correlation is Spearman's, over every "
             "compared state of the library and corner.", "",
             "| Library | Corner | Off network | States | Median ratio | Least | Greatest | Rank correlation |",
             "|---|---|---|---:|---:|---:|---:|---:|"]
    lines += [f"| {row.library} | {row.corner} | {row.off} | {row.states} | {_ratio(row.median_ratio)} | "
              f"{_ratio(row.least_ratio)} | {_ratio(row.greatest_ratio)} | {row.rank_correlation:.2f} |" for row in levels.itertuples()]
    rise = temperature_rise(gates, tables)
    if rise:
        lines += ["", f"From tt_025C_1v80 to tt_100C_1v80 the kit's hd table rises {rise['kit']:.0f} times (median over "
                  f"{rise['states']} states) and erleak {rise['erleak']:.1f} times."]
    for gate in gates:
        if gate.conditions.temp >= 100 and not gate.states.empty:
            states = population(gate)
            ratios = states.p_erleak / states.p_kit
            rank = stats.spearmanr(states.p_erleak, states.p_kit).statistic
            lines += ["", f"{gate.library} {gate.corner}: every compared state lies between {_ratio(ratios.min())} and "
                      f"{_ratio(ratios.max())} times the kit's value (1/{_ratio(1 / ratios.min())} to "
                      f"1/{_ratio(1 / ratios.max())}), with a rank correlation of {rank:.2f}."]

    carriers_table = by_carrier(gates, tables)
    lines += ["", "### Carrier", "",
              "A state is channel-carried where the smaller of |I(VPWR)| and |I(VGND)| (the off network's channel "
              "current) is at least |I(VPB)| + |I(VNB)| (junction and GIDL current, which leave by the wells), and "
              "bulk-carried otherwise.", "",
              "| Library | Corner | Carrier | States | Median error | Median ratio |", "|---|---|---|---:|---:|---:|"]
    lines += [f"| {row.library} | {row.corner} | {row.carrier} | {row.states} | {row.median_error:.1%} | "
              f"{_ratio(row.median_ratio)} |" for row in carriers_table.itertuples()]
    bulk = bulk_states_across_corners(gates, tables)
    if not bulk.empty:
        columns = [f"p_kit_{corner}" for corner in GIDL_CORNERS]
        below = bulk[bulk.p_kit < bulk[columns[0]]]
        lines += ["", "The bulk-carried hd states at tt_025C_1v80, with the kit's value of the same state at two of its "
                  "cold corners. The VPB share is the part of erleak's figure delivered by VPB, which is GIDL of the "
                  "off pfets; a floor state reads the junction floor below.", "",
                  "| Cell | when | erleak (pW) | VPB share | Floor | Kit tt_025C_1v80 (pW) | "
                  + " | ".join(f"Kit {corner} (pW)" for corner in GIDL_CORNERS) + " |",
                  "|---|---|---:|---:|---|---:|" + "---:|" * len(columns)]
        lines += [f"| {row.cell} | {row.when} | {row.p_erleak / 1e-12:.4g} | {max(row.vpb_share, 0):.0%} | "
                  f"{'floor' if row.floor_limited else ''} | {row.p_kit / 1e-12:.4g} | "
                  + " | ".join(f"{getattr(row, column) / 1e-12:.4g}" for column in columns) + " |" for row in bulk.itertuples()]
        cold = tables.get((HD, GIDL_CORNERS[0]))
        if len(below) and cold is not None:
            cold = cold[cold.klass.isin(reference.COMPARED)].set_index(["cell", "state"]).p_total
            lines += ["", f"In {len(below)} of these states the kit's tt_025C_1v80 value lies below its own "
                      f"{GIDL_CORNERS[0]} value (erleak's figures beside them): "
                      + ", ".join(f"{row.cell} {row.when} (kit {row.p_kit / 1e-12:.3g} against "
                                  f"{getattr(row, columns[0]) / 1e-12:.3g} pW, erleak {row.p_erleak / 1e-12:.3g} against "
                                  f"{cold[(row.cell, row.state)] / 1e-12:.3g} pW)" for row in below.itertuples())
                      + ". erleak reads these states as GIDL into VPB, so the kit's tt table appears to leave out the "
                      "GIDL of these off pfet stacks."]

    views = view_ratio(tables, {(gate.library, gate.corner): gate.conditions for gate in gates})
    lines += ["", "### Netlist view", "",
              "hd is characterised from the kit's SPICE netlist, which has no sa, sb and sd, because the sign-off "
              "command simulates that view. The same cells were also run from the kit's hd CDL with those parameters "
              "kept, as a diagnostic that is never written. The ratio is the CDL view over the SPICE view.", "",
              "| Corner | Off network | States | Median ratio | Least | Greatest |", "|---|---|---:|---:|---:|---:|"]
    lines += [f"| {row.corner} | {row.off} | {row.states} | {_ratio(row.median_ratio)} | {_ratio(row.least_ratio)} | "
              f"{_ratio(row.greatest_ratio)} |" for row in views.itertuples()]

    junctions = floor_table(floors)
    limited = flagged(tables)
    lines += ["", "### Junction floor", "",
              "The kit's netlists carry no junction areas. A single 1 um wide device of each model, with drain, gate "
              "and source at one rail and the bulk at the other, gives the current of one reverse-biased junction "
              "with zero area and with the area and perimeter of a diffusion of the CDL's most common sa (w by sa, "
              "and w plus twice sa).", "",
              "| Library | Corner | Model | Zero area (A) | Drawn area (A) |", "|---|---|---|---:|---:|"]
    lines += [f"| {row.library} | {row.corner} | {row.model} | {row.zero_area:.3g} | {row.drawn_area:.3g} |"
              for row in junctions.itertuples()]
    lines += ["", f"A state is flagged when its leakage is at most {floor.FLOOR_RATIO:g} times the floor power of its "
              "reverse-biased zero-area junctions (each junction's floor current, times its multiplier, times "
              "1 - exp(-V/vT) for its reverse bias V, times VDD). A flagged state is still written; it measures the "
              "netlist's floor, not its devices. The column floor_limited of the results tables carries the flag.", "",
              "| Library | Corner | Flagged | Of | Of the six cells | States (cell and input bits) |",
              "|---|---|---:|---:|---:|---|"]
    lines += [f"| {row.library} | {row.corner} | {row.flagged} | {row.states} | {row.six_cells} | {row.which or 'none'} |"
              for row in limited.itertuples()]
    return "\n".join(lines) + "\n"
