"""Sessions by corner and library, each in a process of its own, running the jobs of the kinds handed to them.

The runner knows no bench kind: every kind of job (erleak.sim.kind.Kind) gives its benches, jobs,
costs and measurement, and the command line chooses the kinds of a run. The results tables are
evaluated from the cache by erleak.measure.tables.
"""

import concurrent.futures
import contextlib
import dataclasses
import fcntl
import multiprocessing
import os
import resource
import signal
import sys
import time
from multiprocessing import managers
from pathlib import Path
from queue import Empty

from .. import kit
from ..errors import ErleakError, KitError, RejectedState, SessionError
from . import bins
from . import cache, deck, netlist
from .kind import combined, owner, subject
from .options import option_string, set_commands
from .session import ngspice_version

BUILD = cache.BUILD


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
    """One session group for each Corner and library whose kit runs that corner: (Corner, library), in a fixed
    order; a regression's changed Corner counts by the name that it was changed from."""
    found = kit.pairs(libraries, corners)
    return [(item, library) for item in corners for library, corner in found if corner == item]


def progress(message):
    print(f"erleak {time.strftime('%H:%M:%S')} {message}", file=sys.stderr, flush=True)


@dataclasses.dataclass(frozen=True)
class Batch:
    """The cells of one session deck, or with devices the single devices that those cells are made of."""
    cells: tuple
    devices: bool = False


# Transistors in one session deck. ngspice's op slows with the size of the whole circuit (on hd at
# tt_025C_1v80 one op of nand3_1 took 14 ms in a deck of 5 cells and 45 s in one of 305), so the cells
# of a library are run in batches; bench/batches.py measured the bound.
DEVICE_BOUND = 50


def device_count(library, cell):
    return len(netlist.devices(netlist.subcircuit(library, cell)))


def batches(library, cells, kinds, bound=None):
    """(batches, {cell: reason}): the cells in order, packed into batches of at most bound transistors (a larger
    cell is a batch of its own), then one batch of their single devices; cells whose netlist cannot be read are
    left out with their reasons."""
    bound = bound or DEVICE_BOUND
    found, left_out, batch, size = [], {}, [], 0
    for cell in cells:
        try:
            count = device_count(library, cell)
        except KitError as error:
            left_out[cell] = str(error)
            continue
        if batch and size + count > bound:
            found.append(Batch(tuple(batch)))
            batch, size = [], 0
        batch.append(cell)
        size += count
    if batch:
        found.append(Batch(tuple(batch)))
    good = [cell for cell in cells if cell not in left_out]
    if good and any(kind.devices for kind in kinds):
        found.append(Batch(tuple(good), devices=True))
    return found, left_out


def session_benches(library, batch, kinds):
    """The benches of a session and {cell: reason} of the cells whose netlist cannot be run.

    A cell with a garbled netlist line would stop ngspice from loading the whole deck, so it is
    left out here and named, and the other cells of the batch go on. A batch of cells holds the
    benches of the kinds that measure cells, and a batch of devices those of the kinds that measure
    single devices; a kind with sessions of its own (loading, MIS) runs alone, so that it never
    changes the deck of a leakage state. A list of cells in place of a Batch gives those cells and
    their single devices in one deck.
    """
    kinds, library = combined(kinds), kit.library(library)
    if not isinstance(batch, Batch):
        benches, failures = session_benches(library, Batch(tuple(batch)), kinds)
        good = tuple(cell for cell in batch if cell not in failures)
        if good:
            benches += session_benches(library, Batch(good, devices=True), kinds)[0]
        return benches, failures
    benches, failures = {}, {}
    if batch.devices:
        for kind in kinds:
            if kind.devices:
                benches.update((bench.uid, bench) for bench in kind.benches(library, list(batch.cells)))
        return list(benches.values()), {}
    for cell in batch.cells:
        try:
            found = [bench for kind in kinds if not kind.devices for bench in kind.benches(library, [cell])]
        except KitError as error:
            failures[cell] = str(error)
            continue
        benches.update((bench.uid, bench) for bench in found if bench.uid not in benches)
    return list(benches.values()), failures


def session_jobs(corner, library, batch, options, ngspice, kinds):
    """(benches, failures, jobs) of one session at a Corner: its benches, the cells left out, and every job."""
    library = kit.library(library)
    benches, failures = session_benches(library, batch, kinds)
    models = cache.kit_digest(library.kit, corner.process)
    return benches, failures, list(cache.jobs(benches, [corner], option_string(options, library.kit), models, ngspice,
                                              kinds))


