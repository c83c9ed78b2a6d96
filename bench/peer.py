import argparse
import datetime
import os
import sys
import tempfile
import time
from pathlib import Path

import pandas as pd

from characterize import write_section
from erleak.kit import catalogue
from erleak import kit
from erleak.peer import check, library, run, shipped

ROOT = Path(__file__).resolve().parent.parent
BUDGET = 120                # s, the whole SG13G2 library at one corner on two cores
MEMORY_BUDGET = 2e9         # bytes, every peer process

# Circuit sizes of the sweep, in devices as the peer counts them, and the corner of each library
SIZES = (20, 100, 250, 500, 1000, 2000, 4000)
SWEPT = {"sg13g2_stdcell": "typ_1p20V_25C", "sky130_fd_sc_hd": "tt_125C_1v80"}


# THE SWEEP OF CIRCUIT SIZE

def stand_in(name, corner_name):
    """Every combinational cell of a library as a written library would hold it, from the kit's catalogue, with
    every state at 0 W: the sweep measures time and memory, not agreement."""
    found, corner, root = kit.library(name), kit.corner(corner_name), kit.pdk_root()
    cells = []
    for entry in catalogue.read(found).entries.values():
        if entry.klass != "combinational" or entry.refused:
            continue
        levels = shipped.supplies(str(root / found.liberty), root / found.lef, entry.name, corner.vdd, corner_name)
        states = tuple(library.State(f"{index:0{len(entry.inputs)}b}" if entry.inputs else "", "", 0.0)
                       for index in range(2 ** len(entry.inputs)))
        cells.append(library.Cell(entry.name, entry.inputs, entry.outputs, dict(levels.levels), dict(levels.high),
                                  states))
    return library.Library("stand-in", kit.library_name(found, corner_name), corner.temp, corner.vdd, tuple(cells))


def sweep(folder, core, libraries=SWEPT):
    """Time and peak memory of the fullest circuit of each size and of the largest cell alone, one process at a time
    on one core."""
    os.sched_setaffinity(0, {core})
    rows = []
    for name, corner_name in libraries.items():
        written = stand_in(name, corner_name)
        for size in SIZES + (None,):
            found, _ = check.circuits(written, corner_name, kit.pdk_root(), Path(folder) / name / str(size), size or 1)
            if size is None:
                planned = max(found, key=lambda item: item.devices)
            else:
                planned = max(found, key=lambda item: (item.devices <= size, item.devices * (1 if item.devices <= size
                                                                                               else -1)))
            done, = check.run_circuits([planned], 1, run.run_circuit, lambda item: (
                item.written, kit.corner(corner_name), str(kit.pdk_root()), item.folder, check.WINDOW))
            if done.error:
                raise RuntimeError(done.failure())
            rows.append({"library": name, "corner": corner_name, "bound": size, "devices": planned.devices,
                         "cells": planned.cells if size is None else len(planned.written.cells),
                         "states": sum(len(cell.states) for cell in planned.written.cells),
                         "seconds": done.seconds, "memory": done.memory})
    return pd.DataFrame(rows)


def sweep_text(found, core):
    rows = "\n".join(f"| {row.library} | {row.corner} | "
                     f"{'largest cell' if pd.isna(row.bound) else f'{row.bound:.0f}'} | {row.devices} | {row.cells} | {row.states} | {row.seconds:.1f} s | "
                     f"{row.seconds / row.devices * 1000:.0f} ms | {row.memory / 1e6:.0f} MB |"
                     for row in found.itertuples())
    return f"""### Circuit size

Each row but the last of a library is the fullest circuit that the peer cuts, with its bound set to the size swept, from every combinational cell of the kit's catalogue in its order (every state at a stand-in 0 W); the last is the library's largest cell alone, which is a circuit of its own under any bound below its size. Each ran alone in a process of its own on core {core}: the model parse, the fresh `op` and the 1 s transient. Time is the process's wall time and memory its peak resident size.

| Library | Corner | Bound | Devices | Cells | States | Time | Time per device | Peak memory |
|---|---|---:|---:|---|---:|---:|---:|---:|
{rows}
"""


# A WHOLE RUN ON TWO CORES

