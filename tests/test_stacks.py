import math
import string
import subprocess
from pathlib import Path

import pandas as pd
import pytest

from conftest import markdown_tables
from erleak.sim import deck, netlist, runner
from erleak import kit
from erleak.measure import floor, states, sweep
from erleak.study import stack_model, stacks
from erleak.errors import ErleakError, KitError, RejectedState
from erleak.sim.options import option_string
from erleak.measure import tables
from erleak.sim import cache

HD = "sky130_fd_sc_hd"
VDD = 1.8
NFET = stack_model.Parameters(math.log(1e-9), 1.4, 0.06, 0.2)
PFET = stack_model.Parameters(math.log(2e-9), 1.3, 0.04, 0.25)


def bench_of(cell):
    return deck.Bench(netlist.subcircuit(HD, cell))


def fitted(cell):
    """A fit for every sweep device of the cell, all alike per polarity."""
    return {device.uid: stack_model.Fit(device.uid, NFET if device.kind.startswith("nfet") else PFET, 100, 50, 0.1)
            for device in deck.sweep_devices(HD, [cell])}


def raw_of(bench, levels, inner=(), currents=None):
    """Port voltages and source currents of a state; unnamed inner nodes at 0 V."""
    raw = {bench.node(port).lower(): levels.get(port, 0.0) for port in bench.sub.ports}
    raw |= {f"x{bench.uid}.{node}".lower(): value for node, value in inner}
    raw |= {f"{bench.source(port)}#branch".lower(): (currents or {}).get(port, 0.0) for port in bench.driven}
    return raw


def nand3(a, b, c, inner=(), currents=None):
    bench = bench_of("nand3_1")
    levels = {"A": a * VDD, "B": b * VDD, "C": c * VDD, "VPWR": VDD, "VPB": VDD, "Y": VDD}
    return bench, raw_of(bench, levels, inner, currents)


# BUILDING THE OFF NETWORK

@pytest.mark.parametrize("bits, count, depth", [((0, 0, 0), 3, 3), ((0, 1, 1), 1, 1), ((1, 0, 0), 2, 2)])
def test_off_nfets_of_nand3_and_their_depth(bits, count, depth):
    bench, raw = nand3(*bits)
    elements, known, ports = stacks.network(bench, raw, fitted("nand3_1"), VDD)
    assert len(elements) == count
    assert {element.polarity for element in elements} == {"n"}
    assert stack_model.depth(elements, {ports["Y"]}, {ports["VGND"]}) == depth
    assert known[ports["Y"]] == VDD and known[ports["VGND"]] == 0.0


def test_gate_between_the_rails_is_out_of_scope():
    bench, raw = nand3(0, 0, 0.5)
    assert "neither on nor off" in stacks.network(bench, raw, fitted("nand3_1"), VDD)


def test_device_out_of_its_fit_scope_leaves_the_state_unpredicted():
    bench, raw = nand3(0, 1, 1)
    found = fitted("nand3_1")
    uid = next(uid for uid in found if "nfet" in uid)
    found[uid] = stack_model.OutOfScope(uid, 100, 0, 0.2)
    assert "outside the model's scope" in stacks.network(bench, raw, found, VDD)


def test_chain_through_every_node_reaches_its_root_and_links_each_node_to_it():
    parent = {"a": "b", "b": "c", "c": "d", "d": "d"}
    assert stacks.root(parent, "a") == "d"
    assert parent == {"a": "d", "b": "d", "c": "d", "d": "d"}


@pytest.mark.parametrize("parent", [{"a": "b", "b": "a"}, {"a": "b", "b": "c", "c": "b", "d": "d"}])
def test_cyclic_parent_map_fails_instead_of_looping(parent):
    with pytest.raises(ErleakError, match="the node groups hold a cycle: a reaches no root"):
        stacks.root(dict(parent), "a")


@pytest.mark.parametrize("bulk, scope", [(0.99e-12, "in"), (1.01e-12, "bulk current exceeds the channel current")])
def test_bulk_just_under_and_just_over_the_channel(bulk, scope):
    bench, raw = nand3(0, 1, 1, currents={"VPWR": -1.1e-12, "VGND": 1e-12, "VNB": bulk})
    assert stacks.predict(bench, "011", "!A&B&C", raw, fitted("nand3_1"), VDD, 125).scope == scope


