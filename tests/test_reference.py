import itertools

import numpy as np
import pandas as pd
import pytest

from conftest import markdown_tables
from erleak import kit
from erleak.liberty import reference
from erleak.measure import states
from erleak.errors import ErleakError, KitError, LibertyError

HD, HDLL, SG = kit.LIBRARIES
TT = "tt_025C_1v80"
TYP = "typ_1p20V_25C"
NAND3 = ("A", "B", "C")

# hdll nand3_1 states near what erleak measures at tt_025C_1v80, in W
HDLL_NAND3 = {"000": 4.41e-14, "001": 4.45e-14, "010": 5.59e-14, "011": 9.76e-14,
              "100": 7.76e-14, "101": 1.13e-13, "110": 1.47e-13, "111": 1.89e-12}

SMALL_HEADER = """library ("sky130_fd_sc_hd__tt_025C_1v80") {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  nom_temperature : 25.0;
  nom_voltage : 1.8;
"""

# each when holds for one state only, written in a different Liberty form
SMALL_WHENS = {"000": "!A&!B&!C", "001": "!A !B C", "010": "A'*B*C'", "011": "!(A+!B+!C)",
               "100": "A&!(B|C)", "101": "C&A&!B", "110": "(A&B)&!C", "111": "A&B&C"}
SMALL_VALUES = {state: (index + 1) * 1e-11 for index, state in enumerate(SMALL_WHENS)}


def measured(library, cell, inputs, values, klass="logic"):
    """A results table of one cell, its rows in the order of values."""
    rows = [{"library": library, "cell": cell, "bench": f"{kit.SHORT[library]}_{cell}", "state": state,
             "when": states.when(inputs, state[:len(inputs)]), "klass": klass, "p_total": value}
            for state, value in values.items()]
    return pd.DataFrame(rows, columns=states.COLUMNS)


def small_kit(tmp_path, monkeypatch, groups, cells=""):
    """A kit whose hd tt_025C_1v80 Liberty holds nand3_1, with the given (when, W) leakage_power groups, and the
    cell groups of cells after it; a value given as text is written as it stands."""
    folder = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    folder.mkdir(parents=True)
    powers = "".join(f'    leakage_power () {{\n      value : {value if isinstance(value, str) else f"{value / 1e-9:.6g}"};\n'
                     f'      when : "{when}";\n    }}\n' for when, value in groups)
    pins = "".join(f'    pin ("{pin}") {{\n      direction : "input";\n    }}\n' for pin in NAND3)
    output = '    pin ("Y") {\n      direction : "output";\n      function : "(!A) | (!B) | (!C)";\n    }\n'
    text = SMALL_HEADER + '  cell ("sky130_fd_sc_hd__nand3_1") {\n' + powers + pins + output + "  }\n" + cells + "}\n"
    path = folder / f"sky130_fd_sc_hd__{TT}.lib"
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return path


def small_groups(**changed):
    return [(changed.get(f"s{state}", when), SMALL_VALUES[state]) for state, when in SMALL_WHENS.items()]


# REAL KIT FILES

def test_hdll_ss_n40C_1v44_is_not_compared():
    table = pd.concat([measured(HDLL, "nand3_1", NAND3, HDLL_NAND3), measured(HDLL, "inv_8", ("A",), {"0": 1e-13, "1": 4e-13})])
    result = reference.gate(table, kit.corner("ss_n40C_1v44"))
    assert result.status == "not compared" and not result.passed
    assert result.reason == reference.NO_STATES == "not compared, the kit ships no leakage states"
    assert result.median is None and result.states.empty
    assert reference.findings(table, kit.corner("ss_n40C_1v44")) == []
    assert result.shipped_total == {"nand3_1": 0.0, "inv_8": 0.0}
    text = reference.markdown([result], "a test", [])
    assert (f"Finding on the shipped library: {HDLL} at ss_n40C_1v44 has no leakage_power group for any of the 2 cells "
            "compared, and cell_leakage_power 0 for all of them.") in text


def test_shipped_zeros_of_some_cells_are_named():
    result = reference.Gate(HDLL, "ss_n40C_1v44", "not compared", None, pd.DataFrame(), {}, reference.NO_STATES,
                            shipped_total={"nand3_1": 0.0, "inv_8": 2e-12})
    assert "and cell_leakage_power 0 for nand3_1." in reference.markdown([result], "a test", [])


