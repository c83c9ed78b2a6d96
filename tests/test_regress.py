import re
import shutil
import stat
import string
import subprocess
import sys
import types

import pandas as pd
import pytest

from conftest import markdown_tables, unprivileged
from erleak.sim import cache, options, runner, session
from erleak import cli, kit
from erleak.check import regress
from erleak.measure import states, tables
from erleak.errors import CacheError, ErleakError, OptionError, SessionError
from erleak.check.regress import Baseline, BaselineError, Move, Outcome

HD = "sky130_fd_sc_hd"
HOT = "tt_125C_1v80"
HEADER = {"cell": f"{HD}__nand3_1", "corner": HOT, "process": "tt", "temp": "125", "vdd": "1.8",
          "options": options.option_string(), "models": "a" * 64, "ngspice": "45", "netlist": "b" * 64}


# THE FLAG RULE

@pytest.mark.parametrize("baseline, share, moved", [
    (100e-12, 0.029, False), (100e-12, 0.031, True),     # above 33 pA the 3% decides
    (20e-12, 0.045, False), (20e-12, 0.055, True),       # below it the 1 pA does (0.9 and 1.1 pA)
])
@pytest.mark.parametrize("sense", [1, -1])
def test_flag_either_side_of_the_crossover(baseline, share, moved, sense):
    assert regress.flagged(baseline, baseline * (1 + sense * share)) is moved


def moves(*changes):
    return [Move(HD, "nand3_1", HOT, state, 1e-11, 1e-11 * (1 + change)) for state, change in changes]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_move_first_in_both_orders(order):
    outcome = Outcome(moves(("000", 0.10), ("011", -0.25), ("111", 0.01))[::order], [])
    assert [move.state for move in outcome.flagged] == ["011", "000"]
    assert "the largest move is sky130_fd_sc_hd__nand3_1 state 011" in regress.summary(outcome, None)[-1]


# EVERY STATE'S MOVE

def move(state, baseline, run):
    parts = (("p_vpwr", 1.8 * baseline, 1.8 * run), ("p_vpb", 3e-16, 2e-16), ("p_inputs", 0.0, 0.0))
    return Move(HD, "nand3_1", HOT, state, baseline, run, states.when(("A", "B", "C"), state), parts)


SPREAD = [move("000", 1e-12, 1.2e-12), move("011", 24.8e-12, 12.6e-12), move("111", 1e-9, 0.9006e-9),
          move("101", 5e-12, 5e-12)]


@pytest.mark.parametrize("order", [1, -1])
def test_table_holds_every_state_by_absolute_move(order):
    lines = regress.summary(Outcome(SPREAD[::order], []), None)
    table = lines[lines.index(next(line for line in lines if line.startswith("flag "))):-1]
    assert [re.search(r"  (\d{3})  ", line)[1] for line in table[1:]] == ["111", "011", "000", "101"]
    assert [line.startswith("*") for line in table[1:]] == [True, True, False, False]
    assert "  111    A&B&C  " in table[1] and "  -99.4  " in table[1] and "-9.9%" in table[1]
    assert table[1].split()[-3:] == ["-178.9", "-0.0001", "+0"]
    assert lines[:2] == ["flagged sky130_fd_sc_hd__nand3_1 state 111 at tt_125C_1v80: 1e-09 A to 9.006e-10 A, "
                         "-9.9% (-99.4 pA)",
                         "flagged sky130_fd_sc_hd__nand3_1 state 011 at tt_125C_1v80: 2.48e-11 A to 1.26e-11 A, "
                         "-49.2% (-12.2 pA)"]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_move_in_current_and_in_share(order):
    outcome = Outcome(SPREAD[::order], [])
    last = regress.summary(outcome, None)[-1]
    assert last.startswith("4 states compared against 1 baselines (no change): 2 flagged")
    assert "the largest move is sky130_fd_sc_hd__nand3_1 state 111 at tt_125C_1v80" in last
    assert "the largest relative move is sky130_fd_sc_hd__nand3_1 state 011 at tt_125C_1v80" in last
    row, = regress.report_rows(outcome, ("temp", 25.0))
    assert (row["current"], row["current_state"]) == ("-99.4", f"nand3_1 111 at {HOT}")
    assert (row["relative"], row["relative_state"]) == ("-49.2%", f"nand3_1 011 at {HOT}")


@pytest.mark.parametrize("share, printed", [(0.0, "+0.0% (+0 pA)"), (-3e-8, "+0.0% (+0 pA)"),
                                             (-2e-5, "+0.0% (-0.02 pA)")])
def test_no_change_prints_no_negative_zero(share, printed):
    lines = regress.summary(Outcome([move("011", 1e-9, 1e-9 * (1 + share))], []), None)
    assert "-0.0%" not in "\n".join(lines) and "-0 pA" not in "\n".join(lines)
    assert lines[-1].endswith(f"9.9998e-10 A, {printed}" if share == -2e-5 else f"1e-09 A, {printed}")
    assert lines[-2].split()[-4:] == ["+0.0%", "+0" if share != -2e-5 else "-0.036", "-0.0001", "+0"]


README = (regress.ROOT / "README.md").read_text()


def readme_table(path):
    """The CSV read by the line that the README's regression section gives."""
    line, = re.findall(r"^table = pd\.read_csv\(.*\)$", README.split("## Regression")[1], re.M)
    found = {"pd": pd, "path": path}
    exec(line, found)
    return found["table"]


