import re
import string
import subprocess

import pandas as pd
import pytest

from erleak import cache, cli, kit, options, regress
from erleak.regress import Baseline, BaselineError, Move, Outcome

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


# HEADERS AND FILES

def baseline(header=HEADER):
    table = pd.DataFrame({"state": ["011"], "when": ["!A&B&C"], "p_total": [4.46e-11], "p_vpwr": [4.46e-11],
                          "p_vpb": [3.5e-16], "p_inputs": [0.0], "i_supply": [2.48e-11]})
    return Baseline(HD, "nand3_1", HOT, dict(header), table)


def run_of(current):
    return {(HD, "nand3_1", HOT): pd.DataFrame({"state": ["011"], "i_supply": [current]})}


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


def test_one_change_at_a_time():
    assert cli.main(["regress", "--gmin", "1e-12", "--temp", "25"]) == 1


def write(tmp_path, text):
    path = tmp_path / HD / "nand3_1" / f"{HOT}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


GOOD = regress.header_line(HEADER) + "\nstate,when,p_total,p_vpwr,p_vpb,p_inputs,i_supply\n011,!A&B&C,4.46e-11,4.46e-11,3.5e-16,0,2.48e-11\n"


def test_baseline_reads_back(tmp_path):
    found = regress.read_baseline(write(tmp_path, GOOD))
    assert found.header == HEADER and found.table.i_supply.tolist() == [2.48e-11]


@pytest.mark.parametrize("old, new, message", [
    ("# erleak baseline; ", "# baseline; ", "not an erleak baseline header"),
    ("; ngspice=45", "", "the header has no ngspice"),
    ("2.48e-11\n", "2.4BE-11\n", "missing or not a number"),
    (",i_supply", ",i_total", "columns"),
    ("cell=sky130_fd_sc_hd__nand3_1", "cell=sky130_fd_sc_hd__nor3_2", "the header names"),
])
def test_garbled_baseline_fails(tmp_path, old, new, message):
    with pytest.raises(BaselineError, match=message):
        regress.read_baseline(write(tmp_path, GOOD.replace(old, new, 1)))


def test_missing_baseline_fails(tmp_path):
    with pytest.raises(BaselineError, match="no baseline"):
        regress.find_baselines(folder=tmp_path)


def test_changed_mode_misses_the_cache(tmp_path):
    store = cache.Cache(tmp_path / "c.sqlite")
    fields = {"deck_text": "X1", "corner": ("tt", 125, 1.8), "state": "011", "models": "m", "ngspice": "45"}
    store.put(cache.key(options=options.option_string(), **fields), HD, "nand3_1", "hd_nand3_1", "state 011", HOT, "45",
              "newton", {"v": 1.0})
    assert store.get(cache.key(options=options.option_string(), **fields), "45") is not None
    assert store.get(cache.key(options=options.option_string({"ngbehavior": None}), **fields), "45") is None
    assert "ngbehavior" not in options.option_string({"ngbehavior": None})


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
    outcome = regress.regress(hot, ("netlist", (HD, str(netlist))), [HD], ["nand3_1"], [HOT])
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
