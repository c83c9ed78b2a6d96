import concurrent.futures
import itertools
import multiprocessing
import tempfile
from pathlib import Path

import pandas as pd
import pytest

from erleak import kit
from erleak.study import mis
from erleak.liberty import timing
from erleak.errors import ErleakError, RejectedState
from sessions import CASES, batch

HD = "sky130_fd_sc_hd"
TT = "tt_025C_1v80"
SHARES = timing.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def table(inputs, rule):
    return {bits: int(rule(dict(zip(inputs, bits)))) for bits in itertools.product((0, 1), repeat=len(inputs))}


A21OI = ("A1", "A2", "B1"), table(("A1", "A2", "B1"), lambda v: not ((v["A1"] and v["A2"]) or v["B1"]))
NAND3 = ("A", "B", "C"), table(("A", "B", "C"), lambda v: not (v["A"] and v["B"] and v["C"]))
NOR3 = ("A", "B", "C"), table(("A", "B", "C"), lambda v: not (v["A"] or v["B"] or v["C"]))


def reference(cell, case, skew):
    inputs, truth = cell
    return mis.reference_input(case, mis.arrival_order(case, mis.offsets(case, skew)), inputs, truth)


# THE REFERENCE INPUT (T5)

def test_a21oi_triple_rising_in_order_is_timed_from_a2():
    """A1 at 0, A2 at +s, B1 at +2s, all rising: Y falls when A2 arrives, and B1 then changes nothing."""
    case = mis.Case(("A1", "A2", "B1"), "rise", ())
    assert reference(A21OI, case, 10e-12) == ("A2", (("A1", 1), ("B1", 0)))
    assert reference(A21OI, case, -10e-12) == ("B1", (("A1", 0), ("A2", 0)))


@pytest.mark.parametrize("cell, direction, skew, expected", [
    (NAND3, "rise", 10e-12, "C"), (NAND3, "rise", -10e-12, "A"),     # non-controlling: the latest
    (NAND3, "fall", 10e-12, "A"), (NAND3, "fall", -10e-12, "C"),     # controlling: the earliest
    (NOR3, "rise", 10e-12, "A"), (NOR3, "rise", -10e-12, "C"),
    (NOR3, "fall", 10e-12, "C"), (NOR3, "fall", -10e-12, "A")])
def test_nand_and_nor_take_the_earliest_controlling_and_the_latest_non_controlling(cell, direction, skew, expected):
    assert reference(cell, mis.Case(("A", "B", "C"), direction, ()), skew)[0] == expected


def test_equal_arrivals_keep_the_sweep_order():
    assert reference(NAND3, mis.Case(("A", "B", "C"), "fall", ()), 0.0)[0] == "A"
    assert reference(NAND3, mis.Case(("A", "B", "C"), "rise", ()), 0.0)[0] == "C"


def test_a21oi_cases_leave_out_an_input_that_never_matters():
    labels = [case.label for case in mis.cases(*A21OI)]
    assert "A1+B1 rise (A2=1)" in labels and "A1+B1 rise (A2=0)" not in labels
    assert "A1+A2 rise (B1=0)" in labels and "A1+A2 rise (B1=1)" not in labels
    assert len(labels) == 8


def test_the_kits_functions_give_the_same_cases_in_both_kits():
    for cell in mis.CELLS:
        labels = {}
        for library, corner in ((HD, TT), ("sg13g2_stdcell", "typ_1p20V_25C")):
            inputs, _, truth = mis.function(library, cell, corner)
            labels[library] = [case.label for case in mis.cases(inputs, truth)]
        assert labels[HD] == labels["sg13g2_stdcell"] and labels[HD]


# RAMPS

def test_a_ramp_spans_its_slew_between_the_slew_thresholds():
    """20 to 80% in 60 ps is 100 ps from rail to rail; a derate of 0.5 halves it."""
    assert mis.ramp_time(60e-12, SHARES, "rise") == pytest.approx(100e-12)
    derated = timing.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.3, 0.7, 0.5)
    assert mis.ramp_time(60e-12, derated, "rise") == pytest.approx(37.5e-12)
    assert mis.ramp_time(60e-12, derated, "fall") == pytest.approx(75e-12)


def test_arrivals_cross_the_input_threshold_at_their_offsets():
    case = mis.Case(("A", "B"), "fall", (("C", 1),))
    item = mis.Item(case, (0.0, -20e-12), 60e-12, 2e-15, timing.Thresholds(0.4, 0.3, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0),
                    "rise")
    found = mis.arrivals(item, item.thresholds)
    assert found["A"][1] - found["B"][1] == pytest.approx(20e-12)
    # a falling input crosses 30% of VDD after 70% of its 100 ps ramp
    assert found["B"][1] - found["B"][0] == pytest.approx(70e-12)
    assert found["B"][0] == pytest.approx(mis.LEAD)


@pytest.fixture
def unequal():
    """Thresholds of a header whose rise and fall values all differ, with a slew derate of 0.5."""
    path = CASES / "thresholds_unequal.lib"
    return timing.read_thresholds(path.read_text(), str(path))


