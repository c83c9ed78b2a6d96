"""The peer's bounds, its comparison with every written library, and its report."""

import dataclasses
import multiprocessing
import multiprocessing.connection
import signal
import sys
import time
from pathlib import Path

import pandas as pd

from ..check import configs
from .. import kit
from ..errors import ErleakError
from . import circuit, netlist, run

# BOUNDS
TRANSIENT_SHARE = 0.05
TRANSIENT_FLOOR = 2e-12         # W
OP_SHARE = 0.05
OP_FLOOR = 1e-16                # A, times VDD
OP_BELOW = 40e-12               # W; a written state below this is held to the fresh op as well
SETTLE_SHARE = 0.01             # between the last two quarters of the window

# Devices in one circuit, each device line of a cell's kit subcircuit counted once per state. Measured by
# bench/peer.py on hd at tt_125C_1v80: 1000 devices took 42 s and 0.96 GB in one process, 2000 took 105 s
# and 1.76 GB, 4000 took 3.4 GB, and every process parses the sky130 models for about 9 s. The whole SG13G2
# library took 94 s on two cores in circuits of 250 devices, 98 s in circuits of 1000 and 121 s in circuits
# of 2000.
DEVICE_BOUND = 1000

# One transient window at every corner. An inner stack node charges with the pA of its off devices,
# so it settles in milliseconds even at 100 C: with 1 ms the einvp_1 float state !A&!TE of hdll reads
# 49% high at tt_100C_1v80 and four states are unsettled, with 1 s none is. The maximum step is a
# thousandth of the window, so a longer window costs few more time points.
WINDOW = 1.0        # s


@dataclasses.dataclass(frozen=True)
class Comparison:
    library: str
    corner: str
    cell: str
    bits: str
    when: str
    kind: str           # transient or op
    written: float      # W
    measured: float     # W
    bound: float        # W

    @property
    def error(self):
        return self.measured - self.written

    @property
    def relative(self):
        return self.error / self.written if self.written else float("inf")

    @property
    def share(self):
        """The error as a share of its bound; above 1 is a miss."""
        return abs(self.error) / self.bound

    @property
    def missed(self):
        return abs(self.error) > self.bound

    def line(self):
        return (f"{self.cell} {state_name(self.bits, self.when)} at {self.corner}, {self.kind}: "
                f"{self.measured / 1e-12:.5g} pW against {self.written / 1e-12:.5g} pW written "
                f"({signed_share(self.relative)}, bound {self.bound / 1e-12:.3g} pW)")


def state_name(bits, when):
    """A state as the messages name it; a cell without inputs has one state and a group without when covers it."""
    return f"{f'state {bits}' if bits else 'one state'} ({when or 'no when'})"


def signed_share(value):
    """A relative figure with its sign, where one that rounds to zero reads +0.00%."""
    text = f"{value:+.2%}"
    return "+0.00%" if text == "-0.00%" else text


def transient_bound(written):
    return max(TRANSIENT_SHARE * abs(written), TRANSIENT_FLOOR)


def op_bound(written, vdd):
    return max(OP_SHARE * abs(written), OP_FLOOR * vdd)


def settled(third, last):
    """The last two quarters of the window agree within SETTLE_SHARE of the last."""
    return abs(third - last) <= SETTLE_SHARE * abs(last)


def worst(comparisons):
    """The comparison nearest its bound, or past it furthest; None where there is none."""
    return max(comparisons, key=lambda item: item.share, default=None)


def largest(comparisons):
    """The comparison with the largest relative error; None where there is none."""
    return max(comparisons, key=lambda item: abs(item.relative), default=None)


def compare(written, powers, corner_name, vdd):
    """(comparisons, unsettled lines) of one library and corner."""
    found, unsettled = [], []
    for cell in written.cells:
        for state in cell.states:
            uid = circuit.uid(cell.name, state.bits)
            if uid not in powers:
                raise ErleakError(f"{written.path}: the peer has no result for {cell.name} "
                                  f"{state_name(state.bits, state.when)}")
            op, half, third, last = powers[uid]
            common = (written.family, corner_name, cell.name, state.bits, state.when)
            found.append(Comparison(*common, "transient", state.power, half, transient_bound(state.power)))
            if state.power < OP_BELOW:
                found.append(Comparison(*common, "op", state.power, op, op_bound(state.power, vdd)))
            if not settled(third, last):
                unsettled.append(f"{cell.name} {state_name(state.bits, state.when)} at {corner_name} is unsettled: "
                                 f"{third / 1e-12:.5g} pW in the third quarter of the window, {last / 1e-12:.5g} pW "
                                 f"in the last, more than {SETTLE_SHARE:.0%} apart")
    return found, unsettled


