import itertools
import os
import re

import pandas as pd
import pytest

from conftest import MAPPED
from erleak import kit, liberty
from erleak.check import opensta
from erleak.sim import runner
from erleak.liberty import sample
from erleak.measure import states
from erleak.check.opensta import Agreement, OpenstaError
from erleak.measure import tables

HD = "sky130_fd_sc_hd"
HOT = "tt_125C_1v80"
SIX = ("nand3_1", "nor3_2", "a21oi_1", "mux2i_1", "einvp_1", "inv_8")
# hd at ss_n40C_1v44 once nand3_1, a21oi_1 and einvp_1 are left out beside buf_1 and nand2_1
THREE = ("inv_8", "mux2i_1", "nor3_2")

REPORT = """erleak-linked
erleak-vector 7
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Combinational        0.000000e+00 0.000000e+00 5.442090e-10 5.442090e-10 100.0%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                0.000000e+00 0.000000e+00 5.442090e-10 5.442090e-10 100.0%
                             0.0%         0.0%       100.0%
erleak-instances 7
[
{
  "name": "inv_8",
  "internal": 0.000000e+00,
  "switching": 0.000000e+00,
  "leakage": 3.571220e-10,
  "total": 3.571220e-10
}
,
{
  "name": "nand3_1",
  "internal": 0.000000e+00,
  "switching": 0.000000e+00,
  "leakage": 1.870870e-10,
  "total": 1.870870e-10
}
]
erleak-end 7
"""
CHOSEN = {7: {"nand3_1": "111", "inv_8": "1"}}


def table(nand3, inv8):
    rows = [{"library": HD, "cell": "nand3_1", "bench": "hd_nand3_1", "state": "111", "when": "A&B&C", "klass": "logic",
             "p_total": nand3},
            {"library": HD, "cell": "inv_8", "bench": "hd_inv_8", "state": "1", "when": "A", "klass": "logic", "p_total": inv8},
            {"library": HD, "cell": "inv_8", "bench": "hd_inv_8_cdl", "state": "1", "when": "A", "klass": "view", "p_total": 1.0}]
    return pd.DataFrame(rows, columns=states.COLUMNS)


# READING THE REPORT

def test_report_reads_design_and_instances():
    found = opensta.parse(REPORT, "hd tt")
    assert found == {7: {"design": 5.442090e-10, "instances": {"inv_8": 3.571220e-10, "nand3_1": 1.870870e-10}}}


@pytest.mark.parametrize("old, new, message", [
    ("5.442090e-10 5.442090e-10 100.0%\n                             0.0%", "5.44209O-10 5.442090e-10 100.0%\n                             0.0%",
     "is not a number"),
    ('"leakage": 1.870870e-10', '"leakage": 1.87O870e-10', "instance table is not readable"),
    ("Clock   ", "Clock tree   ", "unreadable line"),
    ("erleak-end 7\n", "", "no design total or no instance table"),
    ('"leakage": 3.571220e-10,\n', '', "lacks its name or leakage"),
])
def test_garbled_report_fails(old, new, message):
    assert old in REPORT
    with pytest.raises(OpenstaError, match=message):
        opensta.parse(REPORT.replace(old, new, 1), "hd tt")


def test_missing_instance_row_fails():
    found = opensta.parse(REPORT, "hd tt")
    del found[7]["instances"]["inv_8"]
    with pytest.raises(OpenstaError, match="no instance inv_8"):
        opensta.compare(found, table(1.870870e-10, 3.571220e-10), HD, HOT, CHOSEN)


def test_missing_vector_fails():
    found = opensta.parse(REPORT, "hd tt")
    with pytest.raises(OpenstaError, match="no vector 6"):
        opensta.compare(found, table(1.870870e-10, 3.571220e-10), HD, HOT, {6: CHOSEN[7], **CHOSEN})


def test_missing_results_row_fails():
    found = opensta.parse(REPORT, "hd tt")
    rows = table(1.870870e-10, 3.571220e-10)
    with pytest.raises(OpenstaError, match="0 rows of nand3_1 state 111"):
        opensta.compare(found, rows[rows.cell != "nand3_1"], HD, HOT, CHOSEN)


# THE 5% BOUND

