import datetime
import os
import re
import statistics
import subprocess
import tempfile
import time
from pathlib import Path

from characterize import write_section

ROOT = Path(__file__).resolve().parent.parent
ERLEAK = str(ROOT / ".venv" / "bin" / "erleak")
CELLS = ("nand3_1", "nor3_2", "a21oi_1", "mux2i_1", "einvp_1", "inv_8", "buf_1", "nand2_1")
REPEATS = 5


def timed(*arguments, expect=0):
    start = time.perf_counter()
    done = subprocess.run([ERLEAK, *arguments], capture_output=True, text=True, cwd=ROOT)
    seconds = time.perf_counter() - start
    if done.returncode != expect:
        raise RuntimeError(f"erleak {' '.join(arguments)} exited {done.returncode}:\n{done.stderr[-2000:]}")
    sessions = re.findall(r": \d+ jobs, \d+ cached, (\d+) to simulate", done.stderr)
    return seconds, [int(count) for count in sessions], done


def main():
    # Nothing changed: every row is in the project's own cache
    unchanged = [timed("regress") for _ in range(REPEATS)]
    if any(any(sessions) for _, sessions, _ in unchanged):
        raise RuntimeError("a regression with nothing changed simulated something; run 'make lib' first")
    compared = re.search(r"^(\d+) states compared against (\d+) baselines", unchanged[0][2].stdout, re.M)

    # One changed option at one corner, into a build folder that holds only that corner's rows
    with tempfile.TemporaryDirectory() as folder:
        subprocess.run([ERLEAK, "characterize", "--cells", *CELLS, "--corners", "tt_125C_1v80", "--build", folder],
                       check=True, capture_output=True, cwd=ROOT)
        changed, sessions, done = timed("regress", "--gmin", "1e-12", "--corners", "tt_125C_1v80", "--build", folder,
                                        expect=1)
    if len([count for count in sessions if count]) != 2:
        raise RuntimeError(f"the changed run started {sessions} sessions, not one per library:\n{done.stderr[-2000:]}")

    seconds = [item[0] for item in unchanged]
    text = f"""## Regression time

`erleak regress` with nothing changed compares {compared[1]} states of {compared[2]} baselines and simulates nothing: every job is found in the cache before any session starts. Over {REPEATS} runs its wall time was {min(seconds):.2f} to {max(seconds):.2f} s (median {statistics.median(seconds):.2f} s), Python start-up included.

`erleak regress --gmin 1e-12 --corners tt_125C_1v80` into a build folder that held only that corner's rows started one session per library ({sessions[0]} and {sessions[1]} states to simulate), each parsing the model library once, and took {changed:.1f} s of wall time on a machine of {os.cpu_count()} cores.

The figures come from `.venv/bin/python bench/regression.py` on {datetime.date.today().isoformat()}, after `make lib`.
"""
    write_section(ROOT / "reports" / "benchmark.md", "## Regression time", text)


if __name__ == "__main__":
    main()
