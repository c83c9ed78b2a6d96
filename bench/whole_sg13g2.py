"""The whole SG13G2 library at its six corners: cells written, per-cell kit medians by family, and the peer on
2 cores.

Run from the checkout after `make setup`: .venv/bin/python bench/whole_sg13g2.py [--jobs N]. Writes the section
"## Whole SG13G2 library" of reports/benchmark.md.
"""

import argparse
import datetime
import re
import resource
import subprocess
import tempfile
import time
from pathlib import Path

import pandas as pd

import peer as peer_bench
from characterize import write_section
from erleak import kit
from erleak.liberty import reference
from erleak.sim import runner
from erleak.sim.session import ngspice_version
from erleak.measure import tables

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = kit.library("sg13g2_stdcell")
CORNERS = LIBRARY.kit.corners
BINS = (0.01, 0.02, 0.05, 0.1, 0.5)     # upper edges of the histogram of per-cell medians
PEER_CORES = {0, 1}


def timed(command, **options):
    """(wall s, CPU s of the command and its children, stderr) of one command; a failure stops the benchmark."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, **options)
    elapsed = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode:
        raise RuntimeError(f"{' '.join(command)} failed ({done.returncode}):\n{done.stderr[-3000:]}")
    return elapsed, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), done.stderr


def bin_label(index):
    low = 0 if index == 0 else BINS[index - 1]
    return f"{low:.0%} to {BINS[index]:.0%}" if index < len(BINS) else f"above {BINS[-1]:.0%}"


def histogram(medians):
    """Rows of the per-cell medians of every corner, counted by family and bin."""
    rows = []
    for family, group in medians.groupby("family"):
        counts = [0] * (len(BINS) + 1)
        for value in group["median"]:
            counts[next((index for index, edge in enumerate(BINS) if value <= edge), len(BINS))] += 1
        rows.append((family, len(group), counts))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=runner.cores())
    args = parser.parse_args()
    erleak = [str(ROOT / ".venv" / "bin" / "python"), "-m", "erleak.cli"]

    with tempfile.TemporaryDirectory(prefix="erleak-whole-") as folder:
        build = Path(folder) / "build"
        lib_wall, lib_cpu, said = timed([*erleak, "lib", "--libraries", LIBRARY, "--cells", "all", "--corners",
                                         *CORNERS, "--build", str(build), "--jobs", str(args.jobs)])
        peaks = [int(value) for value in re.findall(r"peak memory (\d+) MB", said)]

        written, records = [], []
        for corner in CORNERS:
            dropped = tables.left_out(LIBRARY, corner, build)
            finished = pd.read_csv(tables.result_paths(LIBRARY, corner, build)[0], dtype={"state": str},
                                   keep_default_na=False)
            cells = list(dict.fromkeys(finished.cell))
            table = tables.results(LIBRARY, cells, kit.corner(corner), build)
            gate = reference.gate(table, kit.corner(corner), LIBRARY)
            written.append((corner, len(cells) - len(gate.left_out), len(gate.left_out), dropped, gate))
            records += [{"corner": corner, "cell": cell, "family": reference.family(cell), "median": value}
                        for cell, value in gate.cells.items()]
        medians = pd.DataFrame(records)

        # The peer of every corner's library as erleak peer splits it, two processes at a time on two cores
        runs = [peer_bench.whole(build / "lib" / f"{kit.library_name(LIBRARY, corner)}.lib", PEER_CORES,
                                 Path(folder) / "peer") for corner in CORNERS]

    comparisons = [item for _, outcome in runs for item in outcome.comparisons]
    worst = max(comparisons, key=lambda item: abs(item.relative))
    peer_peak = max(outcome.memory for _, outcome in runs) / 1e6
    lines = ["## Whole SG13G2 library", "",
             f"`erleak lib --libraries {LIBRARY} --cells all --corners {' '.join(CORNERS)} --jobs {args.jobs}` into an "
             f"empty build folder took {lib_wall:.0f} s of wall time and {lib_cpu / 60:.1f} min of CPU time, the sessions "
             f"peaking at {min(peaks)} to {max(peaks)} MB.", "",
             "| Corner | Cells written | Left out by the kit gate | Left out by the run | Median of the six cells |",
             "|---|---:|---:|---|---:|"]
    for corner, count, missed, dropped, gate in written:
        shown = ", ".join(f"{cell} ({reason.split(': ', 1)[-1].split(';')[0]})" for cell, reason in dropped.items()) or "none"
        lines.append(f"| {corner} | {count} | {missed} | {shown} | {gate.median:.1%} |")
    lines += ["", "Per-cell kit medians over the six corners, counted by cell family (a one-state cell's median is its "
              "error against the shipped cell_leakage_power):", "",
              "| Family | Cell corners | " + " | ".join(bin_label(index) for index in range(len(BINS) + 1)) + " |",
              "|---|---:|" + "---:|" * (len(BINS) + 1)]
    for family, count, counts in histogram(medians):
        lines.append(f"| {family} | {count} | " + " | ".join(str(value) for value in counts) + " |")
    lines += ["", "The peer on the written library of each corner, split as `erleak peer` splits it and run two "
              f"processes at a time on cores {','.join(map(str, sorted(PEER_CORES)))}:", "",
              "| Corner | Comparisons | Circuits | Wall time | Largest process | Misses |", "|---|---:|---:|---:|---:|---:|"]
    for seconds, outcome in runs:
        lines.append(f"| {outcome.corner} | {len(outcome.comparisons)} | {len(outcome.circuits)} | {seconds:.0f} s | "
                     f"{outcome.memory / 1e6:.0f} MB | {len(outcome.misses)} |")
    lines += ["", f"Over {len(comparisons)} comparisons the largest relative error is {worst.relative:+.4%}, "
              f"{worst.cell} state {worst.bits} at {worst.corner} ({worst.kind}); no peer process went above "
              f"{peer_peak:.0f} MB.", "",
              f"Made by `.venv/bin/python bench/whole_sg13g2.py --jobs {args.jobs}` on "
              f"{datetime.date.today().isoformat()}, ngspice-{ngspice_version()}.", ""]
    text = "\n".join(lines)
    write_section(ROOT / "reports" / "benchmark.md", "## Whole SG13G2 library", text)
    print(text)


if __name__ == "__main__":
    main()