@pytest.mark.parametrize("factor, missed", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)])
def test_instance_just_inside_and_just_past_five_percent(factor, missed):
    found = opensta.parse(REPORT, "hd tt")
    items = opensta.compare(found, table(1.870870e-10 / factor, 3.571220e-10), HD, HOT, CHOSEN)
    assert [item.instance for item in opensta.misses(items)][:1] == (["nand3_1"] if missed else [])


def test_design_total_is_the_sum_of_the_states():
    items = opensta.compare(opensta.parse(REPORT, "hd tt"), table(1.870870e-10, 3.571220e-10), HD, HOT, CHOSEN)
    design = next(item for item in items if item.instance == "design")
    assert design.erleak == pytest.approx(5.442090e-10) and design.error < 1e-6


@pytest.mark.parametrize("order", [1, -1])
def test_worst_instance_in_both_orders(order):
    items = [Agreement(HD, HOT, 0, "nand3_1", "000", 1.02, 1.0), Agreement(HD, HOT, 0, "inv_8", "0", 1.0, 1.04),
             Agreement(HD, HOT, 0, "design", "", 2.0, 2.1)][::order]
    assert opensta.worst(items).instance == "inv_8"
    assert opensta.worst(items, instance=False).instance == "design"


# NETLIST AND VECTORS

def every_state(cell):
    inputs = len(opensta.netlist.subcircuit(HD, cell).inputs)
    return ["".join(bits) for bits in itertools.product("01", repeat=inputs)]


def test_vectors_visit_every_state():
    chosen = opensta.vectors(HD, ["nand3_1", "einvp_1", "inv_8"])
    assert list(chosen) == list(range(8))
    assert [chosen[vector]["nand3_1"] for vector in range(8)] == [format(k, "03b") for k in range(8)]
    assert {chosen[vector]["einvp_1"] for vector in range(8)} == {"00", "01", "10", "11"}
    assert [chosen[vector]["inv_8"] for vector in range(4)] == ["0", "1", "0", "1"]


@pytest.mark.parametrize("cells", [["inv_8", "nand3_1"], ["nand3_1", "inv_8"]])
def test_vector_count_is_the_largest_state_count_whichever_cell_comes_first(cells):
    chosen = opensta.vectors(HD, cells)
    assert list(chosen) == list(range(8))
    for cell in cells:
        assert sorted({states[cell] for states in chosen.values()}) == every_state(cell)


def test_vectors_of_two_state_and_four_state_cells_only():
    chosen = opensta.vectors(HD, ["inv_8", "nand2_1"])
    assert [chosen[vector]["nand2_1"] for vector in chosen] == ["00", "01", "10", "11"]
    assert [chosen[vector]["inv_8"] for vector in chosen] == ["0", "1", "0", "1"]


def test_no_cell_has_no_vectors():
    with pytest.raises(OpenstaError, match="no cell"):
        opensta.vectors(HD, [])


def liberty_of(names):
    groups = "".join(f'  cell ("{name}") {{\n    area : 1;\n  }}\n' for name in names)
    return f"library (written) {{\n  delay_model : table_lookup;\n{groups}}}\n"


def module(text):
    """Ports, inputs, outputs and instances (kit cell, name, {pin: net}) of a generated netlist, each line read
    whole, so that a line of any other form fails."""
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by erleak.check.opensta.verilog from ") and lines[-1] == "endmodule"
    header = re.fullmatch(rf"module {opensta.TOP} \(([\w, ]+)\);", lines[1])
    inputs = re.fullmatch(r"  input ([\w, ]+);", lines[2])
    outputs = re.fullmatch(r"  output ([\w, ]+);", lines[3])
    assert header and inputs and outputs, lines[1:4]
    instances = []
    for line in lines[4:-1]:
        found = re.fullmatch(r"  (\w+) (\w+) \(((?:\.\w+\(\w+\)(?:, )?)+)\);", line)
        assert found, line
        instances.append((found[1], found[2], dict(re.findall(r"\.(\w+)\((\w+)\)", found[3]))))
    return header[1].split(", "), inputs[1].split(", "), outputs[1].split(", "), instances


