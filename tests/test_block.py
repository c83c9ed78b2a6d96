import re
import shutil

import pandas as pd
import pytest

from erleak import cli, kit
from erleak.check import mapping
from erleak.measure import tables
from erleak.study import block
from conftest import markdown_tables

HD = kit.library("sky130_fd_sc_hd")
TT = "tt_025C_1v80"
MAPPED_TYPES = {"xnor2_1": 8, "maj3_1": 4, "mux4_2": 1}

# A register and an isolation cell beside the mapped adder, so that the block holds a storage cell, a refused
# cell and a tap that only the kit's netlist knows
FLOP_TOP = """
module adder_flop (a, b, carry_in, data, select, clock, sum, carry_out, chosen, held, kept);
  input [3:0] a;
  input [3:0] b;
  input carry_in;
  input [3:0] data;
  input [1:0] select;
  input clock;
  output [3:0] sum;
  output carry_out;
  output chosen;
  output held;
  output kept;
  adder_mux core (.a(a), .b(b), .carry_in(carry_in), .data(data), .select(select), .sum(sum),
                  .carry_out(carry_out), .chosen(chosen));
  sky130_fd_sc_hd__dfxtp_1 register (.CLK(clock), .D(chosen), .Q(held));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 isolation (.A(carry_out), .SLEEP(clock), .X(kept));
  sky130_fd_sc_hd__tapvpwrvgnd_1 tap ();
endmodule
"""


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """adder_mux mapped by Yosys onto the kit's hd Liberty at tt_025C_1v80 and proved equal to its RTL."""
    path = tmp_path_factory.mktemp("mapped") / "adder_mux.v"
    found = mapping.map_library(kit.shipped_liberty_path(HD, TT), HD, TT, mapped=path)
    assert found.cells == {HD.cell_name(cell): count for cell, count in MAPPED_TYPES.items()}
    return path


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("block")