def test_unshipped_corner_is_not_compared():
    result = reference.gate(measured(HD, "nand3_1", NAND3, HDLL_NAND3), kit.corner("tt_125C_1v80"))
    assert result.status == "not compared" and not result.passed
    assert result.reason == "no kit table to compare: the kit ships no Liberty for this corner"


def test_hdll_nand3_all_low_is_a_finding():
    found = reference.findings(measured(HDLL, "nand3_1", NAND3, HDLL_NAND3), kit.corner(TT))
    named = {item.when: item for item in found}
    assert "!A&!B&!C" in named
    item = named["!A&!B&!C"]
    assert (item.library, item.corner, item.cell) == (HDLL, TT, "nand3_1")
    assert item.p_shipped == pytest.approx(65.066e-12)
    assert item.p_twin == pytest.approx(0.0226291e-12)
    assert item.p_erleak == pytest.approx(0.0441e-12)
    assert "A&B&C" not in named


def test_hd_nand3_all_low_is_no_finding():
    # hd ships 0.0226 pW, within 10x of erleak's state though 2875x off its hdll twin
    hd = dict(HDLL_NAND3, **{"000": 5.58e-14})
    found = reference.findings(measured(HD, "nand3_1", NAND3, hd), kit.corner(TT))
    assert "!A&!B&!C" not in {item.when for item in found}


@pytest.mark.parametrize("middle, status", [(0.499, "pass"), (0.501, "miss")])
def test_gate_limit_on_the_median(middle, status):
    shipped = {state.when: state.value for state in reference.shipped_cells(HD, TT, ["nand3_1"])["nand3_1"].states}
    errors = dict(zip(SMALL_WHENS, [0.01, 0.2, 0.3, middle, middle, 0.8, 2.0, 5.0]))
    table = measured(HD, "nand3_1", NAND3, {state: shipped[states.when(NAND3, state)] * (1 + error)
                                            for state, error in errors.items()})
    result = reference.gate(table, kit.corner(TT))
    assert result.status == status and result.passed == (status == "pass")
    assert result.median == pytest.approx(middle)
    assert result.cells == {"nand3_1": pytest.approx(middle)}
    assert len(result.states) == 8


def test_gate_passes_a_median_of_exactly_half():
    # Halving a value is exact in binary, so each of the two middle states is off by exactly 0.5
    shipped = {state.when: state.value for state in reference.shipped_cells(HD, TT, ["nand3_1"])["nand3_1"].states}
    factors = dict(zip(SMALL_WHENS, [1.01, 1.2, 1.3, 0.5, 0.5, 1.8, 3.0, 6.0]))
    table = measured(HD, "nand3_1", NAND3, {state: shipped[states.when(NAND3, state)] * factor
                                            for state, factor in factors.items()})
    result = reference.gate(table, kit.corner(TT))
    assert result.median == 0.5
    assert result.status == "pass"


def test_einvp_float_states_are_compared_and_held_states_are_not():
    shipped = {state.when: state.value for state in reference.shipped_cells(HD, TT, ["einvp_1"])["einvp_1"].states}
    pins = ("A", "TE")
    values = {state: shipped[states.when(pins, state)] * 1.2 for state in ("00", "01", "10", "11")}
    table = pd.concat([measured(HD, "einvp_1", pins, {state: values[state] for state in ("01", "11")}),
                       measured(HD, "einvp_1", pins, {state: values[state] for state in ("00", "10")}, "float"),
                       measured(HD, "einvp_1", pins, {"000": 1.0, "101": 1.0}, "held")])
    result = reference.gate(table, kit.corner(TT))
    assert sorted(result.states.state) == ["00", "01", "10", "11"]
    assert result.states.error.tolist() == pytest.approx([0.2] * 4)
    assert result.status == "pass"


# WHEN MATCHING

