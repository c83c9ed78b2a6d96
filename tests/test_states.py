import math

import pytest

from erleak.sim import deck, netlist, runner
from erleak.measure import states
from erleak.sim.session import Session
from erleak.errors import RejectedState
from erleak.measure import tables
from erleak.sim import cache
from erleak import kit

VDD = 1.8
HD = "sky130_fd_sc_hd"


@pytest.fixture
def bench():
    return deck.Bench(netlist.subcircuit("sky130_fd_sc_hd", "nand3_1"))


def raw_of(bench, state, currents):
    """Raw vectors of a state with the given source currents (A); unnamed sources carry none."""
    raw = {}
    for port, level in states.levels(bench, state, VDD).items():
        raw[f"{bench.source(port)}#branch".lower()] = currents.get(port, 0.0)
        raw[bench.node(port).lower()] = level
    raw[bench.node("Y").lower()] = VDD
    return raw


def balanced(vpwr, vpb=0.0, inputs=None):
    """VPWR and VPB deliver, VGND returns the sum."""
    currents = {"VPWR": -vpwr, "VPB": -vpb, **(inputs or {})}
    currents["VGND"] = -sum(currents.values())
    return currents


def test_power_of_every_source(bench):
    row = states.evaluate(bench, "000", "tt", raw_of(bench, "000", balanced(3.1e-14, 2e-17)))
    assert row["p_vpwr"] == pytest.approx(VDD * 3.1e-14)
    assert row["p_vpb"] == pytest.approx(VDD * 2e-17)
    assert row["p_total"] == pytest.approx(VDD * (3.1e-14 + 2e-17))
    assert row["when"] == "!A&!B&!C"


def test_input_power_counts_for_a_high_input(bench):
    row = states.evaluate(bench, "100", "tt", raw_of(bench, "100", balanced(1e-13, inputs={"A": -5e-16})))
    assert row["p_inputs"] == pytest.approx(VDD * 5e-16)
    assert row["p_total"] == pytest.approx(VDD * (1e-13 + 5e-16))


# A, B, C, Y, VGND, VNB, VPB, VPWR and the inner nodes a_109_47# and a_193_47#
NAND3_NODES = 10


def test_kcl_floor_counts_every_net_of_the_cell(bench):
    assert len({node for device in netlist.devices(bench.sub) for node in device[1:5]}) == NAND3_NODES


@pytest.mark.parametrize("options, abstol", [(None, 1e-15), ({"abstol": 1e-14}, 1e-14)])
def test_kcl_just_inside_and_just_past(bench, options, abstol):
    largest = 1e-12
    limit = 1e-3 * largest + abstol * NAND3_NODES
    inside = balanced(largest)
    inside["VNB"] = -0.99 * limit
    states.evaluate(bench, "000", "tt", raw_of(bench, "000", inside), options=options)
    past = balanced(largest)
    past["VNB"] = -1.01 * limit
    with pytest.raises(RejectedState, match="nand3_1 state 000 at tt: source currents sum .* each of its 10 nodes"):
        states.evaluate(bench, "000", "tt", raw_of(bench, "000", past), options=options)


def test_kcl_floor_without_abstol_is_ngspice_default(bench):
    currents = balanced(1e-9)
    currents["VNB"] = -9e-12
    states.evaluate(bench, "000", "tt", raw_of(bench, "000", currents), options={"abstol": None})
    with pytest.raises(RejectedState, match="sum"):
        states.evaluate(bench, "000", "tt", raw_of(bench, "000", currents))


def test_kcl_limit_follows_the_largest_current_in_both_orders(bench):
    # 2.5e-14 of imbalance is inside 1e-3 of 2 nA but past 1e-3 of 1.1 pA plus 10 nodes of 1e-15
    for vpwr, vpb, passes in ((2e-9, 1e-12, True), (1e-12, 2e-9, True), (1e-12, 1e-13, False), (1e-13, 1e-12, False)):
        currents = balanced(vpwr, vpb)
        currents["VNB"] = -2.5e-14
        if passes:
            states.evaluate(bench, "000", "tt", raw_of(bench, "000", currents))
        else:
            with pytest.raises(RejectedState, match="sum"):
                states.evaluate(bench, "000", "tt", raw_of(bench, "000", currents))


@pytest.mark.slow
def test_o311ai_4_states_pass_kcl_at_tt(tmp_path):
    # At the fixed floor of 1e-15 A, 24 of its 32 states were rejected with sums of 1.4 to 2.2 fA; its
    # 14 nodes give a floor of 1.4e-14 A
    assert runner.characterize([HD], ["o311ai_4"], [kit.corner("tt_025C_1v80")], tmp_path, kinds=(states.KIND,)) == {}
    table = tables.results(HD, ["o311ai_4"], kit.corner("tt_025C_1v80"), tmp_path, flag_floor=False)
    assert (table.bench == "hd_o311ai_4").sum() == 32
    sums = [abs(sum(found["raw"][f"{bench.source(port)}#branch".lower()] for port in bench.driven))
            for bench, _, found in cache.cached(states.KIND, HD, ["o311ai_4"], kit.corner("tt_025C_1v80"), tmp_path, None)
            if bench.uid == "hd_o311ai_4"]
    print(f"o311ai_4 at tt_025C_1v80: {sum(value > 1e-15 for value in sums)} of 32 states sum past 1e-15 A, "
          f"the largest to {max(sums):.3g} A")
    assert max(sums) < 14e-15


