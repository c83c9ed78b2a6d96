import re

import pytest

from erleak import kit
from erleak.liberty import timing
from erleak.errors import ErleakError, KitError, LibertyError
from sessions import CASES

HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
SG13G2 = "sg13g2_stdcell"
TT = "tt_025C_1v80"
TYP = "typ_1p20V_25C"
LOAD_FIRST = CASES / "timing_load_first.lib"


def close(expected):
    """pytest.approx without its absolute floor of 1e-12, which would pass any capacitance in F."""
    return pytest.approx(expected, rel=1e-9, abs=0)


# BILINEAR

# Corners differ in every cell and no plane passes through them
GRID = timing.Table(slews=(1.0, 2.0, 4.0), loads=(10.0, 20.0, 40.0),
                    values=((1.0, 2.0, 4.0), (3.0, 7.0, 8.0), (5.0, 6.0, 20.0)))


@pytest.mark.parametrize("slew, load, expected", [
    (1.5, 12.5, 2.625),     # first cell, weights 1/2 and 1/4
    (3.0, 30.0, 10.25),     # last interval of both axes
    (3.0, 15.0, 5.25),      # last slew interval, first load interval
    (1.5, 35.0, 5.625),     # first slew interval, last load interval
])
def test_bilinear_between_grid_points(slew, load, expected):
    assert timing.bilinear(GRID, slew, load) == close(expected)


def test_bilinear_is_exact_on_the_grid():
    for i, slew in enumerate(GRID.slews):
        for j, load in enumerate(GRID.loads):
            assert timing.bilinear(GRID, slew, load) == GRID.values[i][j]


@pytest.mark.parametrize("slew, load", [(0.999, 20.0), (4.001, 20.0), (2.0, 9.99), (2.0, 40.01)])
def test_bilinear_does_not_extrapolate(slew, load):
    with pytest.raises(ErleakError, match="outside the table's"):
        timing.bilinear(GRID, slew, load)


# NEAREST

@pytest.mark.parametrize("values", [(0.5, 2.0, 8.0), (8.0, 2.0, 0.5)])
def test_nearest(values):
    assert timing.nearest(values, 1.0) == 0.5
    assert timing.nearest(values, 6.0) == 8.0


@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)])
def test_nearest_tie_takes_the_smaller(values):
    assert timing.nearest(values, 2.0) == 1.0


# THRESHOLDS

@pytest.mark.parametrize("library, corner, derate", [(HD, TT, 1.0), (HDLL, TT, 0.75), (SG13G2, TYP, 1.0)])
def test_thresholds_of_the_kit(library, corner, derate):
    assert timing.thresholds(library, corner) == timing.Thresholds(
        input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
        slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.2, slew_upper_fall=0.8, slew_derate=derate)


HEADER = """library (thresholds) {
  time_unit : "1ns";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
}
"""


def header(name, value=None):
    """HEADER with one attribute given a new value, or left out where value is None."""
    line = f"  {name} : {value};\n" if value is not None else ""
    text, count = re.subn(rf"  {name} : .*;\n", line, HEADER)
    assert count == 1
    return text


def test_thresholds_of_a_header_without_derate():
    found = timing.read_thresholds(HEADER, "plain.lib")
    assert (found.input_rise, found.slew_lower_fall, found.slew_upper_fall, found.slew_derate) == (0.5, 0.2, 0.8, 1.0)


def test_unequal_rise_and_fall_thresholds_each_land_in_their_own_field():
    path = CASES / "thresholds_unequal.lib"
    assert timing.read_thresholds(path.read_text(), str(path)) == timing.Thresholds(
        input_rise=0.4, input_fall=0.3, output_rise=0.55, output_fall=0.45,
        slew_lower_rise=0.1, slew_upper_rise=0.9, slew_lower_fall=0.3, slew_upper_fall=0.7, slew_derate=0.5)


@pytest.mark.parametrize("name, value, message", [
    ("input_threshold_pct_rise", "fifty", "input_threshold_pct_rise is fifty, not a number"),
    ("output_threshold_pct_fall", "150", "output_threshold_pct_fall is 150, outside 0 to 100"),
    ("slew_lower_threshold_pct_rise", "80",
     "slew_lower_threshold_pct_rise 80 is not below slew_upper_threshold_pct_rise"),
    ("slew_upper_threshold_pct_fall", None, "the header has no slew_upper_threshold_pct_fall"),
])
def test_garbled_or_missing_threshold_fails(name, value, message):
    with pytest.raises(LibertyError, match=f"^garbled.lib: {message}"):
        timing.read_thresholds(header(name, value), "garbled.lib")


def test_thresholds_of_a_kit_that_is_not_there():
    with pytest.raises(KitError, match="unknown library 'nokit'"):
        timing.thresholds("nokit", TT)


# ARCS

def printed_cell_fall(name, pin):
    """(index_1, index_2, rows) of a cell_fall as printed in the hd tt file, read without liberty-parser."""
    text = kit.read_text(kit.shipped_liberty_path(HD, TT))
    start = text.index(f'cell ("{name}")')
    cell = text[start:text.index("\n    cell (", start)]
    groups = [group for group in re.findall(r"timing \(\) \{(.*?)timing_type", cell, re.S)
              if f'related_pin : "{pin}";' in group]
    assert len(groups) == 1
    found = re.search(r'cell_fall \("del_1_7_7"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);'
                      r"\s*values\((.*?)\);", groups[0], re.S)
    return numbers(found[1]), numbers(found[2]), [numbers(row) for row in re.findall(r'"([^"]+)"', found[3])]