@pytest.mark.parametrize("library", kit.LIBRARIES)
def test_six_cell_netlist_of_each_library(library):
    ports, inputs, outputs, instances = module(opensta.verilog(library, SIX))
    assert [name for _, name, _ in instances] == [library.kit_cell(cell) for cell in SIX]
    assert [cell for cell, _, _ in instances] == [library.cell_name(cell) for cell in SIX]
    assert ports == inputs + outputs and len(set(ports)) == len(ports) == 21
    for _, name, pins in instances:
        sub = opensta.netlist.subcircuit(library, name)
        assert list(pins) == [*sub.inputs, sub.output]
        assert [pins[pin] for pin in sub.inputs] == [f"{name}_{pin}" for pin in sub.inputs]
        assert set(pins.values()) <= set(ports) and pins[sub.output] in outputs


def test_netlist_and_vectors_of_a_library_written_with_three_cells(tmp_path):
    lib = tmp_path / "hd_ss.lib"
    lib.write_text(liberty_of(kit.library(HD).cell_name(cell) for cell in THREE))
    cells = opensta.written_cells(lib, HD)
    assert cells == list(THREE)
    assert opensta.verilog(HD, cells, lib.name) == (
        "// Generated by erleak.check.opensta.verilog from hd_ss.lib for the OpenSTA leakage check; regenerate rather than edit.\n"
        "module written_cells (inv_8_A, mux2i_1_A0, mux2i_1_A1, mux2i_1_S, nor3_2_A, nor3_2_B, nor3_2_C, inv_8_Y, mux2i_1_Y, "
        "nor3_2_Y);\n"
        "  input inv_8_A, mux2i_1_A0, mux2i_1_A1, mux2i_1_S, nor3_2_A, nor3_2_B, nor3_2_C;\n"
        "  output inv_8_Y, mux2i_1_Y, nor3_2_Y;\n"
        "  sky130_fd_sc_hd__inv_8 inv_8 (.A(inv_8_A), .Y(inv_8_Y));\n"
        "  sky130_fd_sc_hd__mux2i_1 mux2i_1 (.A0(mux2i_1_A0), .A1(mux2i_1_A1), .S(mux2i_1_S), .Y(mux2i_1_Y));\n"
        "  sky130_fd_sc_hd__nor3_2 nor3_2 (.A(nor3_2_A), .B(nor3_2_B), .C(nor3_2_C), .Y(nor3_2_Y));\n"
        "endmodule\n")
    chosen = opensta.vectors(HD, cells)
    assert list(chosen) == list(range(8))
    for cell in THREE:
        assert sorted({states[cell] for states in chosen.values()}) == every_state(cell)
    assert [len(every_state(cell)) for cell in THREE] == [2, 8, 8]


def test_netlist_of_cells_with_several_outputs_none_or_no_input():
    cells = ["fa_1", "conb_1", "decap_8", "ebufn_2", "lpflow_clkinvkapwr_2"]
    text = opensta.verilog(HD, cells)
    assert text.splitlines()[4:-1] == [
        "  sky130_fd_sc_hd__fa_1 fa_1 (.A(fa_1_A), .B(fa_1_B), .CIN(fa_1_CIN), .COUT(fa_1_COUT), .SUM(fa_1_SUM));",
        "  sky130_fd_sc_hd__conb_1 conb_1 (.HI(conb_1_HI), .LO(conb_1_LO));",
        "  sky130_fd_sc_hd__decap_8 decap_8 ();",
        "  sky130_fd_sc_hd__ebufn_2 ebufn_2 (.A(ebufn_2_A), .TE_B(ebufn_2_TE_B), .Z(ebufn_2_Z));",
        "  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 lpflow_clkinvkapwr_2 (.A(lpflow_clkinvkapwr_2_A), "
        ".Y(lpflow_clkinvkapwr_2_Y));"]
    _, inputs, outputs, _ = module(text.replace("  sky130_fd_sc_hd__decap_8 decap_8 ();\n", ""))
    assert outputs == ["fa_1_COUT", "fa_1_SUM", "conb_1_HI", "conb_1_LO", "ebufn_2_Z", "lpflow_clkinvkapwr_2_Y"]
    assert "lpflow_clkinvkapwr_2_KAPWR" not in inputs


