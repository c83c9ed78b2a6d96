import ast
import itertools
import os
import re
import signal
import sqlite3
import subprocess
import sys
import time
from pathlib import Path

import pandas as pd
import pytest

from conftest import CELLS
from erleak import cli
from erleak.sim import deck, netlist, runner
from erleak.measure import capacitance, floor, states, sweep
from erleak.errors import RejectedState
from erleak.measure import tables
from erleak.sim import cache
from erleak.study import loading
from erleak import kit

HD = "sky130_fd_sc_hd"


def dies_at_ss(corner, library, batch, build, options, number, ngspice, queue, kinds):
    if corner.name == "ss_n40C_1v44":
        os._exit(3)
    return {"session": f"{library} {corner.name}", "simulated": len(list(runner.taken(queue))), "rejected": []}


def test_a_worker_that_dies_stops_only_its_own_session(tmp_path, capsys):
    corners = ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"]
    failures = runner.characterize([HD], ["inv_8"], [kit.corner(name) for name in corners], tmp_path, worker=dies_at_ss, jobs=3, kinds=tables.KINDS)
    died = "an ngspice worker died; the states it finished are kept in the cache"
    assert failures.cells == {("ss_n40C_1v44", HD): {"inv_8": died}}
    assert failures.corners == {("ss_n40C_1v44", HD): [f"hd ss_n40C_1v44 devices of inv_8: {died}"]}
    finished = re.findall(r"(hd \S+): done, (\d+) simulated, 0 cached, (\d) cells left out, in 2 sessions",
                          capsys.readouterr().err)
    assert [name for name, _, _ in finished] == ["hd tt_025C_1v80", "hd ss_n40C_1v44", "hd ff_100C_1v95"]
    assert finished[0][1] == finished[2][1] != "0" and finished[1][1] == "0"
    assert [left for _, _, left in finished] == ["0", "1", "0"]


def takes_three(corner, library, batch, build, options, number, ngspice, queue, kinds):
    """A session that ends after three jobs, so that the group needs further sessions."""
    found = list(itertools.islice(runner.taken(queue), 3))
    with open(f"{build}/taken", "a") as file:
        file.write("".join(f"{number} {'devices' if batch.devices else 'cells'} {index}\n" for index in found))
    return {"session": f"w{number}", "simulated": len(found), "rejected": []}


