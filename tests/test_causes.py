import math

import pandas as pd
import pytest

from conftest import markdown_tables
from erleak import kit
from erleak.liberty import causes, reference
from erleak.measure import states

HD = "sky130_fd_sc_hd"
VDD = 1.8
PINS = {"inv_8": ("A",), "nand3_1": ("A", "B", "C"), "nor3_2": ("A", "B", "C")}


def table(rows):
    """Results rows: (cell, state, klass, p_total, p_vpwr, p_vpb, i_vgnd, i_vnb, v_out, floor_limited)."""
    names = ["cell", "state", "klass", "p_total", "p_vpwr", "p_vpb", "i_vgnd", "i_vnb", "v_out", "floor_limited"]
    frame = pd.DataFrame([dict(zip(names, row)) for row in rows], columns=states.COLUMNS)
    frame["library"], frame["p_inputs"] = HD, 0.0
    frame["when"] = [states.when(PINS[cell], state) for cell, state in zip(frame.cell, frame.state)]
    return frame


def gate(corner, rows):
    """A gate of the states (cell, state, erleak W, kit W)."""
    frame = pd.DataFrame([{"cell": cell, "state": state, "when": states.when(PINS[cell], state),
                           "kit_when": states.when(PINS[cell], state), "p_erleak": erleak,
                           "p_kit": shipped, "error": reference.error(erleak, shipped)}
                          for cell, state, erleak, shipped in rows], columns=reference.STATE_COLUMNS)
    return reference.Gate(HD, corner, "miss", float(frame.error.median()), frame, {}, "test",
                          conditions=kit.corner(corner))


@pytest.mark.parametrize("vpwr, vgnd", [(2.0e-13, 1.0e-13), (1.0e-13, 2.0e-13)])
def test_carrier_just_either_side_with_either_rail_smaller(vpwr, vgnd):
    # The channel current is the smaller rail current, 1e-13 A in both orders
    near = table([("inv_8", "0", "logic", 0, vpwr * VDD, -0.5e-13 * VDD, vgnd, 0.4999e-13, VDD, False),
                  ("inv_8", "1", "logic", 0, vpwr * VDD, -0.5e-13 * VDD, vgnd, 0.5001e-13, 0.0, False)])
    assert list(causes.carriers(near, VDD)) == ["channel", "bulk"]


def test_output_level_ratio_and_rank():
    rows = [("inv_8", "0", 1e-12, 4e-12), ("inv_8", "1", 3e-12, 2e-12)]
    measured = table([("inv_8", "0", "logic", 1e-12, 1e-12, 0, 1e-12 / VDD, 0, VDD, False),
                      ("inv_8", "1", "logic", 3e-12, 3e-12, 0, 3e-12 / VDD, 0, 0.0, False)])
    found = causes.by_level([gate("tt_025C_1v80", rows)], {(HD, "tt_025C_1v80"): measured}).set_index("level")
    assert found.loc["output high", "median_ratio"] == pytest.approx(0.25)
    assert found.loc["output low", "median_ratio"] == pytest.approx(1.5)
    assert found.loc["output high", "off"] == "nfet network off"
    assert found.rank_correlation.iloc[0] == pytest.approx(-1.0)


def test_state_without_a_measured_row_is_an_error():
    with pytest.raises(ValueError, match="no measured row"):
        causes.compared(gate("tt_025C_1v80", [("inv_8", "0", 1e-12, 4e-12)]), table([]))


def test_temperature_rise_is_the_median_of_hot_over_cold():
    cold = gate("tt_025C_1v80", [("inv_8", "0", 1e-13, 1e-13), ("inv_8", "1", 2e-13, 1e-13), ("nand3_1", "000", 1e-13, 2e-13)])
    hot = gate("tt_100C_1v80", [("inv_8", "0", 1e-12, 2e-11), ("inv_8", "1", 4e-12, 3e-11), ("nand3_1", "000", 3e-12, 1e-10)])
    rise = causes.temperature_rise([cold, hot], {})
    assert rise == {"states": 3, "kit": pytest.approx(300.0), "erleak": pytest.approx(20.0)}
    assert causes.temperature_rise([cold], {}) is None


def test_view_ratio_by_off_network_and_a_missing_view_row():
    rows = [("inv_8", "0", "logic", 2e-12, 0, 0, 0, 0, VDD, False), ("inv_8", "0", "view", 1e-12, 0, 0, 0, 0, VDD, False),
            ("inv_8", "1", "logic", 2e-12, 0, 0, 0, 0, 0.0, False), ("inv_8", "1", "view", 6e-12, 0, 0, 0, 0, 0.0, False)]
    found = causes.view_ratio({(HD, "tt_025C_1v80"): table(rows)}, {(HD, "tt_025C_1v80"): kit.corner("tt_025C_1v80")}).set_index("off")
    assert found.loc["nfet network off", "median_ratio"] == pytest.approx(0.5)
    assert found.loc["pfet network off", "median_ratio"] == pytest.approx(3.0)
    with pytest.raises(ValueError, match="1 states have no CDL-view row"):
        causes.view_ratio({(HD, "tt_025C_1v80"): table(rows[:3])}, {(HD, "tt_025C_1v80"): kit.corner("tt_025C_1v80")})