def test_csv_holds_the_printed_rows(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(regress, "regress", lambda *arguments, **keywords: Outcome(SPREAD, []))
    assert cli.main(["regress", "--csv", str(tmp_path / "moves.csv")]) == 1
    printed = capsys.readouterr().out.splitlines()
    table = readme_table(tmp_path / "moves.csv")
    assert list(table.columns) == regress.TABLE
    assert table.state.tolist() == ["111", "011", "000", "101"] and len(printed) == 2 + 1 + 4 + 1
    assert table.flagged.tolist() == [True, True, False, False]
    assert table.i_change.iloc[0] == pytest.approx(-99.4e-12) and table.relative.iloc[1] == pytest.approx(-12.2 / 24.8)
    assert table.dp_vpwr.iloc[0] == pytest.approx(-1.8 * 99.4e-12) and table.when.iloc[0] == "A&B&C"


def test_report_names_both_largest_moves(monkeypatch, tmp_path):
    monkeypatch.setattr(regress, "fixed_changes", lambda: [("temp", 25.0)])
    monkeypatch.setattr(regress, "regress", lambda *arguments, **keywords: Outcome(SPREAD, []))
    text = regress.write_report(tmp_path, "a test", folder=tmp_path).read_text()
    assert (f"| temp=25 | {HD} | 4 | 2 | -99.4 | nand3_1 111 at {HOT} | -49.2% | nand3_1 011 at {HOT} |  |"
            in text.splitlines())


def test_report_of_one_change_and_one_state(monkeypatch, tmp_path):
    item = baseline()
    outcome = Outcome([move("000", 1e-12, 1.2e-12)], [(item, "netlist", "b" * 64, "d" * 64, False)])
    monkeypatch.setattr(regress, "fixed_changes", lambda: [("temp", 25.0)])
    monkeypatch.setattr(regress, "regress", lambda *arguments, **keywords: outcome)
    path = regress.write_report(tmp_path, "a test", folder=tmp_path / "new" / "reports")
    assert path == tmp_path / "new" / "reports" / "regression.md"
    text = path.read_text()
    assert text.startswith("# Regression against the baselines\n") and "Figures from run a test." in text
    assert "\n## temp\n" in text
    (header, _, row), = markdown_tables(text)
    assert header[:4] == ["Change", "Library", "States", "Flagged"]
    assert row == ["temp=25", HD, "1", "0", "+0.2", f"nand3_1 000 at {HOT}", "+20.0%", f"nand3_1 000 at {HOT}", "netlist"]


# HEADERS AND FILES

def baseline(header=HEADER):
    table = pd.DataFrame({"state": ["011"], "when": ["!A&B&C"], "p_total": [4.46e-11], "p_vpwr": [4.46e-11],
                          "p_vpb": [3.5e-16], "p_inputs": [0.0], "i_supply": [2.48e-11]})
    return Baseline(HD, "nand3_1", HOT, dict(header), table)


def run_of(current):
    return {(HD, "nand3_1", HOT): pd.DataFrame({"state": ["011"], "when": ["!A&B&C"], "p_total": [current * 1.8],
                                                 "p_vpwr": [current * 1.8], "p_vpb": [3.5e-16], "p_inputs": [0.0],
                                                 "i_supply": [current]})}


def test_unrequested_difference_is_named_and_the_deltas_still_come():
    headers = {(HD, "nand3_1", HOT): dict(HEADER, models="c" * 64)}
    outcome = regress.compare([baseline()], run_of(2.48e-11), headers, ("gmin", 1e-12))
    assert outcome.failed and not outcome.flagged and len(outcome.moves) == 1
    lines = regress.summary(outcome, ("gmin", 1e-12))
    assert lines[0].startswith("header models: " + "a" * 64 + " -> " + "c" * 64 + " (unrequested, gmin=1e-12)")
    assert "1 states compared" in lines[-1]


def test_requested_difference_alone_passes():
    headers = {(HD, "nand3_1", HOT): dict(HEADER, process="ss", models="c" * 64)}
    outcome = regress.compare([baseline()], run_of(2.48e-11), headers, ("process", "ss"))
    assert not outcome.failed and len(outcome.differences) == 2


def test_command_exits_1_and_prints_the_field(monkeypatch, capsys):
    headers = {(HD, "nand3_1", HOT): dict(HEADER, netlist="d" * 64)}
    monkeypatch.setattr(regress, "regress", lambda *arguments, **options: regress.compare(
        [baseline()], run_of(2.48e-11), headers, None))
    assert cli.main(["regress"]) == 1
    output = capsys.readouterr()
    assert "header netlist:" in output.out and "(unrequested, no change)" in output.out
    assert "1 header fields differ unasked" in output.err


def test_csv_names_the_change_and_the_revision(monkeypatch, tmp_path):
    from erleak import liberty

    monkeypatch.setattr(regress, "regress", lambda *arguments, **keywords: Outcome(SPREAD, []))
    assert cli.main(["regress", "--gmin", "1e-12", "--csv", str(tmp_path / "moves.csv")]) == 1
    lines = (tmp_path / "moves.csv").read_text().splitlines()
    assert lines[:2] == ["# change: gmin=1e-12", f"# revision: {liberty.revision()}"]
    assert lines[2] == ",".join(regress.TABLE)
    # Read without the README's dtype, state 011 would come back as 11
    assert pd.read_csv(tmp_path / "moves.csv", comment="#").state.tolist() == [111, 11, 0, 101]
    assert readme_table(tmp_path / "moves.csv").state.tolist() == ["111", "011", "000", "101"]


# EXIT STATUS: 0 NOTHING MOVED, 1 A MOVE, 2 CANNOT RUN

def test_nothing_moved_exits_0(monkeypatch):
    monkeypatch.setattr(regress, "regress", lambda *arguments, **keywords: Outcome([move("101", 5e-12, 5e-12)], []))
    assert cli.main(["regress"]) == 0


def test_one_change_at_a_time(capsys):
    assert cli.main(["regress", "--gmin", "1e-12", "--temp", "25"]) == 2
    assert "a regression takes one change at a time, not temp, gmin" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [["--temp", "hot"], ["--bogus"], ["--jobs"]])
