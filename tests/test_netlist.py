from pathlib import Path

import pytest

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


@pytest.mark.parametrize("library", kit.LIBRARIES)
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
