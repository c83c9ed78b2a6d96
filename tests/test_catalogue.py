import pytest

from erleak.kit import catalogue
from erleak import cli, kit
from erleak.errors import ErleakError, LibertyError

HD = "sky130_fd_sc_hd"
SG = "sg13g2_stdcell"


@pytest.mark.parametrize("library, cell, group", [
    (HD, "dfxtp_1", "ff"), (SG, "dfrbpq_1", "ff"), (HD, "dlxtp_1", "latch"), (HD, "einvp_1", None), (SG, "mux2i_1", None),
])
def test_storage_group_of_the_kits_cells(library, cell, group):
    assert catalogue.storage_group(library, cell) == group


def test_storage_cells_are_refused_together_by_name():
    with pytest.raises(catalogue.StorageCell, match=r"^sky130_fd_sc_hd__dfxtp_1 \(ff group\), sky130_fd_sc_hd__dlxtp_1 "
                                                    r"\(latch group\) hold a storage group"):
        catalogue.refuse_storage([HD], ["nand3_1", "dfxtp_1", "dlxtp_1"])
    catalogue.refuse_storage([HD, SG], ["nand3_1", "mux2i_1"])


TEXT = """library (nokit) {
  cell ("nokit__dff_1") {
    /* a brace in a comment } */
    ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; }
    pin ("Q") { function : "IQ"; }
  }
  cell ("nokit__inv_1") { pin ("Y") { function : "!A"; } }
}
"""


def test_cell_groups_are_cut_by_their_own_braces():
    groups = catalogue.cell_groups(TEXT, ["nokit__dff_1", "nokit__inv_1"], "nokit.lib")
    assert groups["nokit__dff_1"].endswith('function : "IQ"; }\n  }')
    assert catalogue.STORAGE_GROUP.search(groups["nokit__dff_1"])[1] == "ff"
    assert not catalogue.STORAGE_GROUP.search(groups["nokit__inv_1"])


@pytest.mark.parametrize("text, message", [
    (TEXT.replace('cell ("nokit__inv_1")', 'cell ("nokit__inv_2")'), "has no cell nokit__inv_1"),
    (TEXT + TEXT, "has 2 cell groups named nokit__inv_1"),
    (TEXT[:TEXT.rindex('cell ("nokit__inv_1")')] + 'cell ("nokit__inv_1") { pin', "is not closed"),
])
def test_a_garbled_kit_liberty_fails(text, message):
    with pytest.raises(LibertyError, match=message):
        catalogue.cell_groups(text, ["nokit__inv_1"], "nokit.lib")


def test_a_kit_without_the_reference_liberty_fails(monkeypatch):
    monkeypatch.setattr(catalogue.kit, "shipped_liberty_path", lambda library, corner: None)
    with pytest.raises(ErleakError, match="ships no sky130_fd_sc_hd Liberty at tt_025C_1v80"):
        catalogue.storage_group(HD, "nand3_1")


# THE KITS' CATALOGUES

HDLL = "sky130_fd_sc_hdll"


def entry(library, short):
    return catalogue.catalogue(library)[short]


def test_nand3_1_is_combinational_with_its_pins_and_supplies():
    found = entry(HD, "nand3_1")
    assert (found.name, found.klass, found.refused) == ("sky130_fd_sc_hd__nand3_1", "combinational", None)
    assert found.pins == (catalogue.Pin("A", "input", None, None), catalogue.Pin("B", "input", None, None),
                          catalogue.Pin("C", "input", None, None), catalogue.Pin("Y", "output", "(!A) | (!B) | (!C)", None))
    assert found.pg_pins == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


@pytest.mark.parametrize("library, short, klass, inputs, outputs, three_state", [
    (HD, "einvp_1", "combinational", ("A", "TE"), ("Z",), {"Z": "(TE')"}),
    (HD, "fa_1", "combinational", ("A", "B", "CIN"), ("COUT", "SUM"), {}),
    (HD, "conb_1", "tie", (), ("HI", "LO"), {}),
    (HD, "decap_8", "no signal", (), (), {}),
    (SG, "mux2_1", "combinational", ("A0", "A1", "S"), ("X",), {}),
    (SG, "einvn_2", "combinational", ("A", "TE_B"), ("Z",), {"Z": "TE_B"}),
    (SG, "tiehi", "tie", (), ("L_HI",), {}),
    (SG, "decap_8", "no signal", (), (), {}),
])
def test_classes_and_pins_of_characterised_cells(library, short, klass, inputs, outputs, three_state):
    found = entry(library, short)
    assert (found.klass, found.inputs, found.outputs, found.three_state, found.refused) == \
        (klass, inputs, outputs, three_state, None)


