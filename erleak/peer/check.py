"""The peer's bounds, its comparison with every written library, and its report."""

import concurrent.futures
import dataclasses
import multiprocessing
import signal
from pathlib import Path

import pandas as pd

from .. import configs, kit
from ..errors import ErleakError
from . import run

# BOUNDS
TRANSIENT_SHARE = 0.05
TRANSIENT_FLOOR = 2e-12         # W
OP_SHARE = 0.05
OP_FLOOR = 1e-16                # A, times VDD
OP_BELOW = 40e-12               # W; a written state below this is held to the fresh op as well
SETTLE_SHARE = 0.01             # between the last two quarters of the window

# One transient window at every corner. An inner stack node charges with the pA of its off devices,
# so it settles in milliseconds even at 100 C: with 1 ms the einvp_1 float state !A&!TE of hdll reads
# 49% high at tt_100C_1v80 and four states are unsettled, with 1 s none is. The maximum step is a
# thousandth of the window, so a longer window costs few more time points.
WINDOW = 1.0        # s


class PeerMiss(ErleakError):
    pass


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
        return (f"{self.cell} state {self.bits} ({self.when}) at {self.corner}, {self.kind}: "
                f"{self.measured / 1e-12:.5g} pW against {self.written / 1e-12:.5g} pW written "
                f"({signed_share(self.relative)}, bound {self.bound / 1e-12:.3g} pW)")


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
            uid = f"{cell.name.split('__')[-1]}_{state.bits}"
            if uid not in powers:
                raise ErleakError(f"{written.path}: the peer has no result for {cell.name} state {state.bits}")
            op, half, third, last = powers[uid]
            common = (written.family, corner_name, cell.name, state.bits, state.when)
            found.append(Comparison(*common, "transient", state.power, half, transient_bound(state.power)))
            if state.power < OP_BELOW:
                found.append(Comparison(*common, "op", state.power, op, op_bound(state.power, vdd)))
            if not settled(third, last):
                unsettled.append(f"{cell.name} state {state.bits} ({state.when}) at {corner_name} is unsettled: "
                                 f"{third / 1e-12:.5g} pW in the third quarter of the window, {last / 1e-12:.5g} pW "
                                 f"in the last, more than {SETTLE_SHARE:.0%} apart")
    return found, unsettled


def written_libraries(build, libraries, corners, root=Path(".")):
    """(library, corner, path) of every library that the sign-off configurations list as written."""
    found = []
    for library in libraries:
        listed = configs.listed_libs(root / configs.CONFIGS[library])
        for corner in corners:
            if listed.get(corner):
                found.append((library, corner, Path(build) / "lib" / f"{kit.library_name(library, corner)}.lib"))
    if not found:
        raise ErleakError("no written library among the libraries and corners asked for")
    return found


@dataclasses.dataclass
class Outcome:
    library: str
    corner: str
    window: float
    seconds: float
    comparisons: list
    unsettled: list

    @property
    def misses(self):
        return [item for item in self.comparisons if item.missed]


