import pandas as pd
import pytest

from erleak import kit
from erleak.liberty import audit, reference
from erleak.measure import states

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
TT = "tt_025C_1v80"
VDD = 1.8


@pytest.mark.parametrize("value, index", [(0.1, 0), (0.1000001, 1), (0.5, 2), (0.5000001, 3), (2.0, 4), (2.0000001, 5),
                                          (0.0, 0)])
def test_a_median_on_an_edge_belongs_to_the_lower_bin(value, index):
    assert audit.bin_of(value) == index


def measured(library, rows):
    """A results table: (cell, state, p_total, channel share) with the rail and bulk currents that make the carrier."""
    records = []
    for cell, state, power, channel in rows:
        current = power / VDD
        records.append({"library": library, "cell": cell, "bench": f"hd_{cell}", "state": state, "when": state,
                        "klass": "logic", "p_total": power, "p_vpwr": power * channel, "p_vpb": power * (1 - channel),
                        "p_inputs": 0.0, "p_output": 0.0, "i_vgnd": -current * channel, "i_vnb": current * (1 - channel),
                        "v_out": 0.0, "v_outputs": "", "convergence": "newton", "p_floor": 0.0, "floor_limited": False})
    return pd.DataFrame(records, columns=states.COLUMNS)


def gate_of(library, kit_values, table):
    """A gate over the table's states against the given shipped values, with the medians that reference.gate takes."""
    rows = table[["cell", "state", "p_total"]].rename(columns={"p_total": "p_erleak"})
    rows["p_kit"] = [kit_values[(row.cell, row.state)] for row in rows.itertuples()]
    rows["error"] = (rows.p_erleak - rows.p_kit).abs() / rows.p_kit
    medians = {cell: float(group.error.median()) for cell, group in rows.groupby("cell", sort=False)}
    return reference.Gate(library, TT, "miss", 0.6, rows, medians, "a test", conditions=kit.corner(TT))


def corner_of(table, kit_values, library=HD):
    return audit.Corner(kit.library(library), kit.corner(TT), gate_of(library, kit_values, table), table, {})


# Two channel states and one bulk state, and the reverse, in both orders of the rows
CELLS = [("a_1", "0", 1e-12, 0.9), ("a_1", "1", 2e-12, 0.9), ("a_1", "2", 3e-12, 0.1),
         ("b_1", "0", 1e-12, 0.1), ("b_1", "1", 4e-12, 0.9), ("b_1", "2", 2e-12, 0.2)]
KIT = {("a_1", "0"): 1e-12, ("a_1", "1"): 1e-12, ("a_1", "2"): 1e-12,
       ("b_1", "0"): 2e-12, ("b_1", "1"): 1e-12, ("b_1", "2"): 1e-12}


@pytest.mark.parametrize("order", [1, -1])
def test_a_cell_s_carrier_is_that_of_most_of_its_states(order):
    table = measured(HD, CELLS[::order])
    found = audit.cell_rows([corner_of(table, KIT)]).set_index("cell")
    assert found.loc["a_1", "carrier"] == "channel" and found.loc["b_1", "carrier"] == "bulk"
    assert (found.loc["a_1", "channel_states"], found.loc["a_1", "bulk_states"]) == (2, 1)
    # Hand calculation: a_1 reads 1, 2 and 3 pW against 1 pW each, so its errors are 0, 1 and 2 and its median is 1 (100%);
    # b_1 reads 1, 4 and 2 against 2, 1 and 1: errors 0.5, 3 and 1, ratios 0.5, 4 and 2
    assert found.loc["a_1", "median"] == pytest.approx(1.0) and found.loc["a_1", "ratio"] == pytest.approx(2.0)
    assert found.loc["b_1", "median"] == pytest.approx(1.0) and found.loc["b_1", "ratio"] == pytest.approx(2.0)


def test_half_and_half_is_carried_by_the_channel():
    table = measured(HD, [("c_1", "0", 1e-12, 0.9), ("c_1", "1", 1e-12, 0.1)])
    found = audit.cell_rows([corner_of(table, {("c_1", "0"): 1e-12, ("c_1", "1"): 1e-12})])
    assert found.carrier.tolist() == ["channel"]


def test_a_compared_state_without_its_row_is_an_error():
    table = measured(HD, CELLS)
    item = corner_of(table, KIT)
    item.table = table[table.state != "2"]
    with pytest.raises(ValueError, match="a compared state has no measured row"):
        audit.cell_rows([item])


def test_the_histogram_counts_each_cell_once_and_within_the_gate():
    cells = pd.DataFrame({"library": [HD] * 4, "corner": [TT] * 4, "cell": ["a", "b", "c", "d"],
                          "median": [0.05, 0.5, 0.51, 3.0]})
    row = audit.histogram(cells).iloc[0]
    assert (row["cells"], row["within"]) == (4, 2)
    assert [row[audit.bin_label(index)] for index in range(6)] == [1, 0, 1, 1, 0, 1]


def test_hd_over_hdll_is_the_median_over_the_states_both_measured():
    hd = measured(HD, [("a_1", "0", 2e-12, 0.9), ("a_1", "1", 6e-12, 0.9), ("a_1", "2", 1e-12, 0.9)])
    hdll = measured(HDLL, [("a_1", "0", 1e-12, 0.9), ("a_1", "1", 2e-12, 0.9)])
    items = [audit.Corner(kit.library(HD), kit.corner(TT), None, hd, {}),
             audit.Corner(kit.library(HDLL), kit.corner(TT), None, hdll, {})]
    found = audit.cell_ratios(items)
    # Hand calculation: states 0 and 1 only, ratios 2 and 3, median 2.5
    assert found.to_dict("records") == [{"corner": TT, "cell": "a_1", "states": 2, "ratio": pytest.approx(2.5)}]
    # hdll alone has no ratio
    assert audit.cell_ratios(items[1:]).empty


def test_the_report_names_its_run_its_misses_and_the_review_s_figures(tmp_path):
    table = measured(HD, CELLS)
    item = corner_of(table, KIT)
    cells = audit.cell_rows([item])
    text = audit.markdown([item], cells, [], audit.cell_ratios([item]), audit.floor_share([item]), "a test", [])
    assert "measured by erleak in run a test" in text
    assert f"{HD} at {TT}: 2 cells miss, 1 carried by the channel and 1 by the bulk." in text
    assert "these figures are the review's; this audit did not rerun them" in text.lower()
    assert "None at any corner of this run." in text


@pytest.mark.parametrize("order", [1, -1])
def test_a_state_at_or_below_zero_has_no_ratio(order):
    hd = measured(HD, [("a_1", "0", 2e-12, 0.9), ("a_1", "1", -1e-17, 0.9), ("d_1", "", 3e-17, 0.9)][::order])
    hdll = measured(HDLL, [("a_1", "0", 1e-12, 0.9), ("a_1", "1", 2e-12, 0.9), ("d_1", "", -2e-17, 0.9)][::order])
    items = [audit.Corner(kit.library(HD), kit.corner(TT), None, hd, {}),
             audit.Corner(kit.library(HDLL), kit.corner(TT), None, hdll, {})]
    found = audit.cell_ratios(items)
    assert found.to_dict("records") == [{"corner": TT, "cell": "a_1", "states": 1, "ratio": pytest.approx(2.0)}]
