import pandas as pd
import pytest

from conftest import markdown_tables
from erleak import report

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
VDD = {"tt": 1.8}


def table(library, rows):
    return pd.DataFrame([{"library": library, "cell": "inv_8", "klass": "logic", "p_output": 0.0, **row} for row in rows])


def row(state, vpwr, vpb, inputs=0.0, v_out=1.8):
    return {"state": state, "when": "A" if state == "1" else "!A", "p_vpwr": vpwr, "p_vpb": vpb, "p_inputs": inputs,
            "p_total": vpwr + vpb + inputs, "v_out": v_out}


def test_ratio_and_carrier_in_both_orders():
    hd = [row("0", 4e-12, 1e-12), row("1", 1e-12, 6e-12)]
    hdll = [row("0", 1e-12, 1e-12), row("1", 1e-12, 2e-12)]
    for order in (slice(None), slice(None, None, -1)):
        found = report.ratios({(HD, "tt"): table(HD, hd[order]), (HDLL, "tt"): table(HDLL, hdll[order])}, VDD)
        found = found.set_index("state")
        assert found.loc["0", "ratio"] == pytest.approx(5e-12 / 2e-12)
        assert found.loc["0", "carrier"] == "p_vpwr"
        assert found.loc["1", "ratio"] == pytest.approx(7e-12 / 3e-12)
        assert found.loc["1", "carrier"] == "p_vpb"


def test_float_state_against_its_held_diagnostics():
    rows = pd.DataFrame([
        {"cell": "einvp_1", "klass": "float", "state": "00", "when": "!A&!TE", "v_out": 1.48, "p_total": 1.28e-13},
        {"cell": "einvp_1", "klass": "held", "state": "000", "when": "!A&!TE", "v_out": 0.0, "p_total": 2.44e-13},
        {"cell": "einvp_1", "klass": "held", "state": "001", "when": "!A&!TE", "v_out": 1.8, "p_total": 1.31e-13},
    ])
    for order in (rows, rows[::-1]):
        found = report.float_states({(HD, "tt"): order}).iloc[0]
        assert (found.v_z, found.p_float, found.p_z_held_0, found.p_z_held_1) == (1.48, 1.28e-13, 2.44e-13, 1.31e-13)


def test_shipped_pin_capacitance_in_farads():
    # hd nand3_1 pin A at tt_025C_1v80 ships capacitance 0.0023010000 in units of 1 pF
    found = report.shipped_capacitance(HD, "tt_025C_1v80", ["nand3_1"])
    assert found[("nand3_1", "A")] == pytest.approx(2.301e-15)
    assert report.shipped_capacitance(HD, "tt_125C_1v80", ["nand3_1"]) == {}


# NOTES

def test_ratio_note_of_one_state():
    found = report.ratios({(HD, "tt"): table(HD, [row("0", 4e-12, 1e-12)]),
                           (HDLL, "tt"): table(HDLL, [row("0", 1e-12, 1e-12)])}, VDD)
    text = report.ratio_note(found, "a test")
    assert text.startswith("# hd/hdll leakage ratio\n") and "from run a test" in text
    (header, _, *rows), = markdown_tables(text)
    assert header[:3] == ["Corner", "Cell", "when"]
    assert rows == [["tt", "inv_8", "!A", "5", "2", "2.5", "p_vpwr", "4", "1"]]
    assert "The rows are every compared state, largest ratio first." in text


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_note_lists_the_three_largest_and_the_three_smallest(order):
    # hd state k leaks k + 1 times its hdll twin
    states = [str(index) for index in range(7)][::order]
    hd = [row(state, (int(state) + 1) * 1e-12, 0.0) for state in states]
    hdll = [row(state, 1e-12, 0.0) for state in states]
    text = report.ratio_note(report.ratios({(HD, "tt"): table(HD, hd), (HDLL, "tt"): table(HDLL, hdll)}, VDD), "a test")
    (_, _, *rows), = markdown_tables(text)
    assert [line[5] for line in rows] == ["7", "6", "5", "1", "2", "3"]
    assert "The first 3 rows are the largest ratios, the last 3 the smallest." in text


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_note_gives_the_median_of_each_off_network_per_corner(order):
    # Output high leaves the nfet network off, output low the pfet network, and a float output both
    hd = [row("0", 2.06e-12, 0.0), row("1", 2.02e-12, 0.0), row("10", 6e-12, 0.0, v_out=0.0),
          row("11", 9e-12, 0.0, v_out=0.9), row("100", 1.36e-12, 0.0)][::order]
    hdll = [row(state, 1e-12, 0.0, v_out=0.0) for state in ("0", "1", "10", "11", "100")][::order]
    found = report.ratios({(HD, "tt"): table(HD, hd), (HDLL, "tt"): table(HDLL, hdll)}, VDD)
    assert dict(zip(found.state, found.off)) == {"0": "nfet network off", "1": "nfet network off",
                                                "10": "pfet network off", "11": "both networks off",
                                                "100": "nfet network off"}
    text = report.ratio_note(found, "a test")
    assert "rather than by the cells (median over those states: 2.02 at tt)." in text
    assert "the pfet network that drives it is off (median over those states: 6 at tt)." in text
    assert "sa, sb and sd" in text and "\"Netlist view\"" in text