def instances(netlist):
    return re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(", netlist.read_text(), re.M)


def def_text(netlist, extra=(), top="adder_mux"):
    """A placed design of every instance of the netlist and the extra (name, cell) components."""
    components = [(name, cell) for cell, name in instances(netlist)] + list(extra)
    lines = ["VERSION 5.8 ;", f"DESIGN {top} ;", "UNITS DISTANCE MICRONS 1000 ;", f"COMPONENTS {len(components)} ;"]
    lines += [f"    - {name} {cell} + SOURCE DIST\n      + PLACED ( {460 * number} 0 ) N ;"
              for number, (name, cell) in enumerate(components)]
    return "\n".join(lines + ["END COMPONENTS", "END DESIGN"]) + "\n"


def block_command(netlist, top, build, folder, *extra):
    return ["block", str(netlist), "--top", top, "--library", str(HD), "--corners", TT, "--build", str(build),
            "--folder", str(folder), "--jobs", "2", *extra]


def refused(capsys, arguments):
    assert cli.main(arguments) == 1
    said = capsys.readouterr().err
    assert re.search(r"^erleak: ", said, re.M) and "Traceback" not in said
    return said


def by_type(table):
    return {row[0]: dict(zip(table[0], row)) for row in table[2:]}


# THE PLACED DESIGN

GOOD_DEF = """VERSION 5.8 ;
# a comment ; with a semicolon
DESIGN adder_mux ;
COMPONENTS 3 ;
    - _07_ sky130_fd_sc_hd__xnor2_1 + PLACED ( 0 0 ) N ;
    - core/bus\\[3\\] sky130_fd_sc_hd__nand2_1
      + SOURCE NETLIST + PLACED ( 460 0 ) FS ;
    - DECAP_1 sky130_fd_sc_hd__decap_8 ;
END COMPONENTS
END DESIGN
"""


def test_def_components_are_read_with_their_cells(tmp_path):
    path = tmp_path / "placed.def"
    path.write_text(GOOD_DEF)
    assert block.read_def(path, "adder_mux") == {"_07_": "sky130_fd_sc_hd__xnor2_1",
                                                 "core/bus[3]": "sky130_fd_sc_hd__nand2_1",
                                                 "DECAP_1": "sky130_fd_sc_hd__decap_8"}


@pytest.mark.parametrize("old, new, message", [
    ("- DECAP_1 sky130_fd_sc_hd__decap_8 ;", "- DECAP_1 ;", r"line 8: '- DECAP_1' is not a component statement"),
    ("+ PLACED ( 0 0 ) N ;", "+ PLACED ( 0 0 N ;", r"line 5: .* is not a component statement"),
    ("- DECAP_1 sky130_fd_sc_hd__decap_8 ;", "DECAP_1 sky130_fd_sc_hd__decap_8 ;", "line 8"),
    ("- DECAP_1 sky130_fd_sc_hd__decap_8 ;", "- DECAP_1 sky130_fd_sc_hd__decap_8 PLACED ;", "line 8"),
    ("COMPONENTS 3 ;", "COMPONENTS 4 ;", "COMPONENTS 4 holds 3 components"),
    ("COMPONENTS 3 ;", "COMPONENTS three ;", "line 4: COMPONENTS three is not a count"),
    ("END COMPONENTS", "END", "has no END COMPONENTS"),
    ("COMPONENTS 3 ;", "", "has no COMPONENTS section"),
    ("DESIGN adder_mux ;", "DESIGN other ;", "the DEF is of design other, not adder_mux"),
    ("- DECAP_1", "- _07_", "line 8: component _07_ is placed twice"),
])
def test_a_garbled_def_is_an_error_that_names_its_line(tmp_path, old, new, message):
    path = tmp_path / "placed.def"
    assert old in GOOD_DEF
    path.write_text(GOOD_DEF.replace(old, new, 1))
    with pytest.raises(block.BlockError, match=message):
        block.read_def(path, "adder_mux")


def test_a_missing_def_is_an_error(tmp_path):
    with pytest.raises(block.BlockError, match="cannot be read"):
        block.read_def(tmp_path / "none.def", "adder_mux")


def test_the_wrapper_holds_the_top_and_each_physical_cell():
    assert block.wrapper_text("adder_mux", ["decap_8", "conb_1"], HD).splitlines()[1:] == [
        f"module {block.WRAPPER} ();", "  adder_mux core ();", "  sky130_fd_sc_hd__decap_8 physical_1 ();",
        "  sky130_fd_sc_hd__conb_1 physical_2 ();", "endmodule"]


# THE SECOND COMPUTATION'S BOUND

@pytest.mark.parametrize("first, second", [(1.0, 1.0 + 1.01e-5), (1.0 + 1.01e-5, 1.0)])
def test_totals_just_past_the_precision_disagree_in_either_order(first, second):
    assert not block.agree(first, second)
    assert block.agree(first, 1.0 + 0.99e-5) and block.agree(1.0 + 0.99e-5, first)


def test_check_names_every_corner_that_disagrees():
    class Result:
        def __init__(self, name, study, second):
            self.corner, self.study_measured, self.second, self.measured = kit.corner(name), study, second, ["inv_8"]

        agrees = block.CornerResult.agrees

    with pytest.raises(block.BlockError) as raised:
        block.check([Result(TT, 1e-11, 1.0002e-11), Result("ff_100C_1v95", 1e-11, 1e-11),
                     Result("ss_n40C_1v44", 1.0002e-11, 1e-11)])
    text = str(raised.value)
    assert "tt_025C_1v80" in text and "ss_n40C_1v44" in text and "ff_100C_1v95" not in text
    block.check([Result(TT, 1e-11, 1e-11)])


def rows_of(values):
    """Results rows of a two-input cell from {state AB: power}."""
    return pd.DataFrame([{"cell": "nand2_1", "state": state, "p_total": value,
                          "when": "&".join(("" if bit == "1" else "!") + pin for pin, bit in zip("AB", state))}
                         for state, value in values.items()])


def test_a_held_input_takes_the_mean_of_the_states_with_it():
    rows = rows_of({"00": 1.0, "01": 2.0, "10": 4.0, "11": 8.0})
    assert block.held_mean(rows, {}, "here") == 3.75
    assert block.held_mean(rows, {"A": True}, "here") == 6.0
    assert block.held_mean(rows, {"B": False}, "here") == 2.5
    assert block.held_mean(rows, {"A": False, "B": True}, "here") == 2.0


def test_a_held_level_that_no_state_has_is_an_error():
    rows = rows_of({"00": 1.0, "01": 2.0})
    with pytest.raises(block.BlockError, match="here: no measured state of nand2_1 has A=1"):
        block.held_mean(rows, {"A": True}, "here")


# CLASSES AND REASONS

@pytest.mark.parametrize("cell, klass, reason", [
    ("nand2_1", "combinational", None),
    ("conb_1", "tie", None),
    ("decap_8", "no signal", None),
    ("dfxtp_1", "sequential", "a storage cell: ff group"),
    ("lpflow_inputiso0p_1", "special", "a refused cell: marked is_isolation_cell"),
    ("tapvpwrvgnd_1", block.NOT_IN_LIBERTY, "no device: the kit's Liberty has no group for it and its netlist "
                                            "subcircuit holds no device"),
])
def test_each_type_is_classed_with_the_reason_it_is_not_measured(cell, klass, reason):
    assert block.classify(HD, cell) == (klass, reason)


# GARBLED INPUTS, EACH REFUSED BEFORE ANY SESSION STARTS

def test_a_netlist_naming_an_unknown_cell_is_an_error(mapped, tmp_path, capsys):
    netlist = tmp_path / "unknown.v"
    netlist.write_text(mapped.read_text().replace("sky130_fd_sc_hd__mux4_2", "sky130_fd_sc_hd__mux9_1"))
    said = refused(capsys, block_command(netlist, "adder_mux", tmp_path, tmp_path))
    assert "names sky130_fd_sc_hd__mux9_1, which is neither a cell of the kit's sky130_fd_sc_hd Liberty" in said
    assert not (tmp_path / "cache").exists()


def test_a_top_that_is_not_in_the_netlist_is_an_error(mapped, tmp_path, capsys):
    said = refused(capsys, block_command(mapped, "adder", tmp_path, tmp_path))
    assert "OpenSTA cannot read" in said and "adder is not a verilog module" in said


def test_a_missing_netlist_is_an_error(tmp_path, capsys):
    said = refused(capsys, block_command(tmp_path / "none.v", "adder_mux", tmp_path, tmp_path))
    assert "the netlist" in said and "does not exist" in said


def test_a_def_with_a_broken_components_line_is_an_error(mapped, tmp_path, capsys):
    placed = tmp_path / "placed.def"
    placed.write_text(def_text(mapped).replace("- _15_ sky130_fd_sc_hd__mux4_2", "- _15_ ( sky130_fd_sc_hd__mux4_2"))
    said = refused(capsys, block_command(mapped, "adder_mux", tmp_path, tmp_path, "--def", str(placed)))
    assert f"{placed}, line " in said and "is not a component statement" in said
    assert not (tmp_path / "cache").exists()


def test_a_def_that_gives_an_instance_another_cell_is_an_error(mapped, tmp_path, capsys):
    placed = tmp_path / "placed.def"
    placed.write_text(def_text(mapped).replace("- _15_ sky130_fd_sc_hd__mux4_2", "- _15_ sky130_fd_sc_hd__mux4_1"))
    said = refused(capsys, block_command(mapped, "adder_mux", tmp_path, tmp_path, "--def", str(placed)))
    assert "component _15_ is sky130_fd_sc_hd__mux4_1, the netlist's instance sky130_fd_sc_hd__mux4_2" in said


def test_a_def_naming_an_unknown_cell_is_an_error(mapped, tmp_path, capsys):
    placed = tmp_path / "placed.def"
    placed.write_text(def_text(mapped, [("FILL_9", "sky130_fd_sc_hd__fill_9")]))
    said = refused(capsys, block_command(mapped, "adder_mux", tmp_path, tmp_path, "--def", str(placed)))
    assert "component FILL_9 is sky130_fd_sc_hd__fill_9, which is not a cell of the kit's sky130_fd_sc_hd netlist" in said


def test_a_corner_without_a_kit_liberty_or_of_another_kit_is_refused(mapped, tmp_path, capsys):
    command = ["block", str(mapped), "--top", "adder_mux", "--library", str(HD), "--build", str(tmp_path), "--corners"]
    said = refused(capsys, command + [TT, "tt_125C_1v80"])
    assert "the kit ships no sky130_fd_sc_hd Liberty at tt_125C_1v80" in said
    said = refused(capsys, command + [TT, "typ_1p20V_25C"])
    assert "sky130_fd_sc_hd does not run at typ_1p20V_25C" in said
    assert not (tmp_path / "cache").exists()


def test_opensta_missing_is_an_error(mapped, monkeypatch):
    monkeypatch.setattr(block.shutil, "which", lambda name: None)
    with pytest.raises(block.BlockError, match="OpenSTA \\(sta\\) is not on PATH"):
        block.read_design(HD, kit.corner(TT), mapped, "adder_mux")


def test_the_def_adds_only_the_cells_that_the_netlist_lacks(mapped, tmp_path):
    placed = tmp_path / "placed.def"
    placed.write_text(def_text(mapped, [("DECAP_1", "sky130_fd_sc_hd__decap_8"), ("TIE_1", "sky130_fd_sc_hd__conb_1"),
                                        ("FILLER_1", "sky130_fd_sc_hd__fill_1")]))
    design = block.read_design(HD, kit.corner(TT), mapped, "adder_mux", placed)
    assert design.physical == {"DECAP_1": "decap_8", "TIE_1": "conb_1", "FILLER_1": "fill_1"}
    assert {cell: found.count for cell, found in design.types.items()} == MAPPED_TYPES | {
        "decap_8": 1, "conb_1": 1, "fill_1": 1}
    assert {cell: found.placed for cell, found in design.types.items() if found.placed} == {
        "decap_8": 1, "conb_1": 1, "fill_1": 1}
    assert design.measured == ["xnor2_1", "maj3_1", "conb_1", "decap_8", "mux4_2"]
    assert design.unplaced == []


# THE REPORT

def measured_table(build, cells):
    """The results table of some cells, evaluated from the cache that the command filled."""
    return tables.results(HD, cells, kit.corner(TT), build)


def hand_mean(build, cell):
    """The mean of a cell's written states, from the cache that the command filled."""
    table = measured_table(build, [cell])
    return table[table.klass.isin(["logic", "float"])].p_total.mean()


def shipped_leakage(cell):
    """A cell's cell_leakage_power in the kit's Liberty, in W (its leakage_power_unit is 1nW)."""
    text = kit.read_text(kit.shipped_liberty_path(HD, TT))
    assert re.search(r'leakage_power_unit\s*:\s*"1nW"', text)
    start = text.index(f'cell ("{HD.cell_name(cell)}")')
    return float(re.compile(r"cell_leakage_power\s*:\s*([\d.eE+-]+)").search(text, start)[1]) * 1e-9


def close(text, value, digits=4):
    return float(text) == pytest.approx(float(f"{value / 1e-12:.{digits}g}"), rel=1e-9)


@pytest.mark.slow
def test_adder_mux_at_hd_tt_025c_1v80(mapped, build, tmp_path, capsys):
    # The build's results table of the corner is make lib's, and a block run leaves it as it is
    table = build / "results" / HD / f"{TT}.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("a whole library's table\n")
    assert cli.main(block_command(mapped, "adder_mux", build, tmp_path)) == 0
    assert table.read_text() == "a whole library's table\n"
    text = (tmp_path / "block_adder_mux.md").read_text()
    assert "The netlist holds no physical cell (no tie, decap, tap or fill), and no DEF was given" in text
    assert "make lib writes no library at this corner: the kit gate's median error 52.4% is above 50%" in text
    types, measured = markdown_tables(text)
    assert {row[0]: int(row[2]) for row in types[2:]} == MAPPED_TYPES
    rows = by_type(measured)
    assert set(rows) == set(MAPPED_TYPES)

    # Every type misses the kit gate at this corner, and the study library says so in its group's comment
    study = (build / "block" / "adder_mux" / f"{HD}__{TT}.lib").read_text()
    assert "It is never a written library." in study
    for cell in MAPPED_TYPES:
        assert rows[cell]["Written"] == "no, the corner is not written and the type misses the kit gate"
        assert float(rows[cell]["Kit-gate median"].rstrip("%")) > 50
        comment = re.search(rf'/\* ([^*]*) \*/\s*cell \("{HD.cell_name(cell)}"\)', study)
        assert comment and f"misses the kit gate at {TT}" in comment[1]

    # Hand calculation: xnor2_1's measured and shipped leakage times its count, and the block's shipped total
    assert close(rows["xnor2_1"]["Measured total (pW)"], 8 * hand_mean(build, "xnor2_1"))
    assert close(rows["xnor2_1"]["Shipped total (pW)"], 8 * shipped_leakage("xnor2_1"))
    block_shipped = sum(count * shipped_leakage(cell) for cell, count in MAPPED_TYPES.items())
    assert f"The kit's Liberty gives the block {block_shipped / 1e-12:.4g} pW" in text
    second = sum(count * hand_mean(build, cell) for cell, count in MAPPED_TYPES.items())
    assert f"give {second:.7g} W. They agree within 1e-05 of the total." in text
    assert "erleak measured 3 of the 3 cell types, 100.0% of the block's shipped leakage" in text


@pytest.mark.slow
def test_a_storage_a_refused_and_a_tap_type_keep_the_kits_figures(mapped, build, tmp_path, capsys):
    netlist = tmp_path / "adder_flop.v"
    netlist.write_text(mapped.read_text() + FLOP_TOP)
    assert cli.main(block_command(netlist, "adder_flop", build, tmp_path)) == 0
    text = (tmp_path / "block_adder_flop.md").read_text()
    assert "No DEF was given, so the physical cells are those that the netlist holds." in text
    _, measured, missed = markdown_tables(text)
    rows = by_type(missed)
    assert {cell: row["Reason"].split(":")[0] for cell, row in rows.items()} == {
        "dfxtp_1": "a storage cell", "lpflow_inputiso0p_1": "a refused cell", "tapvpwrvgnd_1": "no device"}
    assert close(rows["dfxtp_1"]["Shipped total (pW)"], shipped_leakage("dfxtp_1"))
    assert rows["tapvpwrvgnd_1"]["Shipped total (pW)"] == "0"

    # The measured share, a hand calculation from the kit's figures of every type
    shipped = {cell: count * shipped_leakage(cell) for cell, count in MAPPED_TYPES.items()}
    others = shipped_leakage("dfxtp_1") + shipped_leakage("lpflow_inputiso0p_1")
    whole = sum(shipped.values()) + others
    assert f"{sum(shipped.values()) / whole:.1%} of the block's shipped leakage" in text
    assert rows["dfxtp_1"]["Share of the block"] == f"{shipped_leakage('dfxtp_1') / whole:.1%}"
    assert set(by_type(measured)) == set(MAPPED_TYPES)


@pytest.mark.slow
def test_a_def_adds_a_decap_and_a_tie(mapped, build, tmp_path, capsys):
    placed = tmp_path / "placed.def"
    placed.write_text(def_text(mapped, [("DECAP_1", "sky130_fd_sc_hd__decap_8"), ("TIE_1", "sky130_fd_sc_hd__conb_1")]))
    assert cli.main(block_command(mapped, "adder_mux", build, tmp_path, "--def", str(placed))) == 0
    text = (tmp_path / "block_adder_mux.md").read_text()
    assert f"The placed design {placed} adds 2 physical instances that the netlist lacks" in text
    types, measured, missed = markdown_tables(text)
    assert {row[0]: row[3] for row in types[2:]} == {"xnor2_1": "0", "maj3_1": "0", "mux4_2": "0", "decap_8": "1",
                                                     "conb_1": "1"}

    # The decaps of sky130 read below abstol at this corner, so the run leaves decap_8 out with its reason
    rows = by_type(missed)
    assert list(rows) == ["decap_8"] and rows["decap_8"]["Reason"].startswith("left out by the run: ")
    assert "leakage power is negative" in rows["decap_8"]["Reason"]
    assert close(by_type(measured)["conb_1"]["Measured total (pW)"], hand_mean(build, "conb_1"))

    # The decap and the tie count in the block's shipped leakage, at their kit figures
    block_shipped = (sum(count * shipped_leakage(cell) for cell, count in MAPPED_TYPES.items())
                     + shipped_leakage("decap_8") + shipped_leakage("conb_1"))
    assert f"The kit's Liberty gives the block {block_shipped / 1e-12:.4g} pW" in text


@pytest.mark.slow
def test_a_cell_whose_every_input_a_tie_holds_is_read_at_that_state(build, tmp_path, capsys):
    netlist = tmp_path / "tied.v"
    netlist.write_text("""// Tie cells that hold every input of inv_8 and of one maj3_1, and one input of another maj3_1.
module tied (b, c, y, x, z);
  input b, c;
  output y, x, z;
  wire low, high;
  sky130_fd_sc_hd__conb_1 tie (.HI(high), .LO(low));
  sky130_fd_sc_hd__inv_8 inverter (.A(low), .Y(y));
  sky130_fd_sc_hd__maj3_1 held (.A(high), .B(low), .C(high), .X(x));
  sky130_fd_sc_hd__maj3_1 partly (.A(high), .B(b), .C(c), .X(z));
endmodule
""")
    assert cli.main(block_command(netlist, "tied", build, tmp_path)) == 0
    text = (tmp_path / "block_tied.md").read_text()
    assert "2 instances have every input held by tie cells" in text
    rows = by_type(markdown_tables(text)[1])

    # Hand calculation: inv_8 at its state 0, one maj3_1 at its state 101 and the other at the mean of its states
    table = measured_table(build, ["inv_8", "maj3_1"])
    state = {(row.cell, row.state): row.p_total for row in table[table.klass == "logic"].itertuples()}
    assert close(rows["inv_8"]["Measured total (pW)"], state[("inv_8", "0")])
    assert close(rows["maj3_1"]["Measured total (pW)"], state[("maj3_1", "101")] + hand_mean(build, "maj3_1"))
    second = state[("inv_8", "0")] + state[("maj3_1", "101")] + hand_mean(build, "maj3_1") + hand_mean(build, "conb_1")
    assert f"give {second:.7g} W. They agree within 1e-05 of the total." in text


@pytest.mark.slow
def test_a_second_computation_that_disagrees_fails_the_command(mapped, build, tmp_path, capsys, monkeypatch):
    evaluate = block.evaluate

    def skewed(*arguments, **keywords):
        found = evaluate(*arguments, **keywords)
        found.second *= 1 + 2 * block.PRECISION
        return found

    monkeypatch.setattr(block, "evaluate", skewed)
    said = refused(capsys, block_command(mapped, "adder_mux", build, tmp_path))
    assert "the second computation disagrees by more than 1e-05 of the total" in said and TT in said
    assert "They differ by more than 1e-05 of the total." in (tmp_path / "block_adder_mux.md").read_text()
