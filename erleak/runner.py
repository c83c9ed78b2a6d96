"""Sessions by corner and library, each in a process of its own, and the results tables they fill."""

import concurrent.futures
import multiprocessing
import sys
import time
from pathlib import Path

import pandas as pd

from . import cache, capacitance, deck, kit, states
from .errors import ErleakError, RejectedState
from .options import option_string

BUILD = Path("build")


def cache_path(build=BUILD):
    return build / "cache" / "erleak.sqlite"


def plan(libraries, corners):
    """One session for each corner and library: (corner name, library), in a fixed order."""
    for library in libraries:
        kit.library(library)
    return [(kit.corner(name).name, library) for name in corners for library in libraries]


RAMPS = f"ramps {capacitance.START:g} {capacitance.RAMP:g} {capacitance.HOLD:g} {capacitance.STEP:g}"


def _keys(benches, corners, options, models, kinds=("state", "capacitance")):
    """(corner, bench, kind, item, cache key) of every job; a capacitance item is (pin, side state)."""
    for corner in corners:
        for bench in benches:
            text = deck.cell_deck_text(bench)
            where = (corner.process, corner.temp, corner.vdd)
            if "state" in kinds:
                for state in states.states(bench):
                    yield corner, bench, "state", state, cache.key(text, where, state, options, models)
            if "capacitance" in kinds:
                for pin in capacitance.measured_pins(bench):
                    for side in capacitance.side_states(bench, pin):
                        item = (pin, side)
                        yield corner, bench, "capacitance", item, cache.key(text, where, f"{pin} {side} {RAMPS}", options, models)


def _label(kind, item):
    return f"state {item}" if kind == "state" else f"capacitance {item[0]} side {item[1]}"


def progress(message):
    print(f"erleak {time.strftime('%H:%M:%S')} {message}", file=sys.stderr, flush=True)


def run_session(corner_name, library, cells, build, options, use_cache, number):
    """One corner of one library in one libngspice: every missing state and capacitance of its benches."""
    from .session import Session

    corner = kit.corner(corner_name)
    build = Path(build).resolve()
    benches = deck.benches(library, cells)
    models = cache.model_digest(str(kit.model_library()), corner.process)
    store = cache.Cache(cache_path(build))
    jobs = list(_keys(benches, [corner], option_string(options), models))
    missing = [job for job in jobs if not use_cache or store.get(job[4]) is None]
    name = f"{kit.SHORT[library]} {corner_name}"
    progress(f"{name}: {len(jobs)} jobs, {len(jobs) - len(missing)} cached, {len(missing)} to simulate")
    if not missing:
        return {"session": name, "simulated": 0, "cached": len(jobs), "rejected": []}

    session = Session(build / "run" / f"w{number}")
    session.load(deck.session_deck(benches, corner.process, corner.temp, options))
    rejected, done = [], 0
    for corner, bench, kind, item, row_key in missing:
        try:
            if kind == "state":
                raw, convergence = states.measure(session, bench, item, corner.vdd, corner.name)
                states.evaluate(bench, item, corner.name, raw, convergence)
            else:
                raw, convergence = capacitance.measure(session, bench, *item, corner.vdd, corner.name), "transient"
                capacitance.evaluate(bench, *item, corner.name, raw)
        except RejectedState as error:
            rejected.append(str(error))
            progress(f"{name}: rejected {error}")
            continue
        if convergence == "stepping":
            progress(f"{name}: {bench.label} {_label(kind, item)} converged by gmin or source stepping")
        store.put(row_key, bench.sub.library, bench.sub.cell, bench.uid, _label(kind, item), corner.name,
                  session.version, convergence, raw)
        done += 1
        if done % 40 == 0 or done == len(missing) - len(rejected):
            progress(f"{name}: {done}/{len(missing)} simulated")
    store.close()
    return {"session": name, "simulated": done, "cached": len(jobs) - len(missing), "rejected": rejected}


def characterize(libraries, cells, corners, build=BUILD, options=None, use_cache=True, jobs=8, worker=None):
    """Run every session, each in a one-worker pool of its own, so that a worker that dies stops only its corner.

    worker stands in for run_session in tests of that isolation.
    """
    context = multiprocessing.get_context("spawn")
    waiting = list(enumerate(plan(libraries, corners)))
    failures, pools, running = [], [], {}
    try:
        while waiting or running:
            while waiting and len(running) < max(1, jobs):
                number, (corner_name, library) = waiting.pop(0)
                pool = concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context)
                pools.append(pool)
                future = pool.submit(worker or run_session, corner_name, library, cells, str(build),
                                     options, use_cache, number)
                running[future] = f"{kit.SHORT[library]} {corner_name}"
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                try:
                    summary = future.result()
                except concurrent.futures.process.BrokenProcessPool:
                    failures.append(f"{name}: the ngspice worker died; the states it finished are kept in the cache")
                    continue
                except Exception as error:
                    failures.append(f"{name}: {type(error).__name__}: {error}")
                    continue
                failures += summary["rejected"]
                progress(f"{name}: done, {summary['simulated']} simulated, {summary['cached']} cached, "
                         f"{len(summary['rejected'])} rejected")
    finally:
        for pool in pools:
            pool.shutdown(cancel_futures=True)
    return failures


def _cached(kind, library, cells, corner_name, build, options):
    """(bench, item, raw) of every job of one kind; a job with no stored result is an error."""
    corner = kit.corner(corner_name)
    models = cache.model_digest(str(kit.model_library()), corner.process)
    store = cache.Cache(cache_path(build))
    try:
        for _, bench, _, item, row_key in _keys(deck.benches(library, cells), [corner], option_string(options), models, (kind,)):
            found = store.get(row_key)
            if found is None:
                raise ErleakError(f"{bench.label} {_label(kind, item)} at {corner_name} has no measured result; "
                                  "run 'erleak characterize'")
            yield bench, item, found
    finally:
        store.close()


def results(library, cells, corner_name, build=BUILD, options=None):
    """The results table of one library and corner, evaluated from the cache."""
    rows = [states.evaluate(bench, state, corner_name, found["raw"], found["convergence"])
            for bench, state, found in _cached("state", library, cells, corner_name, build, options)]
    return pd.DataFrame(rows, columns=states.COLUMNS)


def capacitances(library, cells, corner_name, build=BUILD, options=None):
    """Rise and fall capacitance of every pin at every side state, from the cache."""
    rows = [capacitance.evaluate(bench, *item, corner_name, found["raw"])
            for bench, item, found in _cached("capacitance", library, cells, corner_name, build, options)]
    return pd.DataFrame(rows, columns=["library", "cell", "pin", "side", "rise_capacitance", "fall_capacitance"])


def write_results(library, cells, corner_name, build=BUILD, options=None):
    table = results(library, cells, corner_name, build, options)
    folder = Path(build) / "results" / library
    folder.mkdir(parents=True, exist_ok=True)
    table.to_csv(folder / f"{corner_name}.csv", index=False, float_format="%.6e")
    capacitances(library, cells, corner_name, build, options).to_csv(
        folder / f"{corner_name}.capacitance.csv", index=False, float_format="%.6e")
    return folder / f"{corner_name}.csv", table