def test_netlist_of_cells_without_inputs_or_without_signal_pins():
    assert opensta.verilog("sg13g2_stdcell", ["tiehi", "decap_8"]).splitlines()[1:] == [
        "module written_cells (tiehi_L_HI);", "  output tiehi_L_HI;", "  sg13g2_tiehi tiehi (.L_HI(tiehi_L_HI));",
        "  sg13g2_decap_8 decap_8 ();", "endmodule"]
    assert opensta.verilog("sg13g2_stdcell", ["decap_8"]).splitlines()[1:] == [
        "module written_cells ();", "  sg13g2_decap_8 decap_8 ();", "endmodule"]


def test_a_one_state_cell_has_its_state_in_every_vector():
    chosen = opensta.vectors(HD, ["conb_1", "fa_1", "decap_8"])
    assert list(chosen) == list(range(8))
    assert {states["conb_1"] for states in chosen.values()} == {states["decap_8"] for states in chosen.values()} == {""}
    assert [chosen[vector]["fa_1"] for vector in range(8)] == [format(k, "03b") for k in range(8)]
    assert opensta.vectors(HD, ["decap_8"]) == {0: {"decap_8": ""}}
    assert opensta.vector_lines(HD, ["conb_1", "inv_8"], {0: {"conb_1": "", "inv_8": "1"}}) == "0 inv_8_A=1\n"


@pytest.mark.parametrize("names, message", [
    (["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nocell_1"], "holds sky130_fd_sc_hd__nocell_1, which cannot be instantiated"),
    (["sky130_fd_sc_hd__inv_8", "sg13g2_inv_8"], "holds sg13g2_inv_8, which cannot be instantiated"),
    (["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_8"], "more than one cell group named sky130_fd_sc_hd__inv_8"),
    ([], "holds no cell"),
])
def test_a_library_the_netlist_cannot_hold_fails(tmp_path, names, message):
    lib = tmp_path / "written.lib"
    lib.write_text(liberty_of(names))
    with pytest.raises(OpenstaError, match=message):
        opensta.written_cells(lib, HD)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(OpenstaError, match="does not exist; run 'make lib'"):
        opensta.written_cells(tmp_path / "written.lib", HD)


def written_build(folder, text):
    lib = folder / "lib" / f"{kit.library_name(HD, HOT)}.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text(text)
    return lib


def test_a_library_without_the_asked_cells_is_skipped(tmp_path):
    written_build(tmp_path, liberty_of([kit.library(HD).cell_name("inv_8")]))
    assert opensta.check(tmp_path, [HD], ["nand3_1", "buf_1"], [kit.corner(HOT)]) == ([], [])
    assert not (tmp_path / "opensta").exists()


def test_a_library_with_no_cell_fails_even_when_narrowed(tmp_path):
    written_build(tmp_path, liberty_of([]))
    with pytest.raises(OpenstaError, match="holds no cell"):
        opensta.check(tmp_path, [HD], ["nand3_1"], [kit.corner(HOT)])


# OPENSTA THAT CANNOT RUN

def fake_sta(folder, monkeypatch, body):
    executable = folder / "bin" / "sta"
    executable.parent.mkdir()
    executable.write_text(f"#!/bin/sh\n{body}\n")
    executable.chmod(0o755)
    monkeypatch.setenv("PATH", f"{executable.parent}{os.pathsep}{os.environ['PATH']}")
    (folder / "design.v").write_text("")
    (folder / "written.lib").write_text(liberty_of([]))
    return folder / "written.lib", folder / "design.v"


def run_fake(folder, monkeypatch, body):
    lib, design = fake_sta(folder, monkeypatch, body)
    return opensta.run(lib, HD, ["inv_8"], {0: {"inv_8": "0"}}, design)


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "design.v").write_text("")
    with pytest.raises(OpenstaError, match="not on PATH"):
        opensta.run(tmp_path / "written.lib", HD, ["inv_8"], {0: {"inv_8": "0"}}, tmp_path / "design.v")


@pytest.mark.parametrize("body, message", [
    ("echo erleak-linked; echo 'Warning: design.v line 3, module nocell_1 not found.'", "module nocell_1 not found"),
    ("echo erleak-linked; exit 2", "exit 2"),
    ("echo 'Error: written.lib line 1, syntax error'", "syntax error"),
    ("echo erleak-linked; exec sleep 30", "did not finish within 1 s"),
])
def test_opensta_that_complains_fails_or_stops_fails(tmp_path, monkeypatch, body, message):
    monkeypatch.setattr(opensta, "TIME_OUT", 1)
    with pytest.raises(OpenstaError, match=message):
        run_fake(tmp_path, monkeypatch, body)


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    lib, design = fake_sta(tmp_path, monkeypatch, "echo erleak-linked")
    design.unlink()
    with pytest.raises(OpenstaError, match="does not exist"):
        opensta.run(lib, HD, ["inv_8"], {0: {"inv_8": "0"}}, design)


