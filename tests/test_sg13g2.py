import concurrent.futures
import multiprocessing
import pickle
import shutil
import tempfile
from pathlib import Path

import pandas as pd
import pytest

from erleak import cli, kit, liberty
from erleak.sim import deck, netlist, options, runner
from erleak.liberty import reference
from erleak.check import regress
from erleak.measure import states
from erleak.measure import tables

SG = "sg13g2_stdcell"
TYP = "typ_1p20V_25C"


# THE LIBRARY TABLE

def test_a_library_is_its_own_name_and_pickles_to_the_table():
    library = kit.library(SG)
    assert library == SG and {library: 1}[SG] == 1 and pickle.loads(pickle.dumps(library)) is library
    assert library.cell_name("mux2i_1") == "sg13g2_mux2_1" and library.cell_of("sg13g2_einvn_2") == "einvn_2"
    assert library.kit_cell("mux2i_1") == library.kit_cell("sg13g2_mux2_1") == library.kit_cell("mux2_1") == "mux2_1"
    assert kit.cells_of(["mux2i_1", "nand2_1", "sg13g2_mux2_1"], SG) == ["mux2_1", "nand2_1"]
    assert kit.cells_of({library: ["einvn_2"]}, SG) == ["einvn_2"] and kit.cells_of({}, SG) == []
    assert library.cell_name("nand3_1") == "sg13g2_nand3_1" and kit.library("sky130_fd_sc_hd").cell_name("nand3_1") == \
        "sky130_fd_sc_hd__nand3_1"
    assert library.kit.section("ss") == "mos_ss" and library.kit.ngbehavior is None
    assert kit.library("sky130_fd_sc_hdll").kit.ngbehavior == "hsa"


def test_each_library_runs_at_its_own_kits_corners():
    pairs = kit.pairs(kit.LIBRARIES, ["tt_125C_1v80", TYP])
    assert [(library.short, corner.name) for library, corner in pairs] == [
        ("hd", "tt_125C_1v80"), ("hdll", "tt_125C_1v80"), ("sg13g2", TYP)]
    changed = kit.Corner(f"{TYP}+process=ss", "ss", 1.2, 25)
    assert kit.pairs([SG], [changed]) == [(SG, changed)]
    assert cli.main(["characterize", "--libraries", SG, "--cells", "inv_8", "--corners", "tt_025C_1v80"]) == 1


def test_the_twins_have_the_kits_ports_and_the_float_class_comes_from_te_b():
    einvn = netlist.subcircuit(SG, "einvp_1")
    assert einvn.name == "sg13g2_einvn_2" and einvn.ports == ("Z", "A", "TE_B", "VDD", "VSS")
    assert einvn.inputs == ("A", "TE_B") and einvn.output == "Z"
    bench = deck.Bench(einvn)
    assert [states.klass(bench, state) for state in ("00", "01", "10", "11")] == ["logic", "float", "logic", "float"]
    held = deck.Bench(einvn, held=True)
    assert states.states(held) == ["010", "011", "110", "111"]
    assert states.levels(bench, "10", 1.2) == {"A": 1.2, "TE_B": 0.0, "VDD": 1.2, "VSS": 0.0}
    mux = netlist.subcircuit(SG, "mux2i_1")
    assert mux.name == "sg13g2_mux2_1" and mux.output == "X"


def test_the_option_string_holds_the_kits_settings_and_compiled_models():
    sky130 = options.option_string()
    assert sky130 == "abstol=1e-15 gmin=1e-18 itl1=500 reltol=1e-06 set ng_nomodcheck set ngbehavior=hsa"
    found = options.option_string(None, kit.SG13G2)
    assert "ngbehavior" not in found and "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in found
    assert options.set_commands(None, kit.SG13G2)[0].startswith("osdi /") and not any(
        line.startswith("set ngbehavior") for line in options.set_commands(None, kit.SG13G2))


