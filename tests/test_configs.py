import dataclasses
from pathlib import Path

import pytest

from erleak import cli
from erleak.check import configs
from erleak import kit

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


# CELLS ADDED FOR THE MAPPING

@dataclasses.dataclass
class CellGate:
    median: float | None
    reason: str
    left_out: dict


SS = "ss_n40C_1v44"
CELLS = ["nand3_1", "buf_1"]


@pytest.fixture
def cell_root(root):
    (root / "signoff/erleak_hd.toml").write_text(
        f'[[corner]]\nname = "{SS}"\nlib = ["build/lib/erleak_sky130_fd_sc_hd__{SS}.lib"]\n\n'
        '[library]\ncells = ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__buf_1"]\n')
    (root / "signoff/pending").write_text(f"erleak_hd:liberty:sky130_fd_sc_hd__buf_1/{SS}/present  median 278.6%\n")
    return root


def decided(library, corner, written, gate, dropped=None):
    return library, corner, written, gate, dropped or {}, []


HOT = decided("sky130_fd_sc_hd", "tt_125C_1v80", True, CellGate(None, "no kit table", {}))


def test_left_out_cell_with_its_row_agrees(cell_root):
    decisions = [decided(HD, SS, True, CellGate(0.44, "within", {"buf_1": 2.786})), HOT]
    assert configs.cell_problems(decisions, CELLS, cell_root) == []


def test_left_out_cell_needs_its_row_and_median(cell_root):
    (cell_root / "signoff/pending").write_text("")
    found = configs.cell_problems([decided(HD, SS, True, CellGate(0.44, "within", {"buf_1": 2.786})), HOT], CELLS, cell_root)
    assert found == [f"buf_1 is left out of {HD} at {SS} (median 278.6%), but signoff/pending has no row "
                     f"erleak_hd:liberty:sky130_fd_sc_hd__buf_1/{SS}/present"]
    (cell_root / "signoff/pending").write_text(f"erleak_hd:liberty:sky130_fd_sc_hd__buf_1/{SS}/present  median 278.6%\n")
    found = configs.cell_problems([decided(HD, SS, True, CellGate(0.44, "within", {"buf_1": 2.5})), HOT], CELLS, cell_root)
    assert found == [f"the row erleak_hd:liberty:sky130_fd_sc_hd__buf_1/{SS}/present must give the measured median 250.0%"]


def test_row_of_a_written_cell_is_stale(cell_root):
    found = configs.cell_problems([decided(HD, SS, True, CellGate(0.44, "within", {}))], CELLS, cell_root)
    assert found == [f"signoff/pending holds erleak_hd:liberty:sky130_fd_sc_hd__buf_1/{SS}/present, but buf_1 is written there"]


def test_configuration_lists_exactly_the_written_cells(cell_root):
    (cell_root / "signoff/pending").write_text("")
    found = configs.cell_problems([decided(HD, SS, True, CellGate(0.44, "within", {}))], CELLS + ["nand2_1"], cell_root)
    assert found == ["signoff/erleak_hd.toml does not list the written cells sky130_fd_sc_hd__nand2_1"]
    (cell_root / "signoff/erleak_hd.toml").write_text(
        f'[[corner]]\nname = "{SS}"\n\n[library]\ncells = ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__buf_1", '
        '"sky130_fd_sc_hd__inv_8"]\n')
    found = configs.cell_problems([decided(HD, SS, True, CellGate(0.44, "within", {}))], ["nand3_1", "buf_1", "inv_8"], cell_root)
    assert found == []
    found = configs.cell_problems([decided(HD, SS, True, CellGate(0.44, "within", {"inv_8": 0.6}))], ["nand3_1", "buf_1", "inv_8"],
                                  cell_root)
    assert "lists sky130_fd_sc_hd__inv_8, written at no corner" in found[-1]