def whole(path, cores, folder):
    """(wall time in s, Outcome) of the peer on one written library, split as erleak peer splits it and run two
    processes at a time on two cores, reading and splitting included."""
    os.sched_setaffinity(0, cores)
    root = kit.pdk_root()
    corner = kit.corner(Path(path).stem.rsplit("__", 1)[-1])
    start = time.perf_counter()
    written = run.written_library(Path(path).resolve(), corner)
    planned, failures = check.circuits(written, corner.name, root, Path(folder) / corner.name, check.DEVICE_BOUND)
    finished = check.run_circuits(planned, 2, run.run_circuit, lambda item: (
        item.written, corner, str(root), item.folder, check.WINDOW))
    seconds = time.perf_counter() - start
    outcome, failed = check.gather(finished, check.WINDOW, corner.vdd)
    if failures or failed or outcome is None:
        raise RuntimeError(f"the peer failed on {path}:\n" + "\n".join(failures + failed))
    return seconds, outcome


def whole_text(runs, cores):
    rows = []
    for seconds, outcome in runs:
        largest = max(outcome.circuits, key=lambda item: item.circuit.devices)
        cells = sum(len(item.circuit.written.cells) for item in outcome.circuits)
        states = len([item for item in outcome.comparisons if item.kind == "transient"])
        devices = sum(item.circuit.devices for item in outcome.circuits)
        rows.append(f"| {outcome.library} | {outcome.corner} | {cells} | {states} | {len(outcome.circuits)} | "
                    f"{devices} | {largest.circuit.devices} ({largest.circuit.cells}) | {seconds:.0f} s | "
                    f"{outcome.seconds:.0f} s | {outcome.memory / 1e6:.0f} MB | {len(outcome.misses)} |")
    rows = "\n".join(rows)
    cores = ",".join(map(str, sorted(cores)))
    return f"""### A whole library on two cores

The peer checked each written library below in circuits of at most {check.DEVICE_BOUND} devices, each in a process of its own, two processes at a time on cores {cores}. Wall time is that of the whole library, reading and splitting included, against a budget of {BUDGET} s; process time is the sum of its circuits' process wall times. No process may go over {MEMORY_BUDGET / 1e9:g} GB.

| Library | Corner | Cells | States | Circuits | Devices | Largest circuit | Wall time | Process time | Largest peak memory | Misses |
|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|
{rows}
"""


def main():
    parser = argparse.ArgumentParser(description="time and peak memory of the peer against its circuit size, and "
                                                 "the peer of whole written libraries on two cores")
    parser.add_argument("--libs", nargs="+", type=Path,
                        default=[ROOT / "build" / "lib" / "erleak_sg13g2_stdcell__slow_1p08V_125C.lib"],
                        help="written libraries; default the SG13G2 corner that CI builds")
    parser.add_argument("--cores", default="0,1", help="the two cores of the whole run; the sweep runs on the first")
    args = parser.parse_args()

    cores = {int(core) for core in args.cores.split(",")}
    if len(cores) != 2:
        raise RuntimeError(f"--cores {args.cores}: the budget is for two cores")
    with tempfile.TemporaryDirectory() as folder:
        found = sweep(folder, min(cores))
        print(found.to_string(index=False), file=sys.stderr)
        runs = [whole(path, cores, folder) for path in args.libs]

    text = (f"## Peer time\n\n{sweep_text(found, min(cores))}\n{whole_text(runs, cores)}\n"
            f"The figures come from `.venv/bin/python bench/peer.py` on {datetime.date.today().isoformat()}.\n\n")
    write_section(ROOT / "reports" / "benchmark.md", "## Peer time", text)
    slow = [f"{outcome.corner} {seconds:.0f} s" for seconds, outcome in runs if seconds > BUDGET]
    over = [item.line() for _, outcome in runs for item in outcome.circuits if item.memory > MEMORY_BUDGET]
    if slow or over:
        raise RuntimeError(f"over the peer's budget of {BUDGET} s on two cores: {', '.join(slow) or 'none'}; over "
                           f"{MEMORY_BUDGET / 1e9:g} GB: {', '.join(over) or 'none'}")


if __name__ == "__main__":
    main()
