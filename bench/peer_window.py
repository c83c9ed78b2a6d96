"""The peer's transient window measured at every written corner of a library: for each trial window, how many
states are unsettled (the last two quarters more than 1% apart) and how many miss the written value.

Run after `make lib`; each library corner and window runs in a process of its own, two at a time.
Writes the section "## Peer window, <library>" of reports/peer_window.md.
"""

import argparse
import concurrent.futures
import datetime
import multiprocessing
import tempfile
from pathlib import Path

from characterize import write_section
from erleak import kit
from erleak.peer import check, run

ROOT = Path(__file__).resolve().parent.parent
WINDOWS = (1e-6, 1e-3, 1.0)     # s


def trial(path, corner, window):
    with tempfile.TemporaryDirectory() as folder:
        written, powers, vdd, seconds = run.run_corner(path, corner, str(kit.pdk_root()), folder, window)
    comparisons, unsettled = check.compare(written, powers, corner.name, vdd)
    transient = [item for item in comparisons if item.kind == "transient"]
    worst = check.worst(transient)
    name = worst.cell.removeprefix(written.family.prefix)
    return {"states": len(transient), "unsettled": len(unsettled), "missed": sum(item.missed for item in transient),
            "worst": f"{name} {worst.bits} {check.signed_share(worst.relative)}",
            "seconds": seconds}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--library", default="sg13g2_stdcell")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    args = parser.parse_args()
    library = kit.library(args.library)
    chosen = check.written_libraries(args.build, [library], [kit.corner(name) for name in library.kit.corners], ROOT)
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(2, mp_context=context, max_tasks_per_child=1) as pool:
        futures = {(corner.name, window): pool.submit(trial, str(path.resolve()), corner, window)
                   for _, corner, path in chosen for window in WINDOWS}
        found = {key: future.result() for key, future in futures.items()}
    rows = "\n".join(f"| {corner} | {window:g} s | {item['states']} | {item['unsettled']} | {item['missed']} | "
                     f"{item['worst']} | {item['seconds']:.0f} s |" for (corner, window), item in found.items())
    text = f"""## Peer window, {library}

The peer's transient (every source ramped from 0 V in 1 ns, gear, the step at most a thousandth of the window, the power averaged over the second half) at each trial window, on every written {library} corner of `build/lib`. Unsettled: the last two quarters more than {check.SETTLE_SHARE:.0%} apart. Missed: more than {check.TRANSIENT_SHARE:.0%} or {check.TRANSIENT_FLOOR / 1e-12:g} pW from the written value. Worst: the state nearest its bound, with its error.

| Corner | Window | States | Unsettled | Missed | Worst | Process wall time |
|---|---:|---:|---:|---:|---|---:|
{rows}

The figures come from `.venv/bin/python bench/peer_window.py --library {library}` on {datetime.date.today().isoformat()}, after `make lib`.
"""
    path = ROOT / "reports" / "peer_window.md"
    if not path.exists():
        path.write_text("# Peer window\n\nThe peer's transient window, measured before it was fixed at "
                        f"{check.WINDOW:g} s.\n")
    write_section(path, f"## Peer window, {library}", text)


if __name__ == "__main__":
    main()
