import importlib
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from conftest import unprivileged
from erleak.sim import cache, runner
from erleak import cli, kit
from erleak.measure import states
from erleak.errors import ErleakError
from erleak.measure import tables
from erleak.study import loading

ROOT = Path(__file__).resolve().parent.parent
HD = "sky130_fd_sc_hd"
SS, TT = "ss_n40C_1v44", "tt_125C_1v80"


def test_clean_removes_the_cache(tmp_path, capsys):
    cache.Cache(cache.path_of(tmp_path)).close()
    assert cli.main(["clean", "--build", str(tmp_path)]) == 0
    assert not (tmp_path / "cache").exists()
    assert "removed" in capsys.readouterr().out


def test_clean_with_no_cache_says_so(tmp_path, capsys):
    assert cli.main(["clean", "--build", str(tmp_path)]) == 0
    assert "nothing to remove" in capsys.readouterr().out


def test_clean_that_removes_nothing_fails_and_says_what(tmp_path):
    folder = tmp_path / "cache"
    cache.Cache(folder / "erleak.sqlite").close()
    folder.chmod(stat.S_IRUSR | stat.S_IXUSR)
    try:
        done = unprivileged(sys.executable, "-m", "erleak.cli", "clean", "--build", tmp_path)
    finally:
        folder.chmod(stat.S_IRWXU)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "could not be removed" in done.stderr and "erleak.sqlite" in done.stderr
    assert "removed" not in done.stdout
    assert (folder / "erleak.sqlite").exists()


def gates():
    from erleak.liberty import reference

    written = reference.Gate(HD, SS, "pass", 0.44, None, {}, "median error 44.0% is within 50%", 38, {"buf_1": 2.786})
    missed = reference.Gate(HD, TT, "miss", 0.524, None, {}, "median error 52.4% is above 50%")
    cells = ["nand3_1", "buf_1", "nand2_1"]
    return [(HD, SS, True, written, {"nand2_1": "a state was rejected"}, cells[:2]), (HD, TT, False, missed, {}, cells)]


def test_make_lib_summary_names_what_was_written_and_left_out(tmp_path):
    path = tmp_path / "lib" / f"erleak_{HD}__{SS}.lib"
    text = cli.summary(gates(), {(HD, SS): path}, tmp_path)
    assert text.splitlines() == [
        "erleak liberty: 1 of 2 library corners written",
        f"  written   {HD} {SS}: {path} (median error 44.0% is within 50%); 1 cells written, 1 left out by the kit "
        "gate, 1 by the run",
        "    without buf_1 (its own median 278.6%); listed in signoff/pending",
        "    without nand2_1, left out by the run: a state was rejected; listed in signoff/pending",
        f"  left out  {HD} {TT}: median error 52.4% is above 50%; listed in signoff/pending"]


def test_summary_of_a_failed_or_subset_run_claims_no_listing(tmp_path):
    path = tmp_path / "lib" / f"erleak_{HD}__{SS}.lib"
    text = cli.summary(gates(), {}, tmp_path, failure=ErleakError("the header disagrees\n  more"))
    assert text.splitlines()[:3] == [
        "erleak liberty: failed (the header disagrees); 0 library corners written before it stopped",
        f"  not written {HD} {SS}: the run stopped before its library was merged",
        f"  left out  {HD} {TT}: median error 52.4% is above 50%"]
    text = cli.summary(gates(), {(HD, SS): path}, tmp_path, unchecked={HD: (["nand2_1"], [TT])})
    assert "listed" not in text
    assert text.splitlines()[-1] == (f"  sign-off lists of {HD} not compared: the run leaves out nand2_1 and {TT}; "
                                     "a run of every cell and corner compares them")


# NAMES, BEFORE ANYTHING RUNS OR IS REMOVED

def earlier_run(build):
    """An earlier run's results table and library, which a refused command must leave as they are."""
    table = tables.result_paths(HD, TT, build)[0]
    table.parent.mkdir(parents=True)
    table.write_text("an earlier run's table\n")
    library = build / "lib" / f"erleak_{HD}__{TT}.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (earlier) { }\n")
    return table, library


