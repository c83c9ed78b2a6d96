"""The kit audit over whole libraries: each cell's kit-gate median against the shipped leakage_power tables, by
family, what carries each miss, the shipped states that disagree with their twin and with ngspice by more than
ten times, and the hd/hdll ratio of each cell."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..measure import tables as measured
from . import causes, reference

# Upper edges of the bins of a per-cell median error; the last bin is open above
EDGES = (0.1, 0.25, 0.5, 1.0, 2.0)
WORST = 10                  # misses named in the report per library and corner; the CSV holds every cell
HD, HDLL = kit.library("sky130_fd_sc_hd"), kit.library("sky130_fd_sc_hdll")

# What the review measured with batch decks, quoted as it stands there; none of these figures comes from erleak's
# runs, which use the plain netlists and the combined models
REVIEW = ("The review of the whole-library plan tried the two causes left open for the sky130 misses, with batch "
          "decks that reproduce erleak's medians exactly. Junction areas and perimeters extracted from the kit's layout "
          "with magic gave hd medians of 52.8%, 92.6% and 93.5% at tt_025C_1v80, ff_100C_1v95 and tt_100C_1v80; the older "
          "model set (libs.tech/ngspice) gave 57.3%, 74.1% and 94.0%. Neither explains the shipped tables, so erleak keeps "
          "the plain netlists and the combined models. These figures are the review's; this audit did not rerun them.")


def bin_label(index):
    low = 0 if index == 0 else EDGES[index - 1]
    return f"over {low:.0%}" if index == len(EDGES) else f"{low:.0%} to {EDGES[index]:.0%}"


def bin_of(value):
    """The bin of a median error; a median exactly on an edge belongs to the lower bin, as the gate's limit does."""
    return int(np.searchsorted(EDGES, value, side="left"))


@dataclasses.dataclass
class Corner:
    """One library corner of the audit: its gate, its results table and its left-out cells."""
    library: object
    corner: kit.Corner
    gate: reference.Gate
    table: pd.DataFrame
    dropped: dict


def gather(build, libraries, cells, corners):
    """The audit's library corners, from the build's tables."""
    found = []
    for library, corner in kit.pairs(libraries, corners):
        dropped = measured.left_out(library, corner.name, build)
        finished = [cell for cell in kit.cells_of(cells, library) if cell not in dropped]
        table = measured.results(library, finished, corner, build)
        found.append(Corner(library, corner, reference.gate(table, corner, library), table, dropped))
    return found


def cell_rows(audited):
    """One row per library, corner and compared cell: its median, its states by carrier, and its carrier."""
    records = []
    for item in audited:
        if item.gate.states.empty:
            continue
        rows = item.table[item.table.klass.isin(reference.COMPARED)].drop(columns=["when"])
        merged = item.gate.states.merge(rows, on=["cell", "state"], how="left", validate="one_to_one")
        if merged.p_total.isna().any():
            raise ValueError(f"{item.library} {item.corner.name}: a compared state has no measured row")
        merged["carrier"] = causes.carriers(merged, item.corner.vdd)
        for cell, group in merged.groupby("cell", sort=False):
            channel = int((group.carrier == "channel").sum())
            records.append({"library": str(item.library), "corner": item.corner.name, "cell": cell,
                            "family": reference.family(cell), "median": item.gate.cells[cell], "states": len(group),
                            "channel_states": channel, "bulk_states": len(group) - channel,
                            "carrier": "channel" if channel * 2 >= len(group) else "bulk",
                            "ratio": float((group.p_erleak / group.p_kit).median())})
    return pd.DataFrame(records, columns=["library", "corner", "cell", "family", "median", "states", "channel_states",
                                          "bulk_states", "carrier", "ratio"])


def histogram(cells):
    """Per library and corner: the count of cells in each bin of median error."""
    records = []
    for (library, corner), group in cells.groupby(["library", "corner"], sort=False):
        counts = np.bincount([bin_of(value) for value in group["median"]], minlength=len(EDGES) + 1)
        records.append({"library": library, "corner": corner, "cells": len(group),
                        "within": int((group["median"] <= reference.LIMIT).sum()),
                        **{bin_label(index): int(count) for index, count in enumerate(counts)}})
    return pd.DataFrame(records)


def families(cells):
    """Per library and family: cells within the gate of the cells compared, at each corner."""
    records = []
    for (library, family), group in cells.groupby(["library", "family"], sort=True):
        record = {"library": library, "family": family}
        for corner, mine in group.groupby("corner", sort=False):
            record[corner] = f"{int((mine['median'] <= reference.LIMIT).sum())}/{len(mine)}"
        records.append(record)
    return pd.DataFrame(records)