def test_every_job_of_a_group_runs_once_over_its_sessions(tmp_path, capsys):
    cells = ["nand3_1", "mux2i_1"]
    assert runner.characterize([HD], cells, [kit.corner("tt_125C_1v80")], tmp_path, worker=takes_three, jobs=4, kinds=tables.KINDS) == {}
    taken = [line.split() for line in (tmp_path / "taken").read_text().splitlines()]
    groups, _ = runner.groups([(kit.corner("tt_125C_1v80"), HD)], cells, tmp_path, None, runner.ngspice_version(),
                              tables.KINDS, True)
    assert [group.batch for group in groups] == [runner.Batch(tuple(cells)), runner.Batch(tuple(cells), devices=True)]
    sessions = 0
    for group, kind in zip(groups, ("cells", "devices")):
        mine = [(number, index) for number, found, index in taken if found == kind]
        assert sorted(int(index) for _, index in mine) == sorted(group.order)
        assert len({number for number, _ in mine}) == -(-len(group.order) // 3)
        sessions += len({number for number, _ in mine})
    assert f"in {sessions} sessions" in capsys.readouterr().err

    # The heaviest jobs are queued first: capacitance transients before states, sweeps before floors
    cells_group, devices_group = groups
    assert cells_group.weights == sorted(cells_group.weights, reverse=True)
    assert cells_group.weights[0] == capacitance.KIND.weight > cells_group.weights[-1] == 1
    assert devices_group.weights == sorted(devices_group.weights, reverse=True)
    assert devices_group.weights[0] > capacitance.KIND.weight > devices_group.weights[-1] == 1


# BATCHES

def test_cells_are_packed_in_order_by_their_device_count():
    counts = {cell: runner.device_count(HD, cell) for cell in ("inv_8", "nand3_1", "mux2i_1", "nor3_2")}
    assert counts == {"inv_8": 16, "nand3_1": 6, "mux2i_1": 10, "nor3_2": 12}
    found, left_out = runner.batches(HD, list(counts), bound=22, kinds=tables.KINDS)
    assert [batch.cells for batch in found if not batch.devices] == [("inv_8", "nand3_1"), ("mux2i_1", "nor3_2")]
    assert found[-1] == runner.Batch(tuple(counts), devices=True) and left_out == {}

    # Just past the bound a cell starts the next batch, and a cell above it is a batch of its own
    found, _ = runner.batches(HD, list(counts), bound=21, kinds=tables.KINDS)
    assert [batch.cells for batch in found if not batch.devices] == [("inv_8",), ("nand3_1", "mux2i_1"), ("nor3_2",)]
    found, _ = runner.batches(HD, ["nand3_1", "inv_8"], bound=10, kinds=tables.KINDS)
    assert [batch.cells for batch in found if not batch.devices] == [("nand3_1",), ("inv_8",)]


def test_a_study_of_its_own_has_no_device_batch():
    found, _ = runner.batches(HD, ["inv_8"], kinds=(loading.KIND,))
    assert found == [runner.Batch(("inv_8",))]
    found, _ = runner.batches(HD, ["inv_8"], kinds=(states.KIND,))
    assert found == [runner.Batch(("inv_8",))]


def fails_to_load(corner, library, batch, build, options, number, ngspice, queue, kinds):
    """A session whose deck does not load while it holds nor3_2, and that rejects a state of mux2i_1."""
    if not batch.devices and "nor3_2" in batch.cells:
        return {"session": f"w{number}", "simulated": 0, "rejected": [],
                "unloaded": "ngspice could not load the deck: a stand-in's error"}
    found = list(runner.taken(queue))
    rejected = [("mux2i_1", "sky130_fd_sc_hd__mux2i_1 state 101 at tt_125C_1v80: a stand-in's rejection")]
    return {"session": f"w{number}", "simulated": len(found), "rejected": rejected if "mux2i_1" in batch.cells else []}


def test_a_deck_that_does_not_load_is_split_and_costs_only_its_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runner, "DEVICE_BOUND", 100)
    cells = ["nand3_1", "nor3_2", "mux2i_1", "inv_8"]
    failures = runner.characterize([HD], cells, [kit.corner("tt_125C_1v80")], tmp_path, worker=fails_to_load, jobs=2, kinds=tables.KINDS)
    key = ("tt_125C_1v80", HD)
    assert failures.corners == {}
    assert failures.cells == {key: {"nor3_2": "ngspice could not load the deck: a stand-in's error",
                                    "mux2i_1": "sky130_fd_sc_hd__mux2i_1 state 101 at tt_125C_1v80: a stand-in's "
                                               "rejection"}}
    said = capsys.readouterr().err
    assert "hd tt_125C_1v80 cells nand3_1 to inv_8 (4): its deck does not load, so its cells run one by one" in said
    assert "run: " in said and "2 cells finished, 2 left out" in said


# A GARBLED NETLIST LINE

def test_garbled_cell_is_left_out_and_named(monkeypatch):
    original = netlist.subcircuit

    def garbled(library, cell, view="kit", path=None):
        sub = original(library, cell, view, path)
        if cell == "nand3_1":
            lines = sub.text.splitlines()
            lines[1] = lines[1].replace("l=150000u", "l=15O000u")
            netlist.check_values(sub.name, lines)
        return sub

    monkeypatch.setattr(netlist, "subcircuit", garbled)
    found, left_out = runner.batches(HD, ["nand3_1", "inv_8"], kinds=tables.KINDS)
    assert found == [runner.Batch(("inv_8",)), runner.Batch(("inv_8",), devices=True)]
    assert list(left_out) == ["nand3_1"]
    assert "sky130_fd_sc_hd__nand3_1: l=15O000u is not a number" in left_out["nand3_1"]
    assert "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt" in left_out["nand3_1"]

    benches, failures = runner.session_benches(HD, runner.Batch(("nand3_1", "inv_8")), kinds=tables.KINDS)
    assert [bench.uid for bench in benches] == ["hd_inv_8", "hd_inv_8_cdl"] and list(failures) == ["nand3_1"]
    benches, _ = runner.session_benches(HD, found[1], kinds=tables.KINDS)
    assert {bench.role for bench in benches} == {"floor_zero", "floor_drawn", "sweep_w0p65_l0p15_m1", "sweep_w1_l0p15_m1"}