def test_single_off_device_is_predicted_by_its_own_model():
    # A off with B and C on: one nfet from Y at VDD to VGND, no body bias
    bench, raw = nand3(0, 1, 1, currents={"VPWR": -2e-12, "VGND": 2e-12})
    found = stacks.predict(bench, "011", "!A&B&C", raw, fitted("nand3_1"), VDD, 125)
    vt = stack_model.thermal_voltage(125)
    assert found.depth == 1
    assert found.predicted == pytest.approx(stack_model.current(NFET, 0.0, VDD, 0.0, vt), rel=1e-6)


# REPORT TABLES

def states_of(errors):
    return pd.DataFrame([{"library": HD, "corner": "tt_125C_1v80", "cell": cell, "state": state, "when": state,
                          "measured": 1.0, "bulk": 0.0, "predicted": 1.0 + error, "depth": depth, "scope": "in",
                          "error": error} for cell, state, depth, error in errors])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_per_depth_in_both_orders(order):
    rows = [("nand3_1", "011", 1, 0.1), ("nor3_2", "000", 1, 0.6), ("nand3_1", "000", 3, 0.2)][::order]
    found = stacks.by_depth(states_of(rows)).set_index("depth")
    assert found.loc[1, "worst_state"] == "nor3_2 000" and found.loc[1, "worst_error"] == 0.6
    assert found.loc[1, "median_error"] == pytest.approx(0.35)
    assert found.loc[3, "states"] == 1


def test_pending_rows_follow_the_cells_that_miss():
    medians = {(HD, "nand3_1", "tt_125C_1v80"): 0.501, (HD, "nor3_2", "tt_125C_1v80"): 0.499}
    key = stacks.pending_key(HD, "nand3_1", "tt_125C_1v80")
    assert stacks.pending_problems(medians, {key: "median 50.1% over its states"}) == []
    assert "has no row" in stacks.pending_problems(medians, {})[0]
    assert "must give the measured median 50.1%" in stacks.pending_problems(medians, {key: "median 48%"})[0]
    other = stacks.pending_key(HD, "nor3_2", "tt_125C_1v80")
    assert "within 50%" in stacks.pending_problems(medians, {key: "50.1%", other: "49.9%"})[0]


def test_state_order_against_the_document():
    assert stacks.follows(["000", "100", "001", "010", "110", "101", "011", "111"], stacks.PAPER_ORDER["nand3_1"]) == (True, True)
    assert stacks.follows(["000", "011", "001", "010", "100", "101", "110", "111"], stacks.PAPER_ORDER["nand3_1"]) == (True, False)
    assert stacks.follows(["110", "111"], stacks.PAPER_ORDER["nor3_2"]) == (False, False)


HOT = "tt_125C_1v80"
SWEPT = "hd_sweep_w0p65_l0p15_m1_nfet_01v8"


def one_state(cell="nand3_1", when="!A&B&C"):
    """A prediction of state 011 10% over its measured current, the fit it used and its results row."""
    item = stacks.Prediction(cell, "011", when, 2e-12, 1e-14, 2.2e-12, 1, "in")
    fit = stack_model.Fit(SWEPT, NFET, 140, 120, 0.01)
    table = pd.DataFrame([{"library": HD, "cell": cell, "bench": f"hd_{cell}", "state": "011", "when": when,
                           "klass": "logic", "p_total": 3.6e-12}])
    return item, fit, table


def test_stack_report_of_one_state():
    item, fit, table = one_state()
    states = stacks.state_table({(HD, HOT): [item]})
    parameters = stacks.parameter_table({(HD, HOT): {SWEPT: fit}})
    medians = stacks.cell_medians(states)
    text = stacks.markdown(states, stacks.by_depth(states), parameters, medians, "a test", {(HD, HOT): table},
                           {HOT: kit.corner(HOT).vdd})
    assert text.startswith("# Stack model\n") and "Figures from run a test." in text
    depth, scope, reasons, cells, order = markdown_tables(text)
    assert depth[0][:3] == ["Library", "Corner", "Depth"]
    assert depth[2:] == [[HD, HOT, "1", "1", "10.0%", "10.0%", "nand3_1 !A&B&C"]]
    assert scope[2:] == [[HD, HOT, "1", "1", "1 of 1", "none"]]
    assert reasons[2:] == []
    assert cells[2:] == [[HD, "nand3_1", HOT, "10.0%"]]
    assert order[2:] == [["nand3_1", HOT, "011", "{000} < {001, 010, 100} < {011, 101, 110} < {111}", "no", "no"]]
    assert "0 of 1 cell corners exceed 50%." in text
    assert "The least state differs from the document's for nand3_1 at tt_125C_1v80." in text


