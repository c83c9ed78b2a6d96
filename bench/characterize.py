import csv
import datetime
import os
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from erleak import deck, kit, states
from erleak.options import option_string

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
CELLS = ("nand3_1", "inv_8")
CORNER = kit.corner("tt_025C_1v80")
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH; the batch runs need the ngspice executable")
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True).stdout
    found = re.search(r"ngspice-\S+", text)
    if not found:
        raise RuntimeError(f"'ngspice -v' names no version:\n{text}")
    return found[0]


def erleak_time(build):
    command = [str(ROOT / ".venv" / "bin" / "erleak"), "characterize", "--libraries", *LIBRARIES, "--cells", *CELLS,
               "--corners", CORNER.name, "--build", str(build), "--no-cache"]
    start = time.perf_counter()
    finished = subprocess.run(command, capture_output=True, text=True)
    if finished.returncode:
        raise RuntimeError(f"erleak characterize failed ({finished.returncode}):\n{finished.stderr}")
    return time.perf_counter() - start


def batch_deck(bench, state):
    sub = bench.sub
    lines = [f"* {sub.name} state {state}", f'.lib "{kit.model_library()}" {CORNER.process}', sub.text.strip(),
             f".option {option_string()}", f".temp {CORNER.temp:g}", f"Xcell {' '.join(sub.ports)} {sub.name}"]
    lines += [f"V{port} {port} 0 {value:g}" for port, value in states.levels(bench, state, CORNER.vdd).items()]
    lines += [".control", "set num_threads=1", "op", "print " + " ".join(f"i(V{port})" for port in SUPPLIES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def batch_run(folder, bench, state):
    deck_path = folder / f"{bench.uid}_{state}.sp"
    deck_path.write_text(batch_deck(bench, state))
    start = time.perf_counter()
    finished = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    currents = {name: float(value) for name, value in re.findall(r"^i\(v(\w+)\) = (\S+)$", finished.stdout, re.M)}
    if finished.returncode or sorted(currents) != sorted(port.lower() for port in SUPPLIES):
        raise RuntimeError(f"ngspice -b {deck_path.name} failed ({finished.returncode}):\n"
                           f"{finished.stdout[-800:]}{finished.stderr[-800:]}")
    return elapsed, currents


def erleak_ground_current(build, bench, state):
    with open(build / "results" / bench.sub.library / f"{CORNER.name}.csv", newline="") as file:
        for row in csv.DictReader(file):
            if row["cell"] == bench.sub.cell and row["state"] == state:
                return float(row["i_vgnd"]) + float(row["i_vnb"])
    raise RuntimeError(f"erleak wrote no result for {bench.label} state {state}")


def main():
    version = ngspice_version()
    benches = [bench for library in LIBRARIES for bench in deck.benches(library, CELLS)]
    total_states = sum(len(states.states(bench)) for bench in benches)

    # One state per cell, all inputs low
    sample = [(bench, states.states(bench)[0]) for bench in benches]

    with tempfile.TemporaryDirectory() as temporary:
        build, folder = Path(temporary) / "build", Path(temporary) / "batch"
        erleak_seconds = erleak_time(build)
        folder.mkdir()
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        runs = [(bench, state, *batch_run(folder, bench, state)) for bench, state in sample]
        differences = [abs(erleak_ground_current(build, bench, state) / (currents["vgnd"] + currents["vnb"]) - 1)
                       for bench, state, _, currents in runs]
    if not all(difference < 1e-3 for difference in differences):
        raise RuntimeError(f"the batch runs and erleak disagree on the ground current: {differences}")

    mean = sum(seconds for _, _, seconds, _ in runs) / len(runs)
    scaled = mean * total_states
    rows = [("erleak characterize --no-cache, fresh build folder", total_states, erleak_seconds)]
    rows += [(f"ngspice -b, {bench.sub.name} state {state}", 1, seconds) for bench, state, seconds, _ in runs]
    rows += [(f"ngspice -b, mean of the {len(runs)} runs above", 1, mean),
             (f"ngspice -b, mean times {total_states} (scaled, not run)", total_states, scaled)]
    table = ["| Item | States | Wall time |", "|---|---:|---:|"]
    table += [f"| {item} | {count} | {seconds:.1f} s |" for item, count, seconds in rows]

    report = f"""# Characterisation time: erleak against one ngspice batch run per state

The run covers nand3_1 and inv_8 of sky130_fd_sc_hd and sky130_fd_sc_hdll at {CORNER.name} (process {CORNER.process}, {CORNER.temp:g} C, {CORNER.vdd:g} V), {total_states} input states in all.

{chr(10).join(table)}

erleak loads the model library once in a libngspice session and runs one `op` per state. Its figure is the wall time of the whole command into an empty temporary build folder with `--no-cache`, Python start-up and the results tables included. With one process corner it runs a single ngspice worker.

Each batch deck loads `$PDK_ROOT/{kit.model_library().relative_to(kit.pdk_root())}` (section {CORNER.process}), the cell's subcircuit, `.option {option_string()}`, `.temp {CORNER.temp:g}`, VPWR = VPB = {CORNER.vdd:g} V, VGND = VNB = 0 V and the inputs of its state, and its `.control` block sets num_threads=1, runs `op` and prints the four supply currents. The run folder's `.spiceinit` sets ngbehavior=hsa and ng_nomodcheck, as erleak's session does. The decks ran one after another, so both approaches use one core for the simulation.

Only {len(runs)} of the {total_states} states ran as batch decks: the first state (all inputs low) of each cell. The {total_states}-state figure is their mean time per run multiplied by {total_states}; it assumes every state costs about as much as the sampled ones. On this basis the batch approach takes {scaled / erleak_seconds:.1f} times as long as erleak.

The sampled batch runs read the same ground current (VGND plus VNB) as erleak, within {max(differences):.1e} relative.

The machine has {os.cpu_count()} cores (os.cpu_count()). The batch runs used {version}. The run was on {datetime.date.today().isoformat()}, made by `.venv/bin/python bench/characterize.py`.
"""
    (ROOT / "reports").mkdir(exist_ok=True)
    (ROOT / "reports" / "benchmark.md").write_text(report)


if __name__ == "__main__":
    main()
