import contextlib
import dataclasses
import datetime
import io
import re
import shutil
import subprocess
import warnings

import pandas as pd
import pytest

from conftest import LIBRARIES
from liberty.parser import parse_liberty

from erleak.sim import cache, netlist, options, runner, session
from erleak.kit import catalogue
from erleak import kit, liberty
from erleak.liberty import reference
from erleak.measure import states
from erleak.errors import LibertyError
from erleak.measure import tables

CELLS = ["nand3_1", "inv_8"]
MADE = {"revision": "v0.1-3-g0123abc", "ngspice": "45", "models": "0" * 64,
        "options": "abstol=1e-15 gmin=1e-18 set ngbehavior=hsa", "date": "2000-01-01"}     # fixed test values


def merged(build, library, corner="tt_025C_1v80", cells=CELLS):
    corner = kit.corner(corner)
    return liberty.library_text(library, corner, cells, tables.results(library, cells, corner, build),
                                tables.capacitances(library, cells, corner, build))


@pytest.mark.slow
@pytest.mark.parametrize("library", LIBRARIES)
def test_merged_library_reads_back(library, characterized, tmp_path):
    text = merged(characterized, library)
    group = parse_liberty(text)
    cells = {str(cell.args[0]).strip('"'): cell for cell in group.get_groups("cell")}
    assert len(cells[f"{library}__nand3_1"].get_groups("leakage_power")) == 8
    assert len(cells[f"{library}__inv_8"].get_groups("leakage_power")) == 2
    path = tmp_path / "merged.lib"
    path.write_text(text)
    assert liberty.check_header(path, library, kit.corner("tt_025C_1v80")) == []

    table = tables.results(library, CELLS, kit.corner("tt_025C_1v80"), characterized)
    nand = table[table.bench == f"{kit.SHORT[library]}_nand3_1"]
    values = {str(power["when"]).strip('"'): float(power["value"]) for power in cells[f"{library}__nand3_1"].get_groups("leakage_power")}
    assert values["A&B&C"] == pytest.approx(nand[nand.state == "111"].p_total.item() / 1e-9, rel=1e-5)
    assert float(cells[f"{library}__nand3_1"]["cell_leakage_power"]) == pytest.approx(nand.p_total.mean() / 1e-9, rel=1e-5)
    pins = {str(pin.args[0]).strip('"'): pin for pin in cells[f"{library}__nand3_1"].get_groups("pin")}
    assert str(pins["Y"]["function"]).strip('"') == "!A|!B|!C"
    assert 0.5e-3 < float(pins["A"]["capacitance"]) < 5e-3


@pytest.mark.slow
@pytest.mark.parametrize("library", LIBRARIES)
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
        liberty.write_cell(sub, table, kit.corner("tt_025C_1v80"), 1e-9, {}, 1e-12)


@pytest.mark.slow
@pytest.mark.parametrize("unit", ['"1pW"', '"1uW"'])
def test_unit_1000_times_off_fails_the_header_check(unit, characterized, tmp_path):
    text = merged(characterized, "sky130_fd_sc_hd")
    path = tmp_path / "merged.lib"
    path.write_text(re.sub(r'leakage_power_unit : "1nW"', f"leakage_power_unit : {unit}", text))
    problems = liberty.check_header(path, "sky130_fd_sc_hd", kit.corner("tt_025C_1v80"))
    assert len(problems) == 1 and problems[0].startswith("leakage_power_unit")


def test_wrong_conditions_fail_the_header_check(tmp_path):
    facts = liberty.header_facts("sky130_fd_sc_hd", kit.corner("tt_025C_1v80"))
    facts["nom_temperature"] = 26.0
    path = tmp_path / "merged.lib"
    path.write_text(liberty.write_header("sky130_fd_sc_hd", kit.corner("tt_025C_1v80"), facts, MADE) + "}\n")
    assert liberty.check_header(path, "sky130_fd_sc_hd", kit.corner("tt_025C_1v80")) == \
        ["nom_temperature is 26, the corner table has 25", "nom_temperature is 26, the kit's tt_025C_1v80 header has 25"]


