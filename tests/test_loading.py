import concurrent.futures
import multiprocessing
import string
import tempfile
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from erleak.sim import deck, netlist
from erleak import kit
from erleak.study import loading
from erleak.errors import ErleakError, RejectedState
from sessions import CASES, batch

HD = "sky130_fd_sc_hd"
SG13G2 = "sg13g2_stdcell"
TT = "tt_025C_1v80"


# FLOORS, EACH JUST EITHER SIDE

def row(state="0", resistance=1e3, i_r=0.0, drop=0.0, difference=0.0, isolated=1e-12, driver="inv_8"):
    return {"library": HD, "corner": TT, "driver": driver, "state": state, "resistance": resistance, "klass": "logic",
            "v_n0": 1.8, "v_n1": 1.8 - drop, "i_r": i_r, "i_load1": 0.0, "p_loaded": isolated + difference,
            "p_isolated": isolated, "sources": 10}


def table(*changed, resistances=loading.RESISTANCES):
    rows = [row(resistance=resistance) for resistance in resistances]
    for index, values in changed:
        rows[index].update(values)
    return loading.table(rows, {TT: 1.8})


@pytest.mark.parametrize("sense", [1, -1])
def test_current_floor(sense):
    found = table((0, {"i_r": sense * 0.99e-15}), (1, {"i_r": sense * 1.01e-15}), (2, {"i_load1": sense * 1.01e-15}))
    assert found.i_above.tolist()[:4] == [False, True, True, False]


@pytest.mark.parametrize("sense", [1, -1])
def test_voltage_floor_is_r_times_abstol(sense):
    floor = 1e3 * loading.ABSTOL
    assert loading.voltage_floor(1e3, 1.8) == floor and loading.voltage_floor(1e-3, 1.8) == np.spacing(1.8)
    at = loading.RESISTANCES.index(1e3)
    found = table((at, {"v_n1": 1.8 - sense * floor * 0.99}))
    assert not found.v_above.iloc[at]
    found = table((at, {"v_n1": 1.8 - sense * floor * 1.02}))
    assert found.v_above.iloc[at]


@pytest.mark.parametrize("sense", [1, -1])
def test_power_floor_is_the_larger_of_resolution_and_spread(sense):
    resolution = 10 * loading.ABSTOL * 1.8
    found = table((0, {"p_loaded": 1e-12 + sense * resolution * 0.99}), (1, {"p_loaded": 1e-12 + sense * resolution * 1.01}))
    assert found.p_above.tolist()[:3] == [False, True, False]

    # A spread of the isolated sum over R larger than the resolution becomes the floor
    spread = 5 * resolution
    found = table((2, {"p_isolated": 1e-12 + spread, "p_loaded": 1e-12 + spread}),
                  (0, {"p_loaded": 1e-12 + sense * spread * 0.99}), (1, {"p_loaded": 1e-12 + sense * spread * 1.01}))
    assert found.p_floor.iloc[0] == pytest.approx(spread)
    assert found.p_above.tolist()[:3] == [False, True, False]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_both_orders(order):
    found = table((0, {"p_loaded": 1e-12 + 3e-15}), (1, {"p_loaded": 1e-12 - 5e-15}), (2, {"p_loaded": 1e-12 + 4e-15}))
    found = found.iloc[::order]
    assert loading.largest(found, "difference").resistance == loading.RESISTANCES[1]
    with pytest.raises(ErleakError, match="no row"):
        loading.largest(found.iloc[:0], "difference")


def test_a_resistance_missing_from_a_state_fails():
    with pytest.raises(ErleakError, match="has 9 resistances, not 10"):
        table(resistances=loading.RESISTANCES[:-1])


def test_a_load_missing_from_the_raw_vectors_fails():
    bench = loading.benches(HD, ["inv_8"])[0]
    raw = {name: 0.0 for name in vector_names(bench)}
    del raw[f"v{bench.uid}_l3_in#branch".lower()]
    with pytest.raises(RejectedState, match=f"vector v{bench.uid}_l3_in#branch is None"):
        loading.evaluate(bench, "0", 1e3, TT, raw, 1.8)


def vector_names(bench):
    names = [node.lower() for node in bench.places().values()]
    names += [f"{bench.source(part, port)}#branch".lower() for part, port in bench.places()]
    names += [f"{bench.uid}_{name}".lower() for name in ("n0", "n1", "i_out")]
    names += [f"v{bench.uid}_r#branch".lower()] + [f"v{bench.uid}_l{index}_in#branch".lower() for index in (1, 2, 3)]
    return names


def test_every_part_of_the_bench_is_named_for_its_op():
    bench = loading.benches(HD, ["nand3_1"])[0]
    parts = {bench.part_of(name) for name in vector_names(bench)}
    assert parts == {"d", "l1", "l2", "l3", "i", "j0", "j1"}
    assert bench.part_of(f"{bench.uid}_n1") == "d" and bench.part_of(f"v{bench.uid}_l2_in#branch") == "l2"