def _ignore_interrupt():
    # Ctrl-C reaches every process of the terminal's group; the main process stops the circuits
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def _stop(pool):
    """Kill every circuit's process at once and drop the circuits not started."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    children = multiprocessing.active_children()
    for child in children:
        child.kill()
    for child in children:
        child.join()
    pool.shutdown(wait=True, cancel_futures=True)


def check(build, libraries, corners, jobs, cells=None):
    """Every written library and corner in a process of its own, at most jobs at once; the outcomes.

    cells, by erleak's or the kit's names, narrows each library to those of its written cells.
    """
    chosen = written_libraries(build, libraries, corners)
    context = multiprocessing.get_context("spawn")
    outcomes, failures = [], []
    pool = concurrent.futures.ProcessPoolExecutor(max_workers=max(1, jobs), mp_context=context, max_tasks_per_child=1,
                                                  initializer=_ignore_interrupt)
    try:
        futures = {}
        for library, corner_name, path in chosen:
            corner = kit.corner(corner_name)
            folder = (Path(build) / "peer" / library / corner_name).resolve()
            mine = None if cells is None else kit.cells_of(cells, library)
            arguments = (str(path.resolve()), corner, str(kit.pdk_root()), str(folder), WINDOW, mine)
            futures[pool.submit(run.run_corner, *arguments)] = (library, corner_name)
        for future in concurrent.futures.as_completed(futures):
            library, corner_name = futures[future]
            try:
                written, powers, vdd, seconds = future.result()
            except Exception as error:
                failures.append(f"{library} {corner_name}: {type(error).__name__}: {error}")
                continue
            comparisons, unsettled = compare(written, powers, corner_name, vdd)
            outcomes.append(Outcome(library, corner_name, WINDOW, seconds,
                                    comparisons, unsettled))
    except KeyboardInterrupt:
        _stop(pool)
        raise
    pool.shutdown()
    order = [(library, corner) for library, corner, _ in chosen]
    outcomes.sort(key=lambda outcome: order.index((outcome.library, outcome.corner)))
    return outcomes, failures


# REPORT

def _picowatts(value):
    return f"{value / 1e-12:.4g}"


def table(outcomes):
    rows = [{"library": item.library, "corner": item.corner, "cell": comparison.cell, "state": comparison.bits,
             "when": comparison.when, "kind": comparison.kind, "written": comparison.written,
             "measured": comparison.measured, "bound": comparison.bound, "error": comparison.error,
             "missed": comparison.missed}
            for item in outcomes for comparison in item.comparisons]
    return pd.DataFrame(rows, columns=["library", "corner", "cell", "state", "when", "kind", "written", "measured",
                                       "bound", "error", "missed"])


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
             "| Unsettled | Time |",
             "|---|---|---:|---:|---|---:|---:|---|---:|---:|---:|"]
    for item in outcomes:
        transient = [comparison for comparison in item.comparisons if comparison.kind == "transient"]
        fresh = [comparison for comparison in item.comparisons if comparison.kind == "op"]
        cells = []
        for chosen in (worst(transient), worst(fresh)):
            if chosen is None:
                cells += ["none", ""]
            else:
                cells += [f"{chosen.cell.split('__')[-1]} {chosen.when}", f"{signed_share(chosen.relative)} "
                          f"({_picowatts(chosen.error)} pW of {_picowatts(chosen.bound)})"]
        lines.append(f"| {item.library} | {item.corner} | {item.window:g} s | {len(transient)} | {cells[0]} | "
                     f"{cells[1]} | {len(fresh)} | {cells[2]} | {cells[3]} | {len(item.unsettled)} | "
                     f"{item.seconds:.0f} s |")
    lines += ["", "The worst state of each kind is the one nearest its bound. Time is the wall time of the library's "
              "process, model parse included. peer.csv holds every comparison."]
    every = [comparison for item in outcomes for comparison in item.comparisons]
    for kind, label in (("transient", "transient"), ("op", "fresh op")):
        chosen = largest([comparison for comparison in every if comparison.kind == kind])
        if chosen is not None:
            lines += ["", f"The largest relative error of the {label} over every comparison is "
                      f"{signed_share(chosen.relative)}: {chosen.cell} state {chosen.bits} at {chosen.corner}, "
                      f"{chosen.measured / 1e-12:.4g} pW against {chosen.written / 1e-12:.4g} pW written, "
                      f"{'past' if chosen.missed else 'inside'} its bound of {chosen.bound / 1e-12:.4g} pW."]
    return "\n".join(lines) + "\n"


def write(outcomes, folder, run_name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table(outcomes).to_csv(folder / "peer.csv", index=False, float_format="%.6e")
    (folder / "peer.md").write_text(markdown(outcomes, run_name))
    return [folder / "peer.md", folder / "peer.csv"]
