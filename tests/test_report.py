import pandas as pd
import pytest

from erleak import report

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"


def table(library, rows):
    return pd.DataFrame([{"library": library, "cell": "inv_8", "klass": "logic", "p_output": 0.0, **row} for row in rows])


def row(state, vpwr, vpb, inputs=0.0):
    return {"state": state, "when": "A" if state == "1" else "!A", "p_vpwr": vpwr, "p_vpb": vpb, "p_inputs": inputs,
            "p_total": vpwr + vpb + inputs}


def test_ratio_and_carrier_in_both_orders():
    hd = [row("0", 4e-12, 1e-12), row("1", 1e-12, 6e-12)]
    hdll = [row("0", 1e-12, 1e-12), row("1", 1e-12, 2e-12)]
    for order in (slice(None), slice(None, None, -1)):
        found = report.ratios({(HD, "tt"): table(HD, hd[order]), (HDLL, "tt"): table(HDLL, hdll[order])})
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
