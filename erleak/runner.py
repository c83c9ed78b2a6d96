"""Sessions by corner and library, each in a process of its own, and the results tables they fill."""

import concurrent.futures
import contextlib
import dataclasses
import fcntl
import multiprocessing
import os
import signal
import sys
import time
from multiprocessing import managers
from pathlib import Path
from queue import Empty

import pandas as pd

from . import cache, capacitance, deck, floor, kit, loading, mis, states, sweep
from .errors import ErleakError, KitError, RejectedState, SessionError
from .options import option_string, set_commands
from .session import ngspice_version

BUILD = Path("build")


def cache_path(build=BUILD):
    return Path(build) / "cache" / "erleak.sqlite"


ALL_KINDS = ("state", "capacitance", "floor", "sweep")


def cores():
    """The cores that this process may run on, which taskset and a CI machine's limits narrow."""
    return len(os.sched_getaffinity(0))


_locks = {}


@contextlib.contextmanager
def build_lock(build):
    """One run at a time on a build folder.

    Two runs on one folder would share its run folders and simulate every job twice, so a second
    run waits here until the first ends and then takes the first run's states from the cache. The
    lock is the kernel's, so it goes with a run that dies. A run that holds it already goes on.
    """
    path = (Path(build) / "run" / "lock").resolve()
    if path in _locks:
        yield
        return
    if Path(build).exists() and not Path(build).is_dir():
        raise ErleakError(f"the build folder {build} is a file, not a folder")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle = open(path, "a+")
    except OSError as error:
        raise ErleakError(f"the build folder {build} cannot hold the run's lock {path}: {error.strerror}") from None
    with handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "a run"
            progress(f"waiting for the other run on {build} ({holder}) to end")
            fcntl.flock(handle, fcntl.LOCK_EX)
        handle.seek(0)
        handle.truncate()
        handle.write(f"process {os.getpid()}\n")
        handle.flush()
        _locks[path] = handle
        try:
            yield
        finally:
            del _locks[path]


def plan(libraries, corners):
    """One session group for each corner and library whose kit runs that corner: (corner, library), in a fixed
    order; a corner is a name or a Corner (a regression's changed one)."""
    found = kit.pairs(libraries, corners)
    return [(item if isinstance(item, kit.Corner) else kit.corner(item).name, library)
            for item in corners for library, corner in found if corner == kit.corner(item)]


RAMPS = f"ramps {capacitance.START:g} {capacitance.RAMP:g} {capacitance.HOLD:g} {capacitance.STEP:g}"


def bias(bench):
    """(the share of VDD at each power pin,) of a cell bench's library, which the sessions apply by alter and
    the deck text does not hold; empty for a single device, whose every terminal is a source of its own."""
    if isinstance(bench, deck.Device):
        return ()
    owner = bench.driver if isinstance(bench, loading.LoadingBench) else bench.sub
    return (sorted((pin, share) for pin, (_, share) in kit.library(owner.library).pins.items()),)


def _keys(benches, corners, options, models, ngspice, kinds=ALL_KINDS):
    """(corner, bench, kind, item, cache key) of every job; a capacitance item is (pin, side state).

    A floor or sweep job's bench is a single device, and its item is the kind's name.
    """
    for corner in corners:
        for bench in benches:
            text = deck.cell_deck_text(bench)
            where = (corner.process, corner.temp, corner.vdd) + bias(bench)
            if isinstance(bench, mis.MisBench):
                if "mis" in kinds:
                    for item in mis.items(bench, corner.name):
                        yield corner, bench, "mis", item, cache.key(text, where, item.key, options, models, ngspice)
                continue
            if isinstance(bench, loading.LoadingBench):
                if "loading" in kinds:
                    for state in bench.states():
                        for resistance in loading.RESISTANCES:
                            yield (corner, bench, "loading", (state, resistance),
                                   cache.key(text, where, f"loading {state} R={resistance:g}", options, models, ngspice))
                continue
            if isinstance(bench, deck.Device):
                kind = "sweep" if bench.role.startswith("sweep") else "floor"
                if kind in kinds:
                    item = sweep.GRID if kind == "sweep" else "floor"
                    yield corner, bench, kind, kind, cache.key(text, where, item, options, models, ngspice)
                continue
            if "state" in kinds:
                for state in states.states(bench):
                    yield corner, bench, "state", state, cache.key(text, where, state, options, models, ngspice)
            if "capacitance" in kinds:
                for pin in capacitance.measured_pins(bench):
                    for side in capacitance.side_states(bench, pin):
                        item = (pin, side)
                        yield (corner, bench, "capacitance", item,
                               cache.key(text, where, f"{pin} {side} {RAMPS}", options, models, ngspice))


