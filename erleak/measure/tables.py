"""The results tables of a library and corner, evaluated from the cache: leakage states, pin capacitance, the
junction floor and the device sweeps, and the table of the cells left out."""

import os
from pathlib import Path

import pandas as pd

from .. import kit
from ..errors import ErleakError
from ..sim import cache
from . import capacitance, floor, states, sweep

# The kinds of job whose results make a written library, in the order of a session's jobs
KINDS = (states.KIND, capacitance.KIND, floor.KIND, sweep.KIND)


def floors(library, cells, corner, build=cache.BUILD, options=None):
    """The junction current of every floor device of one library and Corner, zero and drawn area, from the cache."""
    rows = [floor.evaluate(device, corner.name, found["raw"])
            for device, _, found in cache.cached(floor.KIND, library, cells, corner, build, options)]
    return pd.DataFrame(rows, columns=["library", "model", "drawn", "values", "junction_current"])


def sweeps(library, cells, corner, build=cache.BUILD, options=None):
    """{device: its sweep's arrays} of every distinct device of the cells at one Corner, from the cache."""
    return {device: sweep.evaluate(device, corner.vdd, corner.temp, corner.name, found["raw"])
            for device, _, found in cache.cached(sweep.KIND, library, cells, corner, build, options)}


def results(library, cells, corner, build=cache.BUILD, options=None, flag_floor=True):
    """The results table of one library and Corner, evaluated from the cache, with the floor flag unless
    flag_floor is false (a regression measures states only)."""
    found = None
    if flag_floor and kit.library(library).floor:
        zero = floors(library, cells, corner, build, options)
        # An empty column is of object type, whose negation would drop every column
        zero = zero[~zero.drawn.astype(bool)]
        found = floor.Floors(corner.temp, dict(zip(zero.model, zero.junction_current)))
    rows = [states.evaluate(bench, state, corner.name, stored["raw"], stored["convergence"], found, options)
            for bench, state, stored in cache.cached(states.KIND, library, cells, corner, build, options)]
    return pd.DataFrame(rows, columns=states.COLUMNS)


def capacitances(library, cells, corner, build=cache.BUILD, options=None):
    """Rise and fall capacitance of every pin at every side state, from the cache."""
    rows = [capacitance.evaluate(bench, *item, corner.name, found["raw"])
            for bench, item, found in cache.cached(capacitance.KIND, library, cells, corner, build, options)]
    return pd.DataFrame(rows, columns=["library", "cell", "pin", "side", "rise_capacitance", "fall_capacitance"])


def result_paths(library, corner_name, build=cache.BUILD):
    """The leakage, capacitance and left-out tables of one library and corner (by its name, the file's)."""
    folder = Path(build) / "results" / library
    return folder / f"{corner_name}.csv", folder / f"{corner_name}.capacitance.csv", folder / f"{corner_name}.left_out.csv"


LEFT_OUT_COLUMNS = ["library", "cell", "reason"]


def _write_whole(table, path):
    """Write a table to a file beside its path and move it in place, so the file is whole or absent."""
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        table.to_csv(partial, index=False, float_format="%.6e")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def write_results(library, cells, corner, build=cache.BUILD, options=None, left_out=None):
    """The leakage and capacitance tables of the cells that finished at a Corner, and the table of those left out
    with their reasons ({cell: reason}); every table is evaluated before any is written."""
    left_out = left_out or {}
    finished = [cell for cell in cells if cell not in left_out]
    table = results(library, finished, corner, build, options)
    pins = capacitances(library, finished, corner, build, options)
    missing = pd.DataFrame([{"library": library, "cell": cell, "reason": reason} for cell, reason in left_out.items()],
                           columns=LEFT_OUT_COLUMNS)
    paths = result_paths(library, corner.name, build)
    paths[0].parent.mkdir(parents=True, exist_ok=True)
    for frame, path in zip((table, pins, missing), paths):
        _write_whole(frame, path)
    return paths[0], table


def left_out(library, corner_name, build=cache.BUILD):
    """{cell: reason} of the cells that the last run of a library and corner left out."""
    path = result_paths(library, corner_name, build)[2]
    if not path.exists():
        return {}
    table = pd.read_csv(path, dtype=str, keep_default_na=False)
    if list(table.columns) != LEFT_OUT_COLUMNS:
        raise ErleakError(f"{path} has the columns {', '.join(table.columns)}, not {', '.join(LEFT_OUT_COLUMNS)}")
    return dict(zip(table.cell, table.reason))


def remove_results(library, corner_name, build=cache.BUILD):
    """Remove the tables of a corner that failed, so that no earlier run's table stands for it; the paths removed."""
    removed = [path for path in result_paths(library, corner_name, build) if path.exists()]
    for path in removed:
        path.unlink()
    return removed