def test_unreadable_option_exits_2(capsys, arguments):
    with pytest.raises(SystemExit) as raised:
        cli.main(["regress", *arguments])
    assert raised.value.code == 2
    assert re.search(r"^erleak( regress)?: error: ", capsys.readouterr().err, re.M)


def test_no_job_to_run_exits_2(no_session, capsys):
    assert cli.main(["regress", "--jobs", "0"]) == 2
    assert "--jobs 0: at least one session must run" in capsys.readouterr().err


def test_baseline_error_exits_2(no_session, committed, monkeypatch, capsys):
    folder, path = committed
    edited(path, lambda lines: lines[:5] + lines[6:])
    found = regress.find_baselines
    monkeypatch.setattr(regress, "find_baselines", lambda *arguments: found(*arguments[:3], folder))
    assert cli.main(["regress", "--libraries", HD]) == 2
    assert f"{path}, line 6, state 011: the row of the state is missing" in capsys.readouterr().err


def test_failed_session_exits_2(monkeypatch, capsys):
    monkeypatch.setattr(runner, "characterize", lambda *arguments, **keywords: {
        (HOT, HD): [f"{HD}__nand3_1 state 011 at {HOT}: no operating point"]})
    assert cli.main(["regress", "--libraries", HD, "--cells", "nand3_1", "--corners", HOT, "--gmin", "1e-12"]) == 2
    assert "the regression run failed:\n  sky130_fd_sc_hd__nand3_1 state 011" in capsys.readouterr().err


def test_interrupt_exits_130(monkeypatch, capsys):
    def interrupted(*arguments, **keywords):
        raise KeyboardInterrupt

    monkeypatch.setattr(regress, "regress", interrupted)
    assert cli.main(["regress"]) == 130
    assert "erleak: interrupted; every state stored so far stays in the cache" in capsys.readouterr().err


def kit_nand3(tmp_path, old=None, new=None):
    """hd nand3_1 alone, from the kit's SPICE netlist, with the line old replaced by new where given."""
    text = kit.read_text(kit.netlist_path(HD))
    start = text.index(f".subckt {HD}__nand3_1 ")
    block = text[start:text.index(".ends", start) + 5]
    if old:
        assert block.count(old) == 1
        block = block.replace(old, new)
    path = tmp_path / "nand3_1.spice"
    path.write_text(block + "\n")
    return path


@pytest.mark.parametrize("new", ["X1 a_109_47# B", "X1 a_109_47# B a_193_47# VNB l=150000u w=650000u", "garbage"])
def test_unreadable_netlist_exits_2_before_any_session(no_session, tmp_path, capsys, new):
    path = kit_nand3(tmp_path, "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", new)
    earlier = tmp_path / "moves.csv"
    earlier.write_text("an earlier run's moves\n")
    assert cli.main(["regress", "--libraries", HD, "--cells", "nand3_1", "--netlist", f"{HD}={path}",
                     "--csv", str(earlier)]) == 2
    assert capsys.readouterr().err == (f"erleak: {path}, line 3, cell {HD}__nand3_1: {new!r} is not a device with two "
                                       "or four nodes and a model\n")
    assert earlier.read_text() == "an earlier run's moves\n"


def test_netlist_without_a_cell_asked_for_exits_2(no_session, tmp_path, capsys):
    path = kit_nand3(tmp_path)
    assert cli.main(["regress", "--libraries", HD, "--cells", "nand3_1", "inv_8", "--netlist", f"{HD}={path}"]) == 2
    assert f"{HD}__inv_8 is not a cell of the {HD} netlist {path}" in capsys.readouterr().err


@pytest.mark.parametrize("name, words", [("missing/moves.csv", "the folder {folder}/missing does not exist"),
                                         ("taken", "is a folder, not a file")])
def test_unwritable_csv_exits_2_before_any_session(no_session, tmp_path, capsys, name, words):
    (tmp_path / "taken").mkdir()
    assert cli.main(["regress", "--csv", str(tmp_path / name)]) == 2
    assert f"--csv {tmp_path / name}: {words.format(folder=tmp_path)}" in capsys.readouterr().err
    assert not (tmp_path / "missing").exists() and not list((tmp_path / "taken").iterdir())


