import ast
import concurrent.futures
import dataclasses
import multiprocessing
import re
from pathlib import Path

import pytest

from erleak import cli, kit, liberty
from erleak.sim import runner
from erleak.errors import ErleakError, LibertyError
from erleak.peer import check, circuit, library, run, shipped
from erleak.measure import tables

ROOT = Path(__file__).resolve().parent.parent
HD = "sky130_fd_sc_hd"
HOT = "tt_125C_1v80"


# BOUNDS, EACH JUST PAST ITS LIMIT IN BOTH DIRECTIONS

def comparison(written, measured, bound, kind="transient", bits="000"):
    return check.Comparison(HD, HOT, f"{HD}__nand3_1", bits, "!A&!B&!C", kind, written, measured, bound)


@pytest.mark.parametrize("written, inside, outside", [
    (100e-12, 4.9e-12, 5.1e-12),        # above 40 pW the 5% decides
    (10e-12, 1.9e-12, 2.1e-12),         # below it the 2 pW floor does
])
@pytest.mark.parametrize("sense", [1, -1])
def test_transient_bound(written, inside, outside, sense):
    bound = check.transient_bound(written)
    assert not comparison(written, written + sense * inside, bound).missed
    assert comparison(written, written + sense * outside, bound).missed


@pytest.mark.parametrize("written, inside, outside", [
    (1e-12, 0.049e-12, 0.051e-12),      # 5% of 1 pW is above 1e-16 A times 1.8 V
    (1e-15, 1.7e-16, 1.9e-16),          # the current floor decides: 1.8e-16 W
])
@pytest.mark.parametrize("sense", [1, -1])
def test_fresh_op_bound(written, inside, outside, sense):
    bound = check.op_bound(written, 1.8)
    assert not comparison(written, written + sense * inside, bound, "op").missed
    assert comparison(written, written + sense * outside, bound, "op").missed