def _label(kind, item):
    if kind == "capacitance":
        return f"capacitance {item[0]} side {item[1]}"
    if kind == "loading":
        return f"loading {item[0]} R={item[1]:g}"
    if kind == "mis":
        return item.key
    return f"{kind} {item}" if kind == "state" else kind


def progress(message):
    print(f"erleak {time.strftime('%H:%M:%S')} {message}", file=sys.stderr, flush=True)


# Kinds whose benches have sessions of their own
OWN_BENCHES = {"loading": loading.benches, "mis": mis.benches}


def session_benches(library, cells, kinds=ALL_KINDS):
    """The benches of a session and the failures of cells whose netlist cannot be run.

    A cell with a garbled netlist line would stop ngspice from loading the whole deck, so it is
    left out here and named, and the other cells of the corner go on. The loading bench and the MIS
    transients have sessions of their own, so that they never change the deck of a leakage state.
    """
    benches, failures, good = [], [], []
    kind = next((kind for kind in OWN_BENCHES if kind in kinds), None)
    for cell in cells:
        try:
            benches += OWN_BENCHES[kind](library, [cell]) if kind else deck.benches(library, [cell])
            good.append(cell)
        except KitError as error:
            failures.append(str(error))
    if good and not kind:
        benches += devices(library, good)
    return benches, failures


def devices(library, cells):
    """The single devices of a library's sessions: the junction floor's where its netlist has zero-area
    junctions, then the stack model's sweeps."""
    library = kit.library(library)
    found = deck.floor_devices(library, cells) if library.floor else []
    return found + deck.sweep_devices(library, cells)


def session_jobs(corner_name, library, cells, options, ngspice, kinds=ALL_KINDS):
    """(benches, failures, jobs) of one session: its benches and devices, the cells left out, and every job."""
    corner, library = kit.corner(corner_name), kit.library(library)
    benches, failures = session_benches(library, cells, kinds)
    models = cache.kit_digest(library.kit, corner.process)
    return benches, failures, list(_keys(benches, [corner], option_string(options, library.kit), models, ngspice, kinds))


def _run_job(session, corner, bench, kind, item):
    """(raw, convergence) of one job in a loaded session; RejectedState under the measurement's rules."""
    if kind == "state":
        raw, convergence = states.measure(session, bench, item, corner.vdd, corner.name)
        states.evaluate(bench, item, corner.name, raw, convergence)
    elif kind == "floor":
        raw, convergence = floor.measure(session, bench, corner.vdd, corner.name)
        floor.evaluate(bench, corner.name, raw)
    elif kind == "sweep":
        raw, convergence = sweep.measure(session, bench, corner.vdd, corner.temp, corner.name), "sweep"
        sweep.evaluate(bench, corner.vdd, corner.temp, corner.name, raw)
    elif kind == "loading":
        raw, convergence = loading.measure(session, bench, *item, corner.vdd, corner.name)
        loading.evaluate(bench, *item, corner.name, raw, corner.vdd)
    elif kind == "mis":
        raw, convergence = mis.measure(session, bench, item, corner), "transient"
        mis.evaluate(bench, item, corner.name, raw)
    else:
        raw, convergence = capacitance.measure(session, bench, *item, corner.vdd, corner.name), "transient"
        capacitance.evaluate(bench, *item, corner.name, raw)
    return raw, convergence


def taken(queue):
    """The job numbers of a shared queue, one at a time, until it is empty."""
    while True:
        try:
            yield queue.get_nowait()
        except Empty:
            return