def test_the_tie_outputs_are_constant():
    assert [pin.function for pin in entry(HD, "conb_1").pins] == ["1", "0"]


def test_sg13g2_cells_have_no_pg_pins():
    assert entry(SG, "mux2_1").pg_pins == {}


@pytest.mark.parametrize("library, short, group", [(HD, "dfxtp_1", "ff"), (SG, "dfrbpq_1", "ff"), (HD, "dlclkp_1", "statetable")])
def test_storage_cells_are_sequential_and_refused(library, short, group):
    found = entry(library, short)
    assert (found.klass, found.storage) == ("sequential", group)
    assert found.refused == f"{group} group; erleak does not characterise sequential cells yet"


@pytest.mark.parametrize("short, reason", [
    ("lpflow_isobufsrc_1", "marked is_isolation_cell"),
    ("lpflow_lsbuf_lh_isowell_4", "marked is_level_shifter"),
    ("probe_p_8", "a probe cell (cell_footprint sky130_fd_sc_hd__probe)"),
    ("lpflow_isobufsrckapwr_16", "marked is_isolation_cell"),
])
def test_special_cells_are_refused_with_their_reason(short, reason):
    found = entry(HD, short)
    assert (found.klass, found.refused) == ("special", reason)


@pytest.mark.parametrize("short, klass", [("lpflow_clkinvkapwr_2", "combinational"), ("lpflow_clkbufkapwr_16", "combinational"),
                                          ("lpflow_decapkapwr_3", "no signal")])
def test_kapwr_is_a_copy_of_vpwr_and_no_reason_to_refuse(short, klass):
    # The kit's tt_025C_1v80 Liberty gives KAPWR pg_type backup_power, in its voltage_map at VPWR's 1.8 V
    found = entry(HD, short)
    assert (found.klass, found.refused) == (klass, None)
    assert found.pg_pins["KAPWR"] == "backup_power" and found.pg_pins["VPWR"] == "primary_power"


def test_kapwr_cells_keep_their_pins():
    found = entry(HD, "lpflow_clkinvkapwr_2")
    assert (found.inputs, found.outputs) == (("A",), ("Y",))


def test_one_entry_is_the_entry_of_the_whole_catalogue():
    for library, short in ((HD, "lpflow_clkinvkapwr_2"), (HD, "fa_1"), (SG, "tiehi"), (HD, "dfxtp_1")):
        assert catalogue.entry(library, short) == entry(library, short)
    assert catalogue.entry(SG, "einvp_1") == entry(SG, "einvn_2")
    with pytest.raises(LibertyError, match="has no cell sky130_fd_sc_hd__tapvpwrvgnd_1"):
        catalogue.entry(HD, "tapvpwrvgnd_1")


@pytest.mark.parametrize("library, short, reason", [
    (SG, "fill_1", "no device in the netlist"),
    (SG, "sighold", "SH is an inout pin, which erleak neither sets nor measures"),
    (HD, "macro_sparecell", "its subcircuit instantiates the kit cells sky130_fd_sc_hd__conb_1, sky130_fd_sc_hd__inv_2, "
                            "sky130_fd_sc_hd__nand2_2, sky130_fd_sc_hd__nor2_2"),
    (HDLL, "muxb4to1_1", "bus pins D, S, which erleak does not read; output Z has no function"),
])
def test_cells_that_cannot_run_are_refused(library, short, reason):
    assert entry(library, short).refused == reason


def counts(library):
    found = catalogue.figures(library)
    return ({klass: len(members) for klass, members in found["classes"].items()}, found["refused"], found["states"],
            len(found["wide"]), found["wide_states"], len(found["multi_output"]), len(found["three_state"]))