def test_stack_report_without_nand3_or_nor3_compares_no_order():
    item, fit, table = one_state("a21oi_1", "!A1&A2&B1")
    states = stacks.state_table({(HD, HOT): [item]})
    text = stacks.markdown(states, stacks.by_depth(states), stacks.parameter_table({(HD, HOT): {SWEPT: fit}}),
                           stacks.cell_medians(states), "a test", {(HD, HOT): table}, {HOT: kit.corner(HOT).vdd})
    assert len(markdown_tables(text)) == 4
    assert text.endswith("The run holds neither nand3_1 nor nor3_2 of hd, so no measured order is compared.\n")
    assert "agrees with the document's everywhere" not in text


def test_stack_write_puts_both_files_in_the_folder_asked_for(tmp_path, monkeypatch):
    item, fit, table = one_state()
    monkeypatch.setattr(stacks, "predictions", lambda *arguments: ([item], {SWEPT: fit}))
    monkeypatch.setattr(tables, "results", lambda *arguments, **options: table)
    pending = tmp_path / "pending"
    pending.write_text("# nothing pending\n")
    folder = tmp_path / "new" / "reports"
    written = stacks.write(tmp_path, [HD], ["nand3_1"], [kit.corner(HOT)], "a test", folder, pending)
    assert written == [folder / "stack_model.csv", folder / "stack_model.md"]
    assert "| sky130_fd_sc_hd | tt_125C_1v80 | 1 | 1 | 10.0% | 10.0% | nand3_1 !A&B&C |" in written[1].read_text()
    parameters = pd.read_csv(written[0])
    assert parameters.device.tolist() == [SWEPT] and parameters.n.tolist() == [NFET.n]


# A SECOND SIMULATION