def written_libraries(build, libraries, corners, root=Path(".")):
    """(library, Corner, path) of every library that the sign-off configurations list as written."""
    found = []
    for library in libraries:
        listed = configs.listed_libs(root / configs.CONFIGS[library])
        for corner in corners:
            if listed.get(corner.name):
                found.append((library, corner, Path(build) / "lib" / f"{kit.library_name(library, corner.name)}.lib"))
    if not found:
        raise ErleakError("no written library among the libraries and corners asked for")
    return found


@dataclasses.dataclass
class Outcome:
    """The comparisons of every circuit of one library and corner. seconds is the sum of its circuits' process wall
    times and memory the largest peak of their processes, in bytes."""
    library: str
    corner: str
    window: float
    seconds: float
    comparisons: list
    unsettled: list
    memory: int | None = None
    circuits: list = dataclasses.field(default_factory=list)     # Finished of each circuit

    @property
    def misses(self):
        return [item for item in self.comparisons if item.missed]

    @property
    def failed(self):
        return [item.failure() for item in self.circuits if item.error is not None]


@dataclasses.dataclass(frozen=True, eq=False)
class Circuit:
    """The cells of one library and corner that share one circuit and one process."""
    library: str
    corner: str
    index: int          # from 1
    count: int          # circuits of the library and corner
    written: object     # library.Library holding this circuit's cells only
    devices: int
    folder: str

    @property
    def name(self):
        return f"{self.library} {self.corner} circuit {self.index} of {self.count}"

    @property
    def cells(self):
        return ", ".join(cell.name.split("__")[-1] for cell in self.written.cells)


@dataclasses.dataclass(frozen=True, eq=False)
class Finished:
    circuit: Circuit
    seconds: float      # wall time of its process, from its start to its result
    memory: int | None  # peak resident size of its process in bytes; None where it ended without a word
    powers: dict | None
    error: str | None

    def failure(self):
        return f"{self.circuit.name} ({self.circuit.cells}): {self.error}"

    def line(self):
        memory = "peak memory unknown" if self.memory is None else f"peak memory {self.memory / 1e6:.0f} MB"
        how = f", failed: {self.error}" if self.error else ""
        return (f"peer {self.circuit.name}: {len(self.circuit.written.cells)} cells, {self.circuit.devices} devices, "
                f"{self.seconds:.1f} s, {memory}{how}")


def circuits(written, corner_name, root, folder, bound=DEVICE_BOUND):
    """(circuits, failures): the chosen cells of a written library split into circuits of at most bound devices, each
    device line of a cell's kit subcircuit counted once per state, a cell larger than bound a circuit of its own; a
    cell whose subcircuit the peer cannot read is a failure of its own."""
    path = netlist.kit_netlist(root, written.family)
    sizes, failures = [], []
    for cell in written.cells:
        try:
            sizes.append((cell, netlist.device_count(path, cell.name) * len(cell.states)))
        except ErleakError as error:
            failures.append(f"{written.family} {corner_name} cell {cell.name.split('__')[-1]}: "
                            f"{type(error).__name__}: {error}")
    groups = circuit.split(sizes, bound)
    devices = {cell.name: size for cell, size in sizes}
    found = [Circuit(written.family, corner_name, index, len(groups), dataclasses.replace(written, cells=tuple(group)),
                     sum(devices[cell.name] for cell in group), str(Path(folder) / f"circuit_{index:03d}"))
             for index, group in enumerate(groups, 1)]
    return found, failures


def gather(finished, window, vdd):
    """(Outcome or None where no circuit gave a comparison, failures) of the circuits of one library and corner; a
    circuit whose result lacks a state fails as one that gave none."""
    kept, comparisons, unsettled = [], [], []
    for item in finished:
        if item.error is None:
            try:
                found, lines = compare(item.circuit.written, item.powers, item.circuit.corner, vdd)
            except ErleakError as error:
                item = dataclasses.replace(item, powers=None, error=f"{type(error).__name__}: {error}")
            else:
                comparisons += found
                unsettled += lines
        kept.append(item)
    failures = [item.failure() for item in kept if item.error is not None]
    if not comparisons:
        return None, failures
    memories = [item.memory for item in kept if item.memory is not None]
    first = kept[0].circuit
    return Outcome(first.library, first.corner, window, sum(item.seconds for item in kept), comparisons,
                   unsettled, max(memories, default=None), kept), failures