# KAPWR, a copy of VPWR, makes the ten clkbufkapwr and clkinvkapwr cells combinational and the five decapkapwr
# cells no-signal ones, as the fourth design review counted them
@pytest.mark.parametrize("library, classes, refused, states, wide, wide_states, multi_output, three_state", [
    (HD, {"combinational": 326, "tie": 2, "no signal": 12, "sequential": 69, "special": 19},
     {"combinational": 0, "tie": 1, "no signal": 0, "sequential": 69, "special": 19}, 4468, 66, 2240, 9, 13),
    (HDLL, {"combinational": 266, "tie": 1, "no signal": 9, "sequential": 37, "special": 11},
     {"combinational": 9, "tie": 0, "no signal": 0, "sequential": 37, "special": 11}, 2788, 19, 640, 0, 12),
    (SG, {"combinational": 58, "tie": 2, "no signal": 8, "sequential": 16, "special": 0},
     {"combinational": 0, "tie": 0, "no signal": 5, "sequential": 16, "special": 0}, 450, 2, 96, 0, 6),
])
def test_counts_of_every_class(library, classes, refused, states, wide, wide_states, multi_output, three_state):
    assert counts(library) == (classes, refused, states, wide, wide_states, multi_output, three_state)


def test_cells_of_the_netlist_alone_are_listed():
    assert catalogue.read(HD).netlist_only == tuple(f"sky130_fd_sc_hd__{name}" for name in (
        "fill_1", "fill_2", "fill_4", "fill_8", "tap_1", "tap_2", "tapvgnd2_1", "tapvgnd_1", "tapvpwrvgnd_1"))
    assert catalogue.read(SG).netlist_only == ()


def test_the_catalogue_is_read_once():
    assert catalogue.read(HD) is catalogue.read(HD)


# NAMES ASKED FOR

def test_all_is_every_characterised_cell_in_the_liberty_order():
    every = catalogue.resolve(SG, ["all"])
    assert len(every) == 63 and every[:2] == ["a21o_1", "a21o_2"]
    assert {"tiehi", "decap_8", "antennanp"} <= set(every)
    assert not {"dfrbpq_1", "fill_1", "sighold"} & set(every)
    assert len(catalogue.resolve(HD, ["all"])) == 339


def test_combinational_is_the_class():
    assert len(catalogue.resolve(HD, ["combinational"])) == 326
    assert "conb_1" not in catalogue.resolve(HD, ["combinational"])


def test_a_cell_named_twice_is_asked_for_once():
    asked = catalogue.resolve(SG, ["mux2i_1", "all"])
    assert asked[0] == "mux2_1" and asked.count("mux2_1") == 1 and len(asked) == 63
    assert catalogue.resolve(SG, ["mux2_1", "sg13g2_mux2_1", "mux2i_1"]) == ["mux2_1"]


def test_twins_short_and_full_names():
    assert catalogue.resolve(SG, ["einvp_1", "nand3_1", "sg13g2_inv_8"]) == ["einvn_2", "nand3_1", "inv_8"]
    assert catalogue.resolve(HD, ["mux2i_1", "sky130_fd_sc_hd__einvp_1"]) == ["mux2i_1", "einvp_1"]


@pytest.mark.parametrize("library, names, message", [
    (HD, ["nand3_1", "nand9_1"], "unknown cell: sky130_fd_sc_hd has no cell nand9_1 in its Liberty "
                                  "sky130_fd_sc_hd__tt_025C_1v80.lib$"),
    (HD, ["tapvpwrvgnd_1"], r"has no cell tapvpwrvgnd_1 .*\(tapvpwrvgnd_1 only in the netlist\)$"),
    (SG, ["sg13g2_nand3"], "sg13g2_stdcell has no cell sg13g2_nand3"),
])
def test_unknown_names_fail_naming_the_library(library, names, message):
    with pytest.raises(ErleakError, match=message):
        catalogue.resolve(library, names)


def test_a_refused_cell_named_fails_with_its_reason():
    with pytest.raises(catalogue.RefusedCell, match=r"^erleak cannot characterise sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 "
                                                    r"\(special\), marked is_isolation_cell$"):
        catalogue.resolve(HD, ["nand3_1", "lpflow_isobufsrckapwr_16"])
    with pytest.raises(catalogue.RefusedCell, match="sequential cells"):
        catalogue.resolve(HD, ["sequential"])


