from pathlib import Path

import pytest

from conftest import LIBRARIES

from erleak import kit, netlist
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
    assert sub.output == "Y"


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
     "X1 a_109_47# B", "'X1 a_109_47# B' is not a transistor with four nodes and a model"),
    ("sky130_fd_sc_hd", "spice", 3, "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
     "this is no device", "'this is no device' is not a transistor with four nodes and a model"),
    ("sky130_fd_sc_hd", "spice", 3, "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
     "X1 a_109_47# B a_193_47# w=650000u VNB sky130_fd_pr__nfet_01v8", "is not a transistor"),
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
