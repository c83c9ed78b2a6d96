import re

import pandas as pd
import pytest
from liberty.parser import parse_liberty

from erleak import kit, liberty, netlist, runner
from erleak.errors import LibertyError

CELLS = ["nand3_1", "inv_8"]


def merged(build, library, corner="tt_025C_1v80", cells=CELLS):
    return liberty.library_text(library, corner, cells, runner.results(library, cells, corner, build),
                                runner.capacitances(library, cells, corner, build))


@pytest.mark.slow
@pytest.mark.parametrize("library", kit.LIBRARIES)
def test_merged_library_reads_back(library, characterized, tmp_path):
    text = merged(characterized, library)
    group = parse_liberty(text)
    cells = {str(cell.args[0]).strip('"'): cell for cell in group.get_groups("cell")}
    assert len(cells[f"{library}__nand3_1"].get_groups("leakage_power")) == 8
    assert len(cells[f"{library}__inv_8"].get_groups("leakage_power")) == 2
    path = tmp_path / "merged.lib"
    path.write_text(text)
    assert liberty.check_header(path, library, "tt_025C_1v80") == []

    table = runner.results(library, CELLS, "tt_025C_1v80", characterized)
    nand = table[table.bench == f"{kit.SHORT[library]}_nand3_1"]
    values = {str(power["when"]).strip('"'): float(power["value"]) for power in cells[f"{library}__nand3_1"].get_groups("leakage_power")}
    assert values["A&B&C"] == pytest.approx(nand[nand.state == "111"].p_total.item() / 1e-9, rel=1e-5)
    assert float(cells[f"{library}__nand3_1"]["cell_leakage_power"]) == pytest.approx(nand.p_total.mean() / 1e-9, rel=1e-5)
    pins = {str(pin.args[0]).strip('"'): pin for pin in cells[f"{library}__nand3_1"].get_groups("pin")}
    assert str(pins["Y"]["function"]).strip('"') == "!A|!B|!C"
    assert 0.5e-3 < float(pins["A"]["capacitance"]) < 5e-3


@pytest.mark.slow
@pytest.mark.parametrize("library", kit.LIBRARIES)
def test_einvp_is_a_three_state_inverter_with_a_z_capacitance(library, characterized):
    group = parse_liberty(merged(characterized, library, cells=["einvp_1"])).get_groups("cell")[0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}
    assert str(pins["Z"]["function"]).strip('"') == "!A"
    assert str(pins["Z"]["three_state"]).strip('"') == "!TE"
    assert 0.5e-3 < float(pins["Z"]["capacitance"]) < 5e-3
    assert len(group.get_groups("leakage_power")) == 4


def test_missing_pin_capacitance_is_an_error():
    sub = netlist.subcircuit("sky130_fd_sc_hd", "inv_8")
    table = pd.DataFrame({"state": ["0", "1"], "when": ["!A", "A"], "v_out": [1.8, 0.0], "klass": ["logic"] * 2,
                          "p_total": [1e-12, 2e-12]})
    with pytest.raises(LibertyError, match="no measured capacitance of A"):
        liberty.write_cell(sub, table, "tt_025C_1v80", 1e-9, {}, 1e-12)


@pytest.mark.slow
@pytest.mark.parametrize("unit", ['"1pW"', '"1uW"'])
def test_unit_1000_times_off_fails_the_header_check(unit, characterized, tmp_path):
    text = merged(characterized, "sky130_fd_sc_hd")
    path = tmp_path / "merged.lib"
    path.write_text(re.sub(r'leakage_power_unit : "1nW"', f"leakage_power_unit : {unit}", text))
    problems = liberty.check_header(path, "sky130_fd_sc_hd", "tt_025C_1v80")
    assert len(problems) == 1 and problems[0].startswith("leakage_power_unit")


def test_wrong_conditions_fail_the_header_check(tmp_path):
    facts = liberty.header_facts("sky130_fd_sc_hd", "tt_025C_1v80")
    facts["nom_temperature"] = 26.0
    path = tmp_path / "merged.lib"
    path.write_text(liberty.write_header("sky130_fd_sc_hd", "tt_025C_1v80", facts) + "}\n")
    assert liberty.check_header(path, "sky130_fd_sc_hd", "tt_025C_1v80") == \
        ["nom_temperature is 26, the corner table has 25", "nom_temperature is 26, the kit's tt_025C_1v80 header has 25"]