# A CHANGED COMPILED MODEL MISSES THE CACHE (T2)

@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """A PDK_ROOT whose SG13G2 psp103.osdi differs from the kit's by one byte at its end."""
    root = kit.pdk_root()
    copy = tmp_path / "pdk"
    copy.mkdir()
    for entry in root.iterdir():
        if entry.name != "ihp-sg13g2":
            (copy / entry.name).symlink_to(entry)
    sg13g2 = copy / "ihp-sg13g2"
    (sg13g2 / "libs.tech").mkdir(parents=True)
    for entry in (root / "ihp-sg13g2").iterdir():
        if entry.name != "libs.tech":
            (sg13g2 / entry.name).symlink_to(entry)
    shutil.copytree(root / "ihp-sg13g2/libs.tech/ngspice", sg13g2 / "libs.tech/ngspice", symlinks=True)
    osdi = sg13g2 / "libs.tech/ngspice/osdi/psp103.osdi"
    osdi.write_bytes(osdi.read_bytes() + b"\0")
    monkeypatch.setenv("PDK_ROOT", str(copy))
    return copy


def test_a_changed_compiled_model_misses_the_cache_and_names_models(kit_copy, monkeypatch):
    monkeypatch.setattr(regress, "ngspice_version", lambda: "45")
    (baseline,) = regress.find_baselines([SG], ["nand3_1"], [TYP])
    fields = regress.header(SG, "nand3_1", kit.corner(TYP))
    assert fields["options"] == baseline.header["options"] and fields["netlist"] == baseline.header["netlist"]
    assert fields["models"] != baseline.header["models"]
    outcome = regress.compare([baseline], {(SG, "nand3_1", TYP): baseline.table}, {(SG, "nand3_1", TYP): fields}, None)
    assert [(field, requested) for _, field, _, _, requested in outcome.differences] == [("models", False)]
    assert outcome.failed and regress.summary(outcome, None)[0].startswith("header models: ")

    # Every job key under the changed kit differs from the kit's own
    changed = {job[4] for job in runner.session_jobs(kit.corner(TYP), SG, ["nand3_1"], None, "45", kinds=tables.KINDS)[2]}
    monkeypatch.undo()
    assert not changed & {job[4] for job in runner.session_jobs(kit.corner(TYP), SG, ["nand3_1"], None, "45", kinds=tables.KINDS)[2]}


# THE KIT'S WHENS NAME THE OUTPUT LEVEL

def measured(rows):
    return pd.DataFrame([{"library": kit.library(SG), "klass": klass, "cell": cell, "state": state, "when": when,
                          "p_total": power, "v_out": level} for cell, state, when, klass, power, level in rows],
                        columns=states.COLUMNS)


def test_a_when_that_names_the_output_is_matched_by_the_measured_level():
    table = measured([("inv_8", "0", "!A", "logic", 330e-12, 1.2), ("inv_8", "1", "A", "logic", 650e-12, 1e-7),
                      ("einvn_2", "00", "!A&!TE_B", "logic", 190e-12, 1.2),
                      ("einvn_2", "01", "!A&TE_B", "float", 84e-12, 1.08),
                      ("einvn_2", "10", "A&!TE_B", "logic", 270e-12, 1e-7),
                      ("einvn_2", "11", "A&TE_B", "float", 70e-12, 0.63)])
    gate = reference.gate(table, kit.corner(TYP), SG)
    compared = gate.states.set_index(["cell", "state"])
    assert compared.kit_when.to_dict() == {("inv_8", "0"): "!A&Y", ("inv_8", "1"): "A&!Y",
                                           ("einvn_2", "00"): "!A&!TE_B&Z", ("einvn_2", "10"): "A&!TE_B&!Z"}
    assert gate.population == 4 and gate.unshipped == ["einvn_2 01", "einvn_2 11"]
    assert f"{SG} at {TYP}: the float states einvn_2 01, einvn_2 11 are not compared" in reference.markdown([gate], "a", [])


