import math
import types

import numpy as np
import pandas as pd
import pytest

from conftest import markdown_tables
from erleak.sim import runner
from erleak.study import search
from erleak.errors import ErleakError
from erleak.measure import tables
from erleak import kit

VDD = 1.8
NAND3 = ["000", "001", "010", "011", "100", "101", "110", "111"]
# nand3_1 at tt_025C_1v80 in W, its least state first
WATTS = [5.6e-14, 5.9e-14, 7.8e-14, 2.2e-13, 9.2e-14, 2.1e-13, 2.4e-13, 8.2e-12]
METHODS = (search.exhaustive, search.integer_programme)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(method, order):
    values = WATTS if order == 1 else [WATTS[-1 - index] for index in range(len(WATTS))]
    least, greatest = ("000", "111") if order == 1 else ("111", "000")
    assert method(NAND3, values, VDD).state == least
    assert method(NAND3, values, VDD, worst=True).state == greatest


@pytest.mark.parametrize("order", [1, -1])
def test_heuristic_takes_the_lower_and_the_higher_end(order):
    values = WATTS if order == 1 else WATTS[::-1]
    assert search.heuristic(NAND3, values, VDD).state == ("000" if order == 1 else "111")
    assert search.heuristic(NAND3, values, VDD, worst=True).state == ("111" if order == 1 else "000")