@pytest.mark.parametrize("sense", [1, -1])
def test_settling_rule(sense):
    assert check.settled(100e-12 + sense * 0.99e-12, 100e-12)
    assert not check.settled(100e-12 + sense * 1.01e-12, 100e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_its_bound_in_both_orders(order):
    items = [comparison(100e-12, 103e-12, 5e-12, bits="001"), comparison(10e-12, 11.9e-12, 2e-12, bits="010"),
             comparison(1e-12, 1.2e-12, 2e-12, bits="100")][::order]
    assert check.worst(items).bits == "010"
    assert check.worst([]) is None
    assert check.largest(items).bits == "100"
    assert check.largest([]) is None


# COMPARING A WRITTEN LIBRARY

def written(values, whens=None):
    """A written nand2 with the four state powers in W."""
    bits = ["00", "01", "10", "11"]
    whens = whens or ["!A&!B", "!A&B", "A&!B", "A&B"]
    states = tuple(library.State(state, when, value) for state, when, value in zip(bits, whens, values))
    cell = library.Cell(f"{HD}__nand2_1", ("A", "B"), ("Y",), {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0},
                        {"A": 1.8, "B": 1.8}, states)
    return library.Library("a.lib", f"erleak_{HD}__tt_125C_1v80", 125.0, 1.8, (cell,))


def test_states_below_the_limit_meet_the_fresh_op_too():
    values = [check.OP_BELOW * 0.999, check.OP_BELOW, 10e-12, 100e-12]
    powers = {f"nand2_1_{bits}": [value] * 4 for bits, value in zip(["00", "01", "10", "11"], values)}
    found, unsettled = check.compare(written(values), powers, HOT, 1.8)
    assert [item.bits for item in found if item.kind == "op"] == ["00", "10"]
    assert len([item for item in found if item.kind == "transient"]) == 4 and unsettled == []


def test_a_transient_that_does_not_settle_is_named():
    values = [10e-12] * 4
    powers = {f"nand2_1_{bits}": [10e-12, 10e-12, 10e-12, 10e-12] for bits in ["00", "01", "10", "11"]}
    powers["nand2_1_10"] = [10e-12, 10.5e-12, 11e-12, 10e-12]
    found, unsettled = check.compare(written(values), powers, HOT, 1.8)
    assert unsettled == [f"{HD}__nand2_1 state 10 (A&!B) at {HOT} is unsettled: 11 pW in the third quarter of the "
                         "window, 10 pW in the last, more than 1% apart"]


def test_a_state_without_a_result_fails():
    with pytest.raises(ErleakError, match="no result for sky130_fd_sc_hd__nand2_1 state 11"):
        check.compare(written([1e-12] * 4), {f"nand2_1_{bits}": [1e-12] * 4 for bits in ["00", "01", "10"]}, HOT, 1.8)


# READING THE WRITTEN LIBRARY

def sample_text(**replaced):
    text = (ROOT / "reports" / "liberty_sample.lib").read_text()
    for old, new in replaced.items():
        assert old in text
        text = text.replace(old, new, 1)
    return text


def test_the_sample_reads_with_one_state_per_input_vector(tmp_path):
    (tmp_path / "sample.lib").write_text(sample_text())
    found = library.read(tmp_path / "sample.lib")
    assert found.family == HD and found.temperature == 125 and found.voltage == 1.8
    cells = {cell.name.split("__")[-1]: cell for cell in found.cells}
    assert [state.bits for state in cells["nand3_1"].states] == [f"{index:03b}" for index in range(8)]
    assert cells["einvp_1"].outputs == ("Z",) and cells["einvp_1"].high == {"A": 1.8, "TE": 1.8}
    assert cells["inv_8"].states[1].when == "A"
    assert cells["nand3_1"].states[7].power == pytest.approx(float(
        sample_text().split('when : "A&B&C";')[1].split("value :")[1].split(";")[0]) * 1e-9)


@pytest.mark.parametrize("old, new, message", [
    ('when : "A&B&C";', 'when : "A&B&!C";', r"input state 110 of A, B, C matches 2 leakage_power groups"),
    ('when : "A&B&C";', 'when : "A&B&(C";', "cannot be parsed"),
    ('when : "A&B&C";', 'when : "A&B&D";', "names D, not an input"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nA";', "is not a power unit"),
    ('voltage_map ("VPB", 1.8);', "", "names voltage VPB, which voltage_map lacks"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    (tmp_path / "sample.lib").write_text(sample_text(**{old: new}))
    with pytest.raises(LibertyError, match=message):
        library.read(tmp_path / "sample.lib")


def test_a_library_with_a_state_missing_fails(tmp_path):
    text = sample_text()
    start = text.index('leakage_power () {\n      when : "A&B&C";')
    end = text.index("}", start) + 1
    (tmp_path / "sample.lib").write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match="input state 111 of A, B, C matches 0 leakage_power groups"):
        library.read(tmp_path / "sample.lib")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="no written library; run 'make lib'"):
        library.read(tmp_path / "none.lib")


def test_every_library_the_configurations_list_is_checked(tmp_path):
    found = check.written_libraries(tmp_path, [HD], [kit.corner("tt_025C_1v80"), kit.corner("ss_n40C_1v44"), kit.corner(HOT)], ROOT)
    assert [(corner.name, path.name) for _, corner, path in found] == [
        ("ss_n40C_1v44", f"erleak_{HD}__ss_n40C_1v44.lib"), (HOT, f"erleak_{HD}__{HOT}.lib")]
    with pytest.raises(ErleakError, match="no written library"):
        check.written_libraries(tmp_path, [HD], [kit.corner("tt_025C_1v80")], ROOT)


def test_a_listed_library_that_is_missing_fails_the_command(tmp_path, capsys):
    assert cli.main(["peer", "--libraries", HD, "--corners", HOT, "--build", str(tmp_path), "--run", "a test",
                     "--folder", str(tmp_path / "reports")]) == 1
    assert f"no written library; run 'make lib'" in capsys.readouterr().err


# INDEPENDENCE

def test_the_peer_imports_nothing_of_the_characterisation_path():
    # From erleak: the library and corner tables, the errors and the sign-off configurations, and no stage's module
    allowed = {None: {"kit"}, "errors": None, "check": {"configs"}}
    for path in (ROOT / "erleak" / "peer").glob("*.py"):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 2:
                names = {alias.name for alias in node.names}
                assert node.module in allowed and (allowed[node.module] is None or names <= allowed[node.module]), \
                    f"{path.name} imports {', '.join(sorted(names))} from erleak.{node.module or ''}"
            elif isinstance(node, ast.ImportFrom) and node.level == 0:
                assert not (node.module or "").startswith("erleak"), f"{path.name} imports {node.module}"
            elif isinstance(node, ast.Import):
                assert not any(alias.name.startswith("erleak") for alias in node.names), path.name


# LEVELS AND MODE FROM THE KIT'S OWN FILES

def test_the_table_attributes_that_set_levels_and_mode_are_never_read():
    # Levels and mode come from the kit's Liberty, LEF and start-up file; the table gives file locations only
    barred = {"pins", "settings", "osdi", "ngbehavior", "enables", "pin_of", "osdi_paths", "input_current_limit"}
    for path in (ROOT / "erleak" / "peer").glob("*.py"):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Attribute):
                assert node.attr not in barred, f"{path.name} reads .{node.attr}"


def test_start_up_files_of_both_kits():
    sky130 = shipped.init("sky130A", kit.pdk_root())
    assert sky130.mode == "hsa" and sky130.commands == ("set ngbehavior=hsa", "set ng_nomodcheck")
    sg13g2 = shipped.init("ihp-sg13g2", kit.pdk_root())
    assert sg13g2.mode is None and sg13g2.commands[-1] == "unset ngbehavior"
    assert [Path(line.split()[1]).name for line in sg13g2.commands[:-1]] == [
        "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def start_up(root, text, kit_name="sky130A"):
    path = root / shipped.INIT_FILES[kit_name]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return shipped.init(kit_name, root)


def test_a_commented_mode_leaves_ngbehavior_unset_and_osdi_paths_are_filled(tmp_path):
    (tmp_path / "ihp-sg13g2" / "osdi").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "osdi" / "psp103.osdi").write_bytes(b"")
    found = start_up(tmp_path, "* a comment\n*set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath models )\n"
                               "osdi  '$PDK_ROOT/$PDK/osdi/psp103.osdi'\n", "ihp-sg13g2")
    assert found.mode is None
    assert found.commands == (f"osdi {tmp_path}/ihp-sg13g2/osdi/psp103.osdi", "unset ngbehavior")
    assert start_up(tmp_path, "set ngbehavior = ltpsa\nset ng_nomodcheck\n").mode == "ltpsa"


@pytest.mark.parametrize("text, message", [
    ("option klu\n", "cannot read 'option klu'"),
    ("set =hsa\n", "cannot read 'set =hsa'"),
    ("osdi '$PDK_ROOT/$PDK/none.osdi'\n", "none.osdi is not there"),
])
def test_a_start_up_line_the_peer_cannot_read_fails(tmp_path, text, message):
    with pytest.raises(ErleakError, match=message):
        start_up(tmp_path, text)


def test_a_missing_start_up_file_or_kit_fails(tmp_path):
    with pytest.raises(ErleakError, match="has no ngspice start-up file"):
        shipped.init("sky130A", tmp_path)
    with pytest.raises(ErleakError, match="no start-up file of the kit nokit"):
        shipped.init("nokit", tmp_path)


def kit_supplies(name, cell, corner_name):
    found, corner = kit.library(name), kit.corner(corner_name)
    return shipped.supplies(str(kit.pdk_root() / found.liberty), kit.pdk_root() / found.lef, cell, corner.vdd,
                            corner_name)


def test_levels_of_a_shipped_corner_are_its_voltage_map():
    found = kit_supplies(HD, f"{HD}__einvp_1", "ss_n40C_1v44")
    assert found.levels == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.44, "VPWR": 1.44}
    assert found.high == {"A": 1.44, "TE": 1.44} and found.source == f"{HD}__ss_n40C_1v44.lib"


def test_levels_of_an_unshipped_corner_are_scaled_to_its_supply():
    found = kit_supplies("sky130_fd_sc_hdll", "sky130_fd_sc_hdll__inv_8", HOT)
    assert found.levels == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8} and "scaled to 1.8 V" in found.source