@pytest.mark.parametrize("library", LIBRARIES)
def test_unshipped_corner_takes_tt_units_and_its_own_conditions(library, tmp_path):
    facts = liberty.header_facts(library, kit.corner("tt_125C_1v80"))
    assert facts["leakage_power_unit"] == "1nW" and facts["capacitive_load_unit"] == "1pf"
    assert facts["nom_temperature"] == 125 and facts["operating_conditions"]["temperature"] == 125
    path = tmp_path / "merged.lib"
    path.write_text(liberty.write_header(library, kit.corner("tt_125C_1v80"), facts, MADE) + "}\n")
    assert liberty.check_header(path, library, kit.corner("tt_125C_1v80")) == []
    path.write_text(liberty.write_header(library, kit.corner("tt_125C_1v80"), facts | {"nom_temperature": 25.0}, MADE) + "}\n")
    assert liberty.check_header(path, library, kit.corner("tt_125C_1v80")) == ["nom_temperature is 25, the corner table has 125"]


def test_garbled_header_is_an_error():
    with pytest.raises(LibertyError, match="cannot be parsed"):
        liberty.read_header('library ("x") {\n  time_unit : "1ns" \n  voltage_unit ( ;\n', "garbled.lib")
    with pytest.raises(LibertyError, match="does not begin with a library"):
        liberty.read_header("cell (x) {}\n", "garbled.lib")
    with pytest.raises(LibertyError, match="has no voltage_unit.*leakage_power_unit"):
        liberty.read_header('library ("x") {\n time_unit : "1ns";\n}\n', "short.lib")
    with pytest.raises(LibertyError, match="garbled.lib: input_threshold_pct_rise fifty is not a number"):
        liberty.read_header('library ("x") {\n  input_threshold_pct_rise : fifty;\n}\n', "garbled.lib")