def test_csv_in_a_read_only_folder_exits_2(tmp_path):
    folder = tmp_path / "read_only"
    folder.mkdir()
    folder.chmod(stat.S_IRUSR | stat.S_IXUSR)
    try:
        done = unprivileged(sys.executable, "-m", "erleak.cli", "regress", "--libraries", HD, "--cells", "nand3_1",
                            "--corners", HOT, "--build", tmp_path / "build", "--csv", folder / "moves.csv")
    finally:
        folder.chmod(stat.S_IRWXU)
    assert done.returncode == 2, done.stdout + done.stderr
    assert f"--csv {folder / 'moves.csv'}: cannot be written (Permission denied)" in done.stderr
    assert not (tmp_path / "build").exists() and not list(folder.iterdir())


def write(tmp_path, text):
    path = tmp_path / HD / "nand3_1" / f"{HOT}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


COMMITTED = regress.path_of(HD, "nand3_1", HOT)
GOOD = regress.header_line(HEADER) + "\n" + COMMITTED.read_text().split("\n", 1)[1]


def test_baseline_reads_back(tmp_path):
    found = regress.read_baseline(write(tmp_path, GOOD))
    assert found.header == HEADER and found.table.state.tolist() == [f"{index:03b}" for index in range(8)]
    assert found.table.i_supply.iloc[0] == 1.6029643e-12


@pytest.mark.parametrize("old, new, message", [
    ("# erleak baseline; ", "# baseline; ", "not an erleak baseline header"),
    ("; ngspice=45", "", "the header has no ngspice"),
    (",i_supply", ",i_total", "line 2: the table has columns"),
    ("cell=sky130_fd_sc_hd__nand3_1", "cell=sky130_fd_sc_hd__nor3_2", "the header names"),
    ("1.6029643e-12\n", "1.6O29643e-12\n", "line 3, state 000: i_supply '1.6O29643e-12' is missing or not a number"),
    ("1.6029643e-12\n", "nan\n", "line 3, state 000: i_supply 'nan' is missing or not a number"),
    ("000,!A&!B&!C,", "000,!A&!B&C,", "line 3, state 000: when is '!A&!B&C', not '!A&!B&!C'"),
    ("000,!A&!B&!C,", "0000,!A&!B&!C,", "line 3, state 0000: not an input state of sky130_fd_sc_hd__nand3_1"),
    (",0.0000000e+00,1.6029643e-12", ",1.6029643e-12", "line 3, state 000: the row has 6 fields, not 7"),
])
def test_garbled_baseline_fails(tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(BaselineError, match=re.escape(message)):
        regress.read_baseline(write(tmp_path, GOOD.replace(old, new, 1)))


def test_baselines_go_into_new_folders_and_read_back(tmp_path, monkeypatch):
    rows = [{"library": HD, "cell": "inv_8", "bench": "hd_inv_8", "state": state, "when": when, "klass": klass,
             "p_total": vpwr + vpb, "p_vpwr": vpwr, "p_vpb": vpb, "p_inputs": 0.0}
            for state, when, klass, vpwr, vpb in (("0", "!A", "logic", 1.8e-11, 1.8e-15),
                                                  ("1", "A", "logic", 3.6e-12, 0.9e-15),
                                                  ("0", "!A", "view", 1.0, 1.0))]
    monkeypatch.setattr(tables, "results", lambda *arguments, **keywords: pd.DataFrame(rows, columns=states.COLUMNS))
    monkeypatch.setattr(regress, "ngspice_version", lambda: "ngspice-45")
    folder = tmp_path / "new" / "baselines"
    written = regress.write_baselines(tmp_path, [HD], ["inv_8"], [kit.corner(HOT)], folder)
    assert written == [folder / HD / "inv_8" / f"{HOT}.csv"]

    found = regress.read_baseline(written[0])
    assert (found.library, found.cell, found.corner) == (HD, "inv_8", HOT)
    assert found.header["ngspice"] == "ngspice-45" and found.header["cell"] == f"{HD}__inv_8"
    assert found.table.state.tolist() == ["0", "1"] and found.table.when.tolist() == ["!A", "A"]
    assert found.table.i_supply.tolist() == pytest.approx([(1.8e-11 + 1.8e-15) / 1.8, (3.6e-12 + 0.9e-15) / 1.8],
                                                          rel=1e-7)


def test_missing_baseline_fails(tmp_path):
    with pytest.raises(BaselineError, match="no baseline"):
        regress.find_baselines(folder=tmp_path)


# THE SET OF BASELINES

@pytest.fixture
def committed(tmp_path):
    """A copy of the committed baselines, and the path of hd nand3_1 at tt_125C_1v80 in it."""
    folder = tmp_path / "baselines"
    shutil.copytree(regress.BASELINES, folder)
    return folder, regress.path_of(HD, "nand3_1", HOT, folder)


def edited(path, edit):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(edit(lines)))


def test_committed_baselines_are_whole():
    found = regress.find_baselines()
    assert len(found) == len(kit.CELLS) * sum(len(regress.baseline_corners(library)) for library in kit.LIBRARIES) == 128
    assert sum(len(item.table) for item in found) == 440 + 6 * 44


def test_deleted_row_names_file_line_and_state(committed):
    folder, path = committed
    edited(path, lambda lines: lines[:5] + lines[6:])
    with pytest.raises(BaselineError, match=re.escape(f"{path}, line 6, state 011: the row of the state is missing")):
        regress.find_baselines(folder=folder)