def test_a_logic_state_whose_output_level_matches_no_when_fails():
    table = measured([("inv_8", "0", "!A", "logic", 330e-12, 0.0), ("inv_8", "1", "A", "logic", 650e-12, 1e-7)])
    with pytest.raises(Exception, match=r"state 0 \(!A\) matches 0 shipped leakage_power groups"):
        reference.gate(table, kit.corner(TYP), SG)


def test_a_header_that_ends_in_a_group_of_its_own_is_closed_once():
    text = 'library (x) {\n  time_unit : "1ns";\n  power_lut_template (t) {\n    variable_1 : input_transition_time;\n  }\n'
    assert liberty.header_text(text, "x").endswith('    variable_1 : input_transition_time;\n  }\n\n}\n')
    assert liberty.header_text(text + "}\n", "x") == liberty.header_text(text, "x")


def test_the_sg13g2_header_has_the_kits_units_and_both_power_pins():
    facts = liberty.header_facts(SG, kit.corner("slow_1p08V_125C"))
    assert facts["leakage_power_unit"] == "1pW" and facts["voltage_map"] == {"VDD": 1.08, "VSS": 0.0}
    assert facts["nom_voltage"] == 1.08 and facts["nom_temperature"] == 125


# THE REGRESSION JUDGES TOTAL POWER, NOT THE SUPPLY CURRENT (T1)

def test_a_move_of_the_input_power_alone_is_flagged():
    (baseline,) = regress.find_baselines([SG], ["a21oi_1"], [TYP])
    run = baseline.table.copy()
    row = run.state == "111"
    run.loc[row, "p_inputs"] *= 0.85
    run.loc[row, "p_total"] = run.p_vpwr[row] + run.p_inputs[row]
    outcome = regress.compare([baseline], {(SG, "a21oi_1", TYP): run}, {(SG, "a21oi_1", TYP): baseline.header}, None)
    move = next(move for move in outcome.moves if move.state == "111")
    assert move.flagged and move.supply[0] == move.supply[1]
    assert not regress.flagged(*move.supply)