def test_sg13g2_levels_come_from_its_lef_pins_at_nom_voltage():
    found = kit_supplies("sg13g2_stdcell", "sg13g2_nand3_1", "slow_1p08V_125C")
    assert found.levels == {"VDD": 1.08, "VSS": 0.0} and found.high == {"A": 1.08, "B": 1.08, "C": 1.08}


LIBERTY = """library (nokit) {
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.5);
  cell ("nokit__inv_1") {
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin ("VPB") { pg_type : nwell; voltage_name : "VPB"; }
    pin ("A") { direction : input; related_power_pin : "VPWR"; }
    pin ("Y") { direction : output; }
  }
}
"""


def liberty_supplies(tmp_path, text, corner_name="tt_025C_1v80", vdd=1.8):
    (tmp_path / "nokit__tt_025C_1v80.lib").write_text(text)
    return shipped.supplies(str(tmp_path / "nokit__{corner}.lib"), tmp_path / "none.lef", "nokit__inv_1", vdd,
                            corner_name)


def test_every_level_is_the_kit_files_own(tmp_path):
    found = liberty_supplies(tmp_path, LIBERTY)
    assert found.levels == {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.5} and found.high == {"A": 1.8}
    scaled = liberty_supplies(tmp_path, LIBERTY, "tt_100C_1v20", 1.2)
    assert scaled.levels == pytest.approx({"VPWR": 1.2, "VGND": 0.0, "VPB": 1.0})


@pytest.mark.parametrize("old, new, message", [
    ('voltage_name : "VPB"', 'voltage_name : "VPX"', "names voltage VPX, which voltage_map lacks"),
    ("pg_type : nwell", "pg_type : well", "has pg_type well"),
    ('related_power_pin : "VPWR"', 'related_power_pin : "VDD"', "names related_power_pin VDD"),
    ('cell ("nokit__inv_1")', 'cell ("nokit__inv_2")', "holds 0 cells named nokit__inv_1"),
    ("nom_voltage : 1.8;", "", "0 nom_voltage attributes"),
])
def test_a_kit_liberty_the_peer_cannot_use_fails(tmp_path, old, new, message):
    assert old in LIBERTY
    with pytest.raises(ErleakError, match=message):
        liberty_supplies(tmp_path, LIBERTY.replace(old, new))


def test_written_levels_never_reach_the_deck(tmp_path):
    # VPB written at 0.9 of VDD, as a fault in erleak's pin table would write it: the deck keeps the kit's 1.8 V
    (tmp_path / "sample.lib").write_text(sample_text(**{'voltage_map ("VPB", 1.8);': 'voltage_map ("VPB", 1.62);'}))
    written = library.read(tmp_path / "sample.lib")
    assert {cell.supplies["VPB"] for cell in written.cells} == {1.62}
    corner = kit.corner(HOT)
    text, instances, sources = circuit.library_deck(written, written.cells, kit.pdk_root(), "models.lib", "tt", corner)
    vpb = [instance.levels["VPB"] for instance in instances]
    assert len(vpb) == 14 and set(vpb) == {1.8}
    assert "PWL(0 0 1e-09 1.62)" not in text and sources == [f"{HD}__ff_100C_1v65.lib, scaled to 1.8 V"]


def test_written_pg_pins_that_are_not_the_kits_fail(tmp_path):
    cell = written([1e-12] * 4).cells[0]
    levels = shipped.Supplies("a.lib", {"VPWR": 1.8, "VGND": 0.0}, {"A": 1.8, "B": 1.8})
    with pytest.raises(ValueError, match="written pg_pins VGND, VNB, VPB, VPWR are not the kit's VGND, VPWR"):
        circuit.instances(cell, ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), levels)