@pytest.mark.parametrize("scale", [1.0, 1e-3])
def test_values_under_the_solver_zero_still_pick_the_right_state(scale):
    # At 1e-14 W and below every entry lies under HiGHS's 1e-9 small-matrix threshold unless scaled
    values = [value * scale for value in WATTS]
    assert search.integer_programme(NAND3, values, VDD).state == "000"
    assert search.integer_programme(NAND3, values, VDD, worst=True).state == "111"


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("share, tied", [(0.0049, True), (0.0051, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_tie_just_inside_and_just_past_the_band(method, share, tied, order):
    # 001 and 110 lie share apart at 100 pW, far above the 1e-17 A floor of the band
    values = [3e-10, 1e-10 * (1 + share), 5e-10, 6e-10, 7e-10, 8e-10, 1e-10, 9e-10]
    if order == -1:
        values[1], values[6] = values[6], values[1]
    pick = method(NAND3, values, VDD)
    assert pick.state == ("001" if tied or order == -1 else "110")
    assert (pick.tied == ("110",)) == tied


def test_band_floor_is_the_current_times_vdd():
    assert search.band(1e-16, VDD) == pytest.approx(1e-17 * VDD)
    assert search.band(1e-10, VDD) == pytest.approx(5e-13)


@pytest.mark.parametrize("states, values, message", [
    (NAND3, [*WATTS[:-1], math.nan], "state 111 has no finite leakage"),
    (NAND3[:-1], WATTS, "7 states and 8 values"),
    ([], [], "no states to search"),
])
def test_bad_table_names_the_cell_and_corner(states, values, message):
    where = "sky130_fd_sc_hd__nand3_1 at ss_n40C_1v44"
    for method in (*METHODS, search.heuristic):
        with pytest.raises(ErleakError, match=f"{where}: {message}"):
            method(states, values, VDD, where=where)


def test_heuristic_needs_both_ends():
    with pytest.raises(ErleakError, match="all-0 and all-1"):
        search.heuristic(NAND3[:-1], WATTS[:-1], VDD)


@pytest.mark.parametrize("values", [[1.77e-12, 2.18e-11], [2.18e-11, 1.77e-12]])
def test_one_input_cell_agrees_with_the_heuristic(values):
    for worst in (False, True):
        assert search.heuristic(["0", "1"], values, VDD, worst).state == search.exhaustive(["0", "1"], values, VDD, worst).state


def test_states_a_millionth_apart_give_the_solver_no_room():
    # 3.58578756e-10 against 3.58578428e-10 W, hd buf_1 at ff_100C_1v95: unscaled, HiGHS took the
    # greater state for the least with an E of the lesser
    values = [3.58578756e-10, 3.58578428e-10]
    for worst in (False, True):
        pick = search.integer_programme(["0", "1"], values, 1.95, worst)
        assert (pick.state, pick.tied) == ("0", ("1",)) == (search.exhaustive(["0", "1"], values, 1.95, worst).state, ("1",))


def test_solver_answer_is_checked_against_the_chosen_state(monkeypatch):
    real = search.optimize.milp

    def drifted(*arguments, **options):
        result = real(*arguments, **options)
        result.x[-1] += 2e-9 * search.SOLVER_SCALE
        return result

    monkeypatch.setattr(search.optimize, "milp", drifted)
    with pytest.raises(ErleakError, match="returned E"):
        search.integer_programme(NAND3, WATTS, VDD)


@pytest.fixture(scope="module")
def two_gmins(tmp_path_factory):
    build = tmp_path_factory.mktemp("gmin")
    for options in (None, {"gmin": 1e-21}):
        assert runner.characterize(["sky130_fd_sc_hd"], ["nand3_1"], [kit.corner("ss_n40C_1v44")], build, options=options, kinds=tables.KINDS) == {}
    return [tables.results("sky130_fd_sc_hd", ["nand3_1"], kit.corner("ss_n40C_1v44"), build, options) for options in (None, {"gmin": 1e-21})]


@pytest.mark.slow
def test_nand3_cold_picks_do_not_follow_gmin(two_gmins):
    # nand3_1 states 000 to 011 at ss_n40C_1v44 lie within 0.3% and changed order with gmin in review
    picks = []
    for table in two_gmins:
        rows = table[table.bench == "hd_nand3_1"]
        values = rows.p_total.to_numpy()
        picks.append((search.exhaustive(list(rows.state), values, 1.44).state,
                      search.exhaustive(list(rows.state), values, 1.44, worst=True).state,
                      search.heuristic(list(rows.state), values, 1.44).state))
    assert picks[0] == picks[1] == ("000", "111", "000")
    assert not np.allclose(two_gmins[0].p_total, two_gmins[1].p_total, rtol=1e-9, atol=0)


# REPORT

HD, SS = "sky130_fd_sc_hd", "ss_n40C_1v44"

# nand3_1 whose heuristic takes 000 for the best state, outside the band of 001
PICKS = {"library": HD, "corner": SS, "cell": "nand3_1", "floor_limited_best": 2,
         "best_exhaustive": "001", "best_ilp": "001", "best_heuristic": "000", "best_tied": "010",
         "best_value": 5.6e-14, "best_ilp_agrees": True, "best_heuristic_agrees": False,
         "best_cause": "p_vpb carries the difference (+0.003 pW)", "best_heuristic_value": 5.9e-14, "best_model": None,
         "worst_exhaustive": "111", "worst_ilp": "111", "worst_heuristic": "111", "worst_tied": "",
         "worst_value": 8.2e-12, "worst_ilp_agrees": True, "worst_heuristic_agrees": True, "worst_cause": "",
         "worst_model": "111"}


def test_search_report_of_one_cell():
    text = search.markdown(pd.DataFrame([PICKS]), "a test")
    assert text.startswith("# Best and worst state\n") and "Figures from run a test." in text
    picks, disagreements, document = markdown_tables(text)
    assert picks[0] == ["Library", "Corner", "Cell", "Best", "ILP", "Heuristic", "Model", "Worst", "ILP", "Heuristic",
                        "Model", "Ties"]
    assert picks[2:] == [[HD, SS, "nand3_1", "001", "001", "000", "", "111", "111", "111", "111", "best with 010"]]
    assert disagreements[2:] == [[HD, SS, "nand3_1", "best", "000 (0.059)", "001 (0.056)",
                                  "p_vpb carries the difference (+0.003 pW)"]]
    assert document[2:] == [[HD, SS, "001", "111", "no"]]
    assert "The integer programme agrees with the exhaustive search in every pick." in text
    assert "in 1 of 1 cell corners (1 of 1 cells at one corner or more)" in text
    assert f"{HD} at {SS}: 001 is least, tied with 010; 2 of the cell's states" in text


def test_a_best_state_moved_by_gate_current_says_so():
    picks = dict(PICKS, library="sg13g2_stdcell", corner="typ_1p20V_25C", floor_limited_best=0, best_tied="",
                 input_current=2.0e-11, input_current_state="111",
                 paper_cause="p_vpwr carries the difference (+28.7 pW)")
    text = search.markdown(pd.DataFrame([picks]), "a test")
    assert ("sg13g2_stdcell at typ_1p20V_25C: 001 is least, no state below its floor; against 000, p_vpwr carries the "
            "difference (+28.7 pW). The inputs at 1 draw up to 2e-11 A (state 111)") in text


def test_off_devices_of_both_kits_by_gate_level(monkeypatch):
    devices = [("MN1", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", {}), ("MP1", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", {}),
               ("M2", "Y", "B", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", {})]
    monkeypatch.setattr(search.netlist, "devices", lambda sub: devices)
    bench = types.SimpleNamespace(uid="b", sub=types.SimpleNamespace(ports=("A", "B")), node=lambda port: f"b_{port}")
    assert search.off_devices(bench, {"b_a": 0.0, "b_b": 1.2}, 1.2) == ["MN1"]
    assert search.off_devices(bench, {"b_a": 1.2, "b_b": 0.0}, 1.2) == ["MP1", "M2"]


def test_search_write_puts_both_files_in_the_folder_asked_for(tmp_path, monkeypatch):
    monkeypatch.setattr(search, "search", lambda *arguments: pd.DataFrame([PICKS]))
    folder = tmp_path / "new" / "reports"
    written, found = search.write(tmp_path, [HD], ["nand3_1"], [kit.corner(SS)], "a test", folder)
    assert written == [folder / "state_search.md", folder / "state_search.csv"]
    assert "| sky130_fd_sc_hd | ss_n40C_1v44 | nand3_1 | 001 | 001 | 000 |" in written[0].read_text()
    table = pd.read_csv(written[1], dtype=str)
    assert table.best_exhaustive.tolist() == ["001"] and "best_heuristic_value" not in table.columns
    assert found.cell.tolist() == ["nand3_1"]