def test_ratio_note_without_a_state_of_a_network():
    found = report.ratios({(HD, "tt"): table(HD, [row("0", 4e-12, 0.0)]),
                           (HDLL, "tt"): table(HDLL, [row("0", 1e-12, 0.0)])}, VDD)
    text = report.ratio_note(found, "a test")
    assert "by the cells (median over those states: 4 at tt)." in text and "that drives it is off. Where" in text


def test_ratio_of_a_corner_without_its_vdd_fails():
    with pytest.raises(KeyError):
        report.ratios({(HD, "tt"): table(HD, [row("0", 4e-12, 0.0)]),
                       (HDLL, "tt"): table(HDLL, [row("0", 1e-12, 0.0)])}, {})


def test_float_note_of_one_state():
    rows = pd.DataFrame([
        {"cell": "einvp_1", "klass": "float", "state": "00", "when": "!A&!TE", "v_out": 1.48, "p_total": 1.28e-13},
        {"cell": "einvp_1", "klass": "held", "state": "000", "when": "!A&!TE", "v_out": 0.0, "p_total": 2.44e-13},
        {"cell": "einvp_1", "klass": "held", "state": "001", "when": "!A&!TE", "v_out": 1.8, "p_total": 1.31e-13},
    ])
    text = report.float_note(report.float_states({(HD, "tt"): rows}), "a test")
    assert text.startswith("# einvp_1 float states\n") and "Figures from run a test." in text
    (header, _, *found), = markdown_tables(text)
    assert header == ["Library", "Corner", "when", "V(Z) (V)", "Float (pW)", "Z held at 0 (pW)", "Z held at VDD (pW)"]
    assert found == [[HD, "tt", "!A&!TE", "1.48", "0.128", "0.244", "0.131"]]


def test_capacitance_note_of_one_pin_and_one_without_a_kit_figure():
    pins = pd.DataFrame([{"library": HD, "corner": "tt_025C_1v80", "cell": "nand3_1", "pin": "A", "erleak": 2.4e-15,
                          "kit": 2.0e-15, "error": 2.4 / 2.0 - 1},
                         {"library": HDLL, "corner": "tt_125C_1v80", "cell": "nand3_1", "pin": "A", "erleak": 2.4e-15,
                          "kit": None, "error": None}])
    text = report.capacitance_note(pins, "a test")
    assert text.startswith("# Pin capacitance against the kit\n") and "Figures from run a test;" in text
    (header, _, *found), = markdown_tables(text)
    assert header == ["Library", "Corner", "Pins", "Median error", "Least", "Greatest"]
    assert found == [[HD, "tt_025C_1v80", "1", "+20.0%", "+20.0%", "+20.0%"]]
    assert f"Not compared, for want of a shipped figure: {HDLL} tt_125C_1v80." in text