def taken(queue):
    """The job numbers of a shared queue, one at a time, until it is empty."""
    while True:
        try:
            yield queue.get_nowait()
        except Empty:
            return


def run_session(corner, library, batch, build, options, number, ngspice, queue, kinds):
    """One libngspice with the deck of one batch of a corner and library, running that group's jobs from its queue.

    Every session of a group loads the same deck and numbers the jobs the same way, so a job gives
    the same figures whichever session takes it. A deck that ngspice cannot load ends the session
    with its reason, so that the batch can be split and the cell that fails named.
    """
    from .session import Session

    library = kit.library(library)
    build = Path(build).resolve()
    benches, failures, jobs = session_jobs(corner, library, batch, options, ngspice, kinds)
    rejected = list(failures.items())
    name = f"{library.short} {corner.name} w{number}"
    session = Session(build / "run" / f"w{number}", set_commands(options, library.kit))
    if session.version != ngspice:
        raise SessionError(f"{name}: this session's libngspice is ngspice-{session.version}, "
                           f"the run's cache keys were made for ngspice-{ngspice}")
    try:
        session.load(deck.session_deck(benches, corner.process, corner.temp, options))
    except SessionError as error:
        return {"session": name, "simulated": 0, "rejected": rejected, "unloaded": str(error)}
    store = cache.Cache(cache.path_of(build))
    done = 0
    for index in taken(queue):
        corner, bench, kind, item, row_key = jobs[index]
        try:
            raw, convergence = kind.measure(session, bench, item, corner, options)
        except RejectedState as error:
            sub = subject(bench)
            rejected.append((None if sub is None else sub.cell, str(error)))
            progress(f"{name}: rejected {error}")
            continue
        if convergence == "stepping":
            progress(f"{name}: {bench.label} {kind.label(item)} converged by gmin or source stepping")
        library_name, cell = owner(bench)
        store.put(row_key, library_name, cell, bench.uid, kind.label(item), corner.name, session.version, convergence, raw)
        done += 1
        if done % 40 == 0:
            progress(f"{name}: {done} simulated")
    store.close()
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    progress(f"{name}: ended, {done} simulated, peak memory {peak:.0f} MB")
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
# A job's cost counted in operating points (Kind.cost), so that the work of a corner can be shared
# among sessions by count; the model library's parse costs about 200.
PARSE_WEIGHT = 200


@dataclasses.dataclass
class Group:
    """The missing jobs of one batch of a corner and library, heaviest first, and the sessions that share them."""
    corner: kit.Corner      # a corner of the table, or a regression's changed one
    library: str
    batch: Batch
    total: int
    order: list             # job numbers in queue order
    weights: list
    left_out: dict          # cell: the reason it cannot run
    queue: object = None
    sessions: int = 0
    running: int = 0
    simulated: int = 0
    split: bool = False     # its deck would not load, and its cells run one by one
    stopped: bool = False   # no further session: its batch is split, its lone cell left out or its devices failed
    failures: list = dataclasses.field(default_factory=list)

    @property
    def key(self):
        return self.corner.name, self.library

    @property
    def name(self):
        return f"{kit.library(self.library).short} {self.corner.name}"

    @property
    def label(self):
        cells = self.batch.cells
        what = "devices of" if self.batch.devices else "cells"
        return f"{self.name} {what} {cells[0]}" + (f" to {cells[-1]} ({len(cells)})" if len(cells) > 1 else "")

    @property
    def finished(self):
        return not self.running and (self.stopped or self.failures or not self.queue.qsize())

    def remaining(self):
        """Weight of the jobs still queued; the queue is taken in order, so they are its last entries."""
        left = self.queue.qsize()
        return sum(self.weights[len(self.weights) - left:]) if left else 0

    def worth_another(self):
        """A further session must keep at least twice its own model parse of work for every session."""
        if not self.running:
            return True
        return self.remaining() > 2 * PARSE_WEIGHT * (self.running + 1)

    def fail(self, reason):
        """A session of the group could not run: a batch of cells is split and its cells run one by one, a lone
        cell is left out, and a batch of devices fails its corner. Whether new groups are wanted."""
        self.stopped = True
        if self.batch.devices:
            self.failures.append(f"{self.label}: {reason}")
        elif len(self.batch.cells) == 1:
            self.left_out.setdefault(self.batch.cells[0], reason)
        elif not self.split:
            self.split = True
            return True
        return False


