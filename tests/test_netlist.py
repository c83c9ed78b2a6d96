from pathlib import Path

import pytest

from conftest import LIBRARIES

from erleak import kit
from erleak.sim import netlist
from erleak.errors import KitError

CASES = Path(__file__).parent / "cases"


def test_hdll_conversion_matches_the_expected_text():
    converted = netlist.subcircuit("sky130_fd_sc_hdll", "nand3_1").text
    assert converted == (CASES / "hdll_nand3_1.spice").read_text()


def test_hd_subcircuit_is_the_kit_text():
    text = kit.read_text(kit.netlist_path("sky130_fd_sc_hd"))
    start = text.index(".subckt sky130_fd_sc_hd__inv_8 ")
    assert netlist.subcircuit("sky130_fd_sc_hd", "inv_8").text == text[start:text.index(".ends", start) + 5] + "\n"


def test_converted_device_keeps_sizes_and_drops_layout_values():
    line = "MMN0 Y A sndA VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14"
    assert netlist.convert_cdl_device(line) == \
        "XMMN0 Y A sndA VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28"


@pytest.mark.parametrize("value", ["15O000u", "0.15.2", "l", "1e-6e3", ""])
def test_garbled_value_names_the_cell_and_line(value):
    line = f"X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l={value}"
    with pytest.raises(KitError) as raised:
        netlist.check_values("sky130_fd_sc_hd__nand3_1", [".subckt sky130_fd_sc_hd__nand3_1 A Y", line, ".ends"])
    assert str(raised.value).startswith(f"sky130_fd_sc_hd__nand3_1: l={value} is not a number")
    assert str(raised.value).endswith(line)


@pytest.mark.parametrize("value", ["150000u", "0.15", ".5", "1e+06u", "1.5E-7", "2meg", "{2*w}", "'l*2'"])
def test_numbers_and_expressions_pass(value):
    netlist.check_values("cell", [".subckt cell A Y", f"X0 Y A 0 0 nfet w=1 l={value}", ".ends"])


def test_garbled_cdl_device_is_an_error():
    with pytest.raises(KitError, match="unreadable"):
        netlist.convert_cdl_device("MMN0 Y A w=1")


def test_ports_inputs_and_output():
    sub = netlist.subcircuit("sky130_fd_sc_hd", "nand3_1")
    assert sub.inputs == ("A", "B", "C")
    assert sub.outputs == ("Y",) and sub.output == "Y"


@pytest.mark.parametrize("library, cell, inputs, outputs", [
    ("sky130_fd_sc_hd", "fa_1", ("A", "B", "CIN"), ("COUT", "SUM")),
    ("sky130_fd_sc_hd", "conb_1", (), ("HI", "LO")),
    ("sky130_fd_sc_hd", "decap_8", (), ()),
    ("sky130_fd_sc_hd", "diode_2", ("DIODE",), ()),
    ("sg13g2_stdcell", "tiehi", (), ("L_HI",)),
    ("sg13g2_stdcell", "decap_8", (), ()),
])
def test_outputs_of_every_class_come_from_the_pininfo(library, cell, inputs, outputs):
    sub = netlist.subcircuit(library, cell)
    assert (sub.inputs, sub.outputs) == (inputs, outputs)


@pytest.mark.parametrize("cell", ["fa_1", "decap_8"])
def test_the_one_output_of_a_cell_without_one_is_an_error(cell):
    with pytest.raises(KitError, match=f"sky130_fd_sc_hd__{cell} has the outputs .*, not one"):
        netlist.subcircuit("sky130_fd_sc_hd", cell).output


def test_outputs_come_from_the_catalogue_where_the_cdl_lacks_the_cell(tmp_path, monkeypatch):
    library = kit.library("sky130_fd_sc_hd")
    (tmp_path / "empty.cdl").write_text("* no cell\n")
    monkeypatch.setattr(type(library), "cdl_path", lambda self: tmp_path / "empty.cdl")
    assert netlist.subcircuit(library, "fa_1").outputs == ("COUT", "SUM")


@pytest.mark.parametrize("cell", ["lpflow_clkinvkapwr_2", "lpflow_decapkapwr_3"])
def test_kapwr_is_a_supply_at_vpwr_and_no_input(cell):
    sub = netlist.subcircuit("sky130_fd_sc_hd", cell)
    assert sub.copies == (("KAPWR", "backup_power", "VPWR"),)
    assert sub.supplies["KAPWR"] == ("backup_power", 1.0) and "KAPWR" not in sub.inputs


def test_a_further_supply_that_is_no_copy_is_an_error():
    with pytest.raises(KitError, match="lpflow_lsbuf_lh_isowell_4 has the further supplies LOWLVPWR, which erleak cannot "
                                       "set: marked is_level_shifter"):
        netlist.subcircuit("sky130_fd_sc_hd", "lpflow_lsbuf_lh_isowell_4")


# TWO-TERMINAL DEVICES AND CELLS WITHOUT ONE

def test_resistors_and_diodes_are_read_as_two_terminal_devices():
    conb = netlist.subcircuit("sky130_fd_sc_hd", "conb_1")
    assert conb.text.splitlines()[1] == "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u"
    assert netlist.two_terminal(conb) == [
        ("XR0", "VGND", "LO", "sky130_fd_pr__res_generic_po", {"w": "480000u", "l": "45000u"}),
        ("XR1", "HI", "VPWR", "sky130_fd_pr__res_generic_po", {"w": "480000u", "l": "45000u"})]
    assert netlist.devices(conb) == []
    diode = netlist.subcircuit("sky130_fd_sc_hd", "diode_2")
    assert [device[3] for device in netlist.two_terminal(diode)] == ["sky130_fd_pr__diode_pw2nd_05v5"]
    fa = netlist.subcircuit("sky130_fd_sc_hd", "fa_1")
    assert len(netlist.devices(fa)) == len(netlist.elements(fa)) == 28 and netlist.two_terminal(fa) == []