def test_a_storage_cell_named_fails_as_refuse_storage_does():
    with pytest.raises(catalogue.StorageCell) as raised:
        catalogue.resolve(SG, ["dfrbpq_1", "nand3_1"])
    with pytest.raises(catalogue.StorageCell) as refused:
        catalogue.refuse_storage([SG], ["dfrbpq_1"])
    assert str(raised.value) == str(refused.value)


# A MADE-UP KIT

NOKIT_LIBERTY = """library (nokit__tt_025C_1v80) {
  voltage_map ("VDD", 1.8);
  voltage_map ("VSS", 0.0);
  voltage_map ("VDDL", 1.8);
  voltage_map ("VDDH", 1.81);
  cell ("nokit__inv_1") {
    /* a table group, with braces in its strings, is dropped } */
    leakage_power () { when : "A"; value : 1.0; }
    pg_pin ("VDD") { pg_type : "primary_power"; voltage_name : "VDD"; }
    pg_pin ("VSS") { pg_type : "primary_ground"; voltage_name : "VSS"; }
    pin ("A") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () { related_pin : "A"; cell_rise ("t") { values ("1, 2 } {"); } }
    }
  }
  cell ("nokit__buf_1") { pin ("A") { direction : input; } pin ("X") { direction : output; function : "A"; } }
  cell ("nokit__nand2_1") { pin ("A") { direction : input; } pin ("B") { direction : input; }
                            pin ("Y") { direction : output; function : "!(A&B)"; } }
  cell ("nokit__and2_1") { pin ("A") { direction : input; } pin ("B") { direction : input; }
                           pin ("X") { direction : output; function : "A&B"; } }
  cell ("nokit__inv_2") {
    pg_pin ("VDD") { pg_type : "primary_power"; voltage_name : "VDD"; }
    pg_pin ("VDDL") { pg_type : "primary_power"; voltage_name : "VDDL"; }
    pg_pin ("VSS") { pg_type : "primary_ground"; voltage_name : "VSS"; }
    pin ("A") { direction : "input"; } pin ("Y") { direction : "output"; function : "!A"; }
  }
  cell ("nokit__inv_4") {
    pg_pin ("VDD") { pg_type : "primary_power"; voltage_name : "VDD"; }
    pg_pin ("VDDH") { pg_type : "primary_power"; voltage_name : "VDDH"; }
    pg_pin ("VSS") { pg_type : "primary_ground"; voltage_name : "VSS"; }
    pin ("A") { direction : "input"; } pin ("Y") { direction : "output"; function : "!A"; }
  }
  cell ("nokit__inv_8") {
    pg_pin ("VDD") { pg_type : "primary_power"; voltage_name : "VDDX"; }
    pg_pin ("VSS") { pg_type : "primary_ground"; voltage_name : "VSS"; }
    pin ("A") { direction : "input"; } pin ("Y") { direction : "output"; function : "!A"; }
  }
  cell ("nokit__inv_12") {
    pg_pin ("VDD") { pg_type : "primary_power"; voltage_name : "VDD"; }
    pg_pin ("VDDL") { pg_type : "backup_power"; voltage_name : "VDDL"; }
    pg_pin ("VSS") { pg_type : "primary_ground"; voltage_name : "VSS"; }
    pin ("A") { direction : "input"; } pin ("Y") { direction : "output"; function : "!A"; }
  }
  cell ("nokit__inv_16") {
    pg_pin ("VDD") { pg_type : "primary_power"; voltage_name : "VDD"; }
    pg_pin ("VDDH") { pg_type : "backup_power"; voltage_name : "VDDH"; }
    pg_pin ("VSS") { pg_type : "primary_ground"; voltage_name : "VSS"; }
    pin ("A") { direction : "input"; } pin ("Y") { direction : "output"; function : "!A"; }
  }
  cell ("nokit__fill_1") { }
  cell ("nokit__or2_1") { pin ("A") { direction : input; } pin ("B") { direction : input; }
                          pin ("X") { direction : output; function : "A|B"; } }
}
"""

