"""The whole hd and hdll libraries (every combinational cell, tie and decap) at erleak's sky130 corners, and the
no-change regression of a whole hd corner from the user's own baselines.

Each run is one `erleak characterize --libraries ... --cells all --corners ...` into a build folder of its own,
under /usr/bin/time -v, its log kept. Run from the checkout after `make setup`:

    .venv/bin/python bench/whole_sky130.py run --build DIR --corners C... --cores 0-3 --log LOG
    .venv/bin/python bench/whole_sky130.py report --log LOG... --baselines-build DIR

run makes one run and its log; report reads the logs of finished runs, times the regression from the tables of the
build named, and writes the section "## Whole hd and hdll libraries" of reports/benchmark.md.
"""

import argparse
import datetime
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import pandas as pd

from characterize import write_section
from erleak import kit
from erleak.measure import tables

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
REGRESSION_GOAL = 5.0       # s, a no-change regression of a whole hd corner, all cached
CORNER_GOAL = 300.0         # s, the whole combinational hd library at one corner on 8 cores
ERLEAK = [sys.executable, "-m", "erleak.cli"]


def run(build, corners, cores, log):
    """One run under /usr/bin/time -v on the cores named, its command first in its log."""
    command = ["taskset", "-c", cores, "/usr/bin/time", "-v", *ERLEAK, "characterize", "--libraries", *LIBRARIES,
               "--cells", "all", "--corners", *corners, "--build", str(build),
               "--jobs", str(len(expand(cores)))]
    with open(log, "w") as file:
        file.write("# command: " + " ".join(command) + "\n")
        file.flush()
        done = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode:
        raise RuntimeError(f"{' '.join(command)} failed ({done.returncode}); see {log}")


def expand(cores):
    found = []
    for part in cores.split(","):
        low, _, high = part.partition("-")
        found += list(range(int(low), int(high or low) + 1))
    return found


def parse_log(path):
    """What one run's log says: its command, corners, cores, wall and CPU time, and the largest session peak."""
    text = Path(path).read_text()
    command = re.search(r"^# command: (.+)$", text, re.M)
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (?:(\d+):)?(\d+):([\d.]+)", text)
    user = re.search(r"User time \(seconds\): ([\d.]+)", text)
    system = re.search(r"System time \(seconds\): ([\d.]+)", text)
    status = re.search(r"Exit status: (\d+)", text)
    if not (command and wall and user and system and status):
        raise RuntimeError(f"{path}: not the log of a finished run under /usr/bin/time -v")
    if status[1] != "0":
        raise RuntimeError(f"{path}: the run ended with status {status[1]}")
    words = command[1].split()
    corners = words[words.index("--corners") + 1:words.index("--build")]
    peaks = [float(value) for value in re.findall(r"peak memory (\d+) MB", text)]
    if not peaks:
        raise RuntimeError(f"{path}: no session reported its peak memory")
    seconds = int(wall[1] or 0) * 3600 + int(wall[2]) * 60 + float(wall[3])
    return {"command": command[1], "corners": corners, "cores": words[words.index("-c") + 1],
            "jobs": int(words[words.index("--jobs") + 1]), "build": Path(words[words.index("--build") + 1]),
            "wall": seconds, "cpu": float(user[1]) + float(system[1]), "peak": max(peaks)}


def left_out(build, library, corner):
    """(cells finished, {reason kind: count}) of one library corner of a run's build."""
    finished = pd.read_csv(tables.result_paths(library, corner, build)[0], dtype={"state": str}, keep_default_na=False)
    reasons = {}
    for reason in tables.left_out(library, corner, build).values():
        kind = ("outside the model's bins" if "bins" in reason else
                "negative power below abstol" if "leakage power is negative" in reason else
                "a state or transient rejected" if " state " in reason else
                "netlist line not converted" if "CDL" in reason or "netlist" in reason else "other")
        reasons[kind] = reasons.get(kind, 0) + 1
    return len(set(finished.cell)), reasons