def test_report_of_one_row():
    from conftest import markdown_tables

    found = table((0, {"i_r": 2e-17}))
    floats = pd.DataFrame([{"library": HD, "corner": TT, "driver": "einvp_1", "state": "10", "v_n1_low": 0.43,
                            "v_n1_high": 0.44, "p_load_low": 1.4e-8, "p_load_high": 1.5e-8, "p_clean_load": 2e-13,
                            "p_isolated_driver": 1.6e-13, "wander": 0.01, "p_isolated_driver_kit_gmin": 5.8e-12}])
    text = loading.markdown(found, floats, "a test")
    assert "no loading effect above the floor" in text and "Figures from run a test" in text
    summary, float_table = markdown_tables(text)
    assert summary[2][:4] == [HD, TT, "10", f"2e-17 (inv_8 0 10 ohm)"]
    assert float_table[2] == [HD, TT, "10", "0.43 to 0.44", "1.4e-08 to 1.5e-08", "2e-13", "7e+04 to 7.5e+04",
                              "1.0%", "1.6e-13", "5.8e-12"]


# THE BENCH'S OWN MEASUREMENT AGAINST A HAND CALCULATION, AND A SECOND SIMULATION

def bench_row(driver, state, resistance, loads, extra, library=HD, corner_name=TT):
    """One row of the loading bench in a session of its own process."""
    from erleak.sim.options import set_commands
    from erleak.sim.session import Session

    library = kit.library(library)
    bench = loading.LoadingBench(netlist.subcircuit(library, driver), netlist.subcircuit(library, loading.LOAD_CELL),
                                 loads)
    bench = loading.LoadingBench(bench.driver, bench.load, loads, string.Template(extra).substitute(uid=bench.uid))
    corner = kit.corner(corner_name)
    session = Session(Path(tempfile.mkdtemp(prefix="erleak-test-")), set_commands(None, library.kit))
    session.load(deck.session_deck([bench], corner.process, corner.temp))
    raw, _ = loading.measure(session, bench, state, resistance, corner.vdd, corner.name)
    return loading.evaluate(bench, state, resistance, corner.name, raw, corner.vdd)


@pytest.fixture(scope="module")
def rows():
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(3, mp_context=context) as pool:
        resistor = pool.submit(bench_row, "inv_8", "0", 1e4, 0, (CASES / "loading_resistor.sp").read_text())
        loaded = pool.submit(bench_row, "nand3_1", "111", 1e3, loading.LOADS, "")
        gates = pool.submit(bench_row, "inv_8", "0", 1e4, loading.LOADS, "", SG13G2, "typ_1p20V_25C")
        return resistor.result(), loaded.result(), gates.result()


@pytest.mark.slow
def test_a_megohm_to_ground_draws_v_over_r_through_r(rows):
    found, _, _ = rows
    assert found["v_n0"] > 1.7
    assert found["i_r"] == pytest.approx(found["v_n0"] / (1e4 + 1e6), rel=1e-6)
    assert found["v_n0"] - found["v_n1"] == pytest.approx(1e4 * found["i_r"], rel=1e-6)
    assert found["i_r"] > 1e6 * loading.ABSTOL


@pytest.mark.slow
def test_a_row_against_a_batch_deck_written_apart(rows, tmp_path):
    _, found, _ = rows
    printed = batch("hd_loading_nand3_1_111_1k.sp", tmp_path, "p_driver", "p_load1", "v_n0")
    assert found["v_n0"] == pytest.approx(printed["v_n0"], abs=1e-6) and found["v_n0"] < 0.01
    assert found["p_driver"] == pytest.approx(printed["p_driver"], rel=2e-3)
    assert found["p_load1"] == pytest.approx(printed["p_load1"], rel=2e-3)
    assert abs(found["i_r"]) < loading.ABSTOL


@pytest.mark.slow
def test_gate_current_of_the_sg13g2_loads_drops_r_times_i_across_r(rows):
    """SG13G2's loads draw gate current: the drop across R is R times I(R), and I(R) is the sum of the loads'
    input currents."""
    _, _, found = rows
    assert found["i_r"] > 1000 * loading.ABSTOL
    assert found["v_n0"] - found["v_n1"] == pytest.approx(1e4 * found["i_r"], rel=1e-6)
    assert found["i_r"] == pytest.approx(sum(found[f"i_load{index}"] for index in (1, 2, 3)), rel=1e-6)


def test_verdict_of_rows_above_a_floor():
    found = table((0, {"i_r": 2e-12, "i_load1": 2e-12}), (9, {"v_n1": 1.8 - 2e-8, "p_loaded": 2e-12}))
    text = loading.verdict(HD, found)
    assert text.startswith(f"{HD}: 2 of 10 rows of logic states lie above a floor")
    assert "I(R) in 1, V(N0) - V(N1) in 1, the change of the total in 1" in text
    assert "up to 2e-12 A each" in text and "+1 of the isolated sum (tt_025C_1v80 inv_8 0 10000 ohm)" in text


def test_supplies_are_the_library_pins():
    bench = loading.benches(kit.library(SG13G2), ["nand3_1"])[0]
    assert bench.levels("101", 1.2)[("d", "VDD")] == 1.2 and bench.levels("101", 1.2)[("d", "VSS")] == 0.0
    assert bench.levels("101", 1.2)[("d", "B")] == 0.0
    levels = loading.benches(kit.library(HD), ["nand3_1"])[0].levels("101", 1.8)
    assert [levels[("d", pin)] for pin in ("VPWR", "VPB", "VGND", "VNB")] == [1.8, 1.8, 0.0, 0.0]