# PROGRESS

def test_progress_counts_jobs_cells_and_time_left(monkeypatch, capsys):
    import queue as queues

    def group(cells, order, weights, left, left_out=None):
        found = runner.Group(kit.corner("tt_025C_1v80"), HD, runner.Batch(cells), len(order), order, weights, left_out or {})
        found.queue = queues.Queue()
        for index in order[len(order) - left:]:
            found.queue.put(index)
        return found

    done = group(("nand3_1", "inv_8"), [0, 1, 2, 3], [20, 20, 1, 1], 0)
    busy = group(("nor3_2",), [0, 1, 2], [20, 20, 2], 2)
    busy.running = 1
    failed = group(("mux2i_1",), [0, 1], [1, 1], 2, {"mux2i_1": "rejected"})
    failed.stopped = True
    monkeypatch.setattr(runner.time, "monotonic", lambda: 100.0)
    runner.report_progress([done, busy, failed], 40.0)

    # The stopped group counts for its cell only: 62 of 84 weight done in 60 s, 22 left at that rate is 21.3 s
    line = capsys.readouterr().err.strip().split(" ", 2)[2]
    assert line == "run: 5 of 7 jobs taken, 2 cells finished, 1 left out, about 21 s left"


# RESULTS TABLES

def table_of(values):
    bench = deck.Bench(netlist.subcircuit(HD, "inv_8"))
    rows = [{"library": HD, "cell": "inv_8", "bench": bench.uid, "state": state, "when": states.when(("A",), state),
             "klass": "logic", "p_total": value} for state, value in values.items()]
    return pd.DataFrame(rows, columns=states.COLUMNS)


def test_rejected_capacitance_writes_nothing_of_the_corner(tmp_path, monkeypatch):
    def rejected(*arguments):
        raise RejectedState("sky130_fd_sc_hd__inv_8", "A side x", "tt_025C_1v80", "the ramps moved charge the wrong way")

    monkeypatch.setattr(tables, "results", lambda *arguments: table_of({"0": 1e-12, "1": 2e-12}))
    monkeypatch.setattr(tables, "capacitances", rejected)
    with pytest.raises(RejectedState):
        tables.write_results(HD, ["inv_8"], kit.corner("tt_025C_1v80"), tmp_path)
    assert not list(tmp_path.rglob("*.csv"))


def test_each_table_is_written_whole_or_not_at_all(tmp_path, monkeypatch):
    leakage, pins, _ = tables.result_paths(HD, "tt_025C_1v80", tmp_path)
    leakage.parent.mkdir(parents=True)
    leakage.write_text("an earlier run's table\n")
    original = pd.DataFrame.to_csv

    def cut_short(frame, path, **options):
        original(frame.head(1), path, **options)
        raise OSError("No space left on device")

    monkeypatch.setattr(tables, "results", lambda *arguments: table_of({"0": 1e-12, "1": 2e-12}))
    monkeypatch.setattr(tables, "capacitances", lambda *arguments: pd.DataFrame({"pin": ["A"]}))
    monkeypatch.setattr(pd.DataFrame, "to_csv", cut_short)
    with pytest.raises(OSError):
        tables.write_results(HD, ["inv_8"], kit.corner("tt_025C_1v80"), tmp_path)
    assert leakage.read_text() == "an earlier run's table\n"
    assert not pins.exists()
    assert sorted(path.name for path in leakage.parent.iterdir()) == ["tt_025C_1v80.csv"]


def test_failed_corner_loses_its_tables_and_the_others_are_written(tmp_path, monkeypatch):
    written = []
    for corner in ("tt_025C_1v80", "ss_n40C_1v44"):
        for path in tables.result_paths(HD, corner, tmp_path):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("an earlier run's table\n")
    failures = runner.Failures()
    failures.add(("ss_n40C_1v44", HD), "hd ss_n40C_1v44 devices of inv_8: an ngspice worker died")
    monkeypatch.setattr(runner, "characterize", lambda *arguments, **options: failures)
    monkeypatch.setattr(tables, "write_results", lambda library, cells, corner, build, left_out: written.append(corner.name)
                        or (None, None))
    status = cli.main(["characterize", "--libraries", HD, "--cells", "inv_8", "--corners", "tt_025C_1v80",
                       "ss_n40C_1v44", "--build", str(tmp_path)])
    assert status == 1
    assert written == ["tt_025C_1v80"]
    assert not any(path.exists() for path in tables.result_paths(HD, "ss_n40C_1v44", tmp_path))