def test_the_peer_checks_only_the_cells_asked_for(tmp_path):
    (tmp_path / "sample.lib").write_text(sample_text())
    found = library.read(tmp_path / "sample.lib")
    assert [cell.name for cell in run.chosen_cells(found, ["inv_8", f"{HD}__nand3_1", "nor3_2"])] == [
        f"{HD}__nand3_1", f"{HD}__inv_8"]
    assert len(run.chosen_cells(found, None)) == 3
    with pytest.raises(run.PeerError, match="holds none of nor3_2"):
        run.chosen_cells(found, ["nor3_2"])


# CIRCUITS BOUNDED BY THEIR DEVICES

def test_a_bound_just_past_a_cell_starts_a_new_circuit():
    sizes = [("a", 40), ("b", 30), ("c", 20)]
    assert circuit.split(sizes, 70) == [["a", "b"], ["c"]]
    assert circuit.split(sizes, 69) == [["a"], ["b", "c"]]
    assert circuit.split(sizes, 90) == [["a", "b", "c"]]


def test_a_cell_larger_than_the_bound_is_a_circuit_of_its_own():
    assert circuit.split([("a", 10), ("b", 500), ("c", 10), ("d", 10)], 100) == [["a"], ["b"], ["c", "d"]]
    assert circuit.split([("b", 500)], 100) == [["b"]]
    assert circuit.split([], 100) == []


def sample_library(tmp_path, text=None):
    (tmp_path / "sample.lib").write_text(text or sample_text())
    return library.read(tmp_path / "sample.lib")


def test_circuits_count_each_cell_s_devices_once_per_state(tmp_path):
    written = sample_library(tmp_path)
    # hd's nand3_1 and einvp_1 have 6 devices and inv_8 16: 48, 24 and 32 in 8, 4 and 2 states
    found, failures = check.circuits(written, HOT, kit.pdk_root(), tmp_path / "peer", 72)
    assert failures == []
    assert [(item.index, item.count, item.cells, item.devices) for item in found] == [
        (1, 2, "nand3_1, einvp_1", 72), (2, 2, "inv_8", 32)]
    assert found[1].folder == str(tmp_path / "peer" / "circuit_002")
    assert found[0].written.path == written.path and found[0].written.temperature == 125
    found, _ = check.circuits(written, HOT, kit.pdk_root(), tmp_path / "peer", 71)
    assert [item.cells for item in found] == ["nand3_1", "einvp_1, inv_8"]
    assert [item.cells for item in check.circuits(written, HOT, kit.pdk_root(), tmp_path, 10)[0]] == [
        "nand3_1", "einvp_1", "inv_8"]


def written_powers(written, corner, root, folder, window):
    """A stand-in for run.run_circuit that measures every state at its written power."""
    return {circuit.uid(cell.name, state.bits): [state.power] * 4 for cell in written.cells for state in cell.states}


def failing_powers(written, corner, root, folder, window):
    """A stand-in for run.run_circuit that fails on the circuit that holds einvp_1, as a deck that cannot load does."""
    if any(cell.name.endswith("einvp_1") for cell in written.cells):
        raise run.PeerError("ngspice could not load the peer deck")
    return written_powers(written, corner, root, folder, window)


def ending_powers(written, corner, root, folder, window):
    """A stand-in for run.run_circuit whose process ends without a word on the circuit that holds inv_8."""
    import os

    if any(cell.name.endswith("inv_8") for cell in written.cells):
        os._exit(9)
    return written_powers(written, corner, root, folder, window)


def sample_build(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"erleak_{HD}__{HOT}.lib").write_text(sample_text())
    return tmp_path


def test_the_circuits_of_a_library_corner_are_gathered_into_one_outcome(tmp_path, capsys):
    (outcome,), failures = check.check(sample_build(tmp_path), [HD], [kit.corner(HOT)], 2, bound=50, function=written_powers)
    assert failures == [] and outcome.failed == []
    assert [item.circuit.cells for item in outcome.circuits] == ["nand3_1", "einvp_1", "inv_8"]
    assert len([item for item in outcome.comparisons if item.kind == "transient"]) == 14 and not outcome.misses
    assert [item.cell.split("__")[-1] for item in outcome.comparisons if item.kind == "transient"] == (
        ["nand3_1"] * 8 + ["einvp_1"] * 4 + ["inv_8"] * 2)
    assert outcome.seconds == sum(item.seconds for item in outcome.circuits)
    assert outcome.memory == max(item.memory for item in outcome.circuits) > 10e6
    assert re.search(f"peer {HD} {HOT} circuit 2 of 3: 1 cells, 24 devices, [0-9.]+ s, peak memory [0-9]+ MB\n",
                     capsys.readouterr().err)


def test_a_failing_circuit_names_its_cells_and_the_others_are_compared(tmp_path):
    (outcome,), failures = check.check(sample_build(tmp_path), [HD], [kit.corner(HOT)], 2, bound=71, function=failing_powers)
    assert failures == [f"{HD} {HOT} circuit 2 of 2 (einvp_1, inv_8): PeerError: ngspice could not load the peer deck"]
    assert outcome.failed == failures and len(outcome.circuits) == 2
    assert {item.cell.split("__")[-1] for item in outcome.comparisons} == {"nand3_1"}


def test_a_process_that_ends_without_a_result_fails_its_circuit_only(tmp_path):
    (outcome,), failures = check.check(sample_build(tmp_path), [HD], [kit.corner(HOT)], 1, bound=50, function=ending_powers)
    assert failures == [f"{HD} {HOT} circuit 3 of 3 (inv_8): its process ended with exit code 9 and no result"]
    assert outcome.circuits[2].memory is None and outcome.memory == outcome.circuits[0].memory
    assert {item.cell.split("__")[-1] for item in outcome.comparisons} == {"nand3_1", "einvp_1"}