@pytest.mark.parametrize("order", [1, -1])
def test_each_value_goes_to_its_own_state(order, tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch, small_groups())
    values = {state: SMALL_VALUES[state] for state in list(SMALL_VALUES)[::order]}
    result = reference.gate(measured(HD, "nand3_1", NAND3, values), kit.corner(TT))
    assert result.states.state.tolist() == list(values)
    for row in result.states.itertuples():
        assert row.kit_when == SMALL_WHENS[row.state]
        assert row.p_kit == pytest.approx(SMALL_VALUES[row.state])
        assert row.error == pytest.approx(0, abs=1e-9)

    swapped = dict(values, **{"000": values["111"], "111": values["000"]})
    errors = reference.gate(measured(HD, "nand3_1", NAND3, swapped), kit.corner(TT)).states.set_index("state").error
    assert errors["000"] == pytest.approx(7.0) and errors["111"] == pytest.approx(0.875)
    assert errors.drop(["000", "111"]).max() == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("when, message", [
    ("A&&!B", "cannot be parsed"),
    ("A&B&Q", "names Q, not an input pin"),
    ("Y&A&B&C", "names Y, not an input pin"),
    ("A&!A", "matches no state"),
])
def test_bad_when_is_an_error(when, message, tmp_path, monkeypatch):
    path = small_kit(tmp_path, monkeypatch, small_groups(s111=when))
    with pytest.raises(LibertyError, match=message) as error:
        reference.gate(measured(HD, "nand3_1", NAND3, SMALL_VALUES), kit.corner(TT))
    assert str(path) in str(error.value) and "sky130_fd_sc_hd__nand3_1" in str(error.value)
    assert f'when "{when}"' in str(error.value)


def test_state_under_two_whens_is_an_error(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch, small_groups() + [("A&B", 1e-12)])
    with pytest.raises(LibertyError, match=r'state 110 \(A&B&!C\) matches 2 .*"\(A&B\)&!C", "A&B"'):
        reference.gate(measured(HD, "nand3_1", NAND3, SMALL_VALUES), kit.corner(TT))


def test_state_under_no_when_is_an_error(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch, small_groups()[:-1])
    with pytest.raises(LibertyError, match=r"sky130_fd_sc_hd__nand3_1: state 111 \(A&B&C\) matches 0"):
        reference.gate(measured(HD, "nand3_1", NAND3, SMALL_VALUES), kit.corner(TT))


# MISSING KIT DATA