@pytest.mark.slow
def test_nand3_state_000_against_a_fresh_three_device_stack(hot, tmp_path):
    rows, found = stacks.predictions(HD, ["nand3_1"], kit.corner("tt_125C_1v80"), hot)
    state = next(row for row in rows if row.state == "000")
    assert state.depth == 3 and state.scope == "in"

    case = Path(__file__).parent / "cases" / "hd_nfet_stack_3.sp"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / case.name).write_text(string.Template(case.read_text()).substitute(models=kit.model_library()))
    done = subprocess.run(["ngspice", "-b", case.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    fresh = abs(float(next(line for line in done.stdout.splitlines() if line.startswith("i_stack")).split("=")[1]))

    # The cell's own stack and the fresh one carry the same channel current; the model is within 10%
    print(f"nand3_1 000 at tt_125C_1v80: cell {state.measured:.4g} A, fresh stack {fresh:.4g} A, model {state.predicted:.4g} A")
    assert state.measured == pytest.approx(fresh, rel=0.05)
    assert state.predicted == pytest.approx(fresh, rel=0.10)
    device = next(uid for uid in found if "nfet" in uid and "w0p65" in uid)
    elements = [stack_model.Element(name, "n", found[device].parameters, 0.0, 0.0, ends)
                for name, ends in (("top", ("D", "M1")), ("middle", ("M1", "M2")), ("bottom", ("M2", "S")))]
    _, currents = stack_model.solve(elements, {"D": VDD, "S": 0.0}, stack_model.thermal_voltage(125))
    assert currents["bottom"] == pytest.approx(state.predicted, rel=1e-6)
    with pytest.raises(ErleakError):
        stacks.network(deck.Bench(netlist.subcircuit(HD, "nand3_1")), {}, found, VDD)


# SWEEPS

def sweep_raw(count, value=1e-12):
    return {f"{prefix}{index}": value for index in range(count) for prefix in "db"}


def test_grid_is_fixed_by_count_and_stays_under_the_rail():
    points = sweep.grid(VDD, 125)
    assert len(points) == 140
    assert all(vds + vsb <= VDD * (1 + 1e-9) for _, vds, vsb in points)
    assert min(vds for _, vds, _ in points) > stack_model.VDS_FLOOR_VT * stack_model.thermal_voltage(125)
    assert sorted({round(vgs, 9) for vgs, _, _ in points}) == [round(-0.3 + 0.05 * step, 9) for step in range(7)]


@pytest.mark.parametrize("change, message", [("missing", "i_drain is missing"), ("nan", "i_bulk is nan"),
                                             ("text", "i_drain is 1e-12 A"), ("extra", "stored values")])
def test_bad_sweep_names_the_device_and_corner(change, message):
    device = deck.sweep_devices(HD, ["nand3_1"])[0]
    raw = sweep_raw(len(sweep.grid(VDD, 125)))
    if change == "missing":
        del raw["d5"]
    elif change == "nan":
        raw["b7"] = math.nan
    elif change == "text":
        raw["d3"] = "1e-12 A"
    else:
        raw["d999"] = 1e-12
    with pytest.raises(RejectedState) as raised:
        sweep.evaluate(device, VDD, 125, "tt_125C_1v80", raw)
    assert device.label in str(raised.value) and "tt_125C_1v80" in str(raised.value) and message in str(raised.value)


def test_pfet_points_mirror_about_the_bulk():
    pfet = next(device for device in deck.sweep_devices(HD, ["nand3_1"]) if device.kind.startswith("pfet"))
    assert sweep.levels(pfet, (-0.1, 0.5, 0.3), VDD) == pytest.approx({"B": VDD, "S": 1.5, "G": 1.6, "D": 1.0})


def test_subset_run_leaves_rows_outside_its_scope_to_the_full_run():
    key = stacks.pending_key("sky130_fd_sc_hd", "inv_8", "tt_125C_1v80")
    rows = {key: "median error 60.0%"}
    medians = {("sky130_fd_sc_hd", "nand3_1", "tt_125C_1v80"): 0.1}
    assert stacks.pending_problems(medians, rows, {("sky130_fd_sc_hd", "nand3_1", "tt_125C_1v80")}) == []
    assert stacks.pending_problems(medians, rows) == [
        f"signoff/pending holds {key}, but that cell is within 50% or was not run"]
    inside = {("sky130_fd_sc_hd", "inv_8", "tt_125C_1v80"), ("sky130_fd_sc_hd", "nand3_1", "tt_125C_1v80")}
    assert stacks.pending_problems(medians, rows, inside) == [
        f"signoff/pending holds {key}, but that cell is within 50% or was not run"]


# SG13G2

SG = "sg13g2_stdcell"
SLOW = "slow_1p08V_125C"


def test_polarity_comes_from_the_model_name():
    assert [deck.polarity(model) for model in ("sg13_lv_nmos", "sg13_lv_pmos", "sky130_fd_pr__nfet_01v8",
                                                "sky130_fd_pr__pfet_01v8_hvt")] == ["n", "p", "n", "p"]
    with pytest.raises(KitError, match="sg13_lv_varactor"):
        deck.polarity("sg13_lv_varactor")


def test_sg13g2_sweeps_take_the_instance_lines_as_they_are():
    found = {device.uid: device for device in deck.sweep_devices(SG, ["nor3_2"])}
    assert sorted(found) == ["sg13g2_sweep_w1p48_l0p13_ng2_m1_sg13_lv_nmos", "sg13g2_sweep_w2p24_l0p13_ng2_m1_sg13_lv_pmos"]
    pmos = found["sg13g2_sweep_w2p24_l0p13_ng2_m1_sg13_lv_pmos"]
    assert pmos.values == "w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1"
    assert pmos.polarity == "p" and pmos.gate_current
    assert "Xsg13g2_sweep_w2p24_l0p13_ng2_m1_sg13_lv_pmos sg13g2_sweep_w2p24_l0p13_ng2_m1_sg13_lv_pmos_D " in pmos.text()
    assert not deck.sweep_devices(HD, ["nand3_1"])[0].gate_current


def test_sg13g2_sessions_hold_the_sweeps_and_no_floor_devices():
    benches, failures = runner.session_benches(SG, ["inv_8"], kinds=tables.KINDS)
    assert failures == {}
    assert [bench.role for bench in benches if isinstance(bench, deck.Device)] == ["sweep_w5p92_l0p13_ng8_m1",
                                                                                   "sweep_w8p96_l0p13_ng8_m1"]
    hd = [bench.role for bench in runner.session_benches(HD, ["inv_8"], kinds=tables.KINDS)[0] if isinstance(bench, deck.Device)]
    assert hd[:4] == ["floor_zero", "floor_drawn", "floor_zero", "floor_drawn"] and len(hd) == 6


def test_sg13g2_pmos_mirrors_about_its_bulk_at_vdd():
    nmos, pmos = sorted(deck.sweep_devices(SG, ["inv_8"]), key=lambda device: device.polarity)
    assert sweep.levels(nmos, (-0.1, 0.5, 0.3), 1.08) == pytest.approx({"B": 0.0, "S": 0.3, "G": 0.2, "D": 0.8})
    assert sweep.levels(pmos, (-0.1, 0.5, 0.3), 1.08) == pytest.approx({"B": 1.08, "S": 0.78, "G": 0.88, "D": 0.28})
    assert pmos.levels(1.08) == {"D": 0.0, "G": 0.0, "S": 0.0, "B": 1.08}


def test_sg13g2_sweep_keeps_the_gate_current_and_misses_none():
    device = deck.sweep_devices(SG, ["inv_8"])[0]
    count = len(sweep.grid(1.08, 125))
    raw = {f"{prefix}{index}": -1e-12 for index in range(count) for prefix in "dbg"}
    found = sweep.evaluate(device, 1.08, 125, SLOW, raw)
    assert (found["i_gate"] == 1e-12).all()
    del raw["g4"]
    with pytest.raises(RejectedState, match="i_gate is missing"):
        sweep.evaluate(device, 1.08, 125, SLOW, raw)

    sky130 = sweep.evaluate(deck.sweep_devices(HD, ["nand3_1"])[0], VDD, 125, HOT, sweep_raw(len(sweep.grid(VDD, 125))))
    assert (sky130["i_gate"] == 0).all()


def sg13g2_nand3(a, b, c, currents):
    bench = deck.Bench(netlist.subcircuit(SG, "nand3_1"))
    levels = {"A": a * 1.08, "B": b * 1.08, "C": c * 1.08, "VDD": 1.08, "Y": 1.08}
    return bench, raw_of(bench, levels, currents=currents)


def test_sg13g2_state_is_compared_without_the_inputs_gate_current():
    # State 011 at 1.08 V: VDD delivers 7 pA, of which 4 pA leave through A at 0 V; B and C deliver
    # 2 pA each towards VSS, which takes 7 pA. Both rails leave 3 pA between them.
    bench, raw = sg13g2_nand3(0, 1, 1, {"VDD": -7e-12, "VSS": 7e-12, "A": 4e-12, "B": -2e-12, "C": -2e-12})
    found = {device.uid: stack_model.Fit(device.uid, NFET if device.polarity == "n" else PFET, 100, 50, 0.1)
             for device in deck.sweep_devices(SG, ["nand3_1"])}
    item = stacks.predict(bench, "011", "!A&B&C", raw, found, 1.08, 125)
    assert item.measured == pytest.approx(3e-12, rel=1e-12) and item.gate == pytest.approx(8e-12, rel=1e-12)
    assert item.bulk == 0 and item.depth == 1 and item.scope == "in"
    assert item.predicted == pytest.approx(stack_model.current(NFET, 0.0, 1.08, 0.0, stack_model.thermal_voltage(125)),
                                           rel=1e-6)

    bench, raw = sg13g2_nand3(0, 1, 1, {"VDD": -4e-12, "VSS": 4e-12, "A": 4e-12, "B": -2e-12, "C": -2e-12})
    assert stacks.predict(bench, "011", "!A&B&C", raw, found, 1.08, 125).scope == \
        "the inputs' gate current carries the whole rail current"


# The deck text and cache keys of sky130's sweep and floor devices as they were before SG13G2 had sweeps
SKY130_DEVICE_KEYS = {
    ("sky130_fd_sc_hd", "nand3_1", "hd_sweep_w0p65_l0p15_m1_nfet_01v8"):
        "56a01d2c92a13aa1268e2fb95ed80f1bf19b4815c000bb47451cf7f0e954bac1",
    ("sky130_fd_sc_hd", "nand3_1", "hd_floor_zero_nfet_01v8"):
        "4d69bdb8dd7cc0d9ecbbaf84a0cd968e38a79c152264c1be43abe795fff2307a",
    ("sky130_fd_sc_hdll", "inv_8", "hdll_sweep_w1_l0p18_m8_pfet_01v8_hvt"):
        "dde8229670f80cf7db9535b3a59619bcd32b55bb757fb9f4389ec99567afd2cd",
}


def single_devices(library, cells):
    """The single devices of the cells: the junction floor's, then the sweeps'."""
    return floor.KIND.benches(library, cells) + sweep.KIND.benches(library, cells)


def test_sky130_devices_keep_their_deck_text_and_cache_key():
    uid = "hd_sweep_w0p65_l0p15_m1_nfet_01v8"
    text = ("* sweep_w0p65_l0p15_m1 sky130_fd_sc_hd nfet_01v8 w=650000u l=150000u\n"
            "* One transistor at the size of a cell's own device line, each terminal on a source of its own.\n"
            f"X{uid} {uid}_D {uid}_G {uid}_S {uid}_B sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            + "".join(f"V{uid}_{port} {uid}_{port} 0 dc 0 pwl(0 0 1 0)\n" for port in "DGSB"))
    devices = {device.uid: device for device in single_devices(HD, ["nand3_1"])}
    assert deck.cell_deck_text(devices[uid]) == text

    options = option_string(None, kit.SKY130)
    for (library, cell, uid), key in SKY130_DEVICE_KEYS.items():
        device = next(device for device in single_devices(library, [cell]) if device.uid == uid)
        [job] = cache.jobs([device], [kit.corner(HOT)], options, "models", "45", kinds=tables.KINDS)
        assert job[4] == key, uid


@pytest.mark.slow
def test_sg13g2_inv_8_from_its_own_sweeps(tmp_path):
    # At 125 C the nmos channel carries ten times its gate and bulk current up to Vds = VDD, while the
    # pmos channel carries at most about 11 times its drain junction current, so the pmos is out of scope
    assert runner.characterize([SG], ["inv_8"], [kit.corner(SLOW)], tmp_path, kinds=(states.KIND, sweep.KIND)) == {}
    arrays = {device.polarity: found for device, found in tables.sweeps(SG, ["inv_8"], kit.corner(SLOW), tmp_path).items()}
    assert (arrays["n"]["i_gate"] > 0).all() and (arrays["p"]["i_gate"] > 0).all()

    rows, fits = stacks.predictions(SG, ["inv_8"], kit.corner(SLOW), tmp_path)
    nmos, pmos = (fits[device.uid] for device in sorted(deck.sweep_devices(SG, ["inv_8"]), key=lambda item: item.polarity))
    assert isinstance(pmos, stack_model.OutOfScope) and pmos.limit == "bulk"
    assert nmos.vds_kept == pytest.approx(1.08)
    low, high = sorted(rows, key=lambda row: row.state)
    assert high.scope.startswith("device XP0") and low.depth == 1
    print(f"inv_8 A=0 at {SLOW}: measured {low.measured:.4g} A, gate {low.gate:.3g} A, model {low.predicted:.4g} A")
    assert low.error < 0.2


def test_device_lines_that_differ_only_in_how_a_number_is_written_are_one_sweep():
    # hdll writes w=1.0 in a211o_1 and w=1 in clkmux2_1 for the same pfet; either order gives the one device
    # whose text is the least
    hdll = "sky130_fd_sc_hdll"
    for cells in (["a211o_1", "clkmux2_1"], ["clkmux2_1", "a211o_1"]):
        found = [device for device in deck.sweep_devices(hdll, cells) if device.uid.endswith("w1_l0p18_m1_pfet_01v8_hvt")]
        assert [device.values for device in found] == ["m=1 w=1 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28"]


def test_device_lines_of_other_values_under_one_sweep_name_are_an_error(monkeypatch):
    one = deck.Device("sky130_fd_sc_hdll", "sky130_fd_pr__pfet_01v8_hvt", "m=1 w=1 l=0.18 sa=0.265", "sweep_w1_l0p18_m1")
    other = deck.Device("sky130_fd_sc_hdll", "sky130_fd_pr__pfet_01v8_hvt", "m=1 w=1.0 l=0.18 sa=0.27", "sweep_w1_l0p18_m1")
    assert deck.same_values(one, deck.Device(one.library, one.model, "m=1 w=1.0 l=0.18 sa=0.265", one.role))
    assert not deck.same_values(one, other) and not deck.same_values(other, one)
    lines = {"a": [("X0", "D", "G", "S", "B", one.model, {"m": "1", "w": "1", "l": "0.18", "sa": "0.265"})],
             "b": [("X0", "D", "G", "S", "B", other.model, {"m": "1", "w": "1.0", "l": "0.18", "sa": "0.27"})]}
    monkeypatch.setattr(netlist, "subcircuit", lambda library, cell: cell)
    monkeypatch.setattr(netlist, "devices", lambda cell: lines[cell])
    with pytest.raises(KitError, match="would share the sweep hdll_sweep_w1_l0p18_m1_pfet_01v8_hvt"):
        deck.sweep_devices("sky130_fd_sc_hdll", ["a", "b"])