def test_a_library_corner_whose_every_circuit_fails_has_no_outcome(tmp_path):
    outcomes, failures = check.check(sample_build(tmp_path), [HD], [kit.corner(HOT)], 1, bound=1000, function=failing_powers)
    assert outcomes == [] and failures == [
        f"{HD} {HOT} circuit 1 of 1 (nand3_1, einvp_1, inv_8): PeerError: ngspice could not load the peer deck"]


def finished(index, seconds, memory, devices=48, count=2, bits="000", error=None):
    """One circuit of nand3_1 that finished with its state at 10 pW, or failed on error."""
    states = (library.State(bits, "!A&!B&!C", 10e-12),)
    cell = library.Cell(f"{HD}__nand3_1", ("A", "B", "C"), ("Y",), {"VPWR": 1.8}, {}, states)
    written = library.Library("a.lib", f"erleak_{HD}__{HOT}", 125.0, 1.8, (cell,))
    item = check.Circuit(HD, HOT, index, count, written, devices, "folder")
    if index == 2 and error is None and memory is None:
        error = "PeerError: the deck could not load"
    powers = None if error else {f"nand3_1_{bits}": [10e-12 * index] * 4}
    return check.Finished(item, seconds, memory, powers, error)


@pytest.mark.parametrize("order", [1, -1])
def test_gathered_time_is_the_sum_and_memory_the_largest_in_both_orders(order):
    items = [finished(1, 9.0, 300e6, bits="000"), finished(2, 12.0, 500e6, bits="111")][::order]
    outcome, failures = check.gather(items, 1.0, 1.8)
    assert failures == [] and outcome.seconds == 21.0 and outcome.memory == 500e6
    assert sorted(item.bits for item in outcome.comparisons if item.kind == "transient") == ["000", "111"]
    assert [item.missed for item in outcome.comparisons if item.bits == "111"] == [True, True]


def test_a_gathered_outcome_keeps_the_failures_and_unknown_memory():
    outcome, failures = check.gather([finished(1, 9.0, 300e6), finished(2, 5.0, None)], 1.0, 1.8)
    assert outcome.seconds == 14.0 and outcome.memory == 300e6
    assert failures == outcome.failed == [f"{HD} {HOT} circuit 2 of 2 (nand3_1): PeerError: the deck could not load"]
    assert check.gather([finished(2, 5.0, None)], 1.0, 1.8) == (None, failures)


def test_a_result_that_lacks_a_state_fails_its_circuit_only():
    lacking = dataclasses.replace(finished(2, 5.0, 200e6, bits="111"), powers={"nand3_1_000": [1e-12] * 4})
    outcome, failures = check.gather([finished(1, 9.0, 300e6), lacking], 1.0, 1.8)
    assert failures == [f"{HD} {HOT} circuit 2 of 2 (nand3_1): ErleakError: a.lib: the peer has no result for "
                        f"{HD}__nand3_1 state 111 (!A&!B&!C)"]
    assert [item.bits for item in outcome.comparisons] == ["000", "000"] and outcome.failed == failures


def test_a_cell_whose_subcircuit_cannot_be_read_fails_on_its_own(tmp_path):
    text = sample_text().replace(f'cell ("{HD}__inv_8")', f'cell ("{HD}__conb_0")')
    found, failures = check.circuits(sample_library(tmp_path, text), HOT, kit.pdk_root(), tmp_path, 1000)
    assert [item.cells for item in found] == ["nand3_1, einvp_1"]
    assert failures == [f"{HD} {HOT} cell conb_0: KitError: {kit.pdk_root() / kit.library(HD).netlist} holds 0 "
                        f"subcircuits named {HD}__conb_0, not one"]


# TIES, DECAPS, MULTI-OUTPUT AND KAPWR CELLS

HEADER = f"""library ("erleak_{HD}__{HOT}") {{
  leakage_power_unit : "1nW";
  nom_temperature : 125;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
"""
SUPPLIES = """    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
"""
CLASSES = (HEADER + f"""  cell ("{HD}__conb_1") {{
    cell_leakage_power : 0.0031;
{SUPPLIES}    leakage_power () {{ value : 0.0031; }}
    pin ("HI") {{ direction : "output"; function : "1"; }}
    pin ("LO") {{ direction : "output"; function : "0"; }}
  }}
  cell ("{HD}__decap_8") {{
    cell_leakage_power : 0.52;
{SUPPLIES}    leakage_power () {{ value : 0.52; }}
  }}
  cell ("{HD}__fa_1") {{
{SUPPLIES}"""
           + "".join(f'    leakage_power () {{ when : "{when}"; value : {index + 1}; }}\n' for index, when in enumerate(
               ["!A&!B&!CIN", "!A&!B&CIN", "!A&B&!CIN", "!A&B&CIN", "A&!B&!CIN", "A&!B&CIN", "A&B&!CIN", "A&B&CIN"]))
           + "".join(f'    pin ("{pin}") {{ direction : "input"; related_power_pin : "VPWR"; }}\n'
                     for pin in ("A", "B", "CIN"))
           + f"""    pin ("COUT") {{ direction : "output"; function : "(A&B)|(A&CIN)|(B&CIN)"; }}
    pin ("SUM") {{ direction : "output"; function : "A^B^CIN"; }}
  }}
  cell ("{HD}__lpflow_clkinvkapwr_2") {{
    pg_pin ("KAPWR") {{ pg_type : "primary_power"; voltage_name : "VPWR"; }}
{SUPPLIES}    leakage_power () {{ when : "!A"; value : 0.004; }}
    leakage_power () {{ when : "A"; value : 0.003; }}
    pin ("A") {{ direction : "input"; related_power_pin : "KAPWR"; }}
    pin ("Y") {{ direction : "output"; function : "!A"; }}
  }}
}}
""")