@pytest.mark.parametrize("library, cell", [("sky130_fd_sc_hd", "tapvpwrvgnd_1"), ("sky130_fd_sc_hd", "fill_1"),
                                           ("sg13g2_stdcell", "fill_1")])
def test_a_cell_without_a_device_is_an_error(library, cell):
    with pytest.raises(KitError, match=f"{cell} holds no device in .*, so it has nothing to measure"):
        netlist.subcircuit(library, cell)


@pytest.mark.parametrize("cell, kind", [("conb_1", "resistor"), ("diode_2", "diode")])
def test_the_cdl_resistors_and_diodes_are_named_and_not_converted(cell, kind):
    with pytest.raises(KitError, match=f"cell sky130_fd_sc_hdll__{cell}: '.*' is a CDL {kind} line, and erleak "
                                       "converts the CDL's transistor lines only"):
        netlist.subcircuit("sky130_fd_sc_hdll", cell)


def test_area_from_lef():
    assert netlist.area("sky130_fd_sc_hd", "nand3_1") == pytest.approx(1.84 * 2.72)
    assert netlist.area("sky130_fd_sc_hdll", "inv_8") == pytest.approx(4.60 * 2.72)


@pytest.mark.parametrize("library", LIBRARIES)
def test_unknown_cell_is_an_error(library):
    with pytest.raises(KitError, match="nokit"):
        netlist.subcircuit(library, "nokit")


def test_unknown_library_is_an_error():
    with pytest.raises(KitError, match="unknown library"):
        netlist.subcircuit("nokit", "nand3_1")


def test_missing_pdk_root_is_an_error(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.netlist_path("sky130_fd_sc_hd")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no sky130A"):
        kit.model_library()


def test_unknown_corner_is_an_error():
    with pytest.raises(KitError, match="unknown corner"):
        kit.corner("nokit_025C_1v80")


# A NETLIST THAT CANNOT BE READ

def cell_block(library, cell):
    """The lines of one cell of the library's netlist, .subckt to .ends, as the kit ships them."""
    text = kit.read_text(kit.netlist_path(library))
    start = text.lower().index(f".subckt {library}__{cell} ")
    end = text.index("\n", text.lower().index(".ends", start))
    return text[start:end].splitlines()


def test_another_netlist_reads_as_the_kit_does(tmp_path):
    path = tmp_path / "copy.spice"
    path.write_text("* a copy\n" + "\n".join(cell_block("sky130_fd_sc_hd", "nand3_1")) + "\n")
    assert netlist.subcircuit("sky130_fd_sc_hd", "nand3_1", path=path) == netlist.subcircuit("sky130_fd_sc_hd", "nand3_1")


@pytest.mark.parametrize("library, suffix, number, old, new, words", [
    ("sky130_fd_sc_hd", "spice", 3, "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
     "X1 a_109_47# B", "'X1 a_109_47# B' is not a device with two or four nodes and a model"),
    ("sky130_fd_sc_hd", "spice", 3, "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
     "this is no device", "'this is no device' is not a device with two or four nodes and a model"),
    ("sky130_fd_sc_hd", "spice", 3, "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
     "X1 a_109_47# B a_193_47# w=650000u VNB sky130_fd_pr__nfet_01v8", "is not a device"),
    ("sky130_fd_sc_hd", "spice", 3, "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
     "X1 a_109_47# B a_193_47# sky130_fd_pr__nfet_01v8 w=650000u l=150000u", "is not a device with two or four nodes"),
    # The CDL's continuation lines count as lines of the file: MMN1 stands on line 11 of the cell, 12 of the file
    ("sky130_fd_sc_hdll", "cdl", 11, "MMN1 sndA B sndB VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265",
     "MMN1 sndA B", "unreadable CDL device line: MMN1 sndA B sb=0.265"),
    ("sky130_fd_sc_hdll", "cdl", 11, "MMN1 sndA B sndB VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265",
     "this is no device", "unexpected line in a CDL cell: this is no device"),
])
def test_cut_or_garbled_device_line_names_file_line_and_cell(tmp_path, library, suffix, number, old, new, words):
    lines = cell_block(library, "nand3_1")
    assert lines[number - 1] == old
    path = tmp_path / f"cut.{suffix}"
    path.write_text("* one cell\n" + "\n".join(lines[:number - 1] + [new] + lines[number:]) + "\n")
    with pytest.raises(KitError) as raised:
        netlist.subcircuit(library, "nand3_1", path=path)
    assert str(raised.value).startswith(f"{path}, line {number + 1}, cell {library}__nand3_1: ")
    assert words in str(raised.value)


@pytest.mark.parametrize("new, words", [
    ("XR0 VGND sky130_fd_pr__res_generic_po w=480000u l=45000u", "is not a device with two or four nodes and a model"),
    ("XR0 VGND LO w=480000u sky130_fd_pr__res_generic_po l=45000u", "is not a device with two or four nodes and a model"),
    ("RR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u", "is not a device with two or four nodes and a model"),
    ("XR0 VGND LO sky130_fd_pr__res_generic_po w=48O000u l=45000u", "w=48O000u is not a number"),
])
def test_a_garbled_two_terminal_line_is_an_error(tmp_path, new, words):
    lines = cell_block("sky130_fd_sc_hd", "conb_1")
    assert lines[1] == "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u"
    path = tmp_path / "cut.spice"
    path.write_text("\n".join([lines[0], new, *lines[2:]]) + "\n")
    with pytest.raises(KitError, match=words):
        netlist.subcircuit("sky130_fd_sc_hd", "conb_1", path=path)