def numbers(line):
    return [float(value) for value in line.split(",")]


def test_cell_fall_against_the_printed_table():
    slews, loads, rows = printed_cell_fall("sky130_fd_sc_hd__nand2_1", "A")
    found = timing.arc(HD, TT, "nand2_1", "A", {"B": 1})
    table = found["cell_fall"]
    assert found["timing_sense"] == "negative_unate"
    assert len(table.slews) == len(table.loads) == 7

    # time_unit 1ns and capacitive_load_unit (1, pf)
    assert table.slews[2] == close(slews[2] * 1e-9)
    assert table.loads[3] == close(loads[3] * 1e-12)
    assert table.values[2][3] == close(rows[2][3] * 1e-9)
    assert timing.bilinear(table, table.slews[2], table.loads[3]) == table.values[2][3]


def nanoseconds(table):
    """(rows, columns, every value in ns) of a table."""
    return len(table.values), len(table.values[0]), [value / 1e-9 for row in table.values for value in row]


def test_template_with_the_load_first():
    found = timing.read_arc(LOAD_FIRST.read_text(), str(LOAD_FIRST), "load_first", "A")
    table = found["cell_rise"]
    assert table.slews == close((1e-11, 1e-10, 1e-9)) and table.loads == close((1e-15, 1e-14))
    rows, columns, values = nanoseconds(table)
    assert (rows, columns) == (3, 2) and values == close([1, 4, 2, 5, 3, 6])

    # The table's own index overrides its template's
    table = found["cell_fall"]
    assert table.slews == close((2e-11, 2e-10, 2e-9)) and table.loads == close((2e-15, 2e-14))
    assert nanoseconds(table)[2][4:] == close([13, 16])

    # Slew first in its template, so read as printed
    assert nanoseconds(found["fall_transition"]) == (3, 2, close([31, 34, 32, 35, 33, 36]))


@pytest.mark.parametrize("old, new, message", [
    ('values ("1, 2, 3", "4, 5, 6");', 'values ("1, 2, 3", "4, 5");', "values are 2 rows of 3, 2"),
    ('values ("1, 2, 3", "4, 5, 6");', 'values ("1, 2, 3", "4, x, 6");', '"4, x, 6" is not a list of numbers'),
    ('rise_transition (load_by_slew) {', 'rise_power (load_by_slew) {', "0 rise_transition tables"),
    ('"A";\n        timing_sense : negative_unate;\n        cell_rise (load_by_slew)',
     '"A";\n        cell_rise (load_by_slew)', "no timing_sense"),
])
def test_broken_table_fails(old, new, message):
    text = LOAD_FIRST.read_text()
    assert text.count(old) == 1
    with pytest.raises(LibertyError, match=re.escape(message)):
        timing.read_arc(text.replace(old, new), str(LOAD_FIRST), "load_first", "A")


def test_conditional_arc_is_chosen_over_the_default_copy():
    text = LOAD_FIRST.read_text()
    found = timing.read_arc(text, str(LOAD_FIRST), "overlapping", "A", {"B": 1, "C": 0})
    assert found["cell_rise"].values[0][0] == close(1e-9)


@pytest.mark.parametrize("side, count", [({"B": 1, "C": 1}, 2), ({"B": 0, "C": 0}, 0)])
def test_two_or_no_conditional_arcs_fail(side, count):
    levels = ", ".join(f"{pin}={level}" for pin, level in side.items())
    with pytest.raises(LibertyError, match=f"cell overlapping: pin Y: related pin A: {count} timing arcs fit side "
                                           f"levels {levels}"):
        timing.read_arc(LOAD_FIRST.read_text(), str(LOAD_FIRST), "overlapping", "A", side)


def test_when_that_does_not_hold_fails():
    with pytest.raises(LibertyError, match=r"sky130_fd_sc_hdll__a21oi_1: pin Y: related pin A1: 0 timing arcs fit side "
                                           r'levels A2=0, B1=0 \(whens: "\(A2&!B1\)"\)'):
        timing.arc(HDLL, TT, "a21oi_1", "A1", {"A2": 0, "B1": 0})


def test_when_with_a_side_level_missing_fails():
    with pytest.raises(LibertyError, match=r'when "\(B\)" needs the level of B; side levels given: none'):
        timing.arc(HDLL, TT, "nand2_1", "A")


@pytest.mark.parametrize("library, corner, conditional", [(HD, TT, False), (HDLL, TT, True), (SG13G2, TYP, True)])
def test_a21oi_1_b1_arc_by_side_state(library, corner, conditional):
    """hd has one B1 arc; hdll and SG13G2 one per sensitising state, SG13G2 with a default copy beside them."""
    first = {levels: timing.arc(library, corner, "a21oi_1", "B1", dict(zip(("A1", "A2"), levels)))["cell_fall"]
             for levels in ((0, 0), (0, 1), (1, 0))}
    assert len({table.values for table in first.values()}) == (3 if conditional else 1)
    if conditional:
        with pytest.raises(LibertyError, match="0 timing arcs fit side levels A1=1, A2=1"):
            timing.arc(library, corner, "a21oi_1", "B1", {"A1": 1, "A2": 1})