@pytest.mark.parametrize("direction, ramp, crossing", [("rise", 50e-12, 20e-12), ("fall", 100e-12, 70e-12)])
def test_unequal_input_thresholds_are_read_each_for_its_own_edge(unequal, direction, ramp, crossing):
    """An 80 ps slew derated by 0.5 is 40 ps between the slew thresholds: 10 to 90% makes a rising ramp 50 ps
    long, which crosses 40% after 20 ps; 30 to 70% makes a falling ramp 100 ps long, which crosses 30% of VDD
    after 70 ps."""
    item = mis.Item(mis.Case(("A", "B"), direction, (("C", 1),)), (0.0, 20e-12), 80e-12, 2e-15, unequal, "fall")
    assert mis.ramp_time(item.slew, unequal, direction) == pytest.approx(ramp)
    found = mis.arrivals(item, unequal)
    assert found["A"][0] == pytest.approx(mis.LEAD)
    for pin, offset in (("A", 0.0), ("B", 20e-12)):
        assert found[pin][1] - found[pin][0] == pytest.approx(crossing)
        assert found[pin][1] == pytest.approx(mis.LEAD + offset + crossing)


@pytest.mark.parametrize("edge, values, expected", [("rise", [0.0, 1.0], (55.0, 10.0, 90.0)),
                                                    ("fall", [1.0, 0.0], (55.0, 70.0, 30.0))])
def test_unequal_output_thresholds_are_read_each_for_its_own_edge(unequal, edge, values, expected):
    """A ramp over 100 time units on a VDD of 1 crosses a share of VDD at that share of 100 rising, and at the
    rest of 100 falling: 55%, 10% and 90% rising, 45%, 30% and 70% falling."""
    found = mis.reduce([0.0, 100.0], values, 1.0, edge, unequal)
    assert (found["t_output"], found["t_low"], found["t_high"]) == pytest.approx(expected)


# CROSSINGS AND ONE POINT

def test_crossing_is_interpolated_and_takes_the_last_pass_in_its_direction():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 0.0, 0.2, 1.0, 1.0]
    assert mis.crossing(time, values, 0.5, "rise") == pytest.approx(3.375)
    assert mis.crossing(time, values, 0.5, "fall") == pytest.approx(1.5)
    assert mis.crossing(time, values, 1.5, "rise") is None


def raw_point(**changed):
    found = {"t_output": 300e-12, "t_low": 280e-12, "t_high": 330e-12, "v_end": 1.8, "v_start": 0.0, "vdd": 1.8,
             "arrival_A": 200e-12, "arrival_B": 200e-12}
    found.update(changed)
    return found


@pytest.fixture(scope="module")
def nand2():
    return mis.benches(HD, ["nand2_1"])[0]


def item_of(case, offsets, edge="rise"):
    return mis.Item(case, offsets, 53.1329e-12, 20e-15, SHARES, edge)


def test_a_point_is_timed_from_its_reference(nand2):
    row = mis.evaluate(nand2, item_of(mis.Case(("A", "B"), "fall", ()), (0.0, 0.0)), TT, raw_point())
    assert row["reference"] == "A" and row["delay"] == pytest.approx(100e-12) and row["output_slew"] == pytest.approx(50e-12)
    assert row["kind"] == "mis" and row["levels"] == "B=1"


@pytest.mark.parametrize("changed, reason", [({"t_output": None}, "delay threshold"), ({"t_high": float("nan")}, "upper slew"),
                                             ({"v_end": 1.5}, "not within 10%"), ({"arrival_A": None}, "arrival of A")])
def test_a_point_without_its_output_edge_or_arrival_is_rejected(nand2, changed, reason):
    with pytest.raises(RejectedState, match=reason):
        mis.evaluate(nand2, item_of(mis.Case(("A", "B"), "fall", ()), (0.0, 0.0)), TT, raw_point(**changed))


def test_a_garbled_threshold_fails_before_any_run(tmp_path):
    header = "library (x) {\n  input_threshold_pct_rise : fifty;\n}\n"
    with pytest.raises(ErleakError, match="input_threshold_pct_rise"):
        timing.read_thresholds(header, "a header")


# SWEEPS

SKEWS = [-2.0, -1.0, 0.0, 1.0, 2.0]


@pytest.mark.parametrize("peak, expected", [(0.0501, (-0.01, 0.01)), (0.0499, None)])
def test_a_deviation_just_either_side_of_the_edge(peak, expected):
    found = mis.deviation_range(SKEWS, [0.0, 0.0, peak, 0.0, 0.0])
    if expected is None:
        assert found is None
    else:
        low, high, clipped = found
        assert low == pytest.approx(-(peak - mis.SHARE) / peak, rel=1e-6) and high == pytest.approx(-low)
        assert not clipped


def test_a_deviation_range_interpolates_each_edge_and_says_when_it_is_clipped():
    low, high, clipped = mis.deviation_range(SKEWS, [0.0, 0.04, 0.2, -0.1, -0.06])
    assert low == pytest.approx(-1 + 0.01 / 0.16) and high == 2.0 and clipped
    assert mis.deviation_range(SKEWS, [-0.06, 0.0, 0.0, 0.0, 0.0])[2]