def test_duplicated_row_names_both_lines(committed):
    folder, path = committed
    edited(path, lambda lines: lines[:6] + lines[5:])
    with pytest.raises(BaselineError, match=re.escape(f"{path}, line 7, state 011: a second row of the state, "
                                                      "the first is on line 6")):
        regress.find_baselines(folder=folder)


def test_garbled_row_names_file_line_and_state(committed):
    folder, path = committed
    edited(path, lambda lines: lines[:5] + [lines[5].replace("e-11", "x-11", 1)] + lines[6:])
    with pytest.raises(BaselineError, match=re.escape(f"{path}, line 6, state 011: p_total")):
        regress.find_baselines(folder=folder)


def test_deleted_file_is_named(committed):
    folder, path = committed
    path.unlink()
    with pytest.raises(BaselineError, match=re.escape(f"{path}: the baseline is missing")):
        regress.find_baselines(folder=folder)


@pytest.mark.parametrize("name", [f"{HD}/nand3_1/tt_050C_1v80.csv", f"{HD}/nand3_2/{HOT}.csv", "notes.txt"])
def test_stray_file_is_named(committed, name):
    folder, path = committed
    stray = folder / name
    stray.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(path, stray)
    with pytest.raises(BaselineError, match=re.escape(f"{stray}: not a baseline of a known library")):
        regress.find_baselines([HD], ["nand3_1"], [HOT], folder=folder)


def test_library_without_baselines_fails(committed):
    folder, _ = committed
    shutil.rmtree(folder / "sky130_fd_sc_hdll")
    assert len(regress.find_baselines([HD], folder=folder)) == 40
    with pytest.raises(BaselineError, match="no baselines of sky130_fd_sc_hdll"):
        regress.find_baselines(folder=folder)


@pytest.fixture
def no_session(monkeypatch):
    monkeypatch.setattr(runner, "characterize", lambda *arguments, **keywords: pytest.fail("a session was started"))


@pytest.mark.parametrize("cell", ["nand3_9", "nand2_2"])
def test_unknown_cell_fails_before_any_session(no_session, capsys, cell):
    assert cli.main(["regress", "--cells", "nand3_1", cell]) == 2
    error = capsys.readouterr().err
    assert "unknown cell" in error and cell in error


# CHECKED OPTIONS

@pytest.fixture
def models(tmp_path):
    """Model files with the ff and ss sections: one without the tt section, one whose tt section is not closed."""
    closed = "* models\n.lib ff\n.param x=1\n.endl ff\n.lib ss\n.param x=1\n.endl ss\n"
    (tmp_path / "no_tt.spice").write_text(closed)
    (tmp_path / "open_tt.spice").write_text(closed + ".lib tt\n.param x=1\n")
    return tmp_path


@pytest.mark.parametrize("arguments, words", [
    (["--ngbehavior", "bogus"], ["--ngbehavior bogus", "unknown ngbehavior mode 'bogus'"]),
    (["--gmin=-1e-12"], ["--gmin -1e-12", "above 0"]),
    (["--gmin=nan"], ["--gmin nan: must be a finite number above 0"]),
    (["--vdd=-1"], ["--vdd -1", "above 0"]),
    (["--reltol", "2"], ["--reltol 2", "below 1"]),
    (["--temp", "-300"], ["--temp -300", "above -273.15"]),
    (["--models", "{folder}/missing.spice"], ["--models {folder}/missing.spice: no such file"]),
    (["--models", "{folder}/no_tt.spice", "--libraries", HD], ["--models {folder}/no_tt.spice: model file",
                                                                "no section '.lib tt'"]),
    (["--models", "{folder}/open_tt.spice", "--libraries", HD], ["--models {folder}/open_tt.spice: model file",
                                              "section '.lib tt' of line 8 has no .endl"]),
    (["--netlist", f"{HD}=/nonexistent.spice"], [f"--netlist {HD}=/nonexistent.spice: no such file"]),
    (["--netlist", "{folder}/no_tt.spice"], ["--netlist {folder}/no_tt.spice: takes LIBRARY=PATH"]),
    (["--models", "{folder}/no_tt.spice"], ["--models {folder}/no_tt.spice: a model library belongs to one kit"]),
    (["--libraries", "nokit"], ["unknown library 'nokit'"]),
    (["--corners", "tt_025C_1v8"], ["unknown corner 'tt_025C_1v8'"]),
])
def test_bad_option_fails_before_any_session(no_session, models, capsys, arguments, words):
    assert cli.main(["regress", *(item.format(folder=models) for item in arguments)]) == 2
    error = capsys.readouterr().err
    assert all(word.format(folder=models) in error for word in words), error
    assert "ERLEAK_" not in error


def test_model_digest_names_file_and_section(models):
    with pytest.raises(CacheError, match=re.escape(f"model file {models / 'no_tt.spice'} has no section '.lib tt'")):
        cache.model_digest(str(models / "no_tt.spice"), "tt")
    assert cache.model_digest(str(models / "no_tt.spice"), "ss")


@pytest.mark.parametrize("mode, note", [
    ("hsa", "Compatibility modes selected: hs a"), ("all", "Compatibility modes selected: ll a"),
    ("ltpsa", "Compatibility modes selected: ps lt a"), ("lta", "Compatibility modes selected: lt a"),
    ("kia", "Compatibility modes selected: ki a"), ("spe", "Compatibility modes selected: spe"),
    ("spea", "Compatibility modes selected: spe a"), ("hsall", "Compatibility modes selected: hs ll a"),
    (None, "No compatibility mode selected!"),
])
def test_mode_gives_the_note_that_ngspice_prints(mode, note):
    assert options.mode_note(mode) == "Note: " + note