def _progress(message):
    print(f"erleak {time.strftime('%H:%M:%S')} {message}", file=sys.stderr, flush=True)


def run_circuits(planned, jobs, function, arguments):
    """Every circuit in a process of its own, at most jobs at once, largest first: Finished of each, in plan order.

    arguments(circuit) gives function's arguments. A process that ends without a result fails its circuit only.
    Ctrl-C kills every process at once and raises KeyboardInterrupt.
    """
    context = multiprocessing.get_context("spawn")
    waiting = sorted(planned, key=lambda item: -item.devices)
    running, finished = {}, {}
    try:
        while waiting or running:
            while waiting and len(running) < max(1, jobs):
                item = waiting.pop(0)
                receiver, sender = context.Pipe(duplex=False)
                process = context.Process(target=run.process, args=(sender, function, arguments(item)), daemon=True)
                process.start()
                sender.close()
                running[receiver] = (item, process, time.perf_counter())
            ready = set(multiprocessing.connection.wait(
                list(running) + [process.sentinel for _, process, _ in running.values()]))
            for receiver in [each for each in running if each in ready or running[each][1].sentinel in ready]:
                item, process, start = running.pop(receiver)
                try:
                    powers, error, memory = receiver.recv()
                except EOFError:
                    process.join()
                    error = f"its process ended with exit code {process.exitcode} and no result"
                    powers, memory = None, None
                receiver.close()
                process.join()
                done = Finished(item, time.perf_counter() - start, memory, powers, error)
                _progress(done.line())
                finished[item] = done
    except KeyboardInterrupt:
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        for _, process, _ in running.values():
            process.kill()
        for _, process, _ in running.values():
            process.join()
        raise
    return [finished[item] for item in planned]


def check(build, libraries, corners, jobs, cells=None, bound=DEVICE_BOUND, function=run.run_circuit):
    """Every written library and corner, split into circuits of at most bound devices, each in a process of its own,
    at most jobs at once: (outcomes, failures).

    cells, by erleak's or the kit's names, narrows each library to those of its written cells. function runs one
    circuit (run.run_circuit; the tests pass stand-ins).
    """
    chosen = written_libraries(build, libraries, corners)
    root = kit.pdk_root()
    planned, failures = [], []
    for library_name, corner, path in chosen:
        corner_name = corner.name
        folder = (Path(build) / "peer" / library_name / corner_name).resolve()
        mine = None if cells is None else kit.cells_of(cells, library_name)
        try:
            written = run.written_library(path.resolve(), corner, mine)
            found, refused = circuits(written, corner_name, root, folder, bound)
            planned += found
            failures += refused
        except (ErleakError, run.PeerError) as error:
            failures.append(f"{library_name} {corner_name}: {type(error).__name__}: {error}")

    resolved = {corner.name: corner for _, corner, _ in chosen}
    finished = run_circuits(planned, jobs, function,
                            lambda item: (item.written, resolved[item.corner], str(root), item.folder, WINDOW))
    outcomes = []
    for library_name, corner, _ in chosen:
        mine = [item for item in finished if (item.circuit.library, item.circuit.corner) == (library_name, corner.name)]
        if not mine:
            continue
        outcome, failed = gather(mine, WINDOW, corner.vdd)
        failures += failed
        if outcome is not None:
            outcomes.append(outcome)
    return outcomes, failures


# REPORT

def _picowatts(value):
    return f"{value / 1e-12:.4g}"


def _megabytes(value):
    return "unknown" if value is None else f"{value / 1e6:.0f} MB"


def table(outcomes):
    rows = [{"library": item.library, "corner": item.corner, "cell": comparison.cell, "state": comparison.bits,
             "when": comparison.when, "kind": comparison.kind, "written": comparison.written,
             "measured": comparison.measured, "bound": comparison.bound, "error": comparison.error,
             "missed": comparison.missed}
            for item in outcomes for comparison in item.comparisons]
    return pd.DataFrame(rows, columns=["library", "corner", "cell", "state", "when", "kind", "written", "measured",
                                       "bound", "error", "missed"])


