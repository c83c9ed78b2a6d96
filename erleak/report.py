"""Short committed reports: kit gate, hd/hdll ratio, einvp_1 float states, pin capacitance against the kit."""

from pathlib import Path

import pandas as pd

from . import kit, liberty
from .liberty import causes, reference
from .measure import capacitance, tables as measured

PARTS = ("p_vpwr", "p_vpb", "p_inputs")
HD, HDLL = kit.library("sky130_fd_sc_hd"), kit.library("sky130_fd_sc_hdll")
EXTREMES = 3                # largest and smallest ratios in the note


def ratios(tables, vdd):
    """hd/hdll ratio of every written state: tables is {(library, corner): results table}, vdd {corner: VDD}. off
    names the network that the hd state's output leaves off."""
    rows = []
    for corner in dict.fromkeys(corner for _, corner in tables):
        hd, hdll = (tables[(library, corner)] for library in (HD, HDLL))
        keys = ["cell", "state"]
        both = hd[hd.klass.isin(reference.COMPARED)].merge(
            hdll[hdll.klass.isin(reference.COMPARED)], on=keys, suffixes=("_hd", "_hdll"))
        for row in both.itertuples():
            differences = {part: getattr(row, f"{part}_hd") - getattr(row, f"{part}_hdll") for part in PARTS}
            carrier = max(differences, key=lambda part: abs(differences[part]))
            rows.append({"corner": corner, "cell": row.cell, "state": row.state, "when": row.when_hd,
                         "p_hd": row.p_total_hd, "p_hdll": row.p_total_hdll, "ratio": row.p_total_hd / row.p_total_hdll,
                         "carrier": carrier, "off": causes.off_network(row.v_out_hd, vdd[corner]),
                         **{f"{part}_hd": getattr(row, f"{part}_hd") for part in PARTS},
                         **{f"{part}_hdll": getattr(row, f"{part}_hdll") for part in PARTS}})
    return pd.DataFrame(rows)


def ratio_note(table, run):
    if len(table) > 2 * EXTREMES:
        extremes = pd.concat([table.nlargest(EXTREMES, "ratio"), table.nsmallest(EXTREMES, "ratio")])
        order = f"The first {EXTREMES} rows are the largest ratios, the last {EXTREMES} the smallest."
    else:
        extremes = table.sort_values("ratio", ascending=False, kind="stable")
        order = "The rows are every compared state, largest ratio first."
    lines = ["# hd/hdll leakage ratio", "",
             f"The ratio is the hd state's leakage over the same state of the hdll twin, per corner, from run {run}. "
             "The carrier is the source whose power differs most between the two cells "
             "(p_vpwr for the channel path from VPWR, p_vpb for the n-well junction and body current, p_inputs for the inputs). "
             "The full table is hd_hdll_ratio.csv.", "",
             "| Corner | Cell | when | hd (pW) | hdll (pW) | Ratio | Carrier | p_vpwr hd/hdll | p_vpb hd/hdll |",
             "|---|---|---|---:|---:|---:|---|---:|---:|"]
    for row in extremes.itertuples():
        lines.append(f"| {row.corner} | {row.cell} | {row.when} | {row.p_hd / 1e-12:.4g} | {row.p_hdll / 1e-12:.4g} | "
                     f"{row.ratio:.3g} | {row.carrier} | {_share(row.p_vpwr_hd, row.p_vpwr_hdll)} | "
                     f"{_share(row.p_vpb_hd, row.p_vpb_hdll)} |")
    largest, smallest = table.loc[table.ratio.idxmax()], table.loc[table.ratio.idxmin()]
    lines += ["", f"{order} The largest, {largest.cell} {largest.when} at {largest.corner}, is carried by "
              f"{largest.carrier}; the smallest, {smallest.cell} {smallest.when} at {smallest.corner}, by "
              f"{smallest.carrier}. "
              "The twins come from two netlist views: hd from the kit's SPICE netlist, which has no sa, sb and sd, "
              "and hdll from the kit's CDL, which keeps them, so each ratio holds that difference of view as well as "
              "the cells' own. The nfets of the specification's eight cells are drawn alike in both netlists (the "
              "same count, w and l), so in a state whose output is high, where the nfet network that drives it is "
              "off, the ratio is set by the views rather than by the cells" + _medians(table, "nfet network off")
              + ". In some of those states of mux2i_1, einvp_1 and buf_1 an inner stage holds its pfet network off, "
              "and the ratio lies away from that median. The kit gate report, \"Netlist view\", gives the factor of "
              "the view alone: the same hd cells run from the kit's CDL over its SPICE netlist, per corner and off "
              "network. Every hdll pfet of these cells is drawn at l = 0.18 um against 0.15 um in hd, a second cause "
              "beside the view where the output is low and the pfet network that drives it is off"
              + _medians(table, "pfet network off") + ". Where the smallest ratio lies below 1 in a series pfet "
              "stack, this note does not separate its cause further."]
    return "\n".join(lines) + "\n"