def cell_ratios(audited):
    """hd over hdll per cell and corner, the median over the states that both measured, where both ran."""
    by_key = {(str(item.library), item.corner.name): item.table for item in audited}
    records = []
    for (library, corner), table in by_key.items():
        if library != str(HD) or (str(HDLL), corner) not in by_key:
            continue
        hdll = by_key[(str(HDLL), corner)]
        keys = ["cell", "state"]
        both = table[table.klass.isin(reference.COMPARED)].merge(hdll[hdll.klass.isin(reference.COMPARED)], on=keys,
                                                                  suffixes=("_hd", "_hdll"))
        # A state at or below zero in either library (a decap at the floor of abstol) has no ratio
        both = both[(both.p_total_hd > 0) & (both.p_total_hdll > 0)]
        for cell, group in both.groupby("cell", sort=False):
            records.append({"corner": corner, "cell": cell, "states": len(group),
                            "ratio": float((group.p_total_hd / group.p_total_hdll).median())})
    return pd.DataFrame(records, columns=["corner", "cell", "states", "ratio"])


def floor_share(audited):
    """Per library corner: the written states and those that read the junction floor."""
    records = []
    for item in audited:
        rows = item.table[item.table.klass.isin(reference.COMPARED)]
        records.append({"library": str(item.library), "corner": item.corner.name, "states": len(rows),
                        "floor_limited": int(rows.floor_limited.fillna(False).astype(bool).sum())})
    return pd.DataFrame(records)


# REPORT

def percent(value):
    return "" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.1%}"


def markdown(audited, cells, found, ratios, floors, run, plots):
    lines = ["# Kit audit", "",
             f"Every combinational cell, tie and decap of the libraries below, measured by erleak in run {run}, against "
             "the kit's shipped leakage_power table of the same corner. A cell's figure is its kit-gate median: the "
             "median over its compared states of |erleak - kit| / kit. A cell within "
             f"{reference.LIMIT:.0%} passes the gate; the library corner is written only where the specification's six "
             "cells pass together (reports/kit_gate.md). make audit writes the full per-cell table beside this report as "
             "kit_audit.csv, and every hd/hdll ratio as kit_audit_ratio.csv; neither is committed.", "",
             "## Per-cell medians", "",
             "| Library | Corner | Cells compared | Within 50% | " + " | ".join(bin_label(index) for index in
                                                                      range(len(EDGES) + 1)) + " | Left out by the run | Gate of the six cells |",
             "|---|---|---:|---:|" + "---:|" * (len(EDGES) + 1) + "---:|---|"]
    counts = histogram(cells).set_index(["library", "corner"]) if not cells.empty else pd.DataFrame()
    for item in audited:
        key = (str(item.library), item.corner.name)
        if key in counts.index:
            row = counts.loc[key]
            bins = " | ".join(str(row[bin_label(index)]) for index in range(len(EDGES) + 1))
            lines.append(f"| {key[0]} | {key[1]} | {row['cells']} | {row['within']} | {bins} | {len(item.dropped)} | "
                         f"{item.gate.reason} |")
        else:
            lines.append(f"| {key[0]} | {key[1]} | 0 | 0 | " + " | ".join("0" for _ in range(len(EDGES) + 1))
                         + f" | {len(item.dropped)} | {item.gate.reason} |")
    lines += [""] + [f"![{path.stem}]({path.name})" for path in plots]

    lines += ["", "## Families", "",
              "Cells within the gate of the cells compared, per family (the cell name less its drive strength) and corner.",
              ""]
    table = families(cells)
    for library, group in table.groupby("library", sort=False):
        corners = [column for column in group.columns if column not in ("library", "family")]
        lines += [f"### {library}", "", "| Family | " + " | ".join(corners) + " |",
                  "|---|" + "---:|" * len(corners)]
        lines += [f"| {row['family']} | " + " | ".join(str(row[corner]) if isinstance(row[corner], str) else ""
                                                       for corner in corners) + " |" for _, row in group.iterrows()]
        lines.append("")

    lines += ["## Misses and their carrier", "",
              "A state's carrier is channel where the smaller rail current is at least the bulk current (VPB and VNB: "
              "junction and GIDL), else bulk, as reports/kit_gate.md names them. A cell's carrier is the one that "
              f"carries most of its compared states. Below, per library and corner, the {WORST} cells that miss by most; "
              "Ratio is the median of erleak over kit.", ""]
    misses = cells[cells["median"] > reference.LIMIT]
    for (library, corner), group in misses.groupby(["library", "corner"], sort=False):
        carried = group.carrier.value_counts()
        lines += [f"{library} at {corner}: {len(group)} cells miss, {carried.get('channel', 0)} carried by the channel "
                  f"and {carried.get('bulk', 0)} by the bulk.", "",
                  "| Cell | Median | Ratio | States | Channel | Bulk |", "|---|---:|---:|---:|---:|---:|"]
        lines += [f"| {row.cell} | {percent(row.median)} | {row.ratio:.3g} | {row.states} | {row.channel_states} | "
                  f"{row.bulk_states} |" for row in group.nlargest(WORST, "median").itertuples()]
        lines.append("")

    lines += ["## Shipped states that disagree with their twin and with ngspice", "",
              f"A shipped state more than {reference.FINDING_RATIO:g} times off both the twin library's shipped state "
              "(hd against hdll) and erleak's measured state."]
    if found:
        lines += ["", "| Library | Corner | Cell | when | Shipped (pW) | Twin (pW) | erleak (pW) |",
                  "|---|---|---|---|---:|---:|---:|"]
        lines += [f"| {item.library} | {item.corner} | {item.cell} | {item.when} | {item.p_shipped / 1e-12:.4g} | "
                  f"{item.p_twin / 1e-12:.4g} | {item.p_erleak / 1e-12:.4g} |" for item in found]
    else:
        lines += ["", "None at any corner of this run."]

    lines += ["", "## hd over hdll", "",
              "Per cell and corner, the median over the states that both libraries measured above zero of erleak's hd "
              "figure over its hdll figure.", "",
              "| Corner | Cells | Median | Least | Greatest |", "|---|---:|---:|---:|---:|"]
    for corner, group in ratios.groupby("corner", sort=False):
        least, most = group.loc[group.ratio.idxmin()], group.loc[group.ratio.idxmax()]
        lines.append(f"| {corner} | {len(group)} | {group.ratio.median():.3g} | {least.ratio:.3g} ({least.cell}) | "
                     f"{most.ratio:.3g} ({most.cell}) |")

    lines += ["", "## What the misses are not, and what the one passing hd corner rests on", "", REVIEW, "",
              "States that read the junction floor (floor_limited in the results tables: at most "
              "three times the floor power of the cell's reverse-biased zero-area junctions):", "",
              "| Library | Corner | Written states | On the floor |", "|---|---|---:|---:|"]
    lines += [f"| {row.library} | {row.corner} | {row.states} | {row.floor_limited} |" for row in floors.itertuples()]
    hd_ss = floors[(floors.library == str(HD)) & (floors.corner == "ss_n40C_1v44")]
    if not hd_ss.empty:
        row = hd_ss.iloc[0]
        lines += ["", f"hd at ss_n40C_1v44, the one sky130 corner whose six cells pass the gate, rests on that floor: "
                      f"{row.floor_limited} of its {row.states} written states read it, so their figures measure the "
                      "netlist's zero-area junctions rather than its devices."]
    return "\n".join(lines) + "\n"


