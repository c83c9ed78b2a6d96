import pytest

from erleak import catalogue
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