@pytest.mark.slow
def test_results_table_reads_back_within_a_millionth(characterized):
    path, table = tables.write_results(HD, CELLS, kit.corner("tt_025C_1v80"), characterized)
    back = pd.read_csv(path, dtype={"state": str})
    assert list(back.columns) == list(table.columns)
    assert (back.state == table.state).all()
    for column in ("p_total", "p_vpwr", "p_vpb", "p_inputs", "p_output", "i_vgnd", "i_vnb", "v_out"):
        assert back[column].to_numpy() == pytest.approx(table[column].to_numpy(), rel=1e-6, abs=0), column


# CTRL-C

def stored(cache_file):
    if not cache_file.exists():
        return 0
    try:
        with sqlite3.connect(cache_file, timeout=5) as db:
            return db.execute("SELECT count(*) FROM states").fetchone()[0]
    except sqlite3.OperationalError:
        return 0


def default_interrupt():
    # A shell that starts a job in the background without job control ignores SIGINT for it, and
    # Python then keeps it ignored; the run under test must take Ctrl-C as a terminal's job does.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def erleak(build, *arguments, **options):
    command = [sys.executable, "-m", "erleak.cli", "characterize", "--libraries", HD, "--cells", *CELLS,
               "--corners", "tt_025C_1v80", "ss_n40C_1v44", "--build", str(build), *arguments]
    return subprocess.Popen(command, stderr=subprocess.PIPE, text=True, preexec_fn=default_interrupt, **options)


@pytest.mark.slow
def test_ctrl_c_stops_every_session_and_keeps_whole_rows(tmp_path):
    cache_file = cache.path_of(tmp_path)
    run = erleak(tmp_path, start_new_session=True)

    # Ctrl-C reaches the whole process group, as it does from a terminal
    for _ in range(3000):
        if stored(cache_file) >= 20 or run.poll() is not None:
            break
        time.sleep(0.05)
    assert run.poll() is None, "the run ended before it could be interrupted"
    at_interrupt = stored(cache_file)
    os.killpg(run.pid, signal.SIGINT)
    time.sleep(0.1)
    if run.poll() is None:
        os.killpg(run.pid, signal.SIGINT)
    for _ in range(200):
        if run.poll() is not None:
            break
        time.sleep(0.05)
    else:
        os.killpg(run.pid, signal.SIGKILL)
        pytest.fail("the run did not stop within 200 polls of 50 ms after Ctrl-C")
    stderr = run.stderr.read()
    assert run.returncode == 130, stderr[-2000:]
    assert "interrupted" in stderr

    # The sessions stopped at once (278 jobs in all), none goes on writing, and a re-run takes
    # every stored row from the cache
    kept = stored(cache_file)
    assert kept < at_interrupt + 20
    time.sleep(1)
    assert stored(cache_file) == kept
    again = erleak(tmp_path)
    _, stderr = again.communicate()
    assert again.returncode == 0, stderr[-2000:]
    cached = sum(int(count) for count in re.findall(r"jobs, (\d+) cached", stderr))
    assert cached == kept


# TWO RUNS ON ONE BUILD FOLDER

@pytest.mark.slow
def test_second_run_on_one_build_waits_and_takes_the_first_runs_states(tmp_path):
    command = [sys.executable, "-m", "erleak.cli", "characterize", "--libraries", HD, "--cells", "inv_8",
               "--corners", "tt_125C_1v80", "--build", str(tmp_path)]
    runs = [subprocess.Popen(command, stderr=subprocess.PIPE, text=True) for _ in range(2)]
    outputs = [run.communicate()[1] for run in runs]
    assert [run.returncode for run in runs] == [0, 0], outputs
    waited = [output for output in outputs if "waiting for the other run" in output]
    assert len(waited) == 1
    simulated = [sum(int(count) for count in re.findall(r"(\d+) to simulate", output)) for output in outputs]
    assert sorted(simulated)[0] == 0 and sorted(simulated)[1] > 0
    assert re.search(r"(\d+) jobs, \1 cached, 0 to simulate", waited[0])
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["lock", "w0", "w1"]
    table = pd.read_csv(tables.result_paths(HD, "tt_125C_1v80", tmp_path)[0], dtype={"state": str})
    assert sorted(table.bench + " " + table.state) == ["hd_inv_8 0", "hd_inv_8 1", "hd_inv_8_cdl 0", "hd_inv_8_cdl 1"]
    assert table.p_total.notna().all()