def _medians(table, off):
    """' (median over those states: x at corner, ...)' of the states whose output leaves off that network, or ''."""
    states = table[table.off == off]
    if not len(states):
        return ""
    return " (median over those states: " + ", ".join(
        f"{group.ratio.median():.3g} at {corner}" for corner, group in states.groupby("corner", sort=False)) + ")"


def _share(first, second):
    return f"{first / second:.3g}" if second else "inf"


def float_states(tables):
    """Every einvp_1 float state with its Z voltage and the held-Z diagnostics of the same vector."""
    rows = []
    for (library, corner), table in tables.items():
        cell = table[table.cell == kit.library(library).kit_cell("einvp_1")]
        for row in cell[cell.klass == "float"].itertuples():
            held = cell[(cell.klass == "held") & cell.state.str.startswith(row.state)]
            low, high = (held[held.state == row.state + level].p_total.item() for level in "01")
            rows.append({"library": library, "corner": corner, "state": row.state, "when": row.when, "v_z": row.v_out,
                         "p_float": row.p_total, "p_z_held_0": low, "p_z_held_1": high})
    return pd.DataFrame(rows)


def float_note(table, run):
    lines = ["# einvp_1 float states", "",
             "With TE low the driver is off and Z is left unconnected, so Z settles where the leakage currents of the "
             "off pull-up and pull-down stacks balance. These states are written to Liberty. The two diagnostic "
             "states hold Z at 0 V and at VDD through an outside source; their power includes that source's and they "
             f"are not written, because a leakage_power when cannot name an output. Figures from run {run}.", "",
             "| Library | Corner | when | V(Z) (V) | Float (pW) | Z held at 0 (pW) | Z held at VDD (pW) |",
             "|---|---|---|---:|---:|---:|---:|"]
    lines += [f"| {row.library} | {row.corner} | {row.when} | {row.v_z:.4g} | {row.p_float / 1e-12:.4g} | "
              f"{row.p_z_held_0 / 1e-12:.4g} | {row.p_z_held_1 / 1e-12:.4g} |" for row in table.itertuples()]
    return "\n".join(lines) + "\n"


def shipped_capacitance(library, corner, cells):
    """{(cell, pin): capacitance in F} of the kit's Liberty, or {} where the kit ships no such corner."""
    found = reference.shipped_groups(library, corner, cells)
    if found is None:
        return {}
    _, header, groups = found
    unit = liberty.unit_value(header["capacitive_load_unit"])
    return {(cell, str(pin.args[0]).strip('"')): float(pin["capacitance"]) * unit
            for cell, group in groups.items() for pin in group.get_groups("pin")
            if "capacitance" in [attribute.name for attribute in pin.attributes]}


def capacitance_table(build, libraries, cells, corners):
    rows = []
    for library, corner in kit.pairs(libraries, corners):
        mine = kit.cells_of(cells, library)
        pins = measured.capacitances(library, mine, corner, build)
        shipped = shipped_capacitance(library, corner.name, mine)
        for cell in mine:
            for pin, values in capacitance.largest(pins[pins.cell == cell].to_dict("records")).items():
                kit_value = shipped.get((cell, pin))
                rows.append({"library": library, "corner": corner.name, "cell": cell, "pin": pin,
                             "erleak": values["capacitance"], "kit": kit_value,
                             "error": None if kit_value is None else values["capacitance"] / kit_value - 1})
    return pd.DataFrame(rows)


