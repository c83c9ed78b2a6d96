import pytest

from conftest import MAPPED
from erleak import liberty, mapping, runner
from erleak.mapping import MappingError

HD = "sky130_fd_sc_hd"
HOT = "tt_125C_1v80"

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
    (tmp_path / "build/lib").mkdir(parents=True)
    return tmp_path


def write_lib(root, cells):
    path = root / f"build/lib/erleak_{HD}__{HOT}.lib"
    path.write_text("library (x) {\n" + "".join(f'  cell ("{HD}__{cell}") {{\n  }}\n' for cell in cells) + "}\n")


def test_library_without_the_needed_cells_needs_its_row(root):
    write_lib(root, ["nand3_1", "buf_1"])
    (root / "signoff/pending").write_text("")
    _, problems = mapping.check(root / "build", [HD], [HOT], root)
    assert len(problems) == 1 and "lacks nand2_1" in problems[0] and "has no row erleak:yosys:sky130_fd_sc_hd" in problems[0]
    (root / "signoff/pending").write_text(f"erleak:yosys:{HD}/{HOT}  buf_1 and nand2_1 are left out\n")
    assert mapping.check(root / "build", [HD], [HOT], root) == ([], [])


def test_row_for_a_library_that_maps_is_a_problem(root, monkeypatch):
    monkeypatch.setattr(mapping, "map_library", lambda *arguments: mapping.Mapping(HD, HOT, {"x": 1}))
    write_lib(root, ["nand3_1", "buf_1", "nand2_1"])
    (root / "signoff/pending").write_text(f"erleak:yosys:{HD}/{HOT}  stale\n")
    _, problems = mapping.check(root / "build", [HD], [HOT], root)
    assert problems == [f"{HD} {HOT} maps, but signoff/pending still holds erleak:yosys:{HD}/{HOT}"]


# YOSYS ON A WRITTEN LIBRARY

@pytest.fixture(scope="module")
def written(hot, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    text = liberty.library_text(HD, HOT, MAPPED, runner.results(HD, MAPPED, HOT, hot), runner.capacitances(HD, MAPPED, HOT, hot))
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