def test_garbled_shipped_header_is_an_error(monkeypatch, tmp_path):
    (tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib").mkdir(parents=True)
    (tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(
        'library ("sky130_fd_sc_hd__tt_025C_1v80") {\n  leakage_power_unit : "1nW"\n  capacitive_load_unit(1.0 "pf");\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__tt_025C_1v80.lib"):
        liberty.header_facts("sky130_fd_sc_hd", kit.corner("tt_025C_1v80"))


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
    assert liberty.function(sub, table_of(states, [1.8] * 7 + [0.0]), 1.8) == ({"Y": "!A|!B|!C"}, None)


def test_three_state_from_the_float_states():
    sub = netlist.subcircuit("sky130_fd_sc_hd", "einvp_1")
    table = table_of(["00", "01", "10", "11"], [1.2, 1.8, 0.4, 0.0], ["float", "logic", "float", "logic"])
    assert liberty.function(sub, table, 1.8) == ({"Z": "!A"}, "!TE")


def test_output_off_the_rails_is_an_error():
    sub = netlist.subcircuit("sky130_fd_sc_hd", "inv_8")
    with pytest.raises(LibertyError, match="not within 10% of a rail"):
        liberty.function(sub, table_of(["0", "1"], [1.8, 0.9]), 1.8)


@pytest.mark.parametrize("voltage, level", [(0.179, 0), (0.181, None), (1.619, None), (1.621, 1)])
def test_rail_bands(voltage, level):
    assert liberty.logic_level(voltage, 1.8) == level


@pytest.mark.parametrize("vdd", [1.8, 1.44, 1.2])
def test_a_level_exactly_on_a_band_edge_belongs_to_the_rail(vdd):
    # Each edge is computed as logic_level computes it, so the comparison meets the edge exactly
    assert liberty.logic_level(liberty.RAIL_SHARE * vdd, vdd) == 0
    assert liberty.logic_level((1 - liberty.RAIL_SHARE) * vdd, vdd) == 1


def test_voltage_map_missing_or_wrong_fails_the_header_check(tmp_path):
    facts = liberty.header_facts("sky130_fd_sc_hd", kit.corner("ss_n40C_1v44"))
    path = tmp_path / "merged.lib"
    path.write_text(liberty.write_header("sky130_fd_sc_hd", kit.corner("ss_n40C_1v44"), facts | {"voltage_map": {"VPWR": 1.8, "VGND": 0.0}}, MADE) + "}\n")
    assert liberty.check_header(path, "sky130_fd_sc_hd", kit.corner("ss_n40C_1v44")) == [
        "voltage_map of VPWR is not 1.44", "voltage_map of VNB is not 0", "voltage_map of VPB is not 1.44"]


# PROVENANCE

def parsed_quietly(text):
    """liberty-parser's reading of text; a warning or anything printed fails."""
    printed = io.StringIO()
    with warnings.catch_warnings(), contextlib.redirect_stdout(printed):
        warnings.simplefilter("error")
        group = parse_liberty(text)
    assert printed.getvalue() == ""
    return group


def test_provenance_reads_back_from_the_header(tmp_path):
    path = tmp_path / "merged.lib"
    path.write_text(liberty.write_header("sky130_fd_sc_hd", kit.corner("tt_125C_1v80"),
                                         liberty.header_facts("sky130_fd_sc_hd", kit.corner("tt_125C_1v80")), MADE) + "}\n")
    group = parsed_quietly(path.read_text())
    assert str(group["revision"]).strip('"') == MADE["revision"] and str(group["date"]).strip('"') == MADE["date"]
    assert liberty.read_provenance(path.read_text(), "merged.lib") == MADE
    assert liberty.check_header(path, "sky130_fd_sc_hd", kit.corner("tt_125C_1v80")) == []


def test_provenance_of_this_checkout():
    described = subprocess.run(["git", "-C", str(liberty.ROOT), "describe", "--always", "--dirty"],
                               capture_output=True, text=True, check=True)
    made = liberty.provenance(kit.corner("ss_n40C_1v44"))
    assert made["revision"] == described.stdout.strip()
    assert made["ngspice"] == session.ngspice_version()
    assert made["models"] == cache.model_digest(str(kit.model_library()), "ss")
    assert made["options"] == options.option_string()
    assert made["date"] == datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def test_a_folder_outside_git_is_named_so(tmp_path):
    assert liberty.revision(tmp_path) == liberty.NOT_A_CHECKOUT


def test_a_checkout_without_git_is_named_so(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    assert liberty.revision() == liberty.NO_GIT


def test_a_failing_git_is_an_error(tmp_path):
    (tmp_path / ".git").write_text("gitdir: nowhere\n")
    with pytest.raises(LibertyError, match=f"git describe cannot name the revision of {tmp_path}"):
        liberty.revision(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ('  comment : "erleak revision', '  remark : "erleak revision', "the header has no comment"),
    ('  date : "2000-01-01";\n', "", "the header has no date"),
    ('"erleak revision=', '"erleak release=', "field 'release=.*' cannot be read"),
    ("; ngspice=45", "", "the comment has no ngspice"),
    ('date : "2000-01-01"', 'date : "01/01/2000"', "is not an ISO date"),
    ('revision : "v0.1-3-g0123abc"', 'revision : "v0.1-4-g4567def"', "names revision v0.1-3-g0123abc, the revision"),
])
def test_unreadable_provenance_is_an_error(old, new, message):
    text = liberty.write_header("sky130_fd_sc_hd", kit.corner("tt_125C_1v80"),
                                liberty.header_facts("sky130_fd_sc_hd", kit.corner("tt_125C_1v80")), MADE) + "}\n"
    assert old in text
    with pytest.raises(LibertyError, match=message):
        liberty.read_provenance(text.replace(old, new, 1), "merged.lib")


def test_a_quote_in_the_provenance_is_an_error():
    with pytest.raises(LibertyError, match="revision .* cannot stand in a Liberty string"):
        liberty.provenance_comment(MADE | {"revision": 'v0.1"'})


# PG PINS AND PIN CAPACITANCE

def inv_8_text(pins):
    """inv_8 at tt_025C_1v80 from a made-up truth table and the capacitance rows of pins."""
    table = pd.DataFrame({"library": kit.LIBRARIES[0], "cell": "inv_8", "state": ["0", "1"], "when": ["!A", "A"],
                          "v_out": [1.8, 0.0], "klass": ["logic"] * 2, "p_total": [1e-12, 2e-12]})
    facts = liberty.header_facts(kit.LIBRARIES[0], kit.corner("tt_025C_1v80"))
    return liberty.cell_text(kit.LIBRARIES[0], "inv_8", kit.corner("tt_025C_1v80"), table, pd.DataFrame(pins), facts)


def test_power_pins_name_their_bias_pins_as_the_kit_does():
    text = inv_8_text([{"cell": "inv_8", "pin": "A", "side": "x", "rise_capacitance": 1e-14, "fall_capacitance": 1e-14}])
    written = {str(pin.args[0]).strip('"'): pin for pin in parsed_quietly(f'library ("x") {{\n{text}}}\n')
               .get_groups("cell")[0].get_groups("pg_pin")}
    _, _, groups = reference.shipped_groups(kit.LIBRARIES[0], "tt_025C_1v80", ["inv_8"])
    shipped = {str(pin.args[0]).strip('"'): pin for pin in groups["inv_8"].get_groups("pg_pin")}
    assert sorted(written) == sorted(shipped) == sorted(kit.LIBRARIES[0].pins)
    for name, pin in shipped.items():
        for key in ("pg_type", "related_bias_pin", "voltage_name"):
            assert str(written[name].get(key)) == str(pin.get(key)), (name, key)
    for name in ("VGND", "VPWR"):
        assert [attribute.name for attribute in written[name].attributes] == ["pg_type", "related_bias_pin", "voltage_name"]


@pytest.mark.parametrize("rise, fall", [(2.5e-15, 1.5e-15), (1.5e-15, 2.5e-15)])
def test_capacitance_is_the_larger_of_rise_and_fall(rise, fall):
    # Rise and fall peak at different side states, so taking both from one side state fails
    pins = [{"cell": "inv_8", "pin": "A", "side": "x", "rise_capacitance": rise, "fall_capacitance": 0.5 * fall},
            {"cell": "inv_8", "pin": "A", "side": "y", "rise_capacitance": 0.5 * rise, "fall_capacitance": fall}]
    group = parsed_quietly(f'library ("x") {{\n{inv_8_text(pins)}}}\n').get_groups("cell")[0]
    pin = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}["A"]
    assert float(pin["rise_capacitance"]) == pytest.approx(rise / 1e-12)
    assert float(pin["fall_capacitance"]) == pytest.approx(fall / 1e-12)
    assert float(pin["capacitance"]) == pytest.approx(max(rise, fall) / 1e-12)


# EVERY CLASS OF CELL

def rows_of(library, cell, chosen, voltages, values=None, klass=None):
    """Results rows of a cell, one per state, with v_outputs written as the results table holds them."""
    return pd.DataFrame({"library": library, "cell": cell, "state": chosen,
                         "when": [states.when(netlist.subcircuit(library, cell).inputs, state) for state in chosen],
                         "klass": klass or ["logic"] * len(chosen), "p_total": values or [1e-12] * len(chosen),
                         "v_out": [next(iter(found.values()), float("nan")) for found in voltages],
                         "v_outputs": [";".join(f"{pin}={value:g}" for pin, value in found.items()) for found in voltages]})


def capacitances_of(cell, pins):
    return pd.DataFrame([{"cell": cell, "pin": pin, "side": "x", "rise_capacitance": 1e-15, "fall_capacitance": 1e-15}
                         for pin in pins], columns=["cell", "pin", "side", "rise_capacitance", "fall_capacitance"])


def cell_group(library, cell, table, pins=()):
    facts = liberty.header_facts(library, kit.corner(kit.library(library).kit.corners[0]))
    text = liberty.cell_text(library, cell, kit.corner(kit.library(library).kit.corners[0]), table, capacitances_of(cell, pins), facts)
    return parsed_quietly(f'library ("x") {{\n{text}}}\n').get_groups("cell")[0], text


def full_adder(flipped=None):
    """fa_1's eight states as the kit's functions give them; flipped names a state whose SUM is written wrong."""
    voltages = []
    for index in range(8):
        bits = [int(bit) for bit in format(index, "03b")]
        total = sum(bits)
        level = total % 2 if index != flipped else 1 - total % 2
        voltages.append({"COUT": 1.8 * (total >= 2), "SUM": 1.8 * level})
    return rows_of(kit.LIBRARIES[0], "fa_1", [format(index, "03b") for index in range(8)], voltages)


def test_fa_1_writes_both_functions_from_the_truth_table():
    group, _ = cell_group(kit.LIBRARIES[0], "fa_1", full_adder(), ["A", "B", "CIN"])
    pins = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}
    assert list(pins) == ["A", "B", "CIN", "COUT", "SUM"]
    assert str(pins["COUT"]["function"]).strip('"') == "(A&B)|(A&CIN)|(B&CIN)"
    assert str(pins["SUM"]["function"]).strip('"') == "(A&B&CIN)|(A&!B&!CIN)|(B&!A&!CIN)|(CIN&!A&!B)"
    assert len(group.get_groups("leakage_power")) == 8


def test_a_measured_function_that_is_not_the_kit_s_is_an_error():
    with pytest.raises(LibertyError, match='fa_1: output SUM measures ".*", the kit\'s function ".*" differs at states 101'):
        cell_group(kit.LIBRARIES[0], "fa_1", full_adder(flipped=5), ["A", "B", "CIN"])


def test_a_multi_output_row_without_its_voltages_is_an_error():
    table = full_adder()
    table["v_outputs"] = table.v_outputs.str.replace(";SUM=0", "", regex=False)
    with pytest.raises(LibertyError, match="fa_1 state 000: the measured outputs are COUT, the cell's COUT, SUM"):
        cell_group(kit.LIBRARIES[0], "fa_1", table, ["A", "B", "CIN"])
    with pytest.raises(LibertyError, match="fa_1 state 000: the measured outputs are none"):
        cell_group(kit.LIBRARIES[0], "fa_1", table.drop(columns="v_outputs"), ["A", "B", "CIN"])


@pytest.mark.parametrize("library, cell, voltages, functions", [
    (kit.LIBRARIES[0], "conb_1", {"HI": 1.8, "LO": 0.0}, {"HI": "1", "LO": "0"}),
    ("sg13g2_stdcell", "tiehi", {"L_HI": 1.2}, {"L_HI": "1"}),
    ("sg13g2_stdcell", "tielo", {"L_LO": 1.0e-8}, {"L_LO": "0"}),
])
def test_a_tie_is_one_state_without_a_when_and_constant_outputs(library, cell, voltages, functions):
    group, text = cell_group(library, cell, rows_of(library, cell, [""], [voltages], [5.8e-11]))
    [power] = group.get_groups("leakage_power")
    assert power.get("when") is None and "when" not in text
    assert float(power["value"]) == float(group["cell_leakage_power"]) > 0
    pins = {str(pin.args[0]).strip('"'): str(pin["function"]).strip('"') for pin in group.get_groups("pin")}
    assert pins == functions


def test_a_tie_measured_at_the_wrong_rail_is_an_error():
    with pytest.raises(LibertyError, match='conb_1: output HI measures "0", the kit\'s function "1" differs'):
        cell_group(kit.LIBRARIES[0], "conb_1", rows_of(kit.LIBRARIES[0], "conb_1", [""], [{"HI": 0.0, "LO": 0.0}]))


@pytest.mark.parametrize("library", ["sg13g2_stdcell", kit.LIBRARIES[0]])
def test_a_decap_has_its_power_pins_alone(library):
    group, _ = cell_group(library, "decap_8", rows_of(library, "decap_8", [""], [{}], [8.0e-10]))
    assert group.get_groups("pin") == []
    assert sorted(str(pin.args[0]).strip('"') for pin in group.get_groups("pg_pin")) == sorted(kit.library(library).pins)
    [power] = group.get_groups("leakage_power")
    assert power.get("when") is None


def test_two_states_of_a_cell_without_inputs_are_an_error():
    with pytest.raises(LibertyError, match="2 states, 1 expected"):
        cell_group("sg13g2_stdcell", "decap_8", rows_of("sg13g2_stdcell", "decap_8", ["", ""], [{}, {}]))


def test_kapwr_is_a_backup_supply_at_vpwr_and_the_signal_pins_relate_to_it():
    library = kit.LIBRARIES[0]
    group, _ = cell_group(library, "lpflow_clkinvkapwr_2",
                          rows_of(library, "lpflow_clkinvkapwr_2", ["0", "1"], [{"Y": 1.8}, {"Y": 0.0}]), ["A"])
    supplies = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pg_pin")}
    assert sorted(supplies) == ["KAPWR", "VGND", "VNB", "VPB", "VPWR"]
    assert str(supplies["KAPWR"]["pg_type"]).strip('"') == "backup_power"
    assert str(supplies["KAPWR"]["voltage_name"]).strip('"') == "VPWR"
    for pin in group.get_groups("pin"):
        assert str(pin["related_power_pin"]).strip('"') == "KAPWR"


def test_ebufn_2_writes_z_three_state_from_te_b():
    library = kit.LIBRARIES[0]
    table = rows_of(library, "ebufn_2", ["00", "01", "10", "11"], [{"Z": 0.0}, {"Z": 0.43}, {"Z": 1.8}, {"Z": 1.48}],
                    klass=["logic", "float", "logic", "float"])
    group, _ = cell_group(library, "ebufn_2", table, ["A", "TE_B", "Z"])
    pin = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}["Z"]
    assert (str(pin["function"]).strip('"'), str(pin["three_state"]).strip('"')) == ("A", "TE_B")
    with pytest.raises(LibertyError, match="no measured capacitance of Z"):
        cell_group(library, "ebufn_2", table, ["A", "TE_B"])


def test_a_kit_function_that_cannot_be_read_is_an_error(monkeypatch):
    found = catalogue.entry(kit.LIBRARIES[0], "inv_8")
    garbled = catalogue.Pin("Y", "output", "(!A", None)
    monkeypatch.setattr(catalogue, "entry", lambda library, cell: dataclasses.replace(found, pins=(found.pins[0], garbled)))
    with pytest.raises(LibertyError, match=r'inv_8: the kit\'s function "\(!A" of Y cannot be read'):
        cell_group(kit.LIBRARIES[0], "inv_8", rows_of(kit.LIBRARIES[0], "inv_8", ["0", "1"], [{"Y": 1.8}, {"Y": 0.0}]), ["A"])