def test_flagged_states_and_a_missing_flag():
    rows = [("inv_8", "0", "logic", 1e-13, 0, 0, 0, 0, VDD, True), ("inv_8", "1", "logic", 1e-11, 0, 0, 0, 0, 0.0, False),
            ("inv_8", "0", "view", 1e-13, 0, 0, 0, 0, VDD, True)]
    found = causes.flagged({(HD, "ss_n40C_1v44"): table(rows)}).iloc[0]
    assert (found.flagged, found.states, found.six_cells, found.which) == (1, 2, "1 of 2", "inv_8 0")
    rows[1] = rows[1][:-1] + (None,)
    with pytest.raises(ValueError, match="no floor flag"):
        causes.flagged({(HD, "ss_n40C_1v44"): table(rows)})


def test_floor_table_needs_both_devices():
    frame = pd.DataFrame([{"library": HD, "model": "sky130_fd_pr__nfet_01v8", "drawn": False, "junction_current": 1e-14},
                          {"library": HD, "model": "sky130_fd_pr__nfet_01v8", "drawn": True, "junction_current": 1e-18}])
    found = causes.floor_table({(HD, "ss_n40C_1v44"): frame}).iloc[0]
    assert (found.model, found.zero_area, found.drawn_area) == ("nfet_01v8", 1e-14, 1e-18)
    with pytest.raises(ValueError, match="one zero-area and one drawn device"):
        causes.floor_table({(HD, "ss_n40C_1v44"): frame.iloc[:1]})


def test_kit_reads_nor3_a_b_c_lower_at_tt_than_at_ss():
    # The shipped hd table's off pfet stack of nor3_2 with every input high, read in place
    rows = table([("nor3_2", "111", "logic", 5.4e-12, 0, 5.4e-12, 0, 0, 0.0, False)])
    found = causes.bulk_states_across_corners([gate("tt_025C_1v80", [("nor3_2", "111", 5.4e-12, 1.31e-13)])],
                                              {(HD, "tt_025C_1v80"): rows})
    row = found.iloc[0]
    assert row.p_kit < row["p_kit_ss_n40C_1v44"] < row["p_kit_ff_n40C_1v95"]
    assert row.vpb_share == pytest.approx(1.0)
    assert not math.isnan(row["p_kit_ff_n40C_1v95"])


def test_causes_report_of_two_states():
    # At ss_n40C_1v44 the part on hot corners and the bulk-carried tt table are left out
    vdd = 1.44
    measured = table([("inv_8", "0", "logic", 1e-12, 1e-12, 0, 1e-12 / vdd, 0, vdd, False),
                      ("inv_8", "1", "logic", 3e-12, 3e-12, 0, 3e-12 / vdd, 0, 0.0, True),
                      ("inv_8", "0", "view", 2e-12, 2e-12, 0, 2e-12 / vdd, 0, vdd, False),
                      ("inv_8", "1", "view", 3e-12, 3e-12, 0, 3e-12 / vdd, 0, 0.0, False)])
    floors = pd.DataFrame([{"library": HD, "model": "sky130_fd_pr__nfet_01v8", "drawn": flag, "junction_current": value}
                           for flag, value in ((False, 1e-14), (True, 1e-18))])
    text = causes.markdown([gate("ss_n40C_1v44", [("inv_8", "0", 1e-12, 4e-12), ("inv_8", "1", 3e-12, 2e-12)])],
                           {(HD, "ss_n40C_1v44"): measured}, {(HD, "ss_n40C_1v44"): floors}, "a test")
    assert text.startswith("\n## Why the gate misses\n") and "from run a test" in text
    for heading in ("### Output level and rank", "### Carrier", "### Netlist view", "### Junction floor"):
        assert f"\n{heading}\n" in text
    levels, carriers, views, junctions, flags = markdown_tables(text)
    assert levels[2:] == [[HD, "ss_n40C_1v44", "nfet network off", "1", "0.25", "0.25", "0.25", "-1.00"],
                          [HD, "ss_n40C_1v44", "pfet network off", "1", "1.5", "1.5", "1.5", "-1.00"]]
    assert carriers[2:] == [[HD, "ss_n40C_1v44", "channel", "2", "62.5%", "0.875"]]
    assert views[2:] == [["ss_n40C_1v44", "nfet network off", "1", "2", "2", "2"],
                         ["ss_n40C_1v44", "pfet network off", "1", "1", "1", "1"]]
    assert junctions[2:] == [[HD, "ss_n40C_1v44", "nfet_01v8", "1e-14", "1e-18"]]
    assert flags[2:] == [[HD, "ss_n40C_1v44", "1", "2", "1 of 2", "inv_8 1"]]