def test_ties_decaps_multi_output_and_kapwr_cells_are_read(tmp_path):
    found = sample_library(tmp_path, CLASSES)
    cells = {cell.name.split("__")[-1]: cell for cell in found.cells}
    assert cells["conb_1"].inputs == () and cells["conb_1"].outputs == ("HI", "LO")
    assert cells["conb_1"].states == (library.State("", "", pytest.approx(3.1e-12)),)
    assert cells["decap_8"].inputs == () == cells["decap_8"].outputs
    assert [(state.bits, state.power) for state in cells["decap_8"].states] == [("", pytest.approx(0.52e-9))]
    assert cells["fa_1"].outputs == ("COUT", "SUM")
    assert [state.bits for state in cells["fa_1"].states] == [f"{index:03b}" for index in range(8)]
    assert [state.power for state in cells["fa_1"].states] == pytest.approx([index * 1e-9 for index in range(1, 9)])
    assert cells["lpflow_clkinvkapwr_2"].supplies["KAPWR"] == 1.8
    assert cells["lpflow_clkinvkapwr_2"].high == {"A": 1.8}
    assert [state.when for state in cells["lpflow_clkinvkapwr_2"].states] == ["!A", "A"]


def test_a_group_without_when_covers_the_states_that_no_when_covers(tmp_path):
    text = CLASSES.replace('leakage_power () { when : "A"; value : 0.003; }', "leakage_power () { value : 0.003; }")
    kapwr = sample_library(tmp_path, text).cells[-1]
    assert [(state.bits, state.when, state.power) for state in kapwr.states] == [
        ("0", "!A", pytest.approx(4e-12)), ("1", "", pytest.approx(3e-12))]


@pytest.mark.parametrize("old, new, message", [
    ("    leakage_power () { value : 0.52; }\n", "    leakage_power () { value : 0.52; }\n" * 2,
     "decap_8 has 2 leakage_power groups without when, not one at most"),
    ("    leakage_power () { value : 0.52; }\n", "", "the one state of a cell without inputs matches 0 leakage_power"),
    ("leakage_power () { value : 0.0031; }", 'leakage_power () { when : "A"; value : 0.0031; }',
     "names A, not an input"),
    ('    pg_pin ("KAPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }\n', "",
     "pin A names related_power_pin KAPWR, not a pg_pin"),
])
def test_a_one_state_or_kapwr_cell_written_wrong_fails(tmp_path, old, new, message):
    assert old in CLASSES
    with pytest.raises(LibertyError, match=message):
        sample_library(tmp_path, CLASSES.replace(old, new, 1))


def test_a_cell_without_pg_pins_fails(tmp_path):
    old = f"    cell_leakage_power : 0.52;\n{SUPPLIES}"
    assert old in CLASSES
    text = CLASSES.replace(old, "    cell_leakage_power : 0.52;\n")
    with pytest.raises(LibertyError, match="decap_8 has no pg_pin"):
        sample_library(tmp_path, text)


def test_deck_of_ties_decaps_multi_output_and_kapwr_cells(tmp_path):
    found = sample_library(tmp_path, CLASSES)
    corner = kit.corner("ss_n40C_1v44")
    text, instances, _ = circuit.library_deck(found, found.cells, kit.pdk_root(), "models.lib", "ss", corner)
    named = {instance.uid: instance for instance in instances}
    assert list(named) == ["conb_1", "decap_8"] + [f"fa_1_{index:03b}" for index in range(8)] + [
        "lpflow_clkinvkapwr_2_0", "lpflow_clkinvkapwr_2_1"]
    assert named["conb_1"].levels == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.44, "VPWR": 1.44}
    assert "Xconb_1 conb_1_VGND conb_1_VNB conb_1_VPB conb_1_VPWR conb_1_HI conb_1_LO " in text
    assert named["fa_1_101"].levels["A"] == 1.44 and named["fa_1_101"].levels["B"] == 0.0
    assert "COUT" not in named["fa_1_101"].levels and "SUM" not in named["fa_1_101"].levels
    # KAPWR and the input related to it at the kit's ss_n40C_1v44 voltage_map, 1.44 V
    assert named["lpflow_clkinvkapwr_2_1"].levels == {"A": 1.44, "KAPWR": 1.44, "VGND": 0.0, "VNB": 0.0, "VPB": 1.44,
                                                      "VPWR": 1.44}
    sizes = check.circuits(found, "ss_n40C_1v44", kit.pdk_root(), tmp_path, 10_000)[0][0].devices
    assert sizes == 2 + 2 + 8 * 28 + 2 * 5