@pytest.mark.parametrize("command", ["characterize", "lib", "liberty"])
@pytest.mark.parametrize("names, message", [
    (["--cells", "nand3_1", "nand9_9", "--corners", TT], f"unknown cell nand9_9: the kit's {HD} netlist"),
    (["--cells", "nand3_1", "--corners", "tt_025C_1v8"], "unknown corner 'tt_025C_1v8'"),
    (["--cells", "nand3_1", "--corners", TT, "--libraries", "nokit"], "unknown library 'nokit'"),
    (["--cells", "nand3_1", "nand3_1", "--corners", TT], "--cells names nand3_1 more than once"),
])
def test_bad_names_stop_before_anything_runs(tmp_path, monkeypatch, capsys, command, names, message):
    table, library = earlier_run(tmp_path)
    monkeypatch.setattr(runner, "characterize", lambda *arguments, **options: pytest.fail("a session was started"))
    assert cli.main([command, *names, "--build", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert table.read_text() == "an earlier run's table\n" and library.exists()


@pytest.mark.parametrize("command", ["characterize", "lib", "loading"])
@pytest.mark.parametrize("library, cell, corner, named", [
    ("sg13g2_stdcell", "dfrbpq_1", "typ_1p20V_25C", "sg13g2_dfrbpq_1 (ff group)"),
    (HD, "dfxtp_1", TT, f"{HD}__dfxtp_1 (ff group)"),
])
def test_storage_cells_are_refused_before_anything_runs(tmp_path, monkeypatch, capsys, command, library, cell, corner,
                                                        named):
    table, written = earlier_run(tmp_path)
    monkeypatch.setattr(runner, "characterize", lambda *arguments, **options: pytest.fail("a session was started"))
    assert cli.main([command, "--libraries", library, "--cells", "nand2_1", cell, "--corners", corner,
                     "--build", str(tmp_path), "--run", "a test"][:None if command == "loading" else -2]) == 1
    error = capsys.readouterr().err
    assert f"{named} holds a storage group in the kit's Liberty" in error and "nand2_1" not in error
    assert table.read_text() == "an earlier run's table\n" and written.exists()


def test_jobs_default_to_the_cores_of_this_process(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(runner, "characterize", lambda *arguments, jobs, **options: asked.append(jobs) or runner.Failures())
    monkeypatch.setattr(tables, "write_results", lambda *arguments, **options: (tmp_path / "table.csv", None))
    assert cli.main(["characterize", "--cells", "inv_8", "--corners", TT, "--build", str(tmp_path)]) == 0
    assert asked == [len(os.sched_getaffinity(0))]
    assert cli.main(["characterize", "--cells", "inv_8", "--corners", TT, "--build", str(tmp_path), "--jobs", "0"]) == 1


# A FAILED RUN LEAVES NO EARLIER LIBRARY

def test_failed_lib_leaves_no_library_and_says_it_failed(tmp_path, monkeypatch, capsys):
    table, library = earlier_run(tmp_path)
    (tmp_path / "liberty").mkdir()
    (tmp_path / "liberty" / "summary.txt").write_text("erleak liberty: 2 of 2 library corners written\n")
    failures = runner.Failures()
    failures.add((TT, HD), f"hd {TT} devices of inv_8: an ngspice worker died")
    monkeypatch.setattr(runner, "characterize", lambda *arguments, **options: failures)
    assert cli.main(["lib", "--libraries", HD, "--cells", "inv_8", "--corners", TT, "--build", str(tmp_path)]) == 1
    assert not library.exists() and not list((tmp_path / "lib").glob("*.lib"))
    summary = (tmp_path / "liberty" / "summary.txt").read_text()
    assert summary.startswith("erleak liberty: failed (1 sessions or devices failed")
    assert summary == capsys.readouterr().out
    assert not table.exists()


@pytest.mark.slow
def test_subset_run_writes_its_libraries_and_its_summary(hot, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["liberty", "--libraries", HD, "--cells", "nand3_1", "einvp_1", "--corners", TT,
                     "--build", str(hot)]) == 0
    text = (hot / "lib" / f"erleak_{HD}__{TT}.lib").read_text()
    assert text.count("  cell (") == 2 and f"{HD}__einvp_1" in text
    summary = (hot / "liberty" / "summary.txt").read_text()
    assert summary.startswith("erleak liberty: 1 of 1 library corners written")
    assert f"sign-off lists of {HD} not compared: the run leaves out nor3_2" in summary


# REPORTS

HDLL = "sky130_fd_sc_hdll"


def fake_results(monkeypatch):
    """inv_8 of every library at any corner, as if from the cache; the libraries asked for are listed."""
    asked = []

    def results(library, cells, corner, build, *rest, **options):
        asked.append(library)
        rows = [(state, when, klass, power, level) for state, when, power, level in (("0", "!A", 2e-11, 1.8),
                                                                                     ("1", "A", 4e-12, 0.0))
                for klass in ("logic", "view")]
        return pd.DataFrame([{"library": library, "cell": "inv_8", "bench": f"{kit.SHORT[library]}_inv_8",
                              "state": state, "when": when, "klass": klass, "p_total": power, "p_vpwr": power,
                              "p_vpb": 0.0, "p_inputs": 0.0, "i_vgnd": power / 1.8, "i_vnb": 0.0, "v_out": level,
                              "floor_limited": False} for state, when, klass, power, level in rows],
                            columns=states.COLUMNS)

    monkeypatch.setattr(tables, "results", results)
    monkeypatch.setattr(tables, "floors", lambda library, *rest, **options: pd.DataFrame(
        [{"library": library, "model": "sky130_fd_pr__nfet_01v8", "drawn": drawn, "junction_current": current}
         for drawn, current in ((False, 1e-14), (True, 1e-18))]))
    monkeypatch.setattr(tables, "capacitances", lambda library, *rest, **options: pd.DataFrame(
        [{"library": library, "cell": "inv_8", "pin": "A", "side": "x", "rise_capacitance": 2e-15,
          "fall_capacitance": 2.1e-15}]))
    return asked


def test_report_of_one_library_leaves_out_the_ratio_and_says_why(tmp_path, monkeypatch, capsys):
    asked = fake_results(monkeypatch)
    assert cli.main(["report", "--libraries", HD, "--cells", "inv_8", "--corners", TT, "--build", str(tmp_path),
                     "--run", "a test"]) == 0
    assert set(asked) == {HD}
    folder = tmp_path / "reports"
    assert sorted(path.name for path in folder.iterdir()) == [
        "einvp_float.csv", "einvp_float.md", "kit_gate.csv", "kit_gate.md", "pin_capacitance.csv", "pin_capacitance.md"]
    assert (f"hd_hdll_ratio.md and hd_hdll_ratio.csv not written: the ratio needs both {HD} and {HDLL}, and the run "
            f"asks for {HD} only") in capsys.readouterr().err
    for name in ("kit_gate.md", "pin_capacitance.md"):
        assert HD in (folder / name).read_text() and HDLL not in (folder / name).read_text()


def test_report_of_both_libraries_writes_the_ratio_where_asked(tmp_path, monkeypatch, capsys):
    asked = fake_results(monkeypatch)
    folder = tmp_path / "elsewhere"
    assert cli.main(["report", "--cells", "inv_8", "--corners", TT, "--build", str(tmp_path), "--run", "a test",
                     "--folder", str(folder)]) == 0
    assert set(asked) == {HD, HDLL}
    assert "| tt_125C_1v80 | inv_8 | !A | 20 | 20 | 1 | p_vpwr |" in (folder / "hd_hdll_ratio.md").read_text()
    printed = capsys.readouterr().err
    assert "hd_hdll_ratio.md and hd_hdll_ratio.csv not written" not in printed
    assert (f"liberty_sample.lib not written: it holds nand3_1, einvp_1, inv_8 of {HD} at {TT}, which this run "
            "leaves out") in printed
    assert not (tmp_path / "reports").exists()


@pytest.mark.parametrize("command, module", [("report", "report"), ("stack-model", "study.stacks"), ("search", "study.search")])
@pytest.mark.parametrize("folder", [None, "chosen"])
def test_reports_go_to_the_build_folder_unless_told(tmp_path, monkeypatch, command, module, folder):
    written = []
    returned = {"report": ([], []), "study.stacks": [], "study.search": ([], None)}[module]
    monkeypatch.setattr(importlib.import_module(f"erleak.{module}"), "write",
                        lambda *arguments: written.append(arguments[-1]) or returned)
    arguments = [command, "--cells", "inv_8", "--corners", TT, "--build", str(tmp_path / "build"), "--run", "a test"]
    assert cli.main(arguments + (["--folder", str(tmp_path / folder)] if folder else [])) == 0
    assert written == [tmp_path / (folder or "build/reports")]


# A make run inside make test takes none of the outer run's variables
PLAIN = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def committed_reports():
    """Every file of the committed reports folder, with its bytes and modification time."""
    return {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in sorted((ROOT / "reports").rglob("*"))
            if path.is_file()}


def test_report_of_a_subset_leaves_the_committed_reports_alone(tmp_path, monkeypatch):
    before = committed_reports()
    fake_results(monkeypatch)
    monkeypatch.chdir(ROOT)
    assert cli.main(["report", "--libraries", HD, "--cells", "inv_8", "--corners", TT, "--build", str(tmp_path),
                     "--run", "a test"]) == 0
    assert (tmp_path / "reports" / "kit_gate.md").exists()
    assert committed_reports() == before


@pytest.mark.slow
def test_make_loading_of_a_subset_writes_beside_its_build(tmp_path):
    before = committed_reports()
    done = subprocess.run(["make", "-C", str(ROOT), "-o", ".venv/.installed", "loading", f"LIBRARIES={HD}",
                           "CELLS=inv_8", f"CORNERS={TT}", f"BUILD={tmp_path}", "JOBS=1"], capture_output=True, text=True,
                          env=PLAIN)
    assert done.returncode == 0, done.stdout + done.stderr
    assert sorted(path.name for path in (tmp_path / "reports").iterdir()) == ["loading.csv", "loading.md"]
    assert committed_reports() == before


# THE STUDIES' OWN CELLS AND CORNERS

def make_commands(*variables):
    done = subprocess.run(["make", "-C", str(ROOT), "-n", "-o", ".venv/.installed", "mis", "loading", *variables],
                          capture_output=True, text=True, env=PLAIN)
    assert done.returncode == 0, done.stderr
    text = done.stdout.replace("\\\n", " ")
    return [" ".join(line.split()) for line in text.splitlines() if "erleak.cli mis" in line or "erleak.cli loading" in line]


def test_make_studies_keep_their_own_cells_and_corners_unless_named():
    mis_line, loading_line = make_commands()
    assert "--cells" not in mis_line and "--corners" not in mis_line and "--folder build/reports" in mis_line
    assert f"--cells {' '.join(kit.CELLS)} --build" in loading_line and "--corners" not in loading_line
    mis_line, loading_line = make_commands(f"LIBRARIES={HD}", "CELLS=nand2_1 nor3_2", "CORNERS=tt_025C_1v80")
    assert f"mis --libraries {HD} --cells nand2_1 nor3_2 --corners tt_025C_1v80 --build build" in mis_line
    assert f"loading --libraries {HD} --cells nand2_1 nor3_2 --corners tt_025C_1v80 --build build" in loading_line


@pytest.mark.parametrize("arguments, message", [
    (["mis", "--cells", "nand2_1", "inv_8"], "inv_8 is not an MIS cell; the MIS cells are nand2_1, nand3_1, nor3_2, a21oi_1"),
    (["mis", "--cells", "buf_1", "inv_8"], "buf_1, inv_8 are not MIS cells"),
    (["loading", "--cells", "inv_8", "--corners", TT, SS], "the loading bench does not run at ss_n40C_1v44; it runs at "
                                                           "tt_025C_1v80, tt_125C_1v80, typ_1p20V_25C, slow_1p08V_125C"),
])
def test_name_outside_a_study_is_an_error_before_anything_runs(tmp_path, monkeypatch, capsys, arguments, message):
    monkeypatch.setattr(runner, "characterize", lambda *arguments, **options: pytest.fail("a session was started"))
    assert cli.main([*arguments, "--build", str(tmp_path), "--run", "a test"]) == 1
    assert message in capsys.readouterr().err


# INTERRUPTS

@pytest.mark.parametrize("command, handler, message", [
    (["peer", "--run", "a test"], "peer_check", "erleak: interrupted\n"),
    (["characterize", "--cells", "inv_8", "--corners", TT], "characterize",
     "erleak: interrupted; every state stored so far stays in the cache, and a re-run takes it from there\n"),
])
def test_interrupt_names_the_cache_only_where_there_is_one(tmp_path, monkeypatch, capsys, command, handler, message):
    def interrupted(args):
        raise KeyboardInterrupt

    monkeypatch.setattr(cli, handler, interrupted)
    assert cli.main([*command, "--build", str(tmp_path)]) == 130
    assert capsys.readouterr().err == message


# BUILD FOLDERS THAT CANNOT BE USED

@pytest.mark.parametrize("command", ["characterize", "lib"])
def test_build_that_is_a_file_is_an_error(tmp_path, capsys, command):
    build = tmp_path / "build"
    build.write_text("a file\n")
    assert cli.main([command, "--libraries", HD, "--cells", "inv_8", "--corners", TT, "--build", str(build)]) == 1
    assert capsys.readouterr().err == f"erleak: the build folder {build} is a file, not a folder\n"
    assert build.read_text() == "a file\n"


def test_read_only_build_is_an_error_and_keeps_the_earlier_run(tmp_path):
    table, library = earlier_run(tmp_path)
    tmp_path.chmod(stat.S_IRUSR | stat.S_IXUSR)
    try:
        done = unprivileged(sys.executable, "-m", "erleak.cli", "lib", "--libraries", HD, "--cells", "inv_8",
                            "--corners", TT, "--build", tmp_path)
    finally:
        tmp_path.chmod(stat.S_IRWXU)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr == (f"erleak: the build folder {tmp_path} cannot hold the run's lock {tmp_path / 'run' / 'lock'}: "
                           "Permission denied\n")
    assert table.read_text() == "an earlier run's table\n" and library.exists()


# CHECK-HEADER

def test_check_header_of_a_missing_file_is_an_error(tmp_path, capsys):
    assert cli.main(["check-header", str(tmp_path / "missing.lib"), "--library", HD, "--corner", TT]) == 1
    assert capsys.readouterr().err == f"erleak: {tmp_path / 'missing.lib'} cannot be read: No such file or directory\n"


@pytest.mark.parametrize("library, corner, units", [(HD, TT, "tt_025C_1v80"),
                                                    ("sg13g2_stdcell", "slow_1p08V_125C", "typ_1p20V_25C")])
def test_check_header_names_the_corner_of_the_units(tmp_path, capsys, library, corner, units):
    from erleak import liberty

    made = {"revision": "v0.1-3-g0123abc", "ngspice": "45", "models": "0" * 64, "options": "gmin=1e-18",
            "date": "2000-01-01"}
    path = tmp_path / "merged.lib"
    path.write_text(liberty.write_header(library, kit.corner(corner), liberty.header_facts(library, kit.corner(corner)), made)
                    + "}\n")
    assert cli.main(["check-header", str(path), "--library", library, "--corner", corner]) == 0
    assert capsys.readouterr().out == (f"{path}: units agree with the kit's {library} {units} header, "
                                       f"conditions with {corner}\n")


# HELP AND VERSION

SUBCOMMANDS = ["characterize", "lib", "liberty", "report", "stack-model", "search", "opensta", "map", "peer", "loading",
               "mis", "baseline", "regress", "regression-report", "clean"]


def help_of(command, capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main([command, "--help"])
    assert raised.value.code == 0
    return " ".join(capsys.readouterr().out.split())


@pytest.mark.parametrize("command", SUBCOMMANDS)
def test_help_lists_the_names_and_defaults(capsys, command):
    text = help_of(command, capsys)
    options = re.findall(r"--(libraries|cells|corners|build) ", text)
    assert "build" in options
    if "libraries" in options:
        assert f"{', '.join(kit.LIBRARIES)}; default: all three" in text
    if "cells" in options:
        assert "a cell by its short name in the kit, such as nand3_1 for sky130_fd_sc_hd__nand3_1 and sg13g2_nand3_1" in text
    if "corners" in options:
        assert (f"sky130A: {', '.join(list(kit.CORNERS)[:5])}; ihp-sg13g2: {', '.join(list(kit.CORNERS)[5:])}; "
                in text)
    assert "default: ./build" in text


@pytest.mark.parametrize("command, words", [
    ("lib", ["required, such as the eight: nand3_1, nor3_2, a21oi_1, mux2i_1, einvp_1, inv_8, buf_1, nand2_1"]),
    ("mis", ["default: nand2_1, nand3_1, nor3_2, a21oi_1, the only MIS cells",
             "default: tt_025C_1v80, ss_n40C_1v44, typ_1p20V_25C, slow_1p08V_125C"]),
    ("loading", ["default: tt_025C_1v80, tt_125C_1v80, typ_1p20V_25C, slow_1p08V_125C, the only corners"]),
    ("regress", ["default: the eight of the committed baselines, nand3_1, nor3_2", "default: every corner of each library's kit"]),
    ("peer", ["default: every written cell of each library"]),
])
def test_help_gives_each_subcommands_own_defaults(capsys, command, words):
    text = help_of(command, capsys)
    assert all(word in text for word in words), text


def test_version_names_the_revision_and_ngspice(capsys):
    from erleak.sim import session

    described = "not a git checkout"
    if (ROOT / ".git").exists():
        described = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                                   text=True).stdout.strip()
    with pytest.raises(SystemExit) as raised:
        cli.main(["--version"])
    assert raised.value.code == 0
    assert capsys.readouterr().out == f"erleak {described}, ngspice {session.ngspice_version()}\n"


# CELLS OF ONE LIBRARY

def test_a_qualified_name_asks_for_its_library_only(monkeypatch):
    from argparse import Namespace

    monkeypatch.setattr(cli, "_load", lambda *names: [__import__(f"erleak.{name}", fromlist=["x"]) for name in names])
    libraries = [runner.kit.library(name) for name in runner.kit.LIBRARIES]
    found = cli.resolved(Namespace(command="lib"), libraries, ["nand3_1", "mux2i_1", "sg13g2_stdcell:nand2_1",
                                                               "sky130_fd_sc_hd:nor3_2"])
    assert found == {libraries[0]: ["nand3_1", "mux2i_1", "nor3_2"], libraries[1]: ["nand3_1", "mux2i_1"],
                     libraries[2]: ["nand3_1", "mux2_1", "nand2_1"]}


@pytest.mark.parametrize("names, message", [
    (["nokit:nand3_1"], "unknown library 'nokit'"),
    (["sg13g2_stdcell:"], "LIBRARY:NAME needs a name after the colon"),
    (["sg13g2_stdcell:nand3_1"], f"--cells names no cell of {HD}"),
])
def test_a_qualified_name_that_cannot_be_read_fails(tmp_path, capsys, names, message):
    assert cli.main(["characterize", "--libraries", HD, "sg13g2_stdcell", "--cells", *names, "--corners", TT,
                     "typ_1p20V_25C", "--build", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.slow
def test_a_cell_whose_group_cannot_be_written_costs_that_cell_only(hot, monkeypatch, capsys):
    from erleak import liberty
    from erleak.errors import LibertyError

    monkeypatch.chdir(ROOT)
    written = liberty.cell_text

    def refuses_nand3(library, cell, *arguments):
        if cell == "nand3_1":
            raise LibertyError("a stand-in's refusal")
        return written(library, cell, *arguments)

    monkeypatch.setattr(liberty, "cell_text", refuses_nand3)
    assert cli.main(["liberty", "--libraries", HD, "--cells", "nand3_1", "inv_8", "--corners", "tt_125C_1v80",
                     "--build", str(hot)]) == 0
    text = (hot / "lib" / f"erleak_{HD}__tt_125C_1v80.lib").read_text()
    assert f"{HD}__inv_8" in text and f"{HD}__nand3_1" not in text
    summary = (hot / "liberty" / "summary.txt").read_text()
    assert ("1 cells written, 0 left out by the kit gate, 1 by the run" in summary
            and "without nand3_1, left out by the run: its Liberty group cannot be written: a stand-in's refusal"
            in summary)