def test_cell_left_out_by_the_run_needs_its_row(cell_root):
    dropped = {"nand3_1": "sky130_fd_sc_hd__nand3_1 state 000 at ss_n40C_1v44: no operating point"}
    found = configs.cell_problems([decided(HD, SS, True, CellGate(0.44, "within", {"buf_1": 2.786}), dropped), HOT],
                                  CELLS, cell_root)
    assert found == [f"nand3_1 is left out of {HD} at {SS} by the run ({dropped['nand3_1']}), but signoff/pending has "
                     f"no row erleak_hd:liberty:sky130_fd_sc_hd__nand3_1/{SS}/present"]
    with (cell_root / "signoff/pending").open("a") as file:
        file.write(f"erleak_hd:liberty:sky130_fd_sc_hd__nand3_1/{SS}/present  no operating point\n")
    assert configs.cell_problems([decided(HD, SS, True, CellGate(0.44, "within", {"buf_1": 2.786}), dropped), HOT],
                                 CELLS, cell_root) == []


# CORNERS THAT CI DOES NOT BUILD

@pytest.fixture
def sg_root(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/erleak_sg13g2.toml").write_text(
        '[[corner]]\nname = "typ_1p20V_25C"\n\n[[corner]]\nname = "slow_1p08V_125C"\n'
        'lib = ["build/lib/erleak_sg13g2_stdcell__slow_1p08V_125C.lib"]\n\n[[corner]]\nname = "fast_1p32V_m40C"\n')
    (tmp_path / "signoff/pending").write_text(
        "erleak_sg13g2:liberty:typ_1p20V_25C/present  not built in CI; built outside it\n"
        "erleak_sg13g2:liberty:fast_1p32V_m40C/present  kit gate missed: median 52.4%\n")
    return tmp_path


def test_a_corner_not_built_in_ci_need_not_run_and_may_be_written(sg_root):
    sg = "sg13g2_stdcell"
    assert configs.not_built(sg, sg_root) == {"typ_1p20V_25C"}
    cells, corners = configs.uncovered(sg, ["nand3_1", "nor3_2", "a21oi_1", "mux2_1", "einvn_2", "inv_8", "buf_1",
                                            "nand2_1"], [kit.corner("slow_1p08V_125C")], sg_root)
    assert cells == [] and corners == ["fast_1p32V_m40C"]
    assert configs.problems([(sg, "typ_1p20V_25C", True, PASS), (sg, "typ_1p20V_25C", False, MISS)], sg_root) == []

    # A corner left out by the gate is no corner that CI does not build
    assert configs.problems([(sg, "fast_1p32V_m40C", True, PASS)], sg_root) == [
        "fast_1p32V_m40C of sg13g2_stdcell is written, but signoff/erleak_sg13g2.toml lists no lib for it"]


def test_a_cell_left_out_at_every_corner_stays_listed(cell_root):
    dropped = {"buf_1": "sky130_fd_sc_hd__buf_1: a model outside its bins"}
    (cell_root / "signoff/pending").write_text(f"erleak_hd:liberty:sky130_fd_sc_hd__buf_1/{SS}/present  outside its bins\n")
    decisions = [decided(HD, SS, True, CellGate(0.44, "within", {}), dropped)]
    assert configs.cell_problems(decisions, CELLS, cell_root) == []

    # Unlisted, the sign-off would never judge it and find its row
    (cell_root / "signoff/erleak_hd.toml").write_text(
        f'[[corner]]\nname = "{SS}"\nlib = ["build/lib/erleak_sky130_fd_sc_hd__{SS}.lib"]\n\n'
        '[library]\ncells = ["sky130_fd_sc_hd__nand3_1"]\n')
    assert configs.cell_problems(decisions, CELLS, cell_root) == [
        "signoff/erleak_hd.toml does not list sky130_fd_sc_hd__buf_1, which it must judge to find their rows in "
        "signoff/pending"]


# THE WHOLE-LIBRARY CONFIGURATIONS THAT MAKE PENDING WRITES

WHOLE_DECISIONS = [
    (HD, "tt_025C_1v80", False, CellGate(0.524, "median error 52.4% is above 50%", {}), {}, ["nand3_1", "a2111o_1"]),
    (HD, SS, True, CellGate(0.44, "median error 44.0% is within 50%", {"a2111o_1": 1.703}),
     {"diode_2": "sky130_fd_sc_hd__diode_2: area=4.347e+11\n   has no unit"}, ["nand3_1", "a2111o_1"]),
    (HD, "tt_100C_1v80", True, CellGate(None, "no kit table", {}), {}, ["nand3_1", "a2111o_1"])]