def test_kapwr_takes_its_level_from_the_kit_s_voltage_map(tmp_path):
    found = kit_supplies(HD, f"{HD}__lpflow_clkinvkapwr_2", "ss_n40C_1v44")
    assert found.levels["KAPWR"] == 1.44 and found.high == {"A": 1.44}
    text = LIBERTY.replace('voltage_map ("VPB", 1.5);', 'voltage_map ("VPB", 1.5);\n  voltage_map ("KAPWR", 1.7);')
    text = text.replace('    pin ("A") { direction : input; related_power_pin : "VPWR"; }',
                        '    pg_pin ("KAPWR") { pg_type : backup_power; voltage_name : "KAPWR"; }\n'
                        '    pin ("A") { direction : input; related_power_pin : "KAPWR"; }')
    found = liberty_supplies(tmp_path, text)
    assert found.levels == {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.5, "KAPWR": 1.7} and found.high == {"A": 1.7}


@pytest.mark.slow
def test_the_peer_simulates_ties_decaps_multi_output_and_kapwr_cells(tmp_path):
    written = sample_library(tmp_path, CLASSES)
    (planned,), _ = check.circuits(written, HOT, kit.pdk_root(), tmp_path / "peer", check.DEVICE_BOUND)
    done, = check.run_circuits([planned], 1, run.run_circuit, lambda item: (
        item.written, kit.corner(HOT), str(kit.pdk_root()), item.folder, check.WINDOW))
    assert done.error is None and 10e6 < done.memory < 2e9
    assert set(done.powers) == {"conb_1", "decap_8", "lpflow_clkinvkapwr_2_0", "lpflow_clkinvkapwr_2_1"} | {
        f"fa_1_{index:03b}" for index in range(8)}
    # hd's conb_1 is two resistors to HI and LO, which the peer leaves open, and decap_8 read -2e-17 W here:
    # neither draws a measurable power
    assert done.powers["conb_1"] == [0.0] * 4 and abs(done.powers["decap_8"][1]) < 1e-16
    for uid, (op, half, third, last) in done.powers.items():
        assert uid in ("conb_1", "decap_8") or 0 < half < 1e-6 and check.settled(third, last), uid
        assert abs(op - half) <= check.transient_bound(half), uid


def test_one_state_results_are_compared_by_the_cell_s_name():
    state = library.State("", "", 3e-12)
    cell = library.Cell(f"{HD}__conb_1", (), ("HI", "LO"), {"VPWR": 1.8}, {}, (state,))
    written = library.Library("a.lib", f"erleak_{HD}__{HOT}", 125.0, 1.8, (cell,))
    found, unsettled = check.compare(written, {"conb_1": [3e-12, 3.3e-12, 3e-12, 3e-12]}, HOT, 1.8)
    assert [(item.kind, item.bits) for item in found] == [("transient", ""), ("op", "")] and unsettled == []
    assert found[0].line().startswith(f"{HD}__conb_1 one state (no when) at {HOT}, transient: 3.3 pW")
    with pytest.raises(ErleakError, match="no result for sky130_fd_sc_hd__conb_1 one state"):
        check.compare(written, {"conb_1_": [3e-12] * 4}, HOT, 1.8)


# THE PEER'S OWN DECK AGAINST A HAND CALCULATION

def resistor_powers(folder, level, resistance, window):
    """The peer's powers of a resistor from VPWR to VGND, in a process of its own."""
    subcircuit = f".subckt rcell VPWR VGND\nR1 VPWR VGND {resistance:g}\n.ends rcell\n"
    instance = circuit.Instance("rcell", "1", ("VPWR", "VGND"), {"VPWR": level, "VGND": 0.0})
    text = circuit.deck("resistor", [subcircuit], [instance], 27, "")
    start_up = shipped.init("sky130A", kit.pdk_root())
    return run.simulate(text, [instance], window, folder, list(start_up.commands), start_up.mode)[instance.uid]


def test_averaged_power_of_a_resistor_is_v_squared_over_r(tmp_path):
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        op, half, third, last = pool.submit(resistor_powers, str(tmp_path), 1.8, 1e6, 1e-6).result()

    # The op solves the DC level of a source written DC V PWL(0 0 1n V), not its level at time 0
    assert op == pytest.approx(1.8 ** 2 / 1e6, rel=1e-6)
    assert half == pytest.approx(1.8 ** 2 / 1e6, rel=1e-6) and third == pytest.approx(last, rel=1e-9)
    assert "PWL(0 0 1e-09 1.8)" in (tmp_path / "peer.sp").read_text()


def test_mean_over_interpolates_both_ends():
    import numpy as np

    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 6.0])
    assert run.mean_over(time, values, 0.5, 3.5) == pytest.approx((0.5 * 1.5 + 2 * 2 + 0.5 * 3) / 3)
    with pytest.raises(run.PeerError, match="not inside the transient"):
        run.mean_over(time, values, 0.5, 4.5)


# ONE WRITTEN LIBRARY OF THE TESTS' OWN BUILD

