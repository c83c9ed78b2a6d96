import dataclasses
from pathlib import Path

import pytest

from erleak import cli, configs

ROOT = Path(__file__).resolve().parent.parent


@dataclasses.dataclass
class Gate:
    median: float | None
    reason: str


MISS = Gate(0.524, "median error 52.4% is above 50%")
PASS = Gate(0.44, "median error 44.0% is within 50%")
HD = "sky130_fd_sc_hd"


@pytest.fixture
def root(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/erleak_hd.toml").write_text(
        '[[corner]]\nname = "tt_025C_1v80"\n\n[[corner]]\nname = "ss_n40C_1v44"\n'
        'lib = ["build/lib/erleak_sky130_fd_sc_hd__ss_n40C_1v44.lib"]\n')
    (tmp_path / "signoff/pending").write_text("erleak_hd:liberty:tt_025C_1v80/present  kit gate missed: median 52.4%\n")
    return tmp_path


def test_lists_that_agree(root):
    assert configs.problems([(HD, "tt_025C_1v80", False, MISS), (HD, "ss_n40C_1v44", True, PASS)], root) == []


def test_written_corner_with_no_lib_or_a_pending_row(root):
    found = configs.problems([(HD, "tt_025C_1v80", True, PASS)], root)
    assert found == ["tt_025C_1v80 of sky130_fd_sc_hd is written, but signoff/erleak_hd.toml lists no lib for it"]
    (root / "signoff/erleak_hd.toml").write_text(
        '[[corner]]\nname = "tt_025C_1v80"\nlib = ["build/lib/erleak_sky130_fd_sc_hd__tt_025C_1v80.lib"]\n')
    found = configs.problems([(HD, "tt_025C_1v80", True, PASS)], root)
    assert found == ["tt_025C_1v80 of sky130_fd_sc_hd is written, but signoff/pending still holds "
                     "erleak_hd:liberty:tt_025C_1v80/present"]


def test_left_out_corner_with_a_lib_or_no_row(root):
    found = configs.problems([(HD, "ss_n40C_1v44", False, MISS)], root)
    assert found[0].startswith("ss_n40C_1v44 of sky130_fd_sc_hd is left out (median error 52.4% is above 50%), but")
    (root / "signoff/pending").write_text("")
    found = configs.problems([(HD, "tt_025C_1v80", False, MISS)], root)
    assert found == ["tt_025C_1v80 of sky130_fd_sc_hd is left out (median error 52.4% is above 50%), but "
                     "signoff/pending has no row erleak_hd:liberty:tt_025C_1v80/present"]


def test_row_must_carry_the_measured_median(root):
    assert configs.problems([(HD, "tt_025C_1v80", False, Gate(0.531, "above"))], root) == \
        ["the row erleak_hd:liberty:tt_025C_1v80/present must give the measured median 53.1%"]


def test_unknown_corner_and_garbled_config(root):
    assert configs.problems([(HD, "ff_100C_1v95", False, MISS)], root) == ["signoff/erleak_hd.toml has no corner ff_100C_1v95"]
    (root / "signoff/erleak_hd.toml").write_text("[[corner]\nname = \n")
    with pytest.raises(Exception, match="cannot be read"):
        configs.problems([(HD, "tt_025C_1v80", False, MISS)], root)


@pytest.mark.slow
def test_missed_corner_is_left_out_and_listed(characterized, monkeypatch):
    monkeypatch.chdir(ROOT)
    cells = ["nand3_1", "nor3_2", "a21oi_1", "mux2i_1", "einvp_1", "inv_8"]
    assert cli.main(["liberty", "--cells", *cells, "--corners", "tt_025C_1v80", "--build", str(characterized)]) == 0
    assert not (characterized / "liberty" / HD / "tt_025C_1v80").exists()
    rows = configs.pending_rows(ROOT / configs.PENDING)
    assert "52.4%" in rows["erleak_hd:liberty:tt_025C_1v80/present"]