def plot(cells, path):
    """Per library, a histogram of the per-cell medians at each corner on a log axis, with the gate's limit."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corners = list(dict.fromkeys(cells.corner))
    figure, axes = pyplot.subplots(len(corners), 1, figsize=(7, 1.8 * len(corners) + 0.6), sharex=True, squeeze=False)
    values = cells["median"].clip(lower=1e-3)
    edges = np.logspace(math.log10(values.min()), math.log10(values.max() * 1.01), 30)
    for axis, corner in zip(axes[:, 0], corners):
        mine = cells[cells.corner == corner]["median"].clip(lower=1e-3)
        axis.hist(mine, bins=edges, color="tab:blue")
        axis.axvline(reference.LIMIT, color="tab:red", linestyle="--")
        axis.set_xscale("log")
        axis.set_ylabel("cells")
        axis.set_title(f"{corner}: {int((mine <= reference.LIMIT).sum())} of {len(mine)} within {reference.LIMIT:.0%}",
                       fontsize=9)
    axes[-1, 0].set_xlabel("per-cell median |erleak - kit| / kit")
    figure.suptitle(f"{cells.library.iloc[0]}: per-cell kit-gate medians", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    return path


def write(build, libraries, cells, corners, run, folder):
    """kit_audit.md, kit_audit.csv, kit_audit_ratio.csv and a plot per library in folder; the paths written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    audited = gather(build, libraries, cells, corners)
    found_cells = cell_rows(audited)
    found = [item for entry in audited for item in reference.findings(entry.table, entry.corner, entry.library)]
    ratios = cell_ratios(audited)
    floors = floor_share(audited)
    plots = [plot(group, folder / f"kit_audit_{kit.library(library).short}.png")
             for library, group in found_cells.groupby("library", sort=False)]
    found_cells.to_csv(folder / "kit_audit.csv", index=False, float_format="%.6g")
    ratios.to_csv(folder / "kit_audit_ratio.csv", index=False, float_format="%.6g")
    (folder / "kit_audit.md").write_text(markdown(audited, found_cells, found, ratios, floors, run, plots))
    return [folder / "kit_audit.md", folder / "kit_audit.csv", folder / "kit_audit_ratio.csv", *plots]