def test_input_current_just_inside_and_just_past(bench):
    states.evaluate(bench, "010", "tt", raw_of(bench, "010", balanced(1e-12, inputs={"B": -0.99e-15})))
    with pytest.raises(RejectedState, match="input B carries"):
        states.evaluate(bench, "010", "tt", raw_of(bench, "010", balanced(1e-12, inputs={"B": -1.01e-15})))


def test_negative_power_just_inside_and_just_past(bench):
    states.evaluate(bench, "000", "tt", raw_of(bench, "000", balanced(-0.99e-17)))
    with pytest.raises(RejectedState, match="negative"):
        states.evaluate(bench, "000", "tt", raw_of(bench, "000", balanced(-1.01e-17)))


def test_missing_vector_and_nan_are_rejected(bench):
    raw = raw_of(bench, "000", balanced(1e-13))
    del raw[f"{bench.source('VPB')}#branch".lower()]
    with pytest.raises(RejectedState, match="missing"):
        states.evaluate(bench, "000", "tt", raw)
    raw = raw_of(bench, "000", balanced(1e-13))
    raw[bench.node("Y").lower()] = math.nan
    with pytest.raises(RejectedState, match="nan"):
        states.evaluate(bench, "000", "tt", raw)


class FallbackSession:
    commands = []

    def command(self, text):
        self.commands.append(text)

    def op(self):
        return ["Note: Transient op started", "Note: Transient op finished successfully"], "fallback"

    def vectors(self):
        raise AssertionError("a rejected state must not be read")

    def clear(self):
        pass


def test_fallback_is_rejected_and_the_cell_released(bench):
    session = FallbackSession()
    with pytest.raises(RejectedState, match=r"sky130_fd_sc_hd__nand3_1 state 000 at tt_025C_1v80: .*transient"):
        states.measure(session, bench, "000", VDD, "tt_025C_1v80")
    assert session.commands[-len(bench.driven):] == [f"alter {bench.source(port)} = 0" for port in bench.driven]


class FailedOpSession:
    """Prints the output of an operating point that failed, and reads it with Session.op."""
    failure = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
               "Note: Starting source stepping", "Warning: source stepping failed", "op simulation(s) aborted"]
    op = Session.op

    def __init__(self):
        self.output, self.commands = [], []

    def command(self, text):
        self.commands.append(text)
        said = self.failure if text == "op" else []
        self.output += said
        return said

    def vectors(self, keep=None):
        raise AssertionError("a rejected state must not be read")

    def clear(self):
        pass


def test_failed_op_is_rejected_with_the_last_three_lines_of_its_output(bench):
    session = FailedOpSession()
    with pytest.raises(RejectedState) as caught:
        states.measure(session, bench, "000", VDD, "tt_025C_1v80")
    assert caught.value.reason == ("no operating point: Note: Starting source stepping | "
                                   "Warning: source stepping failed | op simulation(s) aborted")
    assert session.commands[-len(bench.driven):] == [f"alter {bench.source(port)} = 0" for port in bench.driven]


def test_states_and_classes():
    einvp = deck.Bench(netlist.subcircuit("sky130_fd_sc_hd", "einvp_1"))
    held = deck.Bench(einvp.sub, held=True)
    assert states.states(einvp) == ["00", "01", "10", "11"]
    assert [states.klass(einvp, state) for state in states.states(einvp)] == ["float", "logic", "float", "logic"]
    assert states.states(held) == ["000", "001", "100", "101"]
    assert states.klass(held, "001") == "held"


def test_bench_owns_only_its_own_vectors():
    einvp = deck.Bench(netlist.subcircuit("sky130_fd_sc_hd", "einvp_1"))
    held = deck.Bench(einvp.sub, held=True)
    assert einvp.owns("hd_einvp_1_z") and einvp.owns("vhd_einvp_1_te#branch") and einvp.owns("xhd_einvp_1.a_27_47#")
    assert not einvp.owns("hd_einvp_1_held_z") and not einvp.owns("vhd_einvp_1_held_z#branch")
    assert held.owns("hd_einvp_1_held_z") and not held.owns("hd_einvp_1_z")


# EVERY CLASS OF CELL

def bench_of(library, cell):
    return deck.Bench(netlist.subcircuit(library, cell))


def class_raw(bench, state, vdd, currents, outputs):
    """Raw vectors of any bench: each source at its level with the given current, each output at its voltage."""
    raw = {}
    for port, level in states.levels(bench, state, vdd).items():
        raw[f"{bench.source(port)}#branch".lower()] = currents.get(port, 0.0)
        raw[bench.node(port).lower()] = level
    raw |= {bench.node(pin).lower(): value for pin, value in outputs.items()}
    return raw


