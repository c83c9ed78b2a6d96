"""Wall time of the full MIS sweep from a cold cache: every MIS cell, library and corner."""

import argparse
import datetime
import os
import re
import subprocess
import tempfile
import time
from pathlib import Path

from characterize import write_section

ROOT = Path(__file__).resolve().parent.parent
ERLEAK = str(ROOT / ".venv" / "bin" / "erleak")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--build", type=Path,
                        help="a new or empty build folder, kept after the run so that `make mis` writes the "
                             "report from its cache (default: a temporary folder, removed)")
    args = parser.parse_args()
    if args.build is not None and args.build.exists() and any(args.build.iterdir()):
        parser.error(f"--build {args.build} is not empty, and the sweep must start from an empty cache")
    with tempfile.TemporaryDirectory() as folder:
        build = str(args.build.resolve()) if args.build is not None else folder
        command = [ERLEAK, "mis", "--build", build, "--jobs", str(args.jobs), "--folder", folder,
                   "--run", "bench/mis.py"]
        start = time.perf_counter()
        done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
        seconds = time.perf_counter() - start
        if done.returncode:
            raise RuntimeError(f"erleak mis exited {done.returncode}:\n{done.stderr[-2000:]}")
    groups = re.findall(r"^erleak \S+ (\S+ \S+): (\d+) jobs, 0 cached, \d+ to simulate$", done.stderr, re.M)
    if not groups:
        raise RuntimeError(f"erleak mis named no library corner it simulated:\n{done.stderr[-2000:]}")
    rows = "\n".join(f"| {name} | {count} |" for name, count in groups)
    total = sum(int(count) for _, count in groups)
    build = f" --build {args.build}" if args.build is not None else ""
    text = f"""## MIS sweep time

`erleak mis --jobs {args.jobs}` ran the full sweep (nand2_1, nand3_1, nor3_2 and a21oi_1 of hd, hdll and SG13G2, at tt_025C_1v80 and ss_n40C_1v44, typ_1p20V_25C and slow_1p08V_125C) from an empty cache: {total} transients in {seconds:.0f} s of wall time on {args.jobs} cores, {seconds * args.jobs / total:.2f} core-seconds a transient.

| Library and corner | Transients |
|---|---:|
{rows}

The figures come from `.venv/bin/python bench/mis.py --jobs {args.jobs}{build}` on {datetime.date.today().isoformat()}.
"""
    write_section(ROOT / "reports" / "benchmark.md", "## MIS sweep time", text)


if __name__ == "__main__":
    main()
