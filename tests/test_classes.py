import itertools

import pandas as pd
import pytest
import sympy
from liberty.parser import parse_boolean_function, parse_liberty

from erleak import kit, liberty
from erleak.check import opensta
from erleak.sim import runner
from erleak.measure import states
from erleak.measure import tables
from erleak.sim import cache

HD, SG = "sky130_fd_sc_hd", "sg13g2_stdcell"
HD_CORNER, SG_CORNER = "tt_025C_1v80", "typ_1p20V_25C"
HD_CELLS = ["fa_1", "conb_1", "ebufn_2", "lpflow_clkinvkapwr_2", "tapvpwrvgnd_1"]
SG_CELLS = ["tiehi", "decap_8", "einvn_4", "fill_1"]
NO_DEVICE = {HD: "tapvpwrvgnd_1", SG: "fill_1"}


def characterised(factory, library, cells, corner):
    """A build of the cells, its failures, its results and capacitance tables and its written library."""
    build = factory.mktemp(library)
    failures = runner.characterize([library], cells, [kit.corner(corner)], build, kinds=tables.KINDS)
    finished = [cell for cell in cells if cell not in failures.cells.get((corner, library), {})]
    corner = kit.corner(corner)
    table = tables.results(library, finished, corner, build)
    pins = tables.capacitances(library, finished, corner, build)
    text = liberty.library_text(library, corner, finished, table, pins)
    return {"build": build, "failures": failures, "finished": finished, "table": table, "pins": pins, "text": text,
            "cells": {str(cell.args[0]).strip('"'): cell for cell in parse_liberty(text).get_groups("cell")}}


@pytest.fixture(scope="module")
def hd(tmp_path_factory):
    return characterised(tmp_path_factory, HD, HD_CELLS, HD_CORNER)


@pytest.fixture(scope="module")
def sg(tmp_path_factory):
    return characterised(tmp_path_factory, SG, SG_CELLS, SG_CORNER)


def rows(found, cell):
    table = found["table"]
    return table[(table.cell == cell) & table.klass.isin(states.WRITTEN)].reset_index(drop=True)


def pins_of(found, name):
    return {str(pin.args[0]).strip('"'): pin for pin in found["cells"][name].get_groups("pin")}


def unquoted(value):
    return str(value).strip('"')


def truth_table(function, inputs):
    """The levels of a Liberty function at every input vector, in counting order."""
    expression = parse_boolean_function(function)
    return [bool(expression.xreplace({sympy.Symbol(pin): sympy.true if bit else sympy.false
                                      for pin, bit in zip(inputs, bits)}))
            for bits in itertools.product((False, True), repeat=len(inputs))]


# SKY130_FD_SC_HD

@pytest.mark.slow
def test_fa_1_has_eight_states_and_the_kit_s_functions(hd):
    found = rows(hd, "fa_1")
    print("fa_1 at tt_025C_1v80: " + ", ".join(f"{row.state} {row.p_total / 1e-12:.4g} pW ({row.v_outputs})"
                                              for row in found.itertuples()))
    assert list(found.state) == [format(index, "03b") for index in range(8)] and set(found.klass) == {"logic"}
    for row in found.itertuples():
        voltages = states.output_voltages(row.v_outputs)
        assert sorted(voltages) == ["COUT", "SUM"] and voltages["COUT"] == pytest.approx(row.v_out, rel=1e-6)
        assert all(liberty.logic_level(value, 1.8) is not None for value in voltages.values())
    pins = pins_of(hd, "sky130_fd_sc_hd__fa_1")
    counts = [sum(bits) for bits in itertools.product((0, 1), repeat=3)]
    assert truth_table(unquoted(pins["COUT"]["function"]), ["A", "B", "CIN"]) == [count >= 2 for count in counts]
    assert truth_table(unquoted(pins["SUM"]["function"]), ["A", "B", "CIN"]) == [count % 2 == 1 for count in counts]
    assert all(0.5e-3 < float(pins[pin]["capacitance"]) < 10e-3 for pin in ("A", "B", "CIN"))
    assert len(hd["cells"]["sky130_fd_sc_hd__fa_1"].get_groups("leakage_power")) == 8


@pytest.mark.slow
def test_conb_1_is_one_state_with_hi_1_and_lo_0(hd):
    found = rows(hd, "conb_1")
    print(f"conb_1 at tt_025C_1v80: {found.p_total.item():.4g} W, {found.v_outputs.item()}")
    assert (found.state.item(), found.when.item()) == ("", "")
    cell = hd["cells"]["sky130_fd_sc_hd__conb_1"]
    [power] = cell.get_groups("leakage_power")
    assert power.get("when") is None
    assert {name: unquoted(pin["function"]) for name, pin in pins_of(hd, "sky130_fd_sc_hd__conb_1").items()} == \
        {"HI": "1", "LO": "0"}