def test_whole_rows_name_a_left_out_corner_and_the_cells_of_a_written_one():
    assert configs.whole_rows("erleak_hd_all", WHOLE_DECISIONS) == [
        ("erleak_hd_all:liberty:tt_025C_1v80/present", "kit gate missed: median error 52.4% is above 50%"),
        (f"erleak_hd_all:liberty:sky130_fd_sc_hd__a2111o_1/{SS}/present", "kit gate missed: median 170.3%"),
        (f"erleak_hd_all:liberty:sky130_fd_sc_hd__diode_2/{SS}/present",
         "left out by the run: sky130_fd_sc_hd__diode_2: area=4.347e+11 has no unit")]


def test_whole_config_lists_every_corner_and_cell(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/erleak_hd.limits.toml").write_text(
        '[[corner]]\nname = "tt_025C_1v80"\n\n[[corner]]\nname = "ss_n40C_1v44"\n')
    corners = {name: kit.corner(name) for name in ("tt_025C_1v80", SS, "tt_100C_1v80")}
    text = configs.whole_config(HD, WHOLE_DECISIONS, corners, "a test", tmp_path)
    found = __import__("tomllib").loads(text)
    assert found["include"] == "signoff/erleak_hd.limits.toml"
    assert found["corner"] == [{"name": "tt_025C_1v80"},
                               {"name": SS, "lib": [f"build/lib/erleak_{HD}__{SS}.lib"]},
                               {"name": "tt_100C_1v80", "process": "tt", "vdd": 1.8, "temp": 100,
                                "lib": [f"build/lib/erleak_{HD}__tt_100C_1v80.lib"]}]
    assert found["library"]["cells"] == [f"{HD}__nand3_1", f"{HD}__a2111o_1", f"{HD}__diode_2"]
    assert found["library"]["step_ns"] == configs.STEP_NS
    assert text.startswith("# Generated by a test:")


HAND = "# hand-written\nerleak:part:one   not built\n"


def test_the_generated_block_is_appended_then_replaced_in_place():
    rows = [("erleak_hd_all:liberty:tt_025C_1v80/present", "kit gate missed: 52.4%")]
    once = configs.replace_block(HAND, "erleak_hd_all", rows, "make pending")
    assert once.startswith(HAND) and "# GENERATED FOR erleak_hd_all by make pending;" in once
    other = configs.replace_block(once, "erleak_hdll_all", [("erleak_hdll_all:liberty:x/present", "y")], "make pending")
    again = configs.replace_block(other + "erleak:part:two   written below the block\n", "erleak_hd_all", [], "make pending")
    assert configs.pending_rows_text(again) == {"erleak:part:one": "not built", "erleak_hdll_all:liberty:x/present": "y",
                                                "erleak:part:two": "written below the block"}
    assert again.index("GENERATED FOR erleak_hd_all") < again.index("GENERATED FOR erleak_hdll_all")


@pytest.mark.parametrize("damaged", [
    lambda text: text.replace("# END OF GENERATED ROWS FOR erleak_hd_all\n", ""),
    lambda text: text + text.split("\n", 2)[2],
    lambda text: text.replace("# GENERATED FOR erleak_hd_all by", "# generated for erleak_hd_all by")])
def test_a_broken_generated_block_is_an_error(damaged):
    text = configs.replace_block(HAND, "erleak_hd_all", [("erleak_hd_all:a", "b")], "make pending")
    with pytest.raises(configs.KitError, match="the generated rows for erleak_hd_all are not one block"):
        configs.replace_block(damaged(text), "erleak_hd_all", [], "make pending")


def test_pending_refuses_a_library_without_a_whole_configuration(capsys):
    assert cli.main(["pending", "--libraries", "sg13g2_stdcell", "--cells", "inv_8", "--corners", "typ_1p20V_25C",
                     "--run", "a test"]) == 1
    assert "sg13g2_stdcell has no whole-library configuration" in capsys.readouterr().err


def test_a_reason_names_the_kit_by_pdk_root_and_no_machine_path():
    reason = f"{kit.pdk_root()}/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl, line 3927: a CDL resistor line"
    decisions = [(HD, SS, True, CellGate(0.44, "within", {}), {"conb_1": reason}, ["conb_1"])]
    [(_, found)] = configs.whole_rows("erleak_hd_all", decisions)
    assert found == "left out by the run: $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl, line 3927: a CDL resistor line"
