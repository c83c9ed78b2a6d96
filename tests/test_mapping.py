import itertools
import re
import shutil
import subprocess

import pytest

from conftest import MAPPED
from erleak import kit, liberty
from erleak.check import mapping
from erleak.sim import runner
from erleak.check.mapping import MappingError
from erleak.measure import tables

HD = "sky130_fd_sc_hd"
HOT = "tt_125C_1v80"
SG = "sg13g2_stdcell"
TYP = "typ_1p20V_25C"

MUX = """primitive sky130_fd_sc_hd__udp_mux_2to1_N (
    Y ,
    A0,
    A1,
    S
);
    output Y ;
    input  A0;
    input  A1;
    input  S ;
    table
     //  A0  A1  S  :  Y
         0   ?   0  :  1   ;
         1   ?   0  :  0   ;
         ?   0   1  :  1   ;
         ?   1   1  :  0   ;
         0   0   ?  :  1   ;
         1   1   ?  :  0   ;
    endtable
endprimitive
"""
LATCH = """primitive latch (Q, D, G);
    output Q;
    input D, G;
    reg Q;
    table
        0 1 : ? : 0 ;
        1 1 : ? : 1 ;
        ? 0 : ? : - ;
    endtable
endprimitive
"""
HALF = """primitive half (Y, A, B);
    output Y;
    input A, B;
    table
        0 ? : 1 ;
        1 1 : 0 ;
    endtable
endprimitive
"""


# THE KIT'S TABLE PRIMITIVES

def test_mux_table_becomes_its_minterms():
    text = mapping.primitives_verilog(MUX)
    assert "module sky130_fd_sc_hd__udp_mux_2to1_N (Y, A0, A1, S);" in text
    terms = text.split("assign Y = ")[1].split(";")[0].split(" | ")
    # Y is the inverse of A1 where S is high and of A0 where it is low
    assert sorted(terms) == sorted(["(~A0 & ~A1 & ~S)", "(~A0 & A1 & ~S)", "(~A0 & ~A1 & S)", "(A0 & ~A1 & S)"])


def test_sequential_and_incomplete_tables_are_left_out():
    assert mapping.primitives_verilog(LATCH) == ""
    assert mapping.primitives_verilog(HALF) == ""
    assert mapping.primitives_verilog(LATCH + MUX).count("module ") == 1


GARBLED = """primitive ihp_mux2 (z, a, b, s);
    output z;
    input a, b, s;
    table
        1  ?  0 : 1;
        0  ?  0 : 0;
        ?  1  1   1;
        ?  0  1 : 0;
    endtable
endprimitive
"""


def test_unreadable_table_row_is_an_error():
    with pytest.raises(MappingError, match=r"ihp_mux2: table row 3 \('\? 1 1 1'\)"):
        mapping.primitives_verilog(GARBLED)
    with pytest.raises(MappingError, match="row 1"):
        mapping.primitives_verilog(GARBLED.replace("1  ?  0 : 1;", "(01)  ?  0 : 1;"))
    with pytest.raises(MappingError, match="no endprimitive"):
        mapping.primitives_verilog(GARBLED.replace("endprimitive", ""))
    # a primitive that no cell instantiates is not read
    assert mapping.primitives_verilog(GARBLED, used={"ihp_mux4"}) == ""


# THE SG13G2 CELL MODELS

def module(text, name):
    return re.search(rf"^module {name} \(.*?^endmodule", text, re.M | re.S)[0]


def kit_table(name):
    """The kit's own rows of a primitive, read apart from erleak's parser."""
    text = kit.verilog_paths(SG)[1].read_text()
    found = re.search(rf"primitive {name} \((.*?)\);.*?\btable\b(.*?)\bendtable", text, re.S)
    rows = [line.split("//")[0].rstrip("; \t").split(":") for line in found[2].splitlines()]
    return [port.strip() for port in found[1].split(",")], [(row[0].split(), row[1].strip()) for row in rows if len(row) == 2]


def minterm_value(expression, values):
    return int(any(all(values[literal.lstrip("~")] != literal.startswith("~") for literal in term.strip("()").split(" & "))
                   for term in expression.split(" | ")))


@pytest.fixture(scope="module")
def sg13g2_models():
    return mapping.cell_models(SG)


