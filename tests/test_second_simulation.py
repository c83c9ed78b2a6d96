import pytest

from erleak.sim import runner
from erleak.measure import tables
from erleak import kit
from sessions import batch

pytestmark = pytest.mark.slow

HD = "sky130_fd_sc_hd"
CELLS = ["nand3_1", "mux2i_1", "einvp_1"]
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="session")
def figures(tmp_path_factory):
    """erleak's leakage and capacitance tables of the three cells, measured once."""
    build = tmp_path_factory.mktemp("second_simulation")
    failures = runner.characterize([HD], CELLS, [kit.corner(CORNER)], build, kinds=tables.KINDS)
    assert failures == {}
    return tables.results(HD, CELLS, kit.corner(CORNER), build), tables.capacitances(HD, CELLS, kit.corner(CORNER), build)


def leakage(table, bench, state):
    return table[(table.bench == bench) & (table.state == state)].iloc[0]


def capacitance(table, cell, pin, side):
    return table[(table.cell == cell) & (table.pin == pin) & (table.side == side)].iloc[0]


def test_einvp_float_leakage_against_a_batch_run(figures, tmp_path):
    row = leakage(figures[0], "hd_einvp_1", "00")
    second = batch("hd_einvp_1_state_00.sp", tmp_path, "p", "v(z)")

    assert row.klass == "float"
    assert row.p_total == pytest.approx(second["p"], rel=0.02), f"erleak {row.p_total:.4e} W, batch {second['p']:.4e} W"
    assert 0 < second["v(z)"] < 1.8, f"batch v(z) {second['v(z)']:.4g} V"
    assert row.v_out == pytest.approx(second["v(z)"], rel=0.02), f"erleak {row.v_out:.4g} V, batch {second['v(z)']:.4g} V"


def test_mux2i_leakage_against_a_batch_run(figures, tmp_path):
    row = leakage(figures[0], "hd_mux2i_1", "100")
    second = batch("hd_mux2i_1_state_100.sp", tmp_path, "p")

    assert row.p_total == pytest.approx(second["p"], rel=0.02), f"erleak {row.p_total:.4e} W, batch {second['p']:.4e} W"


@pytest.mark.parametrize("cell, pin, side, case", [
    ("nand3_1", "A", "x11", "hd_nand3_1_pin_a_x11.sp"),
    ("einvp_1", "Z", "00x", "hd_einvp_1_pin_z_00x.sp"),
    ("einvp_1", "Z", "10x", "hd_einvp_1_pin_z_10x.sp"),
])
def test_capacitance_against_small_signal_admittance(figures, tmp_path, cell, pin, side, case):
    row = capacitance(figures[1], cell, pin, side)
    second = batch(case, tmp_path, "n", "c")
    message = (f"erleak rise {row.rise_capacitance:.4e} F, fall {row.fall_capacitance:.4e} F, "
               f"admittance {second['c']:.4e} F")

    assert second["n"] == 37, message
    assert row.rise_capacitance == pytest.approx(second["c"], rel=0.10), message
    assert row.fall_capacitance == pytest.approx(row.rise_capacitance, rel=0.10), message