def capacitance_note(table, run):
    compared = table.dropna(subset=["kit"])
    lines = ["# Pin capacitance against the kit", "",
             "erleak's pin capacitance is charge over swing: each ramp of a transient is integrated on its own, "
             "each charge is divided by VDD, and the larger over both ramps and every side state is written. The kit's "
             f"figure is the pin's capacitance attribute in the shipped Liberty of the same corner. Figures from run {run}; "
             "the full table is pin_capacitance.csv.", "",
             "| Library | Corner | Pins | Median error | Least | Greatest |", "|---|---|---:|---:|---:|---:|"]
    for (library, corner), group in compared.groupby(["library", "corner"], sort=False):
        lines.append(f"| {library} | {corner} | {len(group)} | {group.error.median():+.1%} | {group.error.min():+.1%} | "
                     f"{group.error.max():+.1%} |")
    missing = table[table.kit.isna()][["library", "corner"]].drop_duplicates()
    if len(missing):
        lines += ["", "Not compared, for want of a shipped figure: " +
                  ", ".join(f"{row.library} {row.corner}" for row in missing.itertuples()) + "."]
    return "\n".join(lines) + "\n"


def write(build, libraries, cells, corners, run, folder):
    """The reports of the libraries asked for: (paths written, what was not written and why)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written, skipped = [], []

    # KIT GATE AND ITS CAUSES
    pairs = sorted(kit.pairs(libraries, corners), key=lambda pair: kit.LIBRARIES.index(pair[0]))
    tables = {(library, corner.name): measured.results(library, kit.cells_of(cells, library), corner, build)
              for library, corner in pairs}
    gates = [reference.gate(tables[(library, corner.name)], corner, library) for library, corner in pairs]
    found = [item for library, corner in pairs
             for item in reference.findings(tables[(library, corner.name)], corner, library)]

    # The causes of the misses are sky130's, with its junction floor
    sky130 = {key: table for key, table in tables.items() if key[0].floor}
    floors = {(library, corner.name): measured.floors(library, kit.cells_of(cells, library), corner, build)
              for library, corner in pairs if library.floor}
    gates_sky130 = [gate for gate in gates if kit.library(gate.library).floor]
    text = causes.markdown(gates_sky130, sky130, floors, run) if sky130 else ""
    written += reference.write_reports(gates, run, folder, found, text)

    # HD AGAINST HDLL
    if {HD, HDLL} <= set(libraries):
        ratio = ratios({key: table for key, table in tables.items() if key[0] in (HD, HDLL)},
                       {corner.name: corner.vdd for _, corner in pairs})
        ratio.to_csv(folder / "hd_hdll_ratio.csv", index=False, float_format="%.6g")
        (folder / "hd_hdll_ratio.md").write_text(ratio_note(ratio, run))
        written += [folder / "hd_hdll_ratio.csv", folder / "hd_hdll_ratio.md"]
    else:
        skipped.append(f"hd_hdll_ratio.md and hd_hdll_ratio.csv not written: the ratio needs both {HD} and {HDLL}, "
                       f"and the run asks for {' and '.join(libraries)} only")

    # FLOAT STATES AND PIN CAPACITANCE
    floating = float_states(tables)
    floating.to_csv(folder / "einvp_float.csv", index=False, float_format="%.6g")
    (folder / "einvp_float.md").write_text(float_note(floating, run))
    pins = capacitance_table(build, libraries, cells, corners)
    pins.to_csv(folder / "pin_capacitance.csv", index=False, float_format="%.6g")
    (folder / "pin_capacitance.md").write_text(capacitance_note(pins, run))
    written += [folder / name for name in ("einvp_float.csv", "einvp_float.md", "pin_capacitance.csv",
                                           "pin_capacitance.md")]
    return written, skipped