NOKIT_SPICE = """.subckt nokit__inv_1 A Y VDD VSS
X0 Y A VDD VDD pfet w=1 l=1
.ends
.subckt nokit__buf_1 A X B VDD VSS
X0 X A VDD VDD pfet w=1 l=1
.ends
.subckt nokit__nand2_1 A Y VDD VSS
X0 Y A VDD VDD pfet w=1 l=1
.ends
.subckt nokit__and2_1 A B X VDD VSS
X0 X A VDD VDD pfet w=1 l=1
.ends
.subckt nokit__inv_2 A Y VDD VDDL VSS
X0 Y A VDDL VDD pfet w=1 l=1
.ends
.subckt nokit__inv_4 A Y VDD VDDH VSS
X0 Y A VDDH VDD pfet w=1 l=1
.ends
.subckt nokit__inv_8 A Y VDD VSS
X0 Y A VDD VDD pfet w=1 l=1
.ends
.subckt nokit__inv_12 A Y VDD VDDL VSS
X0 Y A VDDL VDD pfet w=1 l=1
.ends
.subckt nokit__inv_16 A Y VDD VDDH VSS
X0 Y A VDDH VDD pfet w=1 l=1
.ends
.subckt nokit__fill_1 VDD VSS
.ends
.subckt nokit__tap_1 VDD VSS
.ends
"""

NOKIT_CDL = """.SUBCKT nokit__inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
.SUBCKT nokit__and2_1 A B X VDD VSS
*.PININFO A:O B:I X:O VDD:B VSS:B
.ENDS
"""


def made_up_kit(tmp_path, monkeypatch, liberty=NOKIT_LIBERTY):
    folder = tmp_path / "nokit"
    folder.mkdir()
    (folder / "nokit__tt_025C_1v80.lib").write_text(liberty)
    (folder / "nokit.spice").write_text(NOKIT_SPICE)
    (folder / "nokit.cdl").write_text(NOKIT_CDL)
    made = kit.Kit("nokit", "nokit/models.lib", {}, (), (), ("tt_025C_1v80",), None, "ERLEAK_MODEL_LIBRARY_NOKIT")
    library = kit.Library("nokit", kit=made, short="nokit", prefix="nokit__", netlist="nokit/nokit.spice",
                          cdl="nokit/nokit.cdl", liberty="nokit/nokit__{corner}.lib",
                          pins={"VSS": ("primary_ground", 0.0), "VDD": ("primary_power", 1.0)},
                          twins={"nand3_1": "nokit__inv_1"})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(kit, "TABLE", kit.TABLE + (library,))
    return library


def test_pins_are_held_against_the_netlist_and_the_pininfo(tmp_path, monkeypatch):
    found = catalogue.read(made_up_kit(tmp_path, monkeypatch))
    refused = {short: entry.refused for short, entry in found.entries.items()}
    assert refused == {
        "inv_1": None,
        "buf_1": "the netlist ports B are neither pins of the Liberty nor supplies of nokit",
        "nand2_1": "the pins B are not ports of the netlist subcircuit",
        "and2_1": "A is input in the Liberty, O in the CDL *.PININFO",
        "inv_2": None,
        "inv_4": "VDDH at 1.81 V, VDD at 1.8 V",
        "inv_8": "VDD's voltage VDDX is not in the voltage_map",
        "inv_12": None,
        "inv_16": "VDDH at 1.81 V, VDD at 1.8 V",
        "fill_1": "no device in the netlist",
        "or2_1": "not in the netlist nokit.spice",
    }
    assert {short: entry.klass for short, entry in found.entries.items() if entry.klass != "combinational"} == \
        {"inv_4": "special", "inv_8": "special", "inv_16": "special", "fill_1": "no signal"}
    assert found.netlist_only == ("nokit__tap_1",)
    assert found.entries["inv_1"].pins == (catalogue.Pin("A", "input", None, None), catalogue.Pin("Y", "output", "!A", None))
    assert found.entries["inv_2"].pg_pins == {"VDD": "primary_power", "VDDL": "primary_power", "VSS": "primary_ground"}


def test_resolve_in_a_made_up_kit(tmp_path, monkeypatch):
    library = made_up_kit(tmp_path, monkeypatch)
    assert catalogue.resolve(library, ["all"]) == ["inv_1", "inv_2", "inv_12"]
    assert catalogue.resolve(library, ["nand3_1", "inv_1"]) == ["inv_1"]
    with pytest.raises(catalogue.RefusedCell, match=r"nokit__nand2_1 \(combinational\), the pins B are not ports"):
        catalogue.resolve(library, ["nand2_1"])


