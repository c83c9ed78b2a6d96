import math

import pytest

from erleak.sim import deck, netlist, runner
from erleak.measure import floor, states
from erleak.errors import RejectedState
from erleak.measure import tables
from erleak import kit

HD = "sky130_fd_sc_hd"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
VDD = 1.8


def bench_of(cell):
    return deck.Bench(netlist.subcircuit(HD, cell))


def raw_at(bench, voltages, inner=()):
    """Node voltages of a bench: every port at 0 V unless given, and the named inner nodes."""
    raw = {bench.node(port).lower(): voltages.get(port, 0.0) for port in bench.sub.ports}
    raw |= {f"x{bench.uid}.{node}".lower(): value for node, value in inner}
    return raw


@pytest.mark.parametrize("power, limited", [(2.99e-13, True), (3.01e-13, False)])
def test_flag_just_inside_and_just_past_three_floors(power, limited):
    assert floor.limited(power, 1e-13) is limited


def test_no_floor_is_no_flag():
    assert floor.limited(1e-20, 0.0) is False


@pytest.mark.parametrize("output, model, current", [(VDD, NFET, 1e-14), (0.0, PFET, 2e-14)])
def test_inv_8_floor_by_hand(output, model, current):
    # Eight nfets have a terminal at Y; with Y high their junctions are reverse biased by VDD, with Y
    # low the eight pfets' are. Unequal floors per model catch a swapped device type.
    bench = bench_of("inv_8")
    assert sum(1 for device in netlist.devices(bench.sub) if device[5] == model and "Y" in (device[1], device[3])) == 8
    raw = raw_at(bench, {"Y": output, "A": VDD - output, "VPWR": VDD, "VPB": VDD})
    floors = floor.Floors(25.0, {NFET: 1e-14, PFET: 2e-14})
    assert floor.state_floor(bench, raw, floors, VDD) == pytest.approx(8 * current * VDD, rel=1e-9)


def test_junction_at_a_small_bias_counts_by_its_diode_factor():
    # a_193_47# of nand3_1 joins two nfet junctions; at vT ln 2 each carries half its floor
    bench = bench_of("nand3_1")
    floors = floor.Floors(25.0, {NFET: 1e-14, PFET: 2e-14})
    bias = floors.thermal_voltage() * math.log(2)
    raw = raw_at(bench, {}, [("a_193_47#", bias), ("a_109_47#", 0.0)])
    assert floor.state_floor(bench, raw, floors, VDD) == pytest.approx(2 * 0.5 * 1e-14 * VDD, rel=1e-9)


def test_missing_inner_node_or_model_rejects_the_state():
    bench = bench_of("nand3_1")
    currents = {f"{bench.source(port)}#branch".lower(): 0.0 for port in bench.driven}
    raw = raw_at(bench, {"Y": VDD, "VPWR": VDD, "VPB": VDD}) | currents
    with pytest.raises(RejectedState, match=r"nand3_1 state 000 at tt: no xhd_nand3_1.a_\d+_47# for the junction floor"):
        states.evaluate(bench, "000", "tt", raw, floors=floor.Floors(25.0, {NFET: 1e-14, PFET: 1e-14}))
    raw |= {f"x{bench.uid}.a_193_47#": 0.05, f"x{bench.uid}.a_109_47#": 0.01}
    with pytest.raises(RejectedState, match=f"no {PFET} for the junction floor"):
        states.evaluate(bench, "000", "tt", raw, floors=floor.Floors(25.0, {NFET: 1e-14}))


def test_floor_device_reads_half_its_bulk_current():
    device = deck.floor_devices(HD, ["nand3_1"])[0]
    found = floor.evaluate(device, "tt", {f"{device.source('B')}#branch".lower(): 2.4e-14})
    assert found["junction_current"] == pytest.approx(1.2e-14)
    for raw, message in [({}, "missing"), ({f"{device.source('B')}#branch".lower(): math.nan}, "nan"),
                         ({f"{device.source('B')}#branch".lower(): 0.0}, "carry no current")]:
        with pytest.raises(RejectedState, match=message):
            floor.evaluate(device, "tt", raw)


def test_drawn_device_has_the_diffusion_of_the_cdl():
    devices = {(device.kind, device.drawn): device for device in deck.floor_devices(HD, ["nand3_1"])}
    assert "ad=" not in devices[("nfet_01v8", False)].text()
    assert "w=1 l=0.15 ad=0.265 as=0.265 pd=1.53 ps=1.53" in devices[("nfet_01v8", True)].text()


@pytest.fixture(scope="module")
def cold(tmp_path_factory):
    build = tmp_path_factory.mktemp("cold")
    assert runner.characterize([HD], ["inv_8"], [kit.corner("ss_n40C_1v44")], build, kinds=tables.KINDS) == {}
    return tables.results(HD, ["inv_8"], kit.corner("ss_n40C_1v44"), build), tables.floors(HD, ["inv_8"], kit.corner("ss_n40C_1v44"), build)


@pytest.mark.slow
def test_flagged_inv_8_state_against_a_hand_calculation(cold):
    table, floors = cold
    zero = floors[~floors.drawn].set_index("model").junction_current

    # BSIM4's fixed saturation current of a junction with no area is 1e-14 A
    assert zero[NFET] == pytest.approx(1e-14, rel=0.01)
    assert floors[floors.drawn].set_index("model").junction_current[NFET] < 1e-3 * zero[NFET]

    # A = 0 at 1.44 V: eight nfet junctions at Y, each at the floor
    row = table[(table.bench == "hd_inv_8") & (table.state == "0")].iloc[0]
    hand = 8 * zero[NFET] * 1.44
    assert row.floor_limited
    assert row.p_floor == pytest.approx(hand, rel=1e-6)
    assert row.p_total == pytest.approx(hand, rel=0.02)


def test_two_terminal_devices_carry_no_zero_area_floor():
    # conb_1's two resistors have no junction, so its state has no floor and is never flagged
    bench = bench_of("conb_1")
    raw = raw_at(bench, {"HI": VDD, "VPWR": VDD, "VPB": VDD})
    floors = floor.Floors(25.0, {NFET: 1e-14, PFET: 2e-14})
    assert floor.junctions(bench, raw) == [] and floor.state_floor(bench, raw, floors, VDD) == 0.0


def test_kapwr_devices_count_their_junctions_against_kapwr():
    # With A low, Y is at KAPWR: the two nfets' junctions at Y are reverse biased, the pfets' sit at zero bias
    bench = bench_of("lpflow_clkinvkapwr_2")
    raw = raw_at(bench, {"Y": VDD, "KAPWR": VDD, "VPWR": VDD, "VPB": VDD})
    floors = floor.Floors(25.0, {NFET: 1e-14, PFET: 2e-14})
    assert floor.state_floor(bench, raw, floors, VDD) == pytest.approx(2 * 1e-14 * VDD, rel=1e-9)