def run_session(corner_name, library, cells, build, options, number, ngspice, queue, kinds=ALL_KINDS):
    """One libngspice with the deck of one corner and library, running that group's jobs from its queue.

    Every session of a group loads the same deck and numbers the jobs the same way, so a job gives
    the same figures whichever session takes it.
    """
    from .session import Session

    corner, library = kit.corner(corner_name), kit.library(library)
    build = Path(build).resolve()
    benches, rejected, jobs = session_jobs(corner, library, cells, options, ngspice, kinds)
    name = f"{library.short} {corner.name} w{number}"
    session = Session(build / "run" / f"w{number}", set_commands(options, library.kit))
    if session.version != ngspice:
        raise SessionError(f"{name}: this session's libngspice is ngspice-{session.version}, "
                           f"the run's cache keys were made for ngspice-{ngspice}")
    session.load(deck.session_deck(benches, corner.process, corner.temp, options))
    store = cache.Cache(cache_path(build))
    done = 0
    for index in taken(queue):
        corner, bench, kind, item, row_key = jobs[index]
        try:
            raw, convergence = _run_job(session, corner, bench, kind, item)
        except RejectedState as error:
            rejected.append(str(error))
            progress(f"{name}: rejected {error}")
            continue
        if convergence == "stepping":
            progress(f"{name}: {bench.label} {_label(kind, item)} converged by gmin or source stepping")
        if kind in ("floor", "sweep"):
            library_name, cell = bench.library, bench.kind
        elif kind == "loading":
            library_name, cell = bench.driver.library, bench.driver.cell
        else:
            library_name, cell = bench.sub.library, bench.sub.cell
        store.put(row_key, library_name, cell, bench.uid, _label(kind, item), corner.name, session.version, convergence, raw)
        done += 1
        if done % 40 == 0:
            progress(f"{name}: {done} simulated")
    store.close()
    return {"session": name, "simulated": done, "rejected": rejected}


def _ignore_interrupt():
    # Ctrl-C reaches every process of the terminal's group. The main process stops the sessions;
    # in a session the KeyboardInterrupt would be raised inside ngspice's output callbacks, where
    # ctypes swallows it.
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def _stop(pools):
    """Kill every session process at once, then close the pools.

    SIGINT stays ignored from here on: the run is over, and a second Ctrl-C must not cut the
    clean-up or the exit short.
    """
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    children = multiprocessing.active_children()
    for child in children:
        child.kill()
    for child in children:
        child.join()
    for pool in pools:
        pool.shutdown(wait=True, cancel_futures=True)


# JOB WEIGHTS
# A job's cost counted in operating points, so that the work of a corner can be shared among
# sessions by count: a capacitance transient costs about 20, a sweep one per grid point, and the
# model library's parse about 200.
WEIGHTS = {"state": 1, "floor": 1, "loading": 1, "capacitance": 20, "mis": 20}
PARSE_WEIGHT = 200


def weight(kind, corner):
    return len(sweep.grid(corner.vdd, corner.temp)) if kind == "sweep" else WEIGHTS[kind]


@dataclasses.dataclass
class Group:
    """The missing jobs of one corner and library, heaviest first, and the sessions that share them."""
    corner_name: object     # a corner of the table by name, or a regression's changed Corner
    library: str
    total: int
    order: list             # job numbers in queue order
    weights: list
    left_out: list          # cells that cannot run, each with its reason
    queue: object = None
    sessions: int = 0
    running: int = 0
    simulated: int = 0
    rejected: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return f"{kit.library(self.library).short} {kit.corner(self.corner_name).name}"

    def remaining(self):
        """Weight of the jobs still queued; the queue is taken in order, so they are its last entries."""
        left = self.queue.qsize()
        return sum(self.weights[len(self.weights) - left:]) if left else 0

    def worth_another(self):
        """A further session must keep at least twice its own model parse of work for every session."""
        if not self.running:
            return True
        return self.remaining() > 2 * PARSE_WEIGHT * (self.running + 1)