class Failures(dict):
    """{(corner, library): [reasons]} of every corner and library that did not finish clean.

    cells gives {(corner, library): {cell: reason}} of the cells left out, whose reasons are among the
    lines; corners gives the reasons that concern no one cell, which stop the whole corner.
    """

    def __init__(self):
        super().__init__()
        self.cells, self.corners = {}, {}

    def add(self, key, reason, cell=None):
        self.setdefault(key, []).append(reason)
        if cell is None:
            self.corners.setdefault(key, []).append(reason)
        else:
            self.cells.setdefault(key, {}).setdefault(cell, reason)


def groups(planned, cells, build, options, ngspice, kinds, use_cache):
    """(groups with jobs to simulate or cells that cannot run, (name, jobs) of the groups found whole in the cache).

    planned holds (corner, library) or (corner, library, batch); a pair is packed into batches here.
    Every job key is looked up before any session starts, because a session costs a process start,
    a library import and a model parse.
    """
    store = cache.Cache(cache.path_of(build))
    found, whole = [], []
    try:
        for item in planned:
            corner, library = item[:2]
            if len(item) > 2:
                chosen, left_out = [item[2]], {}
            else:
                asked = cells_of(cells, library)
                refused = bins.refusals(library, asked, corner.process)
                chosen, left_out = batches(library, [cell for cell in asked if cell not in refused], kinds)
                left_out |= refused
            for number, batch in enumerate(chosen):
                _, failures, jobs = session_jobs(corner, library, batch, options, ngspice, kinds)
                missing = [index for index, job in enumerate(jobs)
                           if not use_cache or store.get(job[4], ngspice) is None]
                missing.sort(key=lambda index: -jobs[index][2].cost(corner))
                failures |= left_out if number == 0 else {}
                group = Group(corner, library, batch, len(jobs), missing,
                              [jobs[index][2].cost(corner) for index in missing], failures)
                if missing or failures:
                    found.append(group)
                else:
                    whole.append((group.label, len(jobs)))
            if not chosen and left_out:
                found.append(Group(corner, library, Batch(tuple(left_out)), 0, [], [], left_out))
    finally:
        store.close()
    return found, whole


def cells_of(cells, library):
    """The cells of one library, from one list for every library or a {library: cells} mapping."""
    return list(cells.get(library, ())) if isinstance(cells, dict) else list(cells)


def characterize(libraries, cells, corners, build=BUILD, options=None, use_cache=True, jobs=None, worker=None, *,
                 kinds):
    """Run the missing jobs of the kinds (erleak.sim.kind.Kind) at every Corner and library in sessions, each in a
    one-worker pool of its own.

    Each corner and library is run in batches of cells. A batch starts with one session, and a
    further one joins it where a worker is free and enough of its work is left, so that the workers
    stay busy to the end of the run. Returns Failures, empty where every group finished clean. A
    rejected state, or a deck of one cell that does not load, leaves out that cell only; a batch
    whose deck does not load, or whose worker dies, is split and run cell by cell. On Ctrl-C every
    session is killed at once; a row is stored in one transaction, so only whole rows remain and a
    re-run takes them from the cache. worker stands in for run_session in tests.
    """
    named = [corner for corner in corners if not isinstance(corner, kit.Corner)]
    if named:
        raise TypeError(f"the runner takes Corners, resolved once by kit.corner, not {named!r}")
    kinds = combined(kinds)
    with build_lock(build):
        return _characterize(libraries, cells, corners, build, options, use_cache, jobs or cores(), worker, kinds)


PROGRESS_INTERVAL = 30      # s between progress lines


def report_progress(waiting, started):
    """One line: jobs done of all, cells finished and left out, and the time left at the rate so far."""
    # A stopped group's jobs are abandoned with its cell, or queued again by the groups of its split
    running = [group for group in waiting if not group.stopped]
    total = sum(len(group.order) for group in running)
    done = sum(len(group.order) - group.queue.qsize() for group in running)
    weights = sum(sum(group.weights) for group in running)
    left = sum(group.remaining() for group in running)
    left_out = {(group.key, cell) for group in waiting for cell in group.left_out}
    finished = {(group.key, cell) for group in waiting if group.finished and not group.split and not group.failures
                and not group.batch.devices for cell in group.batch.cells} - left_out
    elapsed = time.monotonic() - started
    rate = (weights - left) / elapsed if elapsed > 0 else 0
    seconds = left / rate if rate > 0 else None
    remaining = ("none left" if not left else "" if seconds is None else
                 f"about {seconds / 60:.0f} min left" if seconds >= 90 else f"about {seconds:.0f} s left")
    progress(f"run: {done} of {total} jobs taken, {len(finished)} cells finished, {len(left_out)} left out"
             + (f", {remaining}" if remaining else ""))