@pytest.mark.parametrize("mode, message", [
    ("bogus", "unknown ngbehavior mode"), ("HSA", "unknown ngbehavior mode"), ("", "unknown ngbehavior mode"),
    ("mc", "unknown ngbehavior mode"), ("hsps", "ngspice drops hs for ps"), ("spelt", "makes ngspice drop lt"),
    ("speeg", "makes ngspice drop eg"),
])
def test_unknown_or_contradictory_mode_fails(mode, message):
    with pytest.raises(OptionError, match=message):
        options.compatibility(mode)


def test_default_options_keep_their_string():
    assert options.option_string() == ("abstol=1e-15 gmin=1e-18 itl1=500 reltol=1e-06 set ng_nomodcheck "
                                       "set ngbehavior=hsa")
    assert options.set_commands() == ["set ng_nomodcheck", "set ngbehavior=hsa"]


# THE SESSION'S MODE CHECK

class FakeNgspice:
    """Stands in for libngspice: records the commands, and prints on a deck load what it is told to."""

    def __init__(self, printed, failed=0):
        self.printed, self.failed, self.commands = printed, failed, []
        self.ngGet_Vec_Info, self.ngSpice_AllVecs, self.ngSpice_CurPlot = (types.SimpleNamespace() for _ in range(3))

    def ngSpice_Init(self, text, *callbacks):
        self.text = text

    def ngSpice_Command(self, command):
        self.commands.append(command.decode())
        if command == b"version -s":
            self.text(b"stdout ** ngspice-45 : Circuit level simulation program", 0, None)
        return 0

    def ngSpice_Circ(self, lines):
        for line in self.printed:
            self.text(f"stdout {line}".encode(), 0, None)
        return self.failed


@pytest.fixture
def fake_session(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)

    def start(settings, printed, failed=0):
        library = FakeNgspice(printed, failed)
        monkeypatch.setattr(session.ctypes, "CDLL", lambda path: library)
        monkeypatch.setattr(session, "_instance", None)
        return session.Session(tmp_path / "run", settings), library

    return start


@pytest.mark.parametrize("settings, printed", [
    (None, "Compatibility modes selected: hs a"), (["set ngbehavior=all"], "Compatibility modes selected: ll a"),
    ([], "No compatibility mode selected!"),
])
def test_session_takes_the_mode_it_asked_for(fake_session, settings, printed):
    started, library = fake_session(settings, ["", f"Note: {printed}", "", "Circuit: * erleak"])
    started.load("* erleak\nR1 a 0 1k\nV1 a 0 1\n.end")
    assert ("unset ngbehavior" in library.commands) is (settings == [])


@pytest.mark.parametrize("settings, printed, words", [
    (["set ngbehavior=hsa"], ["Note: No compatibility mode selected!"],
     ["'Note: No compatibility mode selected!'", "ngbehavior=hsa", "'Note: Compatibility modes selected: hs a'"]),
    ([], ["Note: Compatibility modes selected: hs a"],
     ["'Note: Compatibility modes selected: hs a'", "ngbehavior unset", "'Note: No compatibility mode selected!'"]),
    (["set ngbehavior=ltpsa"], ["Circuit: * erleak"], ["no compatibility note", "ngbehavior=ltpsa", "ps lt a"]),
])
def test_session_refuses_another_mode(fake_session, settings, printed, words):
    started, _ = fake_session(settings, printed)
    with pytest.raises(SessionError) as error:
        started.load("* erleak\nR1 a 0 1k\nV1 a 0 1\n.end")
    assert all(word in str(error.value) for word in words), str(error.value)


def test_session_refuses_an_unknown_mode(fake_session):
    with pytest.raises(SessionError, match="set ngbehavior=bogus"):
        fake_session(["set ngbehavior=bogus"], [])


def test_model_complaint_names_the_model_library(fake_session):
    started, _ = fake_session(None, ["ERROR, .endl not found"], failed=1)
    with pytest.raises(SessionError, match=re.escape("with model library /models/garbled.spice, section tt: "
                                                     "ERROR, .endl not found")):
        started.load('* erleak\n.lib "/models/garbled.spice" tt\nR1 a 0 1k\n.end')


PROBE = """
import pathlib, sys
from erleak.errors import SessionError
from erleak.sim.session import Session
folder, mode, switched = sys.argv[1:]
started = Session(pathlib.Path(folder), [f"set ngbehavior={mode}"] if mode else [])
if switched:
    started.command(f"set ngbehavior={switched}")
try:
    started.load("* erleak\\nR1 a 0 1k\\nV1 a 0 1\\n.end")
    print("loaded")
except SessionError as error:
    print("refused", error)
"""