def groups(planned, cells, build, options, ngspice, kinds, use_cache):
    """(groups with jobs to simulate or cells that cannot run, (name, jobs) of the groups found whole in the cache).

    Every job key is looked up here, before any session starts, because a session costs a process
    start, a library import and a model parse.
    """
    store = cache.Cache(cache_path(build))
    found, whole = [], []
    try:
        for corner_name, library in planned:
            corner = kit.corner(corner_name)
            _, failures, jobs = session_jobs(corner, library, cells, options, ngspice, kinds)
            missing = [index for index, job in enumerate(jobs) if not use_cache or store.get(job[4], ngspice) is None]
            missing.sort(key=lambda index: -weight(jobs[index][2], corner))
            group = Group(corner_name, library, len(jobs), missing,
                          [weight(jobs[index][2], corner) for index in missing], list(failures))
            if missing or failures:
                found.append(group)
            else:
                whole.append((group.name, len(jobs)))
    finally:
        store.close()
    return found, whole


def characterize(libraries, cells, corners, build=BUILD, options=None, use_cache=True, jobs=None, worker=None,
                 kinds=ALL_KINDS):
    """Run the missing jobs of every corner and library in sessions, each in a one-worker pool of its own.

    A corner and library starts with one session, and a further one joins it where a worker is free
    and enough of its work is left, so that the workers stay busy to the end of the run. Returns
    {(corner, library): [failures]} of the groups that did not finish clean; a worker that dies stops
    only its own session. On Ctrl-C every session is killed at once; a row is stored in one
    transaction, so only whole rows remain and a re-run takes them from the cache. worker stands in
    for run_session in tests.
    """
    with build_lock(build):
        return _characterize(libraries, cells, corners, build, options, use_cache, jobs or cores(), worker, kinds)


def _characterize(libraries, cells, corners, build, options, use_cache, jobs, worker, kinds):
    ngspice = ngspice_version()
    context = multiprocessing.get_context("spawn")
    waiting, whole = groups(plan(libraries, corners), cells, build, options, ngspice, kinds, use_cache)
    for name, count in whole:
        progress(f"{name}: {count} jobs, {count} cached, 0 to simulate")
    if not waiting:
        return {}

    pools, running, manager = [], {}, None
    try:
        starting = managers.SyncManager(ctx=context)
        starting.start(_ignore_interrupt)
        manager = starting
        for group in waiting:
            group.queue = manager.Queue()
            for index in group.order:
                group.queue.put(index)
            progress(f"{group.name}: {group.total} jobs, {group.total - len(group.order)} cached, "
                     f"{len(group.order)} to simulate")

        def start(group):
            number = len(pools)
            pool = concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context,
                                                          initializer=_ignore_interrupt)
            pools.append(pool)
            arguments = (group.corner_name, group.library, cells, str(build), options, number, ngspice, group.queue)
            running[pool.submit(worker or run_session, *arguments, kinds=kinds)] = (group, pool)
            group.sessions += 1
            group.running += 1

        # Groups without a session first, the largest first; then the group with most work per session
        while True:
            while len(running) < max(1, jobs):
                ready = [group for group in waiting if group.queue.qsize() and not group.failures and group.worth_another()]
                if not ready:
                    break
                start(max(ready, key=lambda group: (not group.sessions, group.remaining() / (group.running + 1))))
            if not running:
                break
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                group, pool = running.pop(future)
                pool.shutdown()
                group.running -= 1
                try:
                    summary = future.result()
                except concurrent.futures.process.BrokenProcessPool:
                    group.failures.append(f"{group.name}: an ngspice worker died; the states it finished are kept "
                                          "in the cache")
                    continue
                except Exception as error:
                    group.failures.append(f"{group.name}: {type(error).__name__}: {error}")
                    continue
                group.simulated += summary["simulated"]
                group.rejected += summary["rejected"]

        failures = {}
        for group in waiting:
            left = group.queue.qsize()
            if left and not group.failures:
                group.failures.append(f"{group.name}: {left} jobs were never run")
            if group.left_out or group.failures or group.rejected:
                failures[(group.corner_name, group.library)] = group.left_out + group.failures + group.rejected
            progress(f"{group.name}: done, {group.simulated} simulated, {group.total - len(group.order)} cached, "
                     f"{len(group.rejected)} rejected, in {group.sessions} sessions")
        return failures
    except KeyboardInterrupt:
        _stop(pools)
        raise
    finally:
        if manager is not None:
            manager.shutdown()