def test_descriptive_keeps_pins_and_storage_and_drops_tables():
    text = catalogue.descriptive(catalogue.cell_groups(NOKIT_LIBERTY, ["nokit__inv_1"], "nokit.lib")["nokit__inv_1"])
    assert "leakage_power" not in text and "timing" not in text and "values" not in text
    assert 'function : "!A";' in text and 'pg_pin ("VSS")' in text
    flop = catalogue.descriptive(catalogue.cell_groups(TEXT, ["nokit__dff_1"], "nokit.lib")["nokit__dff_1"])
    assert 'ff ("IQ", "IQ_N") {' in flop and 'pin ("Q")' in flop


@pytest.mark.parametrize("garbled, message", [
    ('pin ("A") { direction : "input"; }\n    pin ("Y") {', 'pin ("A") { direction "input"; }\n    pin ("Y") {'),
    ('cell ("nokit__buf_1") { pin ("A")', 'cell ("nokit__buf_1") { pin ("A"'),
])
def test_a_garbled_cell_group_is_a_clear_error(tmp_path, monkeypatch, garbled, message):
    assert garbled in NOKIT_LIBERTY
    library = made_up_kit(tmp_path, monkeypatch, NOKIT_LIBERTY.replace(garbled, message, 1))
    cell = "inv_1" if "Y" in garbled else "buf_1"
    line = 1 + NOKIT_LIBERTY[:NOKIT_LIBERTY.index(garbled)].count("\n")
    with pytest.raises(LibertyError, match=rf"nokit__tt_025C_1v80.lib, line {line}: cell nokit__{cell} cannot be parsed"):
        catalogue.read(library)


def test_a_liberty_without_cells_fails(tmp_path, monkeypatch):
    library = made_up_kit(tmp_path, monkeypatch, "library (nokit__tt_025C_1v80) {\n}\n")
    with pytest.raises(LibertyError, match="holds no cell group"):
        catalogue.read(library)


def test_a_kit_without_its_netlist_fails(tmp_path, monkeypatch):
    library = made_up_kit(tmp_path, monkeypatch)
    (tmp_path / "nokit" / "nokit.spice").unlink()
    with pytest.raises(ErleakError, match="the kit has no nokit netlist at"):
        catalogue.read(library)


def test_a_library_without_its_reference_liberty_fails(monkeypatch):
    monkeypatch.setattr(catalogue.kit, "shipped_liberty_path", lambda library, corner: None)
    with pytest.raises(ErleakError, match="ships no sg13g2_stdcell Liberty at typ_1p20V_25C, so its cells cannot be"):
        catalogue.read(SG)


# THE COMMAND

def test_the_catalogue_command_prints_and_writes_the_report(tmp_path, capsys):
    from conftest import markdown_tables

    assert cli.main(["catalogue", "--libraries", SG, HD, "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith(f"catalogue {SG}: 84 cells in sg13g2_stdcell_typ_1p20V_25C.lib (typ_1p20V_25C), read in ")
    assert "  sequential 16, 16 refused" in printed and "  combinational 326, 0 refused" in printed
    text = (tmp_path / "catalogue.md").read_text()
    assert "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, of the corner " \
           "typ_1p20V_25C" in text
    tables = markdown_tables(text)
    assert tables[0][2:] == [[SG, "typ_1p20V_25C", "84", "58", "16", "10", "450", "2 (96 states)", "0", "6"],
                             [HD, "tt_025C_1v80", "428", "326", "69", "33", "4468", "66 (2240 states)", "9", "13"]]
    assert ["tie", "2", "0", "tiehi, tielo"] in tables[1]
    assert ["sighold", "no signal", "SH is an inout pin, which erleak neither sets nor measures"] in tables[2]
    assert ["lpflow_isobufsrckapwr_16", "special", "marked is_isolation_cell"] in tables[4]


def test_the_catalogue_command_fails_cleanly_on_an_unknown_library(tmp_path, capsys):
    assert cli.main(["catalogue", "--libraries", "nokit", "--folder", str(tmp_path)]) == 1
    assert "unknown library 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "catalogue.md").exists()