@pytest.mark.slow
def test_ebufn_2_floats_with_te_b_high(hd):
    found = rows(hd, "ebufn_2")
    assert list(found.klass) == ["logic", "float", "logic", "float"]
    assert [state[1] for state in found[found.klass == "float"].state] == ["1", "1"]
    z = pins_of(hd, "sky130_fd_sc_hd__ebufn_2")["Z"]
    assert (unquoted(z["function"]), unquoted(z["three_state"])) == ("A", "TE_B")
    assert 0.5e-3 < float(z["capacitance"]) < 10e-3


@pytest.mark.slow
def test_clkinvkapwr_2_has_kapwr_at_vdd_and_its_power_in_vpwr(hd):
    found = rows(hd, "lpflow_clkinvkapwr_2")
    print("lpflow_clkinvkapwr_2 at tt_025C_1v80: " + ", ".join(f"{row.state} {row.p_total / 1e-12:.4g} pW"
                                                              for row in found.itertuples()))
    assert list(found.state) == ["0", "1"] and (found.p_total > 0).all()
    stored = {item: raw["raw"] for bench, item, raw in cache.cached(states.KIND, HD, ["lpflow_clkinvkapwr_2"], kit.corner(HD_CORNER),
                                                                      hd["build"], None)
              if bench.uid == "hd_lpflow_clkinvkapwr_2"}
    for row in found.itertuples():
        raw = stored[row.state]
        assert raw["hd_lpflow_clkinvkapwr_2_kapwr"] == pytest.approx(1.8)
        kapwr = -raw["hd_lpflow_clkinvkapwr_2_kapwr"] * raw["vhd_lpflow_clkinvkapwr_2_kapwr#branch"]
        vpwr = -raw["hd_lpflow_clkinvkapwr_2_vpwr"] * raw["vhd_lpflow_clkinvkapwr_2_vpwr#branch"]
        assert row.p_vpwr == pytest.approx(kapwr + vpwr) and kapwr > 100 * abs(vpwr)
    assert unquoted(pins_of(hd, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")["Y"]["function"]) == "!A"


# SG13G2

@pytest.mark.slow
@pytest.mark.parametrize("cell, function", [("tiehi", {"L_HI": "1"}), ("decap_8", {})])
def test_tiehi_and_decap_8_are_one_state_without_a_when(sg, cell, function):
    found = rows(sg, cell)
    print(f"{cell} at typ_1p20V_25C: {found.p_total.item() / 1e-12:.4g} pW")
    assert (found.state.item(), found.when.item()) == ("", "") and found.p_total.item() > 0
    group = sg["cells"][f"sg13g2_{cell}"]
    [power] = group.get_groups("leakage_power")
    assert power.get("when") is None
    assert float(power["value"]) == float(group["cell_leakage_power"]) == pytest.approx(found.p_total.item() / 1e-12, rel=1e-5)
    assert {name: unquoted(pin["function"]) for name, pin in pins_of(sg, f"sg13g2_{cell}").items()} == function


@pytest.mark.slow
def test_einvn_4_floats_with_te_b_high(sg):
    found = rows(sg, "einvn_4")
    assert list(found[found.klass == "float"].state) == ["01", "11"]
    z = pins_of(sg, "sg13g2_einvn_4")["Z"]
    assert (unquoted(z["function"]), unquoted(z["three_state"])) == ("!A", "TE_B")


# CELLS WITHOUT A DEVICE

@pytest.mark.slow
@pytest.mark.parametrize("library", [HD, SG])
def test_a_cell_without_a_device_is_left_out_and_written_nowhere(hd, sg, library):
    found = {HD: hd, SG: sg}[library]
    corner, cell = {HD: HD_CORNER, SG: SG_CORNER}[library], NO_DEVICE[library]
    left = found["failures"].cells[(corner, library)]
    name = kit.library(library).cell_name(cell)
    assert left == {cell: f"{name} holds no device in {library}.spice, so it has nothing to measure"}
    assert not found["failures"].corners
    path, _ = tables.write_results(library, found["finished"] + [cell], kit.corner(corner), found["build"], left_out=left)
    written = pd.read_csv(path, dtype={"state": str}, keep_default_na=False)
    assert cell not in set(written.cell) and "v_outputs" in written.columns
    assert tables.left_out(library, corner, found["build"]) == left
    assert f'"{name}"' not in found["text"] and cell not in found["finished"]


# OPENSTA

@pytest.mark.slow
@pytest.mark.parametrize("library", [HD, SG])
def test_opensta_reads_the_written_library_of_every_class(hd, sg, library, tmp_path):
    found = {HD: hd, SG: sg}[library]
    corner = {HD: HD_CORNER, SG: SG_CORNER}[library]
    lib, design = tmp_path / "written.lib", tmp_path / "cells.v"
    lib.write_text(found["text"])
    cells = opensta.written_cells(lib, library)
    assert cells == found["finished"]
    design.write_text(opensta.verilog(library, cells, lib.name))
    chosen = opensta.vectors(library, cells)
    reported = opensta.parse(opensta.run(lib, library, cells, chosen, design), f"{library} {corner}")
    agreements = opensta.compare(reported, found["table"], library, corner, chosen)
    assert len(chosen) == (8 if library == HD else 4)
    for item in agreements:
        assert item.opensta == pytest.approx(item.erleak, rel=1e-5, abs=1e-20), item
