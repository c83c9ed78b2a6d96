"""Sessions by process corner, each in a process of its own, and the results tables they fill."""

import concurrent.futures
import multiprocessing
import sys
import time
from pathlib import Path

import pandas as pd

from . import cache, deck, kit, states
from .errors import ErleakError, RejectedState
from .options import option_string

BUILD = Path("build")


def cache_path(build=BUILD):
    return build / "cache" / "erleak.sqlite"


def plan(libraries, cells, corners):
    """Sessions by process: {process: [corner, ...]}, and the benches of every session."""
    sessions = {}
    for name in corners:
        corner = kit.corner(name)
        sessions.setdefault(corner.process, []).append(corner)
    benches = [bench for library in libraries for bench in deck.benches(library, cells)]
    return sessions, benches


def _keys(benches, corners, options, models):
    for corner in corners:
        for bench in benches:
            text = deck.cell_deck_text(bench)
            for state in states.states(bench):
                yield corner, bench, state, cache.key(text, (corner.process, corner.temp, corner.vdd), state, options, models)


def progress(message):
    print(f"erleak {time.strftime('%H:%M:%S')} {message}", file=sys.stderr, flush=True)


def run_session(process, corners, libraries, cells, build, options, use_cache, worker):
    """One process corner in one libngspice: every missing state of every bench at every corner."""
    from .session import Session

    build = Path(build).resolve()
    benches = [bench for library in libraries for bench in deck.benches(library, cells)]
    models = cache.model_digest(str(kit.model_library()), process)
    option_text = option_string(options)
    store = cache.Cache(cache_path(build))
    jobs = list(_keys(benches, corners, option_text, models))
    missing = [job for job in jobs if not use_cache or store.get(job[3]) is None]
    progress(f"{process}: {len(jobs)} states, {len(jobs) - len(missing)} cached, {len(missing)} to simulate")
    if not missing:
        return {"process": process, "simulated": 0, "cached": len(jobs), "rejected": []}

    session = Session(build / "run" / f"w{worker}")
    session.load(deck.session_deck(benches, process, corners[0].temp, options))
    rejected, done, current = [], 0, None
    for corner, bench, state, row_key in missing:
        if corner != current:
            session.command(f"option temp={corner.temp:g}")
            current = corner
        try:
            raw, convergence = states.measure(session, bench, state, corner.vdd, corner.name)
            states.evaluate(bench, state, corner.name, raw, convergence)
        except RejectedState as error:
            rejected.append(str(error))
            progress(f"{process}: rejected {error}")
            continue
        if convergence == "stepping":
            progress(f"{process}: {bench.label} state {state} at {corner.name} converged by gmin or source stepping")
        store.put(row_key, bench.sub.library, bench.sub.cell, bench.uid, state, corner.name, session.version, convergence, raw)
        done += 1
        if done % 40 == 0 or done == len(missing) - len(rejected):
            progress(f"{process}: {done}/{len(missing)} states simulated")
    store.close()
    return {"process": process, "simulated": done, "cached": len(jobs) - len(missing), "rejected": rejected}


def characterize(libraries, cells, corners, build=BUILD, options=None, use_cache=True, jobs=8):
    """Run every session, each in a one-worker pool of its own so that a crash stops only its corner."""
    sessions, _ = plan(libraries, cells, corners)
    context = multiprocessing.get_context("spawn")
    failures, pools, futures = [], [], {}
    try:
        for worker, (process, session_corners) in enumerate(sessions.items()):
            pool = concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context)
            pools.append(pool)
            future = pool.submit(run_session, process, session_corners, libraries, cells, str(build), options, use_cache, worker)
            futures[future] = process
        for future in concurrent.futures.as_completed(futures):
            process = futures[future]
            try:
                summary = future.result()
            except concurrent.futures.process.BrokenProcessPool:
                failures.append(f"{process}: the ngspice worker died; its finished states are kept in the cache")
                continue
            except ErleakError as error:
                failures.append(f"{process}: {error}")
                continue
            failures += summary["rejected"]
            progress(f"{process}: done, {summary['simulated']} simulated, {summary['cached']} cached, "
                     f"{len(summary['rejected'])} rejected")
    finally:
        for pool in pools:
            pool.shutdown(cancel_futures=True)
    return failures


def results(library, cells, corner_name, build=BUILD, options=None):
    """The results table of one library and corner, evaluated from the cache; a missing state is an error."""
    corner = kit.corner(corner_name)
    benches = deck.benches(library, cells)
    models = cache.model_digest(str(kit.model_library()), corner.process)
    store = cache.Cache(cache_path(build))
    rows = []
    for _, bench, state, row_key in _keys(benches, [corner], option_string(options), models):
        found = store.get(row_key)
        if found is None:
            raise ErleakError(f"{bench.label} state {state} at {corner_name} has no measured result; run 'erleak characterize'")
        rows.append(states.evaluate(bench, state, corner_name, found["raw"], found["convergence"]))
    store.close()
    return pd.DataFrame(rows, columns=states.COLUMNS)


def write_results(library, cells, corner_name, build=BUILD, options=None):
    table = results(library, cells, corner_name, build, options)
    path = Path(build) / "results" / library / f"{corner_name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    table.to_csv(path, index=False, float_format="%.6e")
    return path, table