def _characterize(libraries, cells, corners, build, options, use_cache, jobs, worker, kinds):
    ngspice = ngspice_version()
    context = multiprocessing.get_context("spawn")
    waiting, whole = groups(plan(libraries, corners), cells, build, options, ngspice, kinds, use_cache)
    for name, count in whole:
        progress(f"{name}: {count} jobs, {count} cached, 0 to simulate")
    if not waiting:
        return Failures()

    pools, running, manager = [], {}, None
    try:
        starting = managers.SyncManager(ctx=context)
        starting.start(_ignore_interrupt)
        manager = starting

        def queued(found):
            for group in found:
                group.queue = manager.Queue()
                for index in group.order:
                    group.queue.put(index)
                progress(f"{group.label}: {group.total} jobs, {group.total - len(group.order)} cached, "
                         f"{len(group.order)} to simulate")
            return found

        queued(waiting)

        def start(group):
            number = len(pools)
            pool = concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context,
                                                          initializer=_ignore_interrupt)
            pools.append(pool)
            arguments = (group.corner, group.library, group.batch, str(build), options, number, ngspice, group.queue)
            running[pool.submit(worker or run_session, *arguments, kinds=kinds)] = (group, pool)
            group.sessions += 1
            group.running += 1

        def split(group):
            progress(f"{group.label}: its deck does not load, so its cells run one by one")
            found, _ = groups([(group.corner, group.library, Batch((cell,))) for cell in group.batch.cells],
                              cells, build, options, ngspice, kinds, use_cache)
            waiting.extend(queued(found))

        # Groups without a session first, the largest first; then the group with most work per session
        started, shown = time.monotonic(), time.monotonic()
        while True:
            while len(running) < max(1, jobs):
                ready = [group for group in waiting if group.queue.qsize() and not group.failures and not group.stopped
                         and group.worth_another()]
                if not ready:
                    break
                start(max(ready, key=lambda group: (not group.sessions, group.remaining() / (group.running + 1))))
            if not running:
                break
            done, _ = concurrent.futures.wait(running, timeout=PROGRESS_INTERVAL,
                                              return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                group, pool = running.pop(future)
                pool.shutdown()
                group.running -= 1
                try:
                    summary = future.result()
                except concurrent.futures.process.BrokenProcessPool:
                    if group.fail("an ngspice worker died; the states it finished are kept in the cache"):
                        split(group)
                    continue
                except Exception as error:
                    group.failures.append(f"{group.label}: {type(error).__name__}: {error}")
                    continue
                group.simulated += summary["simulated"]
                for cell, reason in summary["rejected"]:
                    if cell is None:
                        group.failures.append(reason)
                    else:
                        group.left_out.setdefault(cell, reason)
                if summary.get("unloaded") and group.fail(summary["unloaded"]):
                    split(group)
            if time.monotonic() - shown >= PROGRESS_INTERVAL:
                report_progress(waiting, started)
                shown = time.monotonic()
        report_progress(waiting, started)

        failures = Failures()
        for group in waiting:
            left = group.queue.qsize()
            if left and not group.failures and not group.stopped:
                group.failures.append(f"{group.label}: {left} jobs were never run")
            for cell, reason in group.left_out.items():
                failures.add(group.key, reason, cell)
            for reason in group.failures:
                failures.add(group.key, reason)
        for key in dict.fromkeys(group.key for group in waiting):
            mine = [group for group in waiting if group.key == key]
            progress(f"{mine[0].name}: done, {sum(group.simulated for group in mine)} simulated, "
                     f"{sum(group.total - len(group.order) for group in mine if not group.split)} cached, "
                     f"{len(failures.cells.get(key, {}))} cells left out, in {sum(group.sessions for group in mine)} "
                     "sessions")
        return failures
    except KeyboardInterrupt:
        _stop(pools)
        raise
    finally:
        if manager is not None:
            manager.shutdown()