def circuit_table(outcomes):
    rows = [{"library": item.library, "corner": item.corner, "circuit": each.circuit.index, "cells": each.circuit.cells,
             "devices": each.circuit.devices, "seconds": round(each.seconds, 2),
             "peak_memory_mb": None if each.memory is None else round(each.memory / 1e6), "error": each.error or ""}
            for item in outcomes for each in item.circuits]
    return pd.DataFrame(rows, columns=["library", "corner", "circuit", "cells", "devices", "seconds", "peak_memory_mb",
                                       "error"])


def markdown(outcomes, run_name):
    lines = ["# Peer", "",
             "The peer simulates every state of every written library and corner again, on a deck of its own "
             "(decks/peer_transient.sp, filled by erleak/peer from the kit's netlists read by its own reader), and "
             "compares the power of every source of each cell (supplies and inputs) with the written leakage_power "
             "of the state's when. Each source ramps from 0 V in 1 ns, so every cell settles by itself, and the power "
             "is averaged over the second half of the window. The transient must agree within "
             f"{TRANSIENT_SHARE:.0%} or {TRANSIENT_FLOOR / 1e-12:g} pW, whichever is larger, and the last two quarters "
             f"of the window within {SETTLE_SHARE:.0%} of each other. Before the transient, in a process that has "
             "loaded that circuit only, an op of the same deck holds every written state below "
             f"{OP_BELOW / 1e-12:g} pW to {OP_SHARE:.0%} or {OP_FLOOR:g} A times VDD. A miss of either fails CI. "
             f"Figures from run {run_name}.", "",
             "| Library | Corner | Window | States | Transient worst | Error | Fresh op states | Fresh op worst | Error "
             "| Unsettled | Circuits | Failed | Time | Peak memory |",
             "|---|---|---:|---:|---|---:|---:|---|---:|---:|---:|---:|---:|---:|"]
    for item in outcomes:
        transient = [comparison for comparison in item.comparisons if comparison.kind == "transient"]
        fresh = [comparison for comparison in item.comparisons if comparison.kind == "op"]
        cells = []
        for chosen in (worst(transient), worst(fresh)):
            if chosen is None:
                cells += ["none", ""]
            else:
                cells += [f"{chosen.cell.split('__')[-1]} {chosen.when or 'no when'}",
                          f"{signed_share(chosen.relative)} "
                          f"({_picowatts(chosen.error)} pW of {_picowatts(chosen.bound)})"]
        lines.append(f"| {item.library} | {item.corner} | {item.window:g} s | {len(transient)} | {cells[0]} | "
                     f"{cells[1]} | {len(fresh)} | {cells[2]} | {cells[3]} | {len(item.unsettled)} | "
                     f"{len(item.circuits)} | {len(item.failed)} | {item.seconds:.0f} s | {_megabytes(item.memory)} |")
    lines += ["", "The worst state of each kind is the one nearest its bound. Each library and corner is split into "
              f"circuits of at most {DEVICE_BOUND} devices (each device line of a cell's kit subcircuit counted once "
              "per state, a larger cell a circuit of its own), each loaded in a process of its own. Time is the sum "
              "of the wall times of those processes, model parse included, so it exceeds the wall time of a run "
              "where processes run at once. Peak memory is the largest resident size of any of them. peer.csv holds "
              "every comparison and peer_circuits.csv every circuit."]
    failed = [line for item in outcomes for line in item.failed]
    if failed:
        lines += ["", "These circuits failed, and their states are not compared:", ""]
        lines += [f"- {line}" for line in failed]
    every = [comparison for item in outcomes for comparison in item.comparisons]
    for kind, label in (("transient", "transient"), ("op", "fresh op")):
        chosen = largest([comparison for comparison in every if comparison.kind == kind])
        if chosen is not None:
            lines += ["", f"The largest relative error of the {label} over every comparison is "
                      f"{signed_share(chosen.relative)}: {chosen.cell} {state_name(chosen.bits, chosen.when)} at "
                      f"{chosen.corner}, "
                      f"{chosen.measured / 1e-12:.4g} pW against {chosen.written / 1e-12:.4g} pW written, "
                      f"{'past' if chosen.missed else 'inside'} its bound of {chosen.bound / 1e-12:.4g} pW."]
    return "\n".join(lines) + "\n"


def write(outcomes, folder, run_name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table(outcomes).to_csv(folder / "peer.csv", index=False, float_format="%.6e")
    circuit_table(outcomes).to_csv(folder / "peer_circuits.csv", index=False)
    (folder / "peer.md").write_text(markdown(outcomes, run_name))
    return [folder / "peer.md", folder / "peer.csv", folder / "peer_circuits.csv"]