@pytest.mark.slow
def test_thicker_oxide_moves_a21oi_111_on_power_and_hardly_on_supply(tmp_path):
    models = shutil.copytree(kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models", tmp_path / "models")
    library = models / "cornerMOSlv.lib"
    text = library.read_text()
    start, end = text.index(".LIB mos_tt"), text.index(".ENDL mos_tt")
    section = text[start:end]
    for device in ("nmos", "pmos"):
        section = section.replace(f"sg13g2_lv_{device}_toxo   = 1.0000", f"sg13g2_lv_{device}_toxo   = 1.0040")
    library.write_text(text[:start] + section + text[end:])
    outcome = regress.regress(tmp_path / "build", ("models", str(library)), [SG], ["a21oi_1"], [kit.corner(TYP)])
    move = next(move for move in outcome.moves if move.state == "111")
    assert move.flagged and move.relative == pytest.approx(-0.097, abs=0.005)
    assert move.supply[1] - move.supply[0] == pytest.approx(-0.30e-12, abs=0.05e-12)
    assert not regress.flagged(*move.supply)
    assert [(field, requested) for _, field, _, _, requested in outcome.differences] == [("models", True)]


def test_models_of_two_kits_cannot_change_at_once(monkeypatch, capsys):
    monkeypatch.setattr(runner, "characterize", lambda *arguments, **options: pytest.fail("a session was started"))
    path = kit.pdk_root() / kit.SG13G2.models
    assert cli.main(["regress", "--models", str(path)]) == 2
    assert "a model library belongs to one kit" in capsys.readouterr().err


# A SESSION OF EACH KIT AFTER ONE OF THE OTHER (T4)

def modes_in_turn(first, second):
    """The compatibility note of a deck of each kit, loaded in turn in one libngspice."""
    from erleak.sim.session import Session

    session = Session(Path(tempfile.mkdtemp(prefix="erleak-test-")), options.set_commands(None, first))
    notes = []
    for found in (first, second):
        session.prepare(options.set_commands(None, found))
        bench = deck.Bench(netlist.subcircuit(SG if found is kit.SG13G2 else "sky130_fd_sc_hd", "inv_8"))
        if found is kit.SG13G2:
            session.load(deck.session_deck([bench], "tt", 25))
        else:
            session.load("* a deck of sky130's mode\nR1 a 0 1k\nV1 a 0 1\n.end")
        notes.append(session.mode_note)
    return notes


@pytest.mark.slow
@pytest.mark.parametrize("first, second", [(kit.SKY130, kit.SG13G2), (kit.SG13G2, kit.SKY130)])
def test_a_session_of_each_kit_after_one_of_the_other(first, second):
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        notes = pool.submit(modes_in_turn, first, second).result()
    expected = {kit.SKY130: "Note: Compatibility modes selected: hs a", kit.SG13G2: "Note: No compatibility mode selected!"}
    assert notes == [expected[first], expected[second]]


# THE DOUBLED LENGTH OF THE nand3_nmos_length FAULT, ON ONE DEVICE

def off_currents(corner_name, lengths):
    """Drain current of one off sg13_lv_nmos (W 740 nm, VDS at VDD) at each length, in a session of its own."""
    from erleak.sim.session import Session

    corner = kit.corner(corner_name)
    session = Session(Path(tempfile.mkdtemp(prefix="erleak-test-")), options.set_commands(None, kit.SG13G2))
    devices = "\n".join(f"V{index} d{index} 0 {corner.vdd:g}\nXN{index} d{index} 0 0 0 sg13_lv_nmos w=740n "
                        f"l={length:g}n ng=1" for index, length in enumerate(lengths))
    session.load(f"* one off nmos per length\n.lib {kit.SG13G2.model_library()} {kit.SG13G2.section(corner.process)}\n"
                 f".temp {corner.temp:g}\n.option {options.spice_options()}\n{devices}\n.end")
    _, convergence = session.op()
    assert convergence not in ("failed", "fallback")
    return [-session.vector(f"v{index}#branch")[0] for index in range(len(lengths))]


@pytest.mark.slow
@pytest.mark.parametrize("corner_name, expected", [("typ_1p20V_25C", [1.62e-11, 7.67e-11]),
                                                   ("slow_1p08V_125C", [1.17e-10, 1.02e-9])])
def test_a_longer_sg13_lv_nmos_leaks_more_at_both_corners_of_the_fault(corner_name, expected):
    """The fault nand3_nmos_length raises sg13g2 nand3_1 state 011, where it lowers sky130's: one off device
    drawn at 260 nm leaks more than at 130 nm in the kit's models."""
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        assert pool.submit(off_currents, corner_name, [130, 260]).result() == pytest.approx(expected, rel=0.01)


# ONE IDENTITY: THE KIT'S CELL NAME

@pytest.mark.slow
def test_one_kit_cell_named_three_ways_is_run_and_written_once(tmp_path, monkeypatch, capsys):
    import re

    from erleak import cli

    assert cli.main(["lib", "--libraries", SG, "--cells", "mux2i_1", "mux2_1", "sg13g2_mux2_1", "--corners", TYP,
                     "--build", str(tmp_path / "build")]) == 0
    text = (tmp_path / "build" / "lib" / f"erleak_{SG}__{TYP}.lib").read_text()
    assert re.findall(r'cell \("(\w+)"\)', text) == ["sg13g2_mux2_1"]
    table = pd.read_csv(tmp_path / "build" / "results" / SG / f"{TYP}.csv", dtype={"state": str})
    assert set(table.cell) == {"mux2_1"} and set(table.bench) == {"sg13g2_mux2_1"} and len(table) == 8
    assert "sg13g2 typ_1p20V_25C cells mux2_1: " in capsys.readouterr().err