def regression_time(build, corner="tt_025C_1v80"):
    """(s to write the baselines, s of the no-change regression, states) of the whole hd library at one corner from a
    folder of the user's own baselines, every state cached in build."""
    with tempfile.TemporaryDirectory() as folder:
        start = time.perf_counter()
        subprocess.run([*ERLEAK, "baseline", "--libraries", LIBRARIES[0], "--cells", "all", "--corners", corner,
                        "--build", str(build), "--folder", folder], check=True, capture_output=True, cwd=ROOT)
        written = time.perf_counter() - start
        start = time.perf_counter()
        done = subprocess.run([*ERLEAK, "regress", "--baselines", folder, "--libraries", LIBRARIES[0], "--corners",
                               corner, "--build", str(build), "--jobs", "1"], capture_output=True, text=True, cwd=ROOT)
        seconds = time.perf_counter() - start
    if done.returncode:
        raise RuntimeError(f"the no-change regression failed ({done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    counted = re.search(r"^(\d+) states compared against (\d+) baselines", done.stdout, re.M)
    cached = "0 to simulate" in done.stderr or "to simulate" not in done.stderr
    return written, seconds, int(counted[1]), int(counted[2]), cached


def report(logs, baselines_build, note=""):
    runs = [parse_log(log) for log in logs]
    per_corner = [found["cpu"] / (len(found["corners"]) * 2) for found in runs]
    best = min(per_corner) / 8, max(per_corner) / 8
    rows = []
    for found in runs:
        for corner in found["corners"]:
            for library in LIBRARIES:
                cells, reasons = left_out(found["build"], library, corner)
                rows.append(f"| {kit.library(library).short} | {corner} | {cells} | {sum(reasons.values())} | "
                            + (", ".join(f"{count} {kind}" for kind, count in sorted(reasons.items())) or "none") + " |")
    runs_text = "\n".join(f"| {', '.join(found['corners'])} | {found['cores']} | {found['wall'] / 60:.1f} min | "
                          f"{found['cpu'] / 3600:.2f} h | {found['cpu'] / (len(found['corners']) * 2) / 60:.1f} min | "
                          f"{found['peak']:.0f} MB |" for found in runs)
    written, seconds, states, baselines, cached = regression_time(baselines_build)
    today = datetime.date.today().isoformat()
    text = f"""## Whole hd and hdll libraries

Every combinational cell, tie and decap of sky130_fd_sc_hd and sky130_fd_sc_hdll that the catalogue does not refuse, at erleak's sky130 corners. Each row of the first table is one run of `erleak characterize --libraries {' '.join(LIBRARIES)} --cells all --corners ...` into an empty build folder of its own, under `/usr/bin/time -v`, with one session per core on the cores named; runs that shared the machine ran on separate cores. CPU per library corner is the run's CPU time over its library corners. Peak memory is the largest peak of any session of the run.

| Corners | Cores | Wall time | CPU time | CPU per library corner | Largest session peak |
|---|---|---:|---:|---:|---:|
{runs_text}

| Library | Corner | Cells finished | Left out | Left out by reason |
|---|---|---:|---:|---|
{chr(10).join(rows)}

Spread evenly over 8 cores, the CPU of a library corner would take {best[0] / 60:.1f} to {best[1] / 60:.1f} min, {'within' if best[1] <= CORNER_GOAL else 'over'} the goal of one hd corner under {CORNER_GOAL / 60:.0f} minutes on 8 cores; the runs themselves kept their cores busy for {min(found["cpu"] / (found["wall"] * found["jobs"]) for found in runs):.0%} to {max(found["cpu"] / (found["wall"] * found["jobs"]) for found in runs):.0%} of their wall time, because the last sessions of a run each parse the model library for a batch of a few jobs.

A no-change regression of the whole hd library at tt_025C_1v80 from a folder of the user's own baselines (`erleak baseline --folder`, then `erleak regress --baselines`, every state cached in the run's build): the baselines of {baselines} cells took {written:.1f} s to write, and the regression of their {states} states took {seconds:.1f} s on one session ({'every state cached' if cached else 'some states simulated'}), {'within' if seconds <= REGRESSION_GOAL else 'over'} the goal of {REGRESSION_GOAL:g} s.

The figures come from `.venv/bin/python bench/whole_sky130.py` on {today}: the runs' logs {', '.join(Path(log).name for log in logs)} and the regression timed then.{(" " + note) if note else ""}

"""
    write_section(ROOT / "reports" / "benchmark.md", "## Whole hd and hdll libraries", text)
    print(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run")
    command.add_argument("--build", type=Path, required=True)
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--cores", required=True, help="taskset's list, such as 0-3")
    command.add_argument("--log", type=Path, required=True)
    command = commands.add_parser("report")
    command.add_argument("--log", nargs="+", type=Path, required=True)
    command.add_argument("--baselines-build", type=Path, required=True,
                         help="a run's build holding hd at tt_025C_1v80, for the regression's time")
    command.add_argument("--note", default="", help="a sentence on how the runs were made, added to the section")
    args = parser.parse_args()
    if args.command == "run":
        run(args.build, args.corners, args.cores, args.log)
    else:
        report(args.log, args.baselines_build, args.note)


if __name__ == "__main__":
    main()
