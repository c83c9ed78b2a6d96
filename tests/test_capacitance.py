import numpy as np
import pytest

from erleak.measure import capacitance
from erleak.sim import deck, netlist, runner
from erleak.errors import RejectedState


def row(pin, side, rise, fall):
    return {"pin": pin, "side": side, "rise_capacitance": rise, "fall_capacitance": fall}


def test_largest_over_side_states_in_both_orders():
    rows = [row("A", "x00", 1.4e-15, 1.5e-15), row("A", "x11", 2.1e-15, 2.0e-15), row("B", "0x0", 1.0e-15, 1.2e-15)]
    for ordered in (rows, rows[::-1]):
        found = capacitance.largest(ordered)
        assert found["A"] == {"rise_capacitance": 2.1e-15, "fall_capacitance": 2.0e-15, "capacitance": 2.1e-15}
        assert found["B"]["capacitance"] == 1.2e-15


@pytest.fixture
def nand():
    return deck.Bench(netlist.subcircuit("sky130_fd_sc_hd", "nand3_1"))


def test_each_ramp_on_its_own(nand):
    # 3.6 fC in on the rise and back on the fall is 2 fF, not 4 fF or 0 fF
    found = capacitance.evaluate(nand, "A", "x11", "tt", {"q_rise": 3.6e-15, "q_fall": -3.6e-15, "vdd": 1.8})
    assert found["rise_capacitance"] == pytest.approx(2e-15)
    assert found["fall_capacitance"] == pytest.approx(2e-15)


@pytest.mark.parametrize("raw", [{"q_rise": -3.6e-15, "q_fall": 3.6e-15, "vdd": 1.8},
                                 {"q_rise": 3.6e-15, "q_fall": 3.6e-15, "vdd": 1.8},
                                 {"q_rise": 3.6e-15, "vdd": 1.8}])
def test_swapped_or_missing_charge_is_rejected(nand, raw):
    with pytest.raises(RejectedState, match="nand3_1 state A side x11 at tt"):
        capacitance.evaluate(nand, "A", "x11", "tt", raw)


def test_side_states():
    einvp = netlist.subcircuit("sky130_fd_sc_hd", "einvp_1")
    assert capacitance.side_states(deck.Bench(einvp), "A") == ["x0", "x1"]
    held = deck.Bench(einvp, held=True)
    assert capacitance.measured_pins(held) == ("Z",)
    assert capacitance.side_states(held, "Z") == ["00x", "10x"]
    nand = deck.Bench(netlist.subcircuit("sky130_fd_sc_hd", "nand3_1"))
    assert capacitance.side_states(nand, "B") == ["0x0", "0x1", "1x0", "1x1"]


class RampSession:
    """Answers a capacitance transient with fifteen time points, one at the end of the rise."""

    def __init__(self, bench, pin):
        self.commands, self.source = [], f"{bench.source(pin)}#branch".lower()
        self.time = np.linspace(0.0, capacitance.STOP, 15)
        self.time[7] = capacitance.RISE_END

    def command(self, text):
        self.commands.append(text)
        return []

    def vector(self, name):
        if name == "time":
            return list(self.time)
        if name == self.source:
            return [-1e-6] * len(self.time)
        return None

    def clear(self):
        pass


def test_the_transient_steps_at_most_a_tenth_of_a_ramp(nand):
    session = RampSession(nand, "A")
    capacitance.measure(session, nand, "A", "x11", 1.8, "tt")
    (transient,) = [text for text in session.commands if text.startswith("tran ")]

    # Each ramp's current is integrated over the points inside it, so the largest step keeps ten there
    _, stop, start, largest = map(float, transient.split()[1:])
    assert (stop, start) == (capacitance.STOP, 0.0)
    assert largest <= capacitance.RAMP / 10 * (1 + 1e-9)


def test_the_cache_key_of_a_ramp_carries_every_ramp_time_and_the_step():
    assert capacitance.RAMPS.split() == ["ramps"] + [f"{value:g}" for value in (capacitance.START, capacitance.RAMP,
                                                                            capacitance.HOLD, capacitance.STEP)]


def test_pins_measured_in_every_class():
    fa = deck.Bench(netlist.subcircuit("sky130_fd_sc_hd", "fa_1"))
    assert capacitance.measured_pins(fa) == ("A", "B", "CIN")
    assert capacitance.side_states(fa, "CIN") == ["00x", "01x", "10x", "11x"]
    for library, cell in (("sky130_fd_sc_hd", "conb_1"), ("sg13g2_stdcell", "decap_8")):
        assert capacitance.measured_pins(deck.Bench(netlist.subcircuit(library, cell))) == ()
    kapwr = deck.Bench(netlist.subcircuit("sky130_fd_sc_hd", "lpflow_clkinvkapwr_2"))
    assert capacitance.measured_pins(kapwr) == ("A",) and capacitance.side_states(kapwr, "A") == ["x"]


@pytest.mark.parametrize("library, cell", [("sky130_fd_sc_hd", "ebufn_2"), ("sg13g2_stdcell", "einvn_4")])
def test_a_three_state_output_is_measured_with_te_b_high(library, cell):
    held = deck.Bench(netlist.subcircuit(library, cell), held=True)
    assert capacitance.measured_pins(held) == ("Z",)
    assert capacitance.side_states(held, "Z") == ["01x", "11x"]