@pytest.mark.slow
def test_peer_agrees_with_a_library_of_the_hot_build(hot, tmp_path):
    cells = ["nand3_1", "einvp_1"]
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"erleak_{HD}__{HOT}.lib").write_text(liberty.library_text(HD, kit.corner(HOT), cells, tables.results(HD, cells, kit.corner(HOT), hot), tables.capacitances(HD, cells, kit.corner(HOT), hot)))

    # nand3_1 places 48 devices and einvp_1 24, so a bound of 50 gives each a circuit and a process
    (outcome,), failures = check.check(tmp_path, [HD], [kit.corner(HOT)], 2, bound=50)
    assert failures == [] and outcome.unsettled == []
    assert [item.circuit.cells for item in outcome.circuits] == ["nand3_1", "einvp_1"]
    assert outcome.seconds == pytest.approx(sum(item.seconds for item in outcome.circuits))
    assert outcome.memory == max(item.memory for item in outcome.circuits) < 2e9
    transient = [item for item in outcome.comparisons if item.kind == "transient"]
    assert len(transient) == 12
    assert len(outcome.comparisons) - len(transient) == sum(item.written < check.OP_BELOW for item in transient) > 0
    assert not [item.line() for item in outcome.comparisons if item.missed]
    assert max(abs(item.relative) for item in outcome.comparisons) < 0.01
    assert (tmp_path / "peer" / HD / HOT / "circuit_002" / "peer.sp").is_file()


# REPORT

def test_report_of_one_library_corner(tmp_path):
    from conftest import markdown_tables

    items = [comparison(10e-12, 10.1e-12, 2e-12, bits="001"), comparison(10e-12, 10.3e-12, 0.5e-12, "op", "010")]
    circuits = [finished(1, 9.0, 312e6, 48), finished(2, 12.0, None)]
    outcome = check.Outcome(HD, HOT, 1.0, 21.0, items, [], 312e6, circuits)
    paths = check.write([outcome], tmp_path, "a test")
    text = paths[0].read_text()
    assert "Figures from run a test." in text
    (header, _, row), = markdown_tables(text)
    assert header[:4] == ["Library", "Corner", "Window", "States"]
    assert header[-4:] == ["Circuits", "Failed", "Time", "Peak memory"]
    assert row == [HD, HOT, "1 s", "1", "nand3_1 !A&!B&!C", "+1.00% (0.1 pW of 2)", "1", "nand3_1 !A&!B&!C",
                   "+3.00% (0.3 pW of 0.5)", "0", "2", "1", "21 s", "312 MB"]
    assert "Time is the sum of the wall times of those processes" in text
    assert f"- {HD} {HOT} circuit 2 of 2 (nand3_1): PeerError: the deck could not load" in text
    rows = paths[2].read_text().splitlines()
    assert rows[0] == "library,corner,circuit,cells,devices,seconds,peak_memory_mb,error"
    assert rows[1] == f"{HD},{HOT},1,nand3_1,48,9.0,312.0,"
    assert rows[2] == f"{HD},{HOT},2,nand3_1,48,12.0,,PeerError: the deck could not load"
    assert ("The largest relative error of the transient over every comparison is +1.00%: "
            f"{HD}__nand3_1 state 001 (!A&!B&!C) at {HOT}, 10.1 pW against 10 pW written, inside its bound of 2 pW.") in text
    assert "of the fresh op over every comparison is +3.00%" in text
    table = check.table([outcome]).set_index("kind")
    assert table.loc["op", "measured"] == pytest.approx(10.3e-12) and not table.missed.any()


def test_a_written_library_of_no_known_kit_fails():
    cell = written([1e-12] * 4).cells[0]
    with pytest.raises(LibertyError, match="unknown library 'nokit'"):
        library.Library("a.lib", "erleak_nokit__tt", 125.0, 1.8, (cell,)).family


# CTRL-C

def children(pid):
    """Every process below pid, read from /proc."""
    found, waiting = [], [pid]
    while waiting:
        parent = waiting.pop()
        for task in Path(f"/proc/{parent}/task").glob("*/children"):
            try:
                waiting += [int(child) for child in task.read_text().split()]
            except OSError:
                continue
        found.append(parent)
    return found[1:]


def alive(pid):
    """A process that runs still; a zombie that waits for its new parent to reap it has ended."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except OSError:
        return False


@pytest.mark.slow
def test_ctrl_c_stops_the_peer_at_once(hot, tmp_path):
    import os
    import signal
    import subprocess
    import sys
    import time

    cells = ["nand3_1", "einvp_1"]
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"erleak_{HD}__{HOT}.lib").write_text(liberty.library_text(HD, kit.corner(HOT), cells, tables.results(HD, cells, kit.corner(HOT), hot), tables.capacitances(HD, cells, kit.corner(HOT), hot)))
    command = [sys.executable, "-m", "erleak.cli", "peer", "--libraries", HD, "--corners", HOT, "--build", str(tmp_path),
               "--jobs", "1", "--run", "a test"]
    run_process = subprocess.Popen(command, stderr=subprocess.PIPE, text=True, start_new_session=True, cwd=ROOT,
                                   preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    for _ in range(600):
        if list((tmp_path / "peer" / HD / HOT).glob("circuit_*/peer.sp")) or run_process.poll() is not None:
            break
        time.sleep(0.05)
    assert run_process.poll() is None, "the peer ended before it could be interrupted"
    time.sleep(1)
    started = children(run_process.pid)
    assert started

    os.killpg(run_process.pid, signal.SIGINT)
    try:
        _, stderr = run_process.communicate(timeout=10)
    except subprocess.TimeoutExpired:
        os.killpg(run_process.pid, signal.SIGKILL)
        pytest.fail("the peer did not stop within 10 s of Ctrl-C")
    assert run_process.returncode == 130, stderr[-2000:]
    assert "interrupted" in stderr and "Traceback" not in stderr and "cache" not in stderr, stderr[-2000:]
    assert not [pid for pid in started if alive(pid)]
    assert not (tmp_path / "reports" / "peer.md").exists()