# OPENSTA ON A WRITTEN LIBRARY OF NAND3_1

NAND3_ONLY = """module nand3_only (nand3_1_A, nand3_1_B, nand3_1_C, nand3_1_Y);
  input nand3_1_A, nand3_1_B, nand3_1_C;
  output nand3_1_Y;
  sky130_fd_sc_hd__nand3_1 nand3_1 (.A(nand3_1_A), .B(nand3_1_B), .C(nand3_1_C), .Y(nand3_1_Y));
endmodule
"""


@pytest.fixture(scope="module")
def nand3(hot, tmp_path_factory):
    folder = tmp_path_factory.mktemp("nand3_lib")
    measured = tables.results(HD, ["nand3_1"], kit.corner(HOT), hot)
    (folder / "lib").write_text(liberty.library_text(HD, kit.corner(HOT), ["nand3_1"], measured, tables.capacitances(HD, ["nand3_1"], kit.corner(HOT), hot)))
    (folder / "design.v").write_text(NAND3_ONLY)
    return folder, measured[measured.bench == "hd_nand3_1"].set_index("state")


def sta(folder, text, states_of_vectors):
    (folder / "changed.lib").write_text(text)
    chosen = {vector: {"nand3_1": state} for vector, state in enumerate(states_of_vectors)}
    output = opensta.run(folder / "changed.lib", HD, ["nand3_1"], chosen, folder / "design.v", "nand3_only")
    return [opensta.parse(output, "nand3_1")[vector]["instances"]["nand3_1"] for vector in chosen]


@pytest.mark.slow
def test_nand3_all_high_by_hand(nand3):
    # The written value times leakage_power_unit against p_total: catches a factor of 1000 and a swapped when
    folder, rows = nand3
    assert opensta.hand_value(folder / "lib", "sky130_fd_sc_hd__nand3_1", "A&B&C") == pytest.approx(rows.p_total["111"], rel=1e-5)
    assert rows.p_total["111"] > 3 * rows.p_total["110"]
    assert sta(folder, (folder / "lib").read_text(), ["111", "110"]) == pytest.approx(
        [rows.p_total["111"], rows.p_total["110"]], rel=1e-5)


@pytest.mark.slow
def test_opensta_takes_the_plain_mean_where_inputs_are_unset(nand3):
    folder, rows = nand3
    assert sta(folder, (folder / "lib").read_text(), ["1xx", "xxx"]) == pytest.approx([rows.p_total.mean()] * 2, rel=1e-5)


@pytest.mark.slow
def test_opensta_where_no_when_matches(nand3):
    # With the A&B&C group removed, vector 111 gets each remaining when at a duty of 1/8 and the
    # uncovered eighth at cell_leakage_power (the mean of all eight written states)
    folder, rows = nand3
    text = (folder / "lib").read_text()
    start = text.index('when : "A&B&C"')
    cut = text.rindex("leakage_power () {", 0, start)
    text = text[:cut] + text[text.index("}", start) + 1:]
    expected = rows.p_total.drop("111").sum() / 8 + rows.p_total.mean() / 8
    assert sta(folder, text, ["111"]) == pytest.approx([expected], rel=1e-5)


@pytest.mark.slow
def test_related_pg_pin_vgnd_makes_opensta_drop_every_when(nand3):
    folder, rows = nand3
    text = (folder / "lib").read_text().replace("leakage_power () {", 'leakage_power () {\n      related_pg_pin : "VGND";')
    assert sta(folder, text, ["111", "000"]) == pytest.approx([rows.p_total.mean()] * 2, rel=1e-5)


@pytest.mark.slow
def test_opensta_reads_the_committed_sample(tmp_path):
    # The sample's header carries the provenance comment, revision and date that make lib writes
    committed = opensta.ROOT / "reports" / sample.LIBRARY_FILE
    table, _ = sample.read_rows(committed.with_name(sample.ROWS_FILE))
    rows = table[table.cell == "nand3_1"].set_index("state")
    (tmp_path / "design.v").write_text(NAND3_ONLY)
    assert sta(tmp_path, committed.read_text(), ["111", "010"]) == pytest.approx(
        [rows.p_total["111"], rows.p_total["010"]], rel=1e-5)