@pytest.mark.slow
@pytest.mark.parametrize("mode, switched, answer", [
    ("hsa", "", "loaded"), ("all", "", "loaded"), ("ltpsa", "", "loaded"), ("spe", "", "loaded"), ("spea", "", "loaded"),
    ("hsall", "", "loaded"), ("", "", "loaded"),
    ("hsa", "all", "refused ngspice loaded the deck with 'Note: Compatibility modes selected: ll a', but ngbehavior=hsa"),
    ("", "hsa", "refused ngspice loaded the deck with 'Note: Compatibility modes selected: hs a', but ngbehavior unset"),
])
def test_libngspice_prints_the_expected_note(tmp_path, mode, switched, answer):
    done = subprocess.run([sys.executable, "-c", PROBE, str(tmp_path), mode, switched], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.startswith(answer), done.stdout + done.stderr


# A SECOND SIMULATION OF ONE DELTA

def long_a_netlist(tmp_path):
    """hd nand3_1 from the kit's SPICE netlist with the length of the nfet that A drives doubled."""
    text = kit.read_text(kit.netlist_path(HD))
    start = text.index(f".subckt {HD}__nand3_1 ")
    block = text[start:text.index(".ends", start) + 5]
    lines = [re.sub(r"\bl=150000u", "l=300000u", line) if line.split()[2:3] == ["A"] and "nfet" in line else line
             for line in block.splitlines()]
    assert sum("l=300000u" in line for line in lines) == 1
    path = tmp_path / "long_a.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.slow
def test_long_nfet_delta_against_a_fresh_batch_deck(hot, tmp_path):
    netlist = long_a_netlist(tmp_path)
    outcome = regress.regress(hot, ("netlist", (HD, str(netlist))), [HD], ["nand3_1"], [kit.corner(HOT)])
    move = next(move for move in outcome.moves if move.state == "011")
    assert move.flagged and move.relative == pytest.approx(-0.194, abs=0.01)
    assert [(item[1], item[4]) for item in outcome.differences] == [("netlist", True)]

    case = string.Template((regress.ROOT / "tests/cases/hd_nand3_1_state_011_125C.sp").read_text())
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "deck.sp").write_text(case.substitute(models=kit.model_library(), netlist=netlist))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    fresh = float(re.search(r"^i_supply\s*=\s*(\S+)", done.stdout, re.M)[1])
    assert move.run == pytest.approx(fresh, rel=0.005)


# SUPPLY SCALED AT EVERY CORNER

@pytest.mark.parametrize("name", ["ss_n40C_1v44", "ff_100C_1v95"])
def test_supply_scale_follows_each_corners_own_supply(name):
    corner = kit.corner(name)
    scaled = regress.changed_corner(kit.corner(name), ("vdd_scale", 1.1))
    assert scaled.vdd == pytest.approx(corner.vdd * 1.1) and scaled.temp == corner.temp
    assert scaled.process == corner.process and scaled.name == f"{name}+vdd={corner.vdd * 1.1:.6g}"


def test_supply_scale_is_checked_and_named_as_the_option(monkeypatch, capsys):
    monkeypatch.setattr(regress.runner, "characterize", lambda *arguments, **options: pytest.fail("a session was started"))
    assert cli.main(["regress", "--vdd-scale", "0"]) == 2
    assert "--vdd-scale 0: must be a finite number above 0" in capsys.readouterr().err


