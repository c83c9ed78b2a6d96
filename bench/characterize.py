import csv
import datetime
import re
import resource
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from erleak.measure import capacitance, states
from erleak.sim import deck, runner
from erleak import kit
from erleak.sim.options import spice_options
from erleak.measure import tables

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = kit.LIBRARIES
CELLS = kit.CELLS
CORNERS = tuple(kit.CORNERS)
CORNER = kit.corner(CORNERS[0])
SAMPLED = [library for library in LIBRARIES if library.kit is kit.SKY130]     # the batch decks are sky130's
JOBS = runner.cores()
TARGET = 1.2        # wall time over CPU time per core
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")
ERLEAK = ["erleak", "characterize", "--libraries", *LIBRARIES, "--cells", *CELLS, "--corners", *CORNERS,
          "--jobs", str(JOBS), "--no-cache"]


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH; the batch runs need the ngspice executable")
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True).stdout
    found = re.search(r"ngspice-\S+", text)
    if not found:
        raise RuntimeError(f"'ngspice -v' names no version:\n{text}")
    return found[0]


def erleak_time(build, expected):
    """(wall time, CPU time of erleak and every process it started, sessions) of one cold run."""
    command = [str(ROOT / ".venv" / "bin" / ERLEAK[0]), *ERLEAK[1:], "--build", str(build)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    finished = subprocess.run(command, capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if finished.returncode:
        raise RuntimeError(f"erleak characterize failed ({finished.returncode}):\n{finished.stderr[-2000:]}")

    # Every job simulated, none from a cache
    simulated = sum(int(count) for count in re.findall(r": done, (\d+) simulated, 0 cached", finished.stderr))
    if simulated != expected:
        raise RuntimeError(f"erleak simulated {simulated} jobs, not the {expected} planned:\n{finished.stderr[-2000:]}")
    sessions = sum(int(count) for count in re.findall(r", in (\d+) sessions", finished.stderr))
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return elapsed, cpu, sessions


def batch_deck(bench, title, sources, commands):
    sub = bench.sub
    lines = [f"* {sub.name} {title}", f'.lib "{kit.model_library()}" {CORNER.process}', sub.text.strip(),
             f".option {spice_options()}", f".temp {CORNER.temp:g}", f"Xcell {' '.join(sub.ports)} {sub.name}"]
    lines += [f"V{port} {port} 0 {source}" for port, source in sources.items()]
    lines += [".control", "set num_threads=1", *commands, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_deck(bench, state):
    sources = {port: f"{value:g}" for port, value in states.levels(bench, state, CORNER.vdd).items()}
    return batch_deck(bench, f"state {state}", sources, ["op", "print " + " ".join(f"i(V{port})" for port in SUPPLIES)])


def transient_deck(bench, pin, side):
    """The same ramps as erleak's transient, with the rising charge measured by ngspice."""
    sources = {port: f"{value:g}" for port, value in states.levels(bench, side.replace("x", "0"), CORNER.vdd).items()}
    ramp = (0, 0, capacitance.START, 0, capacitance.START + capacitance.RAMP, CORNER.vdd, capacitance.RISE_END,
            CORNER.vdd, capacitance.RISE_END + capacitance.RAMP, 0, capacitance.STOP, 0)
    sources[pin] = f"pwl({' '.join(f'{value:g}' for value in ramp)})"
    commands = [f"tran {capacitance.STEP:g} {capacitance.STOP:g} 0 {capacitance.STEP:g}",
                f"meas tran q_rise integ i(V{pin}) from=0 to={capacitance.RISE_END:g}"]
    return batch_deck(bench, f"pin {pin} side {side}", sources, commands)


def batch_run(folder, name, text, wanted):
    (folder / name).write_text(text)
    start = time.perf_counter()
    finished = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    values = {key.lower(): float(value) for key, value in re.findall(r"^(\S+)\s+=\s+(\S+)", finished.stdout, re.M)
              if key.lower() in wanted}
    if finished.returncode or sorted(values) != sorted(wanted):
        raise RuntimeError(f"ngspice -b {name} failed ({finished.returncode}):\n"
                           f"{finished.stdout[-800:]}{finished.stderr[-800:]}")
    return elapsed, values


def erleak_row(build, bench, suffix, match):
    path = build / "results" / bench.sub.library / f"{CORNER.name}{suffix}"
    with open(path, newline="") as file:
        found = [row for row in csv.DictReader(file) if all(row.get(key) == value for key, value in match.items())]
    if len(found) != 1:
        raise RuntimeError(f"{path.name} has {len(found)} rows for {bench.label} {match}, not one")
    return found[0]


def total_jobs():
    """Every job of every session: states, transients, and the floor and sweep devices."""
    version = runner.ngspice_version()
    return sum(len(runner.session_jobs(corner, library, CELLS, None, version, kinds=tables.KINDS)[2])
               for library, corner in kit.pairs(LIBRARIES, CORNERS))


def write_section(path, heading, text):
    """Replace the section under heading in the benchmark report, or add it; other sections stay."""
    old = path.read_text() if path.exists() else "# Benchmarks\n"
    pattern = re.compile(rf"^{re.escape(heading)}.*?(?=^## |\Z)", re.M | re.S)
    new = pattern.sub(lambda match: text, old) if pattern.search(old) else old.rstrip("\n") + "\n\n" + text
    path.write_text(new)


def main():
    version = ngspice_version()
    cores = JOBS
    benches = [bench for library in LIBRARIES for bench in deck.benches(library, CELLS)]
    corner_counts = {library: len(library.kit.corners) for library in LIBRARIES}
    total_states = sum(corner_counts[bench.sub.library] * len(states.states(bench)) for bench in benches)
    total_transients = sum(corner_counts[bench.sub.library] * len(capacitance.side_states(bench, pin))
                           for bench in benches for pin in capacitance.measured_pins(bench))

    # First state, first pin and first side state of every sky130 bench with measured pins
    sample = [(bench, states.states(bench)[0], capacitance.measured_pins(bench)[0]) for bench in benches
              if capacitance.measured_pins(bench) and bench.sub.library in SAMPLED]
    sample = [(bench, state, pin, capacitance.side_states(bench, pin)[0]) for bench, state, pin in sample]

    with tempfile.TemporaryDirectory() as temporary:
        build, folder = Path(temporary) / "build", Path(temporary) / "batch"
        erleak_seconds, cpu_seconds, sessions = erleak_time(build, total_jobs())
        folder.mkdir()
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        runs, current_differences, capacitance_differences = [], [], []
        for bench, state, pin, side in sample:
            op_seconds, currents = batch_run(folder, f"{bench.uid}_{state}.sp", state_deck(bench, state),
                                             [f"i(v{port.lower()})" for port in SUPPLIES])
            tran_seconds, charge = batch_run(folder, f"{bench.uid}_{pin}_{side}.sp", transient_deck(bench, pin, side),
                                             ["q_rise"])
            runs.append((bench, state, op_seconds, pin, side, tran_seconds))

            row = erleak_row(build, bench, ".csv", {"bench": bench.uid, "state": state})
            ground = currents["i(vvgnd)"] + currents["i(vvnb)"]
            current_differences.append(abs((float(row["i_vgnd"]) + float(row["i_vnb"])) / ground - 1))
            row = erleak_row(build, bench, ".capacitance.csv", {"cell": bench.sub.cell, "pin": pin, "side": side})
            capacitance_differences.append(abs(float(row["rise_capacitance"]) / (-charge["q_rise"] / CORNER.vdd) - 1))
    if max(current_differences) > 1e-3 or max(capacitance_differences) > 1e-2:
        raise RuntimeError(f"the batch runs and erleak disagree: ground current {current_differences}, "
                           f"rise capacitance {capacitance_differences}")

    op_mean = sum(run[2] for run in runs) / len(runs)
    tran_mean = sum(run[5] for run in runs) / len(runs)
    batch_seconds = op_mean * total_states + tran_mean * total_transients
    sampled = ["| Bench | State | `op` run | Pin, side state | `tran` run |", "|---|---|---:|---|---:|"]
    sampled += [f"| {bench.label} | {state} | {op_seconds:.1f} s | {pin}, {side} | {tran_seconds:.1f} s |"
                for bench, state, op_seconds, pin, side, tran_seconds in runs]
    rows = [(f"erleak, {sessions} sessions, --jobs {JOBS}, all cores", total_states + total_transients, erleak_seconds),
            (f"ngspice -b `op`, mean of the {len(runs)} sampled runs", 1, op_mean),
            (f"ngspice -b `tran`, mean of the {len(runs)} sampled runs", 1, tran_mean),
            (f"ngspice -b `op`, mean times {total_states} (scaled, not run)", total_states, op_mean * total_states),
            (f"ngspice -b `tran`, mean times {total_transients} (scaled, not run)", total_transients,
             tran_mean * total_transients),
            ("ngspice -b, both, one core", total_states + total_transients, batch_seconds),
            (f"ngspice -b, both, divided by {cores} cores", total_states + total_transients, batch_seconds / cores)]
    summary = ["| Item | Simulations | Wall time |", "|---|---:|---:|"]
    summary += [f"| {item} | {count} | {seconds:.1f} s |" for item, count, seconds in rows]

    report = f"""## Characterisation time: erleak against one ngspice batch run per simulation

The run covers {', '.join(CELLS)} of {', '.join(LIBRARIES)}, each library at the corners of its kit ({', '.join(CORNERS)}): {len(benches)} benches (einvp_1 has a second bench with Z held, and every hd cell one of its CDL view; their states are diagnostics but are simulated too), {total_states} leakage states (one `op` each) and {total_transients} pin-capacitance transients (one `tran` per pin and side state).

{chr(10).join(summary)}

erleak runs the jobs of each corner and library (states, transients, and the floor and sweep devices of the stack model) in libngspice sessions, in parallel processes with one ngspice thread each, up to `--jobs {JOBS}` at a time on a machine of {cores} cores (the cores that the process may run on). A corner and library starts with one session, and a further session joins it where a worker is free and enough of its work is left; this run used {sessions} sessions for {len(kit.pairs(LIBRARIES, CORNERS))} corners and libraries. Each session loads the model library once. Its figure is the wall time of `{' '.join(ERLEAK)}` into an empty temporary build folder, Python start-up and the results tables included, and it uses all the cores at once.

The run took {cpu_seconds:.0f} s of CPU time in erleak and every process it started, {cpu_seconds / cores:.1f} s per core, so its wall time is {erleak_seconds / (cpu_seconds / cores):.2f} times the CPU time per core (target: at most {TARGET}).

Each batch deck loads `$PDK_ROOT/{kit.model_library().relative_to(kit.pdk_root())}` (section {CORNER.process}), the cell's subcircuit, `.option {spice_options()}`, `.temp {CORNER.temp:g}`, VPWR = VPB = {CORNER.vdd:g} V and VGND = VNB = 0 V. A state deck sets the inputs of its state and runs `op`; a transient deck ramps its pin as erleak does and runs `tran {capacitance.STEP:g} {capacitance.STOP:g}`. Each `.control` block sets num_threads=1, and the run folder's `.spiceinit` sets ngbehavior=hsa and ng_nomodcheck, as erleak's session does. The decks ran one after another, so the batch figures are for one core.

Only {2 * len(runs)} batch decks ran, all of hd and hdll and all at {CORNER.name} (process {CORNER.process}, {CORNER.temp:g} C, {CORNER.vdd:g} V): for every bench, its first state (all inputs low) and the first side state of its first measured pin.

{chr(10).join(sampled)}

The batch estimate is the mean `op` run times the {total_states} states plus the mean `tran` run times the {total_transients} transients, over every corner of each library. It assumes that every state and transient at every corner, SG13G2's among them, costs about as much as the sampled sky130 ones at {CORNER.name}. On one core the batch approach takes {batch_seconds / erleak_seconds:.1f} times as long as erleak on all cores; spread evenly over the {cores} cores it would take {batch_seconds / cores / erleak_seconds:.1f} times as long.

The sampled batch runs read the same ground current (VGND plus VNB) as erleak's results table within {max(current_differences):.1e} relative, and the same rising capacitance as erleak's capacitance table within {max(capacitance_differences):.1e} relative.

The batch runs used {version}. The run was on {datetime.date.today().isoformat()}, made by `.venv/bin/python bench/characterize.py`.
"""
    (ROOT / "reports").mkdir(exist_ok=True)
    write_section(ROOT / "reports" / "benchmark.md", "## Characterisation time", report)


if __name__ == "__main__":
    main()