def cached(kind, library, cells, corner_name, build, options):
    """(bench, item, raw) of every job of one kind; a job with no stored result is an error."""
    corner, library = kit.corner(corner_name), kit.library(library)
    models = cache.kit_digest(library.kit, corner.process)
    ngspice = ngspice_version()
    store = cache.Cache(cache_path(build))
    try:
        if kind in OWN_BENCHES:
            benches = OWN_BENCHES[kind](library, cells)
        else:
            benches = deck.benches(library, cells) + devices(library, cells)
        jobs = _keys(benches, [corner], option_string(options, library.kit), models, ngspice, (kind,))
        for _, bench, _, item, row_key in jobs:
            found = store.get(row_key, ngspice)
            if found is None:
                raise ErleakError(f"{bench.label} {_label(kind, item)} at {corner_name} has no measured result; "
                                  "run 'erleak characterize'")
            yield bench, item, found
    finally:
        store.close()


def floors(library, cells, corner_name, build=BUILD, options=None):
    """The junction current of every floor device of one library and corner, zero and drawn area, from the cache."""
    rows = [floor.evaluate(device, corner_name, found["raw"])
            for device, _, found in cached("floor", library, cells, corner_name, build, options)]
    return pd.DataFrame(rows, columns=["library", "model", "drawn", "values", "junction_current"])


def sweeps(library, cells, corner_name, build=BUILD, options=None):
    """{device: its sweep's arrays} of every distinct device of the cells at one corner, from the cache."""
    corner = kit.corner(corner_name)
    return {device: sweep.evaluate(device, corner.vdd, corner.temp, corner_name, found["raw"])
            for device, _, found in cached("sweep", library, cells, corner_name, build, options)}


def results(library, cells, corner_name, build=BUILD, options=None, flag_floor=True):
    """The results table of one library and corner, evaluated from the cache, with the floor flag unless
    flag_floor is false (a regression measures states only)."""
    found = None
    if flag_floor and kit.library(library).floor:
        zero = floors(library, cells, corner_name, build, options)
        zero = zero[~zero.drawn]
        found = floor.Floors(kit.corner(corner_name).temp, dict(zip(zero.model, zero.junction_current)))
    rows = [states.evaluate(bench, state, corner_name, stored["raw"], stored["convergence"], found)
            for bench, state, stored in cached("state", library, cells, corner_name, build, options)]
    return pd.DataFrame(rows, columns=states.COLUMNS)


def capacitances(library, cells, corner_name, build=BUILD, options=None):
    """Rise and fall capacitance of every pin at every side state, from the cache."""
    rows = [capacitance.evaluate(bench, *item, corner_name, found["raw"])
            for bench, item, found in cached("capacitance", library, cells, corner_name, build, options)]
    return pd.DataFrame(rows, columns=["library", "cell", "pin", "side", "rise_capacitance", "fall_capacitance"])


def result_paths(library, corner_name, build=BUILD):
    folder = Path(build) / "results" / library
    return folder / f"{corner_name}.csv", folder / f"{corner_name}.capacitance.csv"


def _write_whole(table, path):
    """Write a table to a file beside its path and move it in place, so the file is whole or absent."""
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        table.to_csv(partial, index=False, float_format="%.6e")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def write_results(library, cells, corner_name, build=BUILD, options=None):
    """The leakage and capacitance tables of one corner; both are evaluated before either is written."""
    table = results(library, cells, corner_name, build, options)
    pins = capacitances(library, cells, corner_name, build, options)
    paths = result_paths(library, corner_name, build)
    paths[0].parent.mkdir(parents=True, exist_ok=True)
    for frame, path in zip((table, pins), paths):
        _write_whole(frame, path)
    return paths[0], table


def remove_results(library, corner_name, build=BUILD):
    """Remove the tables of a corner that failed, so that no earlier run's table stands for it; the paths removed."""
    removed = [path for path in result_paths(library, corner_name, build) if path.exists()]
    for path in removed:
        path.unlink()
    return removed