def test_mux2_1_names_its_table_and_the_table_becomes_a_module(sg13g2_models):
    models, primitives = sg13g2_models
    assert not re.search(r"\b(end)?specify\b", models)
    assert re.search(r"^\s*ihp_mux2 erleak_table_\d+ \(X, A0, A1, S\);", module(models, "sg13g2_mux2_1"), re.M)
    table = module(primitives, "ihp_mux2")
    assert table.startswith("module ihp_mux2 (z, a, b, s);")
    expression = table.split("assign z = ")[1].split(";")[0]
    ports, rows = kit_table("ihp_mux2")
    for bits in itertools.product("01", repeat=3):
        outputs = {output for levels, output in rows if all(level in (bit, "?") for level, bit in zip(levels, bits))}
        assert len(outputs) == 1, bits
        assert minterm_value(expression, dict(zip(ports[1:], map(int, bits)))) == int(outputs.pop()), bits


def test_einvn_2_loses_its_timing_and_its_notif0_becomes_an_assignment(sg13g2_models):
    models, _ = sg13g2_models
    text = module(models, "sg13g2_einvn_2")
    assert "specify" not in text and "notif0" not in text
    assert "assign Z = TE_B ? 1'bz : ~(A);" in text


@pytest.mark.slow
def test_yosys_reads_the_extracted_einvn_2_with_te_b_low_driving(sg13g2_models, tmp_path):
    models, _ = sg13g2_models
    (tmp_path / "einvn.v").write_text(module(models, "sg13g2_einvn_2") + "\n")
    for level, expected in (("0", "1'1"), ("1", "1'z")):
        done = subprocess.run([shutil.which("yosys"), "-p", "read_verilog einvn.v; proc; "
                               f"eval -set A 0 -set TE_B {level} -show Z sg13g2_einvn_2"],
                              cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        assert f"Eval result: \\Z = {expected}." in done.stdout, done.stdout


# READING THE STATISTICS

STAT = """       43  287.776 cells
        1    5.005   sky130_fd_sc_hd__a21oi_1
       19   71.318   sky130_fd_sc_hd__nand2_1
"""
LIBRARY = {"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"}


def test_statistics_read_the_cells():
    assert mapping.read_stat(STAT, LIBRARY, "hd") == {"sky130_fd_sc_hd__a21oi_1": 1, "sky130_fd_sc_hd__nand2_1": 19}


def test_cell_outside_the_library_or_no_cell_fails():
    with pytest.raises(MappingError, match=r"\$_NOT_, outside the written library"):
        mapping.read_stat(STAT + "        2    0.0   $_NOT_\n", LIBRARY, "hd")
    with pytest.raises(MappingError, match="no cells"):
        mapping.read_stat("        0    0.0 cells\n", LIBRARY, "hd")


# THE LIBRARIES OF A RUN

@pytest.fixture
def root(tmp_path):
    (tmp_path / "signoff").mkdir()
    for short in ("hd", "hdll"):
        (tmp_path / f"signoff/erleak_{short}.toml").write_text(
            f'[[corner]]\nname = "{HOT}"\nlib = ["build/lib/erleak_sky130_fd_sc_{short}__{HOT}.lib"]\n')
    (tmp_path / "signoff/erleak_sg13g2.toml").write_text(
        f'[[corner]]\nname = "{TYP}"\nlib = ["build/lib/erleak_{SG}__{TYP}.lib"]\n')
    (tmp_path / "build/lib").mkdir(parents=True)
    return tmp_path


def write_lib(root, cells):
    path = root / f"build/lib/erleak_{HD}__{HOT}.lib"
    path.write_text("library (x) {\n" + "".join(f'  cell ("{HD}__{cell}") {{\n  }}\n' for cell in cells) + "}\n")


def test_library_without_the_needed_cells_needs_its_row(root):
    write_lib(root, ["nand3_1", "buf_1"])
    (root / "signoff/pending").write_text("")
    _, problems = mapping.check(root / "build", [HD], [kit.corner(HOT)], root)
    assert len(problems) == 1 and "lacks nand2_1" in problems[0] and "has no row erleak:yosys:sky130_fd_sc_hd" in problems[0]
    (root / "signoff/pending").write_text(f"erleak:yosys:{HD}/{HOT}  buf_1 and nand2_1 are left out\n")
    assert mapping.check(root / "build", [HD], [kit.corner(HOT)], root) == ([], [])


def test_row_for_a_library_that_maps_is_a_problem(root, monkeypatch):
    monkeypatch.setattr(mapping, "map_library", lambda *arguments: mapping.Mapping(HD, HOT, {"x": 1}))
    write_lib(root, ["nand3_1", "buf_1", "nand2_1"])
    (root / "signoff/pending").write_text(f"erleak:yosys:{HD}/{HOT}  stale\n")
    _, problems = mapping.check(root / "build", [HD], [kit.corner(HOT)], root)
    assert problems == [f"{HD} {HOT} maps, but signoff/pending still holds erleak:yosys:{HD}/{HOT}"]


def test_each_library_is_mapped_at_its_own_kits_corners(root, monkeypatch):
    monkeypatch.setattr(mapping, "map_library", lambda path, library, corner: mapping.Mapping(library, corner, {"x": 1}))
    (root / "signoff/pending").write_text("")
    mappings, problems = mapping.check(root / "build", [HD, SG], [kit.corner(HOT), kit.corner(TYP)], root)
    assert problems == [] and [(item.library, item.corner) for item in mappings] == [(HD, HOT), (SG, TYP)]


# YOSYS ON A WRITTEN LIBRARY

@pytest.fixture(scope="module")
def written(hot, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    text = liberty.library_text(HD, kit.corner(HOT), MAPPED, tables.results(HD, MAPPED, kit.corner(HOT), hot), tables.capacitances(HD, MAPPED, kit.corner(HOT), hot))
    return folder, text


@pytest.mark.slow
def test_design_maps_and_is_proved(written):
    folder, text = written
    (folder / "good.lib").write_text(text)
    found = mapping.map_library(folder / "good.lib", HD, HOT)
    assert sum(found.cells.values()) > 10
    assert set(found.cells) <= {f"{HD}__{cell}" for cell in MAPPED}


@pytest.mark.slow
def test_library_without_nand2_names_the_library(written):
    folder, text = written
    start = text.index(f'cell ("{HD}__nand2_1")')
    end = text.index(f'cell ("{HD}__', start + 10) if f'cell ("{HD}__' in text[start + 10:] else text.rindex("}")
    (folder / "no_nand2.lib").write_text(text[:start] + text[end:])
    with pytest.raises(MappingError, match=f"{HD} {HOT} .*no_nand2.lib.*lacks nand2_1"):
        mapping.map_library(folder / "no_nand2.lib", HD, HOT)


@pytest.mark.slow
def test_nand2_written_as_or_is_not_equivalent(written):
    folder, text = written
    (folder / "or.lib").write_text(text.replace('function : "!A|!B";', 'function : "(A|B)";', 1))
    assert text.count('function : "!A|!B";') >= 1
    with pytest.raises(MappingError, match="not equivalent to the RTL"):
        mapping.map_library(folder / "or.lib", HD, HOT)


@pytest.fixture(scope="module")
def written_sg13g2(tmp_path_factory):
    build = tmp_path_factory.mktemp("sg13g2")
    assert runner.characterize([SG], MAPPED, [kit.corner(TYP)], build, kinds=tables.KINDS) == {}
    text = liberty.library_text(SG, kit.corner(TYP), MAPPED, tables.results(SG, MAPPED, kit.corner(TYP), build), tables.capacitances(SG, MAPPED, kit.corner(TYP), build))
    return build, text


@pytest.mark.slow
def test_design_maps_onto_sg13g2_and_is_proved(written_sg13g2):
    folder, text = written_sg13g2
    (folder / "good.lib").write_text(text)
    found = mapping.map_library(folder / "good.lib", SG, TYP)
    assert sum(found.cells.values()) > 10 and "sg13g2_mux2_1" in found.cells
    assert set(found.cells) <= {kit.library(SG).cell_name(cell) for cell in MAPPED}


@pytest.mark.slow
def test_sg13g2_nand2_written_as_or_is_not_equivalent(written_sg13g2):
    folder, text = written_sg13g2
    assert text.count('function : "!A|!B";') == 1
    (folder / "or.lib").write_text(text.replace('function : "!A|!B";', 'function : "(A|B)";'))
    with pytest.raises(MappingError, match=f"{SG} {TYP} .*not equivalent to the RTL"):
        mapping.map_library(folder / "or.lib", SG, TYP)