@pytest.mark.parametrize("bad", [[0.0, 0.0, float("nan"), 0.0, 0.0], [0.0, 0.0]])
def test_a_garbled_sweep_fails(bad):
    with pytest.raises(ErleakError):
        mis.deviation_range(SKEWS, bad)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_deviation_from_unequal_sweeps_in_both_orders(order):
    summary = pd.DataFrame([{"case": "A+B rise", "largest_deviation": 0.12}, {"case": "A+B fall", "largest_deviation": -0.3},
                            {"case": "A+C rise", "largest_deviation": 0.29}][::order])
    assert mis.largest(summary).case == "A+B fall"


def sweep_rows(deviation_at, single=100e-12, skews=mis.SKEW_STEPS):
    rows = [{"library": HD, "corner": TT, "cell": "nand2_1", "case": "A+B fall", "kind": "single", "direction": "fall",
             "edge": "rise", "slew": 50e-12, "load": 2e-15, "skew": 0.0, "reference": pin, "levels": f"{other}=1",
             "delay": single, "output_slew": 1e-11} for pin, other in (("A", "B"), ("B", "A"))]
    for skew in mis.skews(50e-12)[:skews]:
        rows.append({**rows[0], "kind": "mis", "skew": skew, "reference": "A" if skew >= 0 else "B",
                     "levels": "B=1" if skew >= 0 else "A=1", "delay": single * (1 + deviation_at(skew))})
    return rows


def test_a_sweep_is_compared_with_its_references_single_input_delay():
    points, summary = mis.analyse(sweep_rows(lambda skew: -0.4 * max(0.0, 1 - abs(skew) / 50e-12)))
    row = summary.iloc[0]
    assert row.ratio == pytest.approx(0.6) and row.mis == pytest.approx(60e-12) and row.reference == "A"
    assert row.range_low == pytest.approx(-50e-12 * (1 - 0.05 / 0.4)) and not row.clipped
    assert points.deviation.min() == pytest.approx(-0.4)


def test_a_sweep_without_its_single_input_run_or_with_a_skew_missing_fails():
    rows = [row for row in sweep_rows(lambda skew: 0.0) if not (row["kind"] == "single" and row["reference"] == "B")]
    with pytest.raises(ErleakError, match="no single-input run of B"):
        mis.analyse(rows)
    with pytest.raises(ErleakError, match="20 skews"):
        mis.analyse(sweep_rows(lambda skew: 0.0, skews=20))


def test_report_of_one_sweep():
    from conftest import markdown_tables

    _, summary = mis.analyse(sweep_rows(lambda skew: -0.4 * max(0.0, 1 - abs(skew) / 50e-12)))
    kits = pd.DataFrame([{"library": HD, "corner": TT, "cell": "nand2_1", "pin": "A", "levels": "B=1", "edge": "rise",
                          "slew": 50e-12, "load": 2e-15, "erleak": 100e-12, "kit": 110e-12, "error": -1 / 11}])
    text = mis.markdown(summary, kits, "a test")
    assert "Figures from run a test." in text and "mux2i_1 and einvp_1 are left out" in text
    sweeps, against = markdown_tables(text)
    assert sweeps[2] == ["nand2_1", "A+B fall", "rise", "50", "2", "A", "100", "60", "0.600", "-43.8 to 43.8",
                         "-40.0% at 0 ps"]
    assert against[2] == [HD, TT, "nand2_1", "1", "-9.1%", "-9.1% (A B=1 rise, 50 ps, 2 fF)"]


# ONE SINGLE-INPUT AND ONE ZERO-SKEW POINT AGAINST A BATCH DECK WITH .meas

def session_rows(cases):
    from erleak.sim import deck
    from erleak.sim.options import set_commands
    from erleak.sim.session import Session

    bench = mis.benches(HD, ["nand2_1"])[0]
    corner = kit.corner(TT)
    session = Session(Path(tempfile.mkdtemp(prefix="erleak-test-")), set_commands(None, kit.SKY130))
    session.load(deck.session_deck([bench], corner.process, corner.temp))
    shares = timing.thresholds(HD, TT)
    rows = []
    for case, offsets in cases:
        item = mis.Item(case, offsets, 53.1329e-12, 20e-15, shares, "rise")
        rows.append(mis.evaluate(bench, item, TT, mis.measure(session, bench, item, corner)))
    return rows


@pytest.mark.slow
def test_one_single_input_and_one_zero_skew_delay_against_a_batch_deck(tmp_path):
    cases = [(mis.Case(("A",), "fall", (("B", 1),)), (0.0,)), (mis.Case(("A", "B"), "fall", ()), (0.0, 0.0))]
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        single, both = pool.submit(session_rows, cases).result()
    printed = batch("hd_mis_nand2_1_tt.sp", tmp_path, "single_delay", "mis_delay", "single_slew")
    assert single["delay"] == pytest.approx(printed["single_delay"], rel=0.005)
    assert both["delay"] == pytest.approx(printed["mis_delay"], rel=0.005)
    assert single["output_slew"] == pytest.approx(printed["single_slew"], rel=0.005)
    assert both["delay"] < 0.7 * single["delay"]