def test_missing_file_of_a_shipped_corner_is_an_error(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    table = measured(HD, "nand3_1", NAND3, SMALL_VALUES)
    with pytest.raises(KitError, match="no sky130_fd_sc_hd Liberty for tt_025C_1v80"):
        reference.gate(table, kit.corner(TT))
    with pytest.raises(KitError, match="no sky130_fd_sc_hd Liberty for ss_n40C_1v44"):
        reference.findings(table, kit.corner("ss_n40C_1v44"))
    assert reference.gate(table, kit.corner("tt_125C_1v80")).reason == reference.NO_LIBERTY


def test_cell_missing_from_the_shipped_file_is_an_error(tmp_path, monkeypatch):
    path = small_kit(tmp_path, monkeypatch, small_groups())
    table = pd.concat([measured(HD, "nand3_1", NAND3, SMALL_VALUES), measured(HD, "inv_8", ("A",), {"0": 1e-12, "1": 2e-12})])
    with pytest.raises(LibertyError, match="has no cell sky130_fd_sc_hd__inv_8") as error:
        reference.gate(table, kit.corner(TT))
    assert str(path) in str(error.value)


# ONE-STATE CELLS

# cell_leakage_power of the kit's Liberty in W, the only figure that it ships for these cells
ONE_STATE_FIGURES = [(SG, TYP, "decap_8", 791.198e-12), (SG, TYP, "tiehi", 58.0661e-12), (SG, TYP, "tielo", 57.848e-12),
                     (HD, TT, "conb_1", 0.0032400370e-9), (HD, TT, "decap_8", 0.0032400690e-9)]


def one_state(library, values):
    """A results table of one-state cells (state "" and when ""), one row each, in the order of values."""
    return pd.concat([measured(library, cell, (), {"": value}) for cell, value in values.items()], ignore_index=True)


@pytest.mark.parametrize("factor", [0.501, 0.499, 1.499, 1.501])
@pytest.mark.parametrize("library, corner, cell, figure", ONE_STATE_FIGURES,
                         ids=[f"{kit.SHORT[item[0]]} {item[2]}" for item in ONE_STATE_FIGURES])
def test_one_state_cell_is_gated_on_its_cell_leakage_power(library, corner, cell, figure, factor):
    inside = abs(factor - 1) <= reference.LIMIT
    result = reference.gate(one_state(library, {cell: figure * factor}), kit.corner(corner), library)
    (row,) = result.states.itertuples()
    assert (row.cell, row.state, row.when) == (cell, "", "")
    assert row.p_kit == pytest.approx(figure, rel=1e-12)
    assert row.error == pytest.approx(abs(factor - 1))
    assert result.cells == {cell: pytest.approx(abs(factor - 1))}
    assert result.left_out == ({} if inside else {cell: pytest.approx(abs(factor - 1))})
    assert result.passed == inside and result.population == 1
    assert result.not_compared == {} and result.repeated == [] and result.unshipped == []


def test_one_state_cells_stay_out_of_the_corner_median():
    nand = {state.when: state.value for state in reference.shipped_cells(HD, TT, ["nand3_1"])["nand3_1"].states}
    table = pd.concat([measured(HD, "nand3_1", NAND3, {state: nand[states.when(NAND3, state)] * 1.1 for state in SMALL_WHENS}),
                       one_state(HD, {"conb_1": 0.0032400370e-9 * 3, "decap_8": 0.0032400690e-9 * 1.2})])
    result = reference.gate(table, kit.corner(TT))
    assert result.median == pytest.approx(0.1) and result.population == 8 and result.passed
    assert result.cells == {"nand3_1": pytest.approx(0.1), "conb_1": pytest.approx(2.0), "decap_8": pytest.approx(0.2)}
    assert result.left_out == {"conb_1": pytest.approx(2.0)}
    assert len(result.states) == 10
    assert f"Left out of {HD} at {TT}: conb_1 (median 200.0%)." in reference.markdown([result], "a test", [])


@pytest.mark.parametrize("order", [1, -1])
def test_hd_tie_and_decap_ship_one_figure(order):
    values = dict(list({"conb_1": 3.3e-12, "decap_8": 3.1e-12}.items())[::order])
    result = reference.gate(one_state(HD, values), kit.corner(TT))
    assert result.repeated == [{"conb_1": pytest.approx(0.0032400370e-9, rel=1e-12),
                                "decap_8": pytest.approx(0.0032400690e-9, rel=1e-12)}]
    assert list(result.repeated[0]) == ["conb_1", "decap_8"]
    text = reference.markdown([result], "a test", [])
    assert "Finding on the shipped library: the same cell_leakage_power, to 1 part in 10000, is shipped" in text
    *_, (header, _, row) = markdown_tables(text)
    assert header == ["Library", "Corner", "Cells", "cell_leakage_power (pW)"]
    assert row == [HD, TT, "conb_1, decap_8", "3.240037, 3.240069"]


def test_reports_of_one_state_cells(tmp_path):
    result = reference.gate(one_state(HD, {"conb_1": 3.3e-12, "decap_8": 9e-12}), kit.corner(TT))
    written = reference.write_reports([result], "a test", tmp_path)
    assert sorted(path.name for path in written) == ["kit_gate.csv", "kit_gate.md", "kit_gate_conb.png",
                                                     "kit_gate_decap.png"]
    text = (tmp_path / "kit_gate.md").read_text()
    assert "so that state is compared with the cell's cell_leakage_power" in text
    (gate_table, finding) = markdown_tables(text)
    assert gate_table[2] == [HD, TT, "miss", "2", "89.8%", "1.9%", "177.8%"]
    assert finding[2][2] == "conb_1, decap_8"


@pytest.mark.parametrize("cells", [("tiehi", "tielo"), ("decap_8", "tiehi", "tielo")])
def test_sg13g2_one_state_figures_differ_and_are_no_finding(cells):
    figures = {cell: figure for library, _, cell, figure in ONE_STATE_FIGURES if library == SG}
    result = reference.gate(one_state(SG, {cell: figures[cell] for cell in cells}), kit.corner(TYP), SG)
    assert result.repeated == [] and result.passed
    assert "Finding on the shipped library" not in reference.markdown([result], "a test", [])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("apart, found", [(0.99e-4, True), (1.01e-4, False)])
def test_repeated_figure_limit(apart, found, order):
    totals = dict(list({"conb_1": 3e-12, "decap_8": 3e-12 * (1 + apart)}.items())[::order])
    assert (reference.repeated_figures(totals) == [{"conb_1": 3e-12, "decap_8": 3e-12 * (1 + apart)}]) == found
    assert (reference.repeated_figures(totals) == []) != found


def test_repeated_figure_needs_two_families():
    assert reference.repeated_figures({"decap_3": 3.24e-12, "decap_8": 3.24e-12, "decap_4": 3.24e-12}) == []
    assert reference.repeated_figures({"decap_8": 0.0, "tiehi": 58e-12, "tielo": 0.0}) == [{"decap_8": 0.0, "tielo": 0.0}]
    assert reference.repeated_figures({"tiehi": 58.0661e-12, "tielo": 57.848e-12, "decap_3": 3.24e-12,
                                       "conb_1": 3.24e-12, "decap_8": 3.2400001e-12}) == [
        {"conb_1": 3.24e-12, "decap_3": 3.24e-12, "decap_8": 3.2400001e-12}]


def test_one_state_cells_are_no_twin_finding():
    assert reference.findings(one_state(HD, {"conb_1": 1e-9, "decap_8": 1e-9}), kit.corner(TT)) == []


def test_a_cell_that_the_twin_lacks_is_no_twin_finding():
    pins = ("A1", "A2", "B1", "C1", "D1")
    table = measured(HD, "a2111o_1", pins, {"".join(bits): 1e-9 for bits in itertools.product("01", repeat=5)})
    assert reference.findings(table, kit.corner(TT)) == []


# CELLS THE KIT SHIPS NOTHING FOR

INV_8_NO_STATE = ('  cell ("sky130_fd_sc_hd__inv_8") {\n    cell_leakage_power : 0.02;\n'
                  '    pin ("A") {\n      direction : "input";\n    }\n'
                  '    pin ("Y") {\n      direction : "output";\n      function : "(!A)";\n    }\n  }\n')


def conb(total=None):
    """hd conb_1 as a cell group, with the cell_leakage_power text given or without one."""
    figure = "" if total is None else f"    cell_leakage_power : {total};\n"
    return ('  cell ("sky130_fd_sc_hd__conb_1") {\n' + figure +
            '    pin ("HI") {\n      direction : "output";\n    }\n    pin ("LO") {\n      direction : "output";\n    }\n  }\n')


def test_cells_without_a_shipped_figure_are_listed_as_not_compared(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch, small_groups(), INV_8_NO_STATE + conb())
    table = pd.concat([measured(HD, "nand3_1", NAND3, SMALL_VALUES), measured(HD, "inv_8", ("A",), {"0": 1e-12, "1": 2e-12}),
                       one_state(HD, {"conb_1": 3e-12})])
    result = reference.gate(table, kit.corner(TT))
    assert result.not_compared == {"inv_8": reference.NO_STATE, "conb_1": reference.NO_FIGURE}
    assert result.passed and result.median == pytest.approx(0, abs=1e-9)
    assert list(result.cells) == ["nand3_1"] and result.left_out == {} and set(result.states.cell) == {"nand3_1"}
    assert (f"{HD} at {TT}: the shipped file holds no leakage state for inv_8, and neither a leakage state nor a "
            "cell_leakage_power for conb_1, so these cells are not compared and count as no pass.") in \
        reference.markdown([result], "a test", [])


def test_a_run_with_nothing_to_compare_is_no_pass(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch, small_groups(), conb())
    result = reference.gate(one_state(HD, {"conb_1": 3e-12}), kit.corner(TT))
    assert result.status == "not compared" and not result.passed
    assert result.reason == reference.NOTHING_COMPARED
    assert result.reason not in (reference.NO_LIBERTY, reference.NO_STATES)
    assert result.not_compared == {"conb_1": reference.NO_FIGURE}
    assert f"{HD} at {TT}: the shipped file holds neither a leakage state nor a cell_leakage_power for conb_1, so this " \
           "cell is not compared and counts as no pass." in reference.markdown([result], "a test", [])


@pytest.mark.parametrize("total", ["abc", "1.2.3", "nan", "inf"])
def test_garbled_cell_leakage_power_is_an_error(total, tmp_path, monkeypatch):
    path = small_kit(tmp_path, monkeypatch, small_groups(), conb(total))
    with pytest.raises(LibertyError) as error:
        reference.gate(one_state(HD, {"conb_1": 3e-12}), kit.corner(TT))
    assert str(error.value) == f"{path}: cell sky130_fd_sc_hd__conb_1: cell_leakage_power is {total}, not a number"


def test_two_cell_leakage_powers_are_an_error(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch, small_groups(), conb("3e-3;\n    cell_leakage_power : 4e-3"))
    with pytest.raises(LibertyError, match="cell sky130_fd_sc_hd__conb_1 has 2 cell_leakage_power attributes"):
        reference.gate(one_state(HD, {"conb_1": 3e-12}), kit.corner(TT))


def test_garbled_state_value_is_an_error(tmp_path, monkeypatch):
    groups = small_groups()
    groups[3] = (groups[3][0], "lots")
    small_kit(tmp_path, monkeypatch, groups)
    with pytest.raises(LibertyError, match=r'nand3_1: when "!\(A\+!B\+!C\)": the value is lots, not a number'):
        reference.gate(measured(HD, "nand3_1", NAND3, SMALL_VALUES), kit.corner(TT))


def test_missing_cell_leakage_power_of_a_corner_without_states_is_an_error(tmp_path, monkeypatch):
    path = small_kit(tmp_path, monkeypatch, [])
    with pytest.raises(LibertyError, match=f"{path}: cell sky130_fd_sc_hd__nand3_1 has no cell_leakage_power"):
        reference.gate(measured(HD, "nand3_1", NAND3, SMALL_VALUES), kit.corner(TT))


@pytest.mark.parametrize("rows, message", [
    ([("nand3_1", "", "")], r'sky130_fd_sc_hd__nand3_1 ships 8 leakage states, but erleak measured nand3_1 in one state ""'),
    ([("conb_1", "", ""), ("conb_1", "1", "A")], r'conb_1: the results table holds its state "" \(a cell with no input\) and 1 more'),
    ([("conb_1", "", "A")], r"conb_1: its one state \"\" has the when 'A', where a cell with no input has none"),
])
def test_one_state_rows_that_disagree_are_an_error(rows, message):
    table = pd.DataFrame([{"library": HD, "cell": cell, "state": state, "when": when, "klass": "logic", "p_total": 1e-12}
                          for cell, state, when in rows], columns=states.COLUMNS)
    with pytest.raises(ErleakError, match=message):
        reference.gate(table, kit.corner(TT))


@pytest.mark.parametrize("power", [float("nan"), float("inf"), "lots"])
def test_measured_power_that_is_not_a_number_is_an_error(power):
    table = one_state(HD, {"conb_1": 3e-12})
    table["p_total"] = [power]
    with pytest.raises(ErleakError, match=f"conb_1 state '': the measured power {power} is not a number"):
        reference.gate(table, kit.corner(TT))


# REPORTS

def test_family():
    assert [reference.family(cell) for cell in ("nand3_1", "nor3_2", "einvp_1", "inv_8")] == ["nand3", "nor3", "einvp", "inv"]


def test_reports_name_the_run(tmp_path):
    compared = pd.DataFrame({"cell": ["nand3_1", "nand3_1", "einvp_1"], "state": ["000", "111", "00"],
                             "when": ["!A&!B&!C", "A&B&C", "!A&!TE"], "kit_when": ["!A&!B&!C", "A&B&C", "!A&!TE"],
                             "p_erleak": [1.2e-13, 8e-12, 1e-12], "p_kit": [1e-13, 7e-12, 1e-12], "error": [0.2, 1 / 7, 0.0]},
                            columns=reference.STATE_COLUMNS)
    gates = [reference.Gate(HD, TT, "pass", 0.2, compared, {"nand3_1": 0.171, "einvp_1": 0.0}, "median error 20.0% is within 50%", 3),
             reference.Gate(HDLL, "ss_n40C_1v44", "not compared", None, compared.iloc[:0], {}, reference.NO_STATES)]
    found = [reference.Finding(HDLL, TT, "nand3_1", "!A&!B&!C", 65.066e-12, 0.0226e-12, 0.0441e-12)]
    written = reference.write_reports(gates, "ci-1234", tmp_path / "reports", found)
    assert sorted(path.name for path in written) == ["kit_gate.csv", "kit_gate.md", "kit_gate_einvp.png", "kit_gate_nand3.png"]
    assert all(path.stat().st_size > 0 for path in written)

    text = (tmp_path / "reports/kit_gate.md").read_text()
    assert "ci-1234" in text
    assert "in kit_gate_nand3.png, kit_gate_einvp.png." in text
    markdown_tables(text)
    assert "| sky130_fd_sc_hd | tt_025C_1v80 | pass | 3 | 20.0% | 17.1% | 0.0% |" in text
    assert "| sky130_fd_sc_hdll | ss_n40C_1v44 | not compared | 0 |  |  |  |" in text
    assert "| sky130_fd_sc_hdll | tt_025C_1v80 | nand3_1 | !A&!B&!C | 65.07 | 0.0226 | 0.0441 |" in text

    table = pd.read_csv(tmp_path / "reports/kit_gate.csv")
    assert table.columns.tolist() == ["library", "corner", "status", "states", "median", "nand3_1", "einvp_1"]
    assert table.status.tolist() == ["pass", "not compared"]


@pytest.mark.parametrize("factor, left_out", [(0.499, False), (0.501, True)])
def test_added_cell_on_its_own_median_leaves_the_population_alone(factor, left_out):
    nand = {state.when: state.value for state in reference.shipped_cells(HD, TT, ["nand3_1"])["nand3_1"].states}
    buf = {state.when: state.value for state in reference.shipped_cells(HD, TT, ["buf_1"])["buf_1"].states}
    table = pd.concat([measured(HD, "nand3_1", NAND3, {state: nand[states.when(NAND3, state)] * 1.1 for state in SMALL_WHENS}),
                       measured(HD, "buf_1", ("A",), {state: buf[states.when(("A",), state)] * (1 + factor) for state in "01"})])
    result = reference.gate(table, kit.corner(TT))
    assert result.median == pytest.approx(0.1) and result.population == 8 and result.passed
    assert result.cells["buf_1"] == pytest.approx(factor)
    assert (result.left_out == {"buf_1": pytest.approx(factor)}) == left_out
    assert (result.left_out == {}) != left_out


def one_gate(cell, rows, status="pass", median=0.2):
    """A gate of (state, when, erleak W, kit W) of one cell at tt_025C_1v80."""
    frame = pd.DataFrame([{"cell": cell, "state": state, "when": when, "kit_when": when, "p_erleak": erleak,
                           "p_kit": shipped, "error": reference.error(erleak, shipped)}
                          for state, when, erleak, shipped in rows], columns=reference.STATE_COLUMNS)
    return reference.Gate(HD, TT, status, median, frame, {cell: median}, f"median error {median:.1%}", len(frame))


def test_kit_gate_markdown_of_one_state():
    text = reference.markdown([one_gate("inv_8", [("0", "!A", 1.2e-12, 1e-12)])], "a test", [], ["kit_gate_inv.png"])
    assert text.startswith("# Kit gate\n") and "The figures come from run a test." in text
    (header, separator, row), = markdown_tables(text)
    assert header == ["Library", "Corner", "Status", "States", "Median", "inv_8"]
    assert separator == ["---", "---", "---", "---:", "---:", "---:"]
    assert row == [HD, TT, "pass", "1", "20.0%", "20.0%"]
    assert "in kit_gate_inv.png." in text


def test_kit_gate_with_no_corner_compared_has_whole_rows_and_cites_no_plot(tmp_path):
    empty = pd.DataFrame(columns=reference.STATE_COLUMNS)
    gates = [reference.Gate(HD, "tt_125C_1v80", "not compared", None, empty, {}, reference.NO_LIBERTY),
             reference.Gate(HDLL, "ss_n40C_1v44", "not compared", None, empty, {}, reference.NO_STATES)]
    written = reference.write_reports(gates, "a test", tmp_path / "reports")
    assert sorted(path.name for path in written) == ["kit_gate.csv", "kit_gate.md"]
    assert not list((tmp_path / "reports").glob("*.png"))
    text = (tmp_path / "reports/kit_gate.md").read_text()
    assert ".png" not in text and "No plot was written" in text
    (header, _, *rows), = markdown_tables(text)
    assert header == ["Library", "Corner", "Status", "States", "Median"]
    assert rows == [[HD, "tt_125C_1v80", "not compared", "0", ""], [HDLL, "ss_n40C_1v44", "not compared", "0", ""]]


def test_kit_gate_cites_only_the_plots_written(tmp_path):
    # einvp_1's only state has a kit value of 0, so its ratio is infinite and its plot is not drawn
    gates = [one_gate("nand3_1", [("000", "!A&!B&!C", 1.2e-13, 1e-13)]),
             one_gate("einvp_1", [("00", "!A&!TE", 1e-12, 0.0)])]
    written = reference.write_reports(gates, "a test", tmp_path)
    assert sorted(path.name for path in written) == ["kit_gate.csv", "kit_gate.md", "kit_gate_nand3.png"]
    text = (tmp_path / "kit_gate.md").read_text()
    assert "in kit_gate_nand3.png." in text and "kit_gate_einvp.png" not in text
    markdown_tables(text)


# PLOT STYLES

def drawn(count, path, monkeypatch):
    """The figure that ratio_plot draws for count library corners, kept open."""
    from matplotlib import pyplot

    figures = []
    monkeypatch.setattr(pyplot, "close", figures.append)
    labels = [f"sg13g2 corner {index}" for index in range(count)]
    ratios = {label: pd.Series([0.5 + index / 10, 2.0 - index / 40]) for index, label in enumerate(labels)}
    assert reference.ratio_plot(ratios, "nand3", "a test", path)
    return figures[0], labels


@pytest.mark.parametrize("count", [12, 30])
def test_every_library_corner_of_a_plot_has_its_own_colour_and_hatch(count, tmp_path, monkeypatch):
    figure, labels = drawn(count, tmp_path / "kit_gate_nand3.png", monkeypatch)
    (axes,) = figure.axes
    styles = []
    for series in axes.containers:
        found = {(tuple(patch.get_facecolor()), patch.get_hatch() or "") for patch in series}
        assert len(found) == 1, found
        styles += found
    assert len(styles) == count and len(set(styles)) == count
    legend = axes.get_legend()
    assert [text.get_text() for text in legend.get_texts()][1:] == labels
    keys = {(tuple(handle.get_facecolor()), handle.get_hatch() or "") for handle in legend.legend_handles[1:]}
    assert keys == set(styles)


def test_more_library_corners_than_styles_fail(tmp_path, monkeypatch):
    with pytest.raises(ErleakError, match="nand3: 31 library corners to plot, more than the 30 styles of the plot"):
        drawn(31, tmp_path / "kit_gate_nand3.png", monkeypatch)
    assert not (tmp_path / "kit_gate_nand3.png").exists()


# HISTOGRAM BINS

@pytest.mark.parametrize("ratios", [[0.8, 1.0, 1.25], [1e-3, 1.0, 2e3]], ids=["inside the band", "far outside it"])
@pytest.mark.parametrize("order", [1, -1])
def test_bins_start_below_the_band_end_above_it_and_hold_every_ratio(ratios, order):
    values = pd.Series(ratios[::order])
    edges = reference.bin_edges(values)
    assert edges[0] < 1 - reference.LIMIT and edges[-1] > 1 + reference.LIMIT
    assert edges[0] < min(ratios) and edges[-1] > max(ratios)
    assert all(low < high for low, high in zip(edges, edges[1:]))
    assert np.histogram(values, edges)[0].sum() == len(ratios)


@pytest.mark.parametrize("bad", [0.0, float("inf"), float("nan")])
def test_bins_refuse_a_ratio_that_a_log_axis_cannot_hold(bad):
    with pytest.raises(ValueError, match="not finite and above zero"):
        reference.bin_edges([1.0, bad])