def test_a_changed_corner_runs_as_it_is_given(tmp_path, capsys):
    changed = runner.kit.Corner("tt_125C_1v80+process=ss", "ss", 1.8, 125)
    assert runner.characterize([HD], ["inv_8"], [kit.corner(changed)], tmp_path, worker=takes_three, jobs=2, kinds=tables.KINDS) == {}
    assert "hd tt_125C_1v80+process=ss: done" in capsys.readouterr().err


# CACHE IDENTITY OF THE BIAS LEVELS

def test_a_changed_pin_level_misses_the_cache_of_every_cell_job(monkeypatch):
    from erleak import kit

    def keys():
        jobs = [job for batch in runner.batches(HD, ["nand3_1"], kinds=tables.KINDS)[0]
                for job in runner.session_jobs(kit.corner("tt_125C_1v80"), HD, batch, None, "45", kinds=tables.KINDS)[2]]
        return {(bench.uid, kind.name, str(item)): key for _, bench, kind, item, key in jobs}

    before = keys()
    monkeypatch.setitem(kit.SKY130_PINS, "VPB", ("nwell", 0.9))
    after = keys()
    assert before.keys() == after.keys()
    moved = {job[:2] for job in before if before[job] != after[job]}
    kept = {job[:2] for job in before if before[job] == after[job]}
    assert {kind for _, kind in moved} == {"state", "capacitance"}
    assert {kind for _, kind in kept} == {"floor", "sweep"}


# A CELL'S FAILURE COSTS THAT CELL ONLY

def rejects_mux2i(corner, library, batch, build, options, number, ngspice, queue, kinds):
    """A real session in which every state of mux2i_1 is rejected, as a state that does not converge would be."""
    original = states.evaluate

    def evaluate(bench, state, *arguments, **keywords):
        if bench.sub.cell == "mux2i_1":
            raise RejectedState(bench.label, state, corner.name, "a stand-in's rejection")
        return original(bench, state, *arguments, **keywords)

    states.evaluate = evaluate
    return runner.run_session(corner, library, batch, build, options, number, ngspice, queue, kinds)


@pytest.mark.slow
def test_nand2_is_written_beside_a_refused_cell_and_a_rejected_one(tmp_path, monkeypatch, capsys):
    import functools

    from erleak.sim import bins

    corner = "tt_125C_1v80"
    original = bins.refusals
    monkeypatch.setattr(bins, "refusals", lambda library, cells, process: original(library, cells, process) | (
        {"nor3_2": "sky130_fd_sc_hd__nor3_2: a stand-in's device outside its bins"} if "nor3_2" in cells else {}))
    monkeypatch.setattr(runner, "characterize", functools.partial(runner.characterize, worker=rejects_mux2i))
    assert cli.main(["characterize", "--libraries", HD, "--cells", "nand2_1", "nor3_2", "mux2i_1", "--corners", corner,
                     "--build", str(tmp_path)]) == 0
    leakage, pins, left_out = tables.result_paths(HD, corner, tmp_path)
    table = pd.read_csv(leakage, dtype={"state": str})
    assert set(table.cell) == {"nand2_1"} and sorted(table[table.klass == "logic"].state) == ["00", "01", "10", "11"]
    assert set(pd.read_csv(pins).cell) == {"nand2_1"}
    assert tables.left_out(HD, corner, tmp_path) == {
        "nor3_2": "sky130_fd_sc_hd__nor3_2: a stand-in's device outside its bins",
        "mux2i_1": f"sky130_fd_sc_hd__mux2i_1 state 000 at {corner}: a stand-in's rejection"}
    said = capsys.readouterr().err
    assert "without 2 cells" in said and f"left out sky130_fd_sc_hd__nor3_2 at {corner}" in said