# THE CHECK ON WRITTEN LIBRARIES OF THE HOT BUILD

def hot_build(hot, folder, cells, swapped=None):
    """A build folder that shares the hot build's cache and holds its own hd library of the given cells;
    swapped names a cell whose highest and lowest states are written under each other's when."""
    (folder / "cache").symlink_to(hot / "cache")
    measured = tables.results(HD, cells, kit.corner(HOT), hot)
    if swapped:
        rows = measured[(measured.cell == swapped) & measured.klass.isin(states.WRITTEN)]
        highest, lowest = rows.p_total.idxmax(), rows.p_total.idxmin()
        measured.loc[[highest, lowest], "when"] = measured.loc[[lowest, highest], "when"].to_list()
    written_build(folder, liberty.library_text(HD, kit.corner(HOT), cells, measured, tables.capacitances(HD, cells, kit.corner(HOT), hot)))
    return measured


@pytest.mark.slow
def test_check_of_a_library_written_with_three_cells(hot, tmp_path):
    hot_build(hot, tmp_path, list(THREE))
    agreements, problems = opensta.check(tmp_path, [HD], list(kit.CELLS), [kit.corner(HOT)])
    assert problems == []
    assert sorted({item.vector for item in agreements}) == list(range(8))
    assert len(agreements) == 8 * (len(THREE) + 1)
    for cell in THREE:
        assert sorted({item.state for item in agreements if item.instance == cell}) == every_state(cell)
    assert opensta.worst(agreements).error < 1e-5 and opensta.worst(agreements, instance=False).error < 1e-5
    _, _, _, instances = module(opensta.netlist_path(tmp_path, HD, HOT).read_text())
    assert [name for _, name, _ in instances] == list(THREE)
    assert opensta.check(tmp_path, [HD], None, [kit.corner(HOT)]) == (agreements, [])


@pytest.mark.slow
def test_check_of_the_eight_cells_and_of_two_asked_for(hot, tmp_path):
    hot_build(hot, tmp_path, MAPPED)
    agreements, problems = opensta.check(tmp_path, [HD], list(kit.CELLS), [kit.corner(HOT)])
    assert problems == [] and len(agreements) == 8 * (len(MAPPED) + 1)
    assert {item.instance for item in agreements} == {*MAPPED, "design"}

    # nand2_1 has four states and buf_1 two, so four vectors
    agreements, problems = opensta.check(tmp_path, [HD], ["buf_1", "nand2_1"], [kit.corner(HOT)])
    assert problems == [] and sorted({item.vector for item in agreements}) == [0, 1, 2, 3]
    assert sorted(item.state for item in agreements if item.instance == "nand2_1") == ["00", "01", "10", "11"]
    assert "nand3_1" not in opensta.netlist_path(tmp_path, HD, HOT).read_text()


@pytest.mark.slow
def test_check_catches_the_a21oi_when_swap(hot, tmp_path):
    measured = hot_build(hot, tmp_path, ["a21oi_1", "inv_8"], swapped="a21oi_1")
    rows = measured[(measured.cell == "a21oi_1") & measured.klass.isin(states.WRITTEN)].set_index("state").p_total
    assert rows.max() > 3 * rows.min()
    agreements, problems = opensta.check(tmp_path, [HD], list(kit.CELLS), [kit.corner(HOT)])
    missed = {item.state for item in opensta.misses(agreements) if item.instance == "a21oi_1"}
    assert missed == {rows.idxmax(), rows.idxmin()}
    assert not any(item.instance == "inv_8" for item in opensta.misses(agreements))
    assert any(f"instance a21oi_1 state {rows.idxmax()}" in problem for problem in problems)


def test_a_state_measured_at_zero_agrees_only_with_zero():
    assert Agreement(HD, HOT, 0, "conb_1", "", 0.0, 0.0).error == 0.0
    assert Agreement(HD, HOT, 0, "conb_1", "", 1e-30, 0.0).error == float("inf")
    assert opensta.misses([Agreement(HD, HOT, 0, "conb_1", "", 1e-30, 0.0)])
