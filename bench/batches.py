"""Time per leakage state and per capacitance transient of one cell against the size of its session deck.

Run from the checkout after `make setup`: .venv/bin/python bench/batches.py [--jobs N]. Writes the section
"## Session deck size" of reports/benchmark.md.
"""

import argparse
import concurrent.futures
import datetime
import multiprocessing
import resource
import tempfile
import time
from pathlib import Path

import numpy as np

from characterize import write_section
from erleak.measure import capacitance, states
from erleak.kit import catalogue
from erleak.sim import deck, runner
from erleak import kit
from erleak.errors import ErleakError
from erleak.sim.options import set_commands
from erleak.sim.session import Session, ngspice_version
from erleak.sim import cache

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = kit.library("sky130_fd_sc_hd")
CORNER = kit.corner("tt_025C_1v80")
PROBE = "nand3_1"
SIZES = (6, 25, 50, 75, 100, 150, 200, 400, 800)     # transistors of the cells in the deck, the probe's 6 included
BOUNDS = (6, 25, 50, 75, 100, 200, 400)
STATES = ("000", "011", "101", "111")
TRANSIENTS = (("A", "x11"),)


def cells_for(size):
    """The probe, then the library's combinational cells in catalogue order until the deck holds size transistors."""
    chosen, count = [PROBE], runner.device_count(LIBRARY, PROBE)
    for cell in catalogue.resolve(LIBRARY, ["combinational"]):
        if count >= size:
            break
        if cell != PROBE:
            chosen.append(cell)
            count += runner.device_count(LIBRARY, cell)
    return chosen, count


def measure(size, folder):
    """(cells, transistors of the cells, transistors in the deck, parse and load s, s per state, s per transient,
    peak memory in MB) of one session."""
    cells, count = cells_for(size)
    benches = deck.benches(LIBRARY, cells)
    in_deck = sum(len(runner.netlist.devices(bench.sub)) for bench in benches)
    probe = next(bench for bench in benches if bench.sub.cell == PROBE and not bench.diagnostic)

    start = time.perf_counter()
    session = Session(Path(folder), set_commands(None, LIBRARY.kit))
    session.load(deck.session_deck(benches, CORNER.process, CORNER.temp))
    loaded = time.perf_counter() - start

    start = time.perf_counter()
    for state in STATES:
        raw, convergence = states.measure(session, probe, state, CORNER.vdd, CORNER.name)
        states.evaluate(probe, state, CORNER.name, raw, convergence)
    per_state = (time.perf_counter() - start) / len(STATES)

    start = time.perf_counter()
    for pin, side in TRANSIENTS:
        capacitance.evaluate(probe, pin, side, CORNER.name, capacitance.measure(session, probe, pin, side, CORNER.vdd,
                                                                              CORNER.name))
    per_transient = (time.perf_counter() - start) / len(TRANSIENTS)
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    return len(cells), count, in_deck, loaded, per_state, per_transient, peak


def estimate(found):
    """(lines, {bound: s}) of the CPU time of the whole combinational library at one corner for each bound, from the
    measured times per state and per transient, interpolated on a log scale in the transistors of the deck."""
    in_deck = np.log([row[2] for row in found])
    per_state, per_transient = (np.log([row[index] for row in found]) for index in (4, 5))
    parse = float(np.mean([row[3] for row in found]))
    share = float(np.mean([row[2] / row[1] for row in found]))     # the held and CDL benches beside each cell

    def seconds(curve, transistors):
        return float(np.exp(np.interp(np.log(transistors * share), in_deck, curve)))

    cells = []
    for cell in catalogue.resolve(LIBRARY, ["combinational"]):
        try:
            benches = deck.benches(LIBRARY, [cell])
        except ErleakError:
            continue
        jobs = list(cache.jobs(benches, [CORNER], "", "", "", kinds=(states.KIND, capacitance.KIND)))
        cells.append((runner.device_count(LIBRARY, cell), sum(job[2] is states.KIND for job in jobs),
                      sum(job[2] is capacitance.KIND for job in jobs)))

    totals = {}
    lines = [f"Estimated CPU time of the {len(cells)} combinational cells of {LIBRARY} that load, at one corner, "
             f"packed in catalogue order: a parse of {parse:.1f} s per batch, and each state and transient at the "
             "measured time of a deck of the batch's size (interpolated on log scales; the deck holds "
             f"{share:.2f} times the cells' transistors with the held and CDL benches).", "",
             "| Bound (transistors) | Batches | CPU time | On 8 cores |", "|---:|---:|---:|---:|"]
    for bound in BOUNDS:
        total, batches, size, held = 0.0, 0, 0, []
        for item in cells + [None]:
            if held and (item is None or size + item[0] > bound):
                total += parse + sum(count for _, count, _ in held) * seconds(per_state, size) + sum(
                    count for _, _, count in held) * seconds(per_transient, size)
                batches, size, held = batches + 1, 0, []
            if item is not None:
                held.append(item)
                size += item[0]
        lines.append(f"| {bound} | {batches} | {total / 60:.0f} min | {total / 60 / 8:.1f} min |")
        totals[bound] = total
    return lines, totals


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=runner.cores())
    args = parser.parse_args()

    context = multiprocessing.get_context("spawn")
    with tempfile.TemporaryDirectory(prefix="erleak-batches-") as folder:
        with concurrent.futures.ProcessPoolExecutor(args.jobs, mp_context=context, max_tasks_per_child=1) as pool:
            futures = [pool.submit(measure, size, str(Path(folder) / f"s{size}")) for size in SIZES]
            found = [future.result() for future in futures]

    lines = ["## Session deck size", "",
             f"One session loads {LIBRARY}'s tt section, {PROBE} and further combinational cells in catalogue order "
             "with their held and CDL benches, then runs the leakage states "
             f"{', '.join(STATES)} of {PROBE} and its capacitance transient of A at side state x11, at {CORNER.name}. "
             "The sessions ran in parallel, one ngspice thread each.", "",
             "| Cells | Transistors of the cells | Transistors in the deck | Parse and load | Per state | Per transient "
             "| Peak memory |", "|---:|---:|---:|---:|---:|---:|---:|"]
    for cells, count, in_deck, loaded, per_state, per_transient, peak in found:
        lines.append(f"| {cells} | {count} | {in_deck} | {loaded:.1f} s | {per_state * 1e3:.0f} ms | "
                     f"{per_transient * 1e3:.0f} ms | {peak:.0f} MB |")
    table, totals = estimate(found)
    least = min(totals, key=totals.get)
    chosen = runner.DEVICE_BOUND
    why = ("the least estimate of this run" if least == chosen else
           f"{totals[chosen] / totals[least] - 1:.0%} above the least estimate of this run, at {least} transistors; a "
           "run of a few cells, as CI's, starts one session and one parse per batch, so the larger bound of the two "
           "is kept")
    lines += ["", *table, "", f"The bound is {chosen} transistors (`runner.DEVICE_BOUND`), {why}. Larger decks slow "
              "every transient, and smaller ones parse the model library more often.", "",
              f"Made by `.venv/bin/python bench/batches.py --jobs {args.jobs}` on "
              f"{datetime.date.today().isoformat()}, ngspice-{ngspice_version()}.", "", ""]
    text = "\n".join(lines)
    write_section(ROOT / "reports" / "benchmark.md", "## Session deck size", text)
    print(text)


if __name__ == "__main__":
    main()