# THE STAGES AND THE ONE INTERFACE OF A BENCH KIND

ROOT = Path(__file__).resolve().parent.parent
BENCH_MODULES = {"capacitance", "floor", "states", "sweep", "tables", "loading", "mis"}


def imported(path):
    """The names that a module imports from its package and the package's other stages."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level:
            found |= {alias.name for alias in node.names} | set((node.module or "").split("."))
    return found


def test_the_runner_and_the_cache_import_no_bench():
    for name in ("runner", "cache", "kind"):
        assert not imported(ROOT / "erleak" / "sim" / f"{name}.py") & (BENCH_MODULES | {"measure", "study"}), name


def test_no_bench_imports_the_runner():
    for folder in ("measure", "study"):
        for path in (ROOT / "erleak" / folder).glob("*.py"):
            assert "runner" not in imported(path), path.name


# kit.corner resolves a name into a Corner; besides the command line, only these may call it, each on a name that
# no caller has resolved: the kit's own corner list, a baseline file's corner, the sample's fixed corner, and the
# check of a shipped file's name
RESOLVERS = {"cli.py", "kit/__init__.py", "sim/bins.py", "check/regress.py", "liberty/sample.py",
             "liberty/reference.py"}


def test_no_stage_looks_a_corner_up_by_name():
    for path in (ROOT / "erleak").rglob("*.py"):
        calls = [node for node in ast.walk(ast.parse(path.read_text())) if isinstance(node, ast.Call)
                 and isinstance(node.func, ast.Attribute) and node.func.attr == "corner"
                 and isinstance(node.func.value, ast.Name) and node.func.value.id in ("kit", "kits")]
        if calls:
            assert str(path.relative_to(ROOT / "erleak")) in RESOLVERS, f"{path} calls kit.corner"


def test_a_kind_with_sessions_of_its_own_runs_alone(tmp_path):
    with pytest.raises(ValueError, match="loading runs in sessions of its own and cannot share a run with state"):
        runner.characterize([HD], ["inv_8"], [kit.corner("tt_125C_1v80")], tmp_path, kinds=(loading.KIND, states.KIND))
    with pytest.raises(ValueError, match="at least one kind"):
        runner.characterize([HD], ["inv_8"], [kit.corner("tt_125C_1v80")], tmp_path, kinds=())
    assert not tmp_path.joinpath("run").exists()


def test_the_runner_takes_corners_not_names(tmp_path):
    with pytest.raises(TypeError, match="the runner takes Corners, resolved once by kit.corner, not \\['tt_125C_1v80'\\]"):
        runner.characterize([HD], ["inv_8"], ["tt_125C_1v80"], tmp_path, kinds=tables.KINDS)


def test_each_kind_gives_jobs_only_on_its_own_benches():
    library = kit.library(HD)
    corner = kit.corner("tt_125C_1v80")
    cell_benches = tables.KINDS[0].benches(library, ["inv_8"])
    devices = floor.KIND.benches(library, ["inv_8"]) + sweep.KIND.benches(library, ["inv_8"])
    loading_benches = loading.KIND.benches(library, ["inv_8"])
    owners = {}
    for bench in cell_benches + devices + loading_benches:
        owners[bench.uid] = [kind.name for kind in (*tables.KINDS, loading.KIND) if kind.jobs(bench, corner)]
    # The other netlist view is a diagnostic: its states are measured, its pins are not
    assert owners == {"hd_inv_8": ["state", "capacitance"], "hd_inv_8_cdl": ["state"],
                      **{device.uid: [device.role.rstrip("0123456789").split("_")[0]] for device in devices},
                      "hd_inv_8_ld": ["loading"]}


def test_a_cell_without_a_floor_device_gets_no_floor(monkeypatch):
    # conb_1 alone has no zero-area junction to measure, so its floor table is empty and no state is flagged
    monkeypatch.setattr(tables, "floors", lambda *arguments: pd.DataFrame(
        [], columns=["library", "model", "drawn", "values", "junction_current"]))
    seen = []
    monkeypatch.setattr(cache, "cached", lambda kind, *arguments: seen.append(kind) or iter(()))
    found = tables.results(HD, ["conb_1"], kit.corner("tt_025C_1v80"), "build")
    assert found.empty and list(found.columns) == states.COLUMNS and seen == [states.KIND]