def test_report_of_chosen_kinds_and_no_change(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(regress, "regress", lambda build, change, *arguments, **keywords: asked.append(change) or
                        Outcome(SPREAD, []))
    text = regress.write_report(tmp_path, "a test", folder=tmp_path, kinds=["none", "gmin"]).read_text()
    assert asked == [None, ("gmin", 1e-12)]
    assert "\n## none\n" in text and f"| no change | {HD} | 4 | 2 |" in text and "| gmin=1e-12 |" in text
    with pytest.raises(ErleakError, match="unknown change kind vdd; the fixed list holds none, process"):
        regress.write_report(tmp_path, "a test", folder=tmp_path, kinds=["vdd"])


# THE USER'S OWN BASELINES

def inv_rows(cell, vpwr=1.8e-11):
    return pd.DataFrame([{"library": HD, "cell": cell, "bench": f"hd_{cell}", "state": state, "when": when,
                          "klass": "logic", "p_total": power + 1e-15, "p_vpwr": power, "p_vpb": 1e-15, "p_inputs": 0.0}
                         for state, when, power in (("0", "!A", vpwr), ("1", "A", 3.6e-12))], columns=states.COLUMNS)


@pytest.fixture
def own(tmp_path, monkeypatch):
    """A folder of the user's own holding hd inv_2 and inv_4, cells outside the committed eight, at tt_125C_1v80."""
    monkeypatch.setattr(tables, "results", lambda library, cells, *arguments, **keywords:
                        pd.concat([inv_rows(cell) for cell in cells], ignore_index=True))
    monkeypatch.setattr(regress, "ngspice_version", lambda: "ngspice-45")
    folder = tmp_path / "mine"
    assert cli.main(["baseline", "--libraries", HD, "--cells", "inv_2", "inv_4", "--corners", HOT,
                     "--build", str(tmp_path), "--folder", str(folder)]) == 0
    return folder


def test_own_baselines_of_any_cell_are_written_and_read_whole(own):
    found = regress.find_baselines(folder=own, own=True)
    assert sorted((item.library, item.cell, item.corner) for item in found) == [(HD, "inv_2", HOT), (HD, "inv_4", HOT)]
    assert [item.cell for item in regress.find_baselines([HD], {kit.library(HD): ["inv_4"]}, [HOT], own, own=True)] == \
        ["inv_4"]
    # The committed folder is not touched, and is still judged by its own rules
    assert not (regress.BASELINES / HD / "inv_2").exists()


@pytest.mark.parametrize("asked, message", [
    ({"cells": ["inv_8"]}, "no baselines of sky130_fd_sc_hd__inv_8"),
    ({"corners": ["tt_025C_1v80"]}, f"inv_2/tt_025C_1v80.csv: the baseline is missing"),
    ({"libraries": ["sky130_fd_sc_hdll"]}, "no baselines of sky130_fd_sc_hdll")])
def test_own_baselines_asked_for_and_missing_fail(own, asked, message):
    with pytest.raises(BaselineError, match=re.escape(message)):
        regress.find_baselines(folder=own, own=True, **asked)


@pytest.mark.parametrize("name", ["notes.txt", f"{HD}/inv_2/tt_050C_1v80.csv", f"nokit/inv_2/{HOT}.csv",
                                  f"{HD}/{HOT}.csv"])
def test_a_stray_file_in_own_baselines_is_named(own, name):
    stray = own / name
    stray.parent.mkdir(parents=True, exist_ok=True)
    stray.write_text("a stray file\n")
    with pytest.raises(BaselineError, match=re.escape(f"{stray}: not a baseline of a library of the table")):
        regress.find_baselines(folder=own, own=True)


def test_own_baselines_with_a_repeated_or_garbled_row_fail(own):
    path = regress.path_of(HD, "inv_2", HOT, own)
    edited(path, lambda lines: lines[:3] + lines[2:])
    with pytest.raises(BaselineError, match=re.escape(f"{path}, line 4, state 0: a second row of the state")):
        regress.find_baselines(folder=own, own=True)
    edited(path, lambda lines: lines[:2] + [lines[2].replace("e-11", "x-11", 1)] + lines[4:])
    with pytest.raises(BaselineError, match=re.escape(f"{path}, line 3, state 0: p_total")):
        regress.find_baselines(folder=own, own=True)


def test_an_empty_or_missing_folder_of_own_baselines_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(BaselineError, match="empty: no baselines"):
        regress.find_baselines(folder=tmp_path / "empty", own=True)
    with pytest.raises(BaselineError, match="the baseline folder .*none does not exist"):
        regress.find_baselines(folder=tmp_path / "none", own=True)


def test_regress_on_own_baselines_exits_0_1_and_2(own, monkeypatch, capsys):
    monkeypatch.setattr(runner, "characterize", lambda *arguments, **keywords: {})
    arguments = ["regress", "--baselines", str(own), "--build", str(own.parent)]
    assert cli.main(arguments) == 0
    assert "4 states compared against 2 baselines (no change): 0 flagged" in capsys.readouterr().out
    # State 0 of both cells moves by +11%, past the 3% bound
    monkeypatch.setattr(tables, "results", lambda library, cells, *rest, **keywords:
                        pd.concat([inv_rows(cell, vpwr=2.0e-11) for cell in cells], ignore_index=True))
    assert cli.main(arguments) == 1
    printed = capsys.readouterr().out
    assert "flagged sky130_fd_sc_hd__inv_2 state 0 at tt_125C_1v80" in printed and ": 2 flagged" in printed
    (own / "notes.txt").write_text("a stray file\n")
    assert cli.main(arguments) == 2
    assert "not a baseline of a library of the table" in capsys.readouterr().err


def test_a_cell_left_out_by_the_run_gets_no_baseline_and_is_named(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tables, "results", lambda library, cells, *arguments, **keywords:
                        pd.concat([inv_rows(cell) for cell in cells], ignore_index=True))
    monkeypatch.setattr(regress, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(tables, "left_out", lambda library, corner, build: {"inv_4": "a stand-in's rejection"})
    folder = tmp_path / "mine"
    assert cli.main(["baseline", "--libraries", HD, "--cells", "inv_2", "inv_4", "--corners", HOT,
                     "--build", str(tmp_path), "--folder", str(folder)]) == 0
    assert [path.parent.name for path in folder.rglob("*.csv")] == ["inv_2"]
    assert (f"no baseline of {HD}__inv_4 at {HOT}: the run left it out (a stand-in's rejection)"
            in capsys.readouterr().err)


def test_a_tie_has_one_baseline_row_of_no_input(tmp_path, monkeypatch):
    rows = pd.DataFrame([{"library": HD, "cell": "conb_1", "bench": "hd_conb_1", "state": "", "when": "",
                          "klass": "logic", "p_total": 3.2e-12, "p_vpwr": 3.2e-12, "p_vpb": 0.0, "p_inputs": 0.0}],
                        columns=states.COLUMNS)
    monkeypatch.setattr(tables, "results", lambda *arguments, **keywords: rows)
    monkeypatch.setattr(regress, "ngspice_version", lambda: "ngspice-45")
    folder = tmp_path / "mine"
    [path] = regress.write_baselines(tmp_path, [HD], ["conb_1"], [kit.corner(HOT)], folder)
    [found] = regress.find_baselines(folder=folder, own=True)
    assert found.table.state.tolist() == [""] and found.table.p_total.tolist() == [3.2e-12]
    edited(path, lambda lines: lines + [lines[2]])
    with pytest.raises(BaselineError, match=re.escape(f"{path}, line 4, state (none): a second row of the state")):
        regress.find_baselines(folder=folder, own=True)