@pytest.mark.parametrize("library, cell", [(HD, "conb_1"), (HD, "decap_8"), (HD, "lpflow_decapkapwr_3"),
                                           ("sg13g2_stdcell", "tiehi"), ("sg13g2_stdcell", "decap_8")])
def test_a_cell_without_inputs_has_one_state_without_a_when(library, cell):
    bench = bench_of(library, cell)
    assert states.states(bench) == [""]
    assert states.klass(bench, "") == "logic" and states.when(bench.sub.inputs, "") == ""


def test_fa_1_has_eight_states_and_every_output_in_its_row():
    bench = bench_of(HD, "fa_1")
    assert states.states(bench) == [format(index, "03b") for index in range(8)]
    assert bench.driven == ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR")
    row = states.evaluate(bench, "011", "tt", class_raw(bench, "011", VDD, balanced(1e-11), {"COUT": VDD, "SUM": 2e-9}))
    assert (row["when"], row["v_out"], row["v_outputs"]) == ("!A&B&CIN", VDD, "COUT=1.8;SUM=2e-09")
    assert states.output_voltages(row["v_outputs"]) == {"COUT": 1.8, "SUM": 2e-9}


def test_a_tie_reads_both_outputs_and_a_decap_none():
    conb = bench_of(HD, "conb_1")
    row = states.evaluate(conb, "", "tt", class_raw(conb, "", VDD, {}, {"HI": VDD, "LO": 0.0}))
    assert (row["state"], row["when"], row["v_outputs"], row["p_total"]) == ("", "", "HI=1.8;LO=0", 0.0)
    decap = bench_of("sg13g2_stdcell", "decap_8")
    row = states.evaluate(decap, "", "typ", class_raw(decap, "", 1.2, {"VDD": -6.7e-10, "VSS": 6.7e-10}, {}))
    assert row["p_total"] == pytest.approx(1.2 * 6.7e-10) and math.isnan(row["v_out"]) and row["v_outputs"] == ""


def test_kapwr_sits_at_vdd_and_its_power_is_the_primary_supply_s():
    bench = bench_of(HD, "lpflow_clkinvkapwr_2")
    assert states.states(bench) == ["0", "1"]
    assert states.levels(bench, "0", VDD) == {"A": 0.0, "KAPWR": VDD, "VGND": 0.0, "VNB": 0.0, "VPB": VDD, "VPWR": VDD}
    currents = {"KAPWR": -1e-13, "VPWR": -2e-15, "VPB": -3e-17}
    currents["VGND"] = -sum(currents.values())
    row = states.evaluate(bench, "0", "tt", class_raw(bench, "0", VDD, currents, {"Y": VDD}))
    assert row["p_vpwr"] == pytest.approx(VDD * (1e-13 + 2e-15))
    assert row["p_total"] == pytest.approx(VDD * (1e-13 + 2e-15 + 3e-17)) and row["p_inputs"] == 0.0


@pytest.mark.parametrize("text", ["COUT=1.8;SUM", "COUT=1.8;COUT=0", "=1.8", "COUT=high"])
def test_garbled_output_voltages_fail(text):
    with pytest.raises(ValueError):
        states.output_voltages(text)


def test_a_missing_output_voltage_is_rejected():
    bench = bench_of(HD, "fa_1")
    raw = class_raw(bench, "000", VDD, balanced(1e-11), {"COUT": 0.0})
    with pytest.raises(RejectedState, match="vector hd_fa_1_sum is missing"):
        states.evaluate(bench, "000", "tt", raw)


def test_three_state_float_states_come_from_the_enable_of_each_kit():
    for library, cell, floating in ((HD, "ebufn_2", ["01", "11"]), ("sg13g2_stdcell", "einvn_4", ["01", "11"]),
                                    (HD, "einvp_1", ["00", "10"])):
        bench = bench_of(library, cell)
        assert [state for state in states.states(bench) if states.klass(bench, state) == "float"] == floating


def test_a_rejected_state_of_a_cell_without_inputs_names_it():
    decap = bench_of(HD, "decap_8")
    raw = class_raw(decap, "", VDD, {"VPB": 2e-17, "VGND": -2e-17}, {})
    with pytest.raises(RejectedState, match=r'^sky130_fd_sc_hd__decap_8 state "" at tt: leakage power is negative '
                                            r"\(-3.6e-17 W\); every source current is below abstol \(2e-17 A\)"):
        states.evaluate(decap, "", "tt", raw)


@pytest.mark.parametrize("current, resolved", [(0.99e-15, False), (1.01e-15, True)])
def test_a_negative_state_says_whether_its_currents_are_below_abstol(bench, current, resolved):
    currents = {"VPWR": current}
    currents["VGND"] = -current
    with pytest.raises(RejectedState, match="negative") as raised:
        states.evaluate(bench, "000", "tt", raw_of(bench, "000", currents))
    assert ("below abstol" in str(raised.value)) is not resolved