@pytest.mark.parametrize("library", kit.LIBRARIES)
def test_unshipped_corner_takes_tt_units_and_its_own_conditions(library, tmp_path):
    facts = liberty.header_facts(library, "tt_125C_1v80")
    assert facts["leakage_power_unit"] == "1nW" and facts["capacitive_load_unit"] == "1pf"
    assert facts["nom_temperature"] == 125 and facts["operating_conditions"]["temperature"] == 125
    path = tmp_path / "merged.lib"
    path.write_text(liberty.write_header(library, "tt_125C_1v80", facts) + "}\n")
    assert liberty.check_header(path, library, "tt_125C_1v80") == []
    path.write_text(liberty.write_header(library, "tt_125C_1v80", facts | {"nom_temperature": 25.0}) + "}\n")
    assert liberty.check_header(path, library, "tt_125C_1v80") == ["nom_temperature is 25, the corner table has 125"]


def test_garbled_header_is_an_error():
    with pytest.raises(LibertyError, match="cannot be parsed"):
        liberty.read_header('library ("x") {\n  time_unit : "1ns" \n  voltage_unit ( ;\n', "garbled.lib")
    with pytest.raises(LibertyError, match="does not begin with a library"):
        liberty.read_header("cell (x) {}\n", "garbled.lib")
    with pytest.raises(LibertyError, match="has no voltage_unit.*leakage_power_unit"):
        liberty.read_header('library ("x") {\n time_unit : "1ns";\n}\n', "short.lib")


def test_garbled_shipped_header_is_an_error(monkeypatch, tmp_path):
    (tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib").mkdir(parents=True)
    (tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(
        'library ("sky130_fd_sc_hd__tt_025C_1v80") {\n  leakage_power_unit : "1nW"\n  capacitive_load_unit(1.0 "pf");\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__tt_025C_1v80.lib"):
        liberty.header_facts("sky130_fd_sc_hd", "tt_025C_1v80")


def test_unit_values():
    assert liberty.unit_value("1nW") == 1e-9
    assert liberty.unit_value("1pf") == 1e-12
    with pytest.raises(LibertyError):
        liberty.unit_value("1 furlong")


def table_of(states, outputs, klass=None):
    return pd.DataFrame({"state": states, "v_out": outputs, "klass": klass or ["logic"] * len(states)})


def test_function_from_the_truth_table():
    sub = netlist.subcircuit("sky130_fd_sc_hd", "nand3_1")
    states = [f"{index:03b}" for index in range(8)]
    assert liberty.function(sub, table_of(states, [1.8] * 7 + [0.0]), 1.8) == ("!A|!B|!C", None)


def test_three_state_from_the_float_states():
    sub = netlist.subcircuit("sky130_fd_sc_hd", "einvp_1")
    table = table_of(["00", "01", "10", "11"], [1.2, 1.8, 0.4, 0.0], ["float", "logic", "float", "logic"])
    assert liberty.function(sub, table, 1.8) == ("!A", "!TE")


def test_output_off_the_rails_is_an_error():
    sub = netlist.subcircuit("sky130_fd_sc_hd", "inv_8")
    with pytest.raises(LibertyError, match="not within 10% of a rail"):
        liberty.function(sub, table_of(["0", "1"], [1.8, 0.9]), 1.8)


@pytest.mark.parametrize("voltage, level", [(0.179, 0), (0.181, None), (1.619, None), (1.621, 1)])
def test_rail_bands(voltage, level):
    assert liberty.logic_level(voltage, 1.8) == level


def test_voltage_map_missing_or_wrong_fails_the_header_check(tmp_path):
    facts = liberty.header_facts("sky130_fd_sc_hd", "ss_n40C_1v44")
    path = tmp_path / "merged.lib"
    path.write_text(liberty.write_header("sky130_fd_sc_hd", "ss_n40C_1v44", facts | {"voltage_map": {"VPWR": 1.8, "VGND": 0.0}}) + "}\n")
    assert liberty.check_header(path, "sky130_fd_sc_hd", "ss_n40C_1v44") == [
        "voltage_map of VPWR is not 1.44", "voltage_map of VPB is not 1.44", "voltage_map of VNB is not 0"]
