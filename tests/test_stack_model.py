import math
import re

import numpy as np
import pytest

from erleak.study import stack_model
from erleak.errors import ErleakError
from erleak.study.stack_model import Element, FitError, OutOfScope, Parameters, SolveError

WHERE = "sky130_fd_pr__nfet_01v8 at 125C"
VT = stack_model.thermal_voltage(125.0)
TRUE = Parameters(math.log(4e-11), 1.3, 0.08, 0.15)
UNIT = Parameters(math.log(1e-9), 1.0, 0.0, 0.0)
RAILS = {"top": 1.8, "bottom": 0.0}


def formula(parameters, vgs, vds, vsb):
    p = parameters
    return np.exp(p.log_i0) * np.exp((vgs - p.gamma * vsb + p.eta * vds) / (p.n * VT)) * (1 - np.exp(-vds / VT))


def sweep(vgs=np.linspace(-0.3, 0.0, 7), vds=np.linspace(3 * VT, 1.8, 6), vsb=np.linspace(0.0, 0.9, 4)):
    """The grid's Vgs, Vds and Vsb, flattened, and the model's channel current on it."""
    grid = [axis.ravel() for axis in np.meshgrid(vgs, vds, vsb, indexing="ij")]
    return (*grid, formula(TRUE, *grid))


def close(parameters, reference, rel):
    """Equal within rel, with I0 compared rather than its log."""
    return (abs(parameters.log_i0 - reference.log_i0) <= rel
            and all(abs(getattr(parameters, name) / getattr(reference, name) - 1) <= rel for name in ("n", "eta", "gamma")))


def zeros(like):
    return np.zeros_like(like)


# FIT

def test_synthetic_device_with_junction_current_fits_back():
    # The junction current is the same at every Vgs and a 10.5th of the channel at Vgs = -0.3 V, so
    # that row still passes the ten-times rule. Left in the channel it moves n, eta and I0 by over 1%.
    vgs, vds, vsb, channel = sweep()
    assert stack_model.current(TRUE, vgs, vds, vsb, VT) == pytest.approx(channel, rel=1e-12)
    junction = formula(TRUE, -0.3, vds, vsb) / 10.5

    found = stack_model.fit(vgs, vds, vsb, channel + junction, -junction, VT, WHERE)
    assert found.kept == found.points == len(vgs)
    assert close(found.parameters, TRUE, 0.01)
    assert found.rms < 1e-9

    lost = stack_model.fit(vgs, vds, vsb, channel + junction, zeros(junction), VT, WHERE)
    assert not close(lost.parameters, TRUE, 0.01)


def test_fit_does_not_depend_on_the_start():
    # noise keeps the residual above zero, so both starts must find the same minimum
    vgs, vds, vsb, channel = sweep()
    noisy = channel * np.exp(np.random.default_rng(7).normal(0.0, 0.05, len(channel)))
    low, high = (stack_model.fit(vgs, vds, vsb, noisy, zeros(noisy), VT, WHERE, start_n=start).parameters
                 for start in (1.05, 3.5))
    for name in ("log_i0", "n", "eta", "gamma"):
        assert getattr(low, name) == pytest.approx(getattr(high, name), rel=1e-6)


@pytest.mark.parametrize("factor, dropped", [(1 + 1e-9, 0), (1 - 1e-9, 28)])
def test_vds_floor_just_inside_and_just_past(factor, dropped):
    vgs, vds, vsb, channel = sweep(vds=[3 * VT * factor, 0.9, 1.8])
    found = stack_model.fit(vgs, vds, vsb, channel, zeros(channel), VT, WHERE)
    assert found.points - found.kept == dropped
    assert close(found.parameters, TRUE, 1e-6)


@pytest.mark.parametrize("ratio, dropped", [(10 * (1 + 1e-6), 0), (10 * (1 - 1e-6), 1)])
def test_ten_times_rule_just_inside_and_just_past(ratio, dropped):
    vgs, vds, vsb, channel = sweep()
    junction = zeros(channel)
    junction[0] = channel[0] / ratio
    found = stack_model.fit(vgs, vds, vsb, channel + junction, junction, VT, WHERE)
    assert found.points - found.kept == dropped


def test_zero_and_negative_channel_points_are_dropped():
    vgs, vds, vsb, channel = sweep()
    drain, bulk = channel.copy(), zeros(channel)
    drain[0] = 0.0
    bulk[1] = 2 * drain[1]
    found = stack_model.fit(vgs, vds, vsb, drain, bulk, VT, WHERE)
    assert found.points - found.kept == 2
    assert close(found.parameters, TRUE, 1e-6)


def test_nan_point_and_unequal_lengths_raise_naming_the_device():
    vgs, vds, vsb, channel = sweep()
    drain = channel.copy()
    drain[5] = np.nan
    with pytest.raises(FitError, match=f"^{re.escape(WHERE)}: i_drain holds 1 NaN"):
        stack_model.fit(vgs, vds, vsb, drain, zeros(drain), VT, WHERE)
    with pytest.raises(FitError, match=f"^{re.escape(WHERE)}: arrays of unequal length .*vds 167"):
        stack_model.fit(vgs, vds[:-1], vsb, channel, zeros(channel), VT, WHERE)
    assert issubclass(FitError, ErleakError)


def test_device_pinned_at_a_bound_raises_naming_the_parameter():
    vgs, vds, vsb, _ = sweep()
    steep = formula(Parameters(TRUE.log_i0, 0.9, TRUE.eta, TRUE.gamma), vgs, vds, vsb)
    with pytest.raises(FitError, match=f"^{re.escape(WHERE)}: n = 1 is at its bound"):
        stack_model.fit(vgs, vds, vsb, steep, zeros(steep), VT, WHERE)


@pytest.mark.parametrize("n, rejected", [(1 + 5e-6, True), (1 + 1.2e-5, False)])
def test_device_just_inside_and_just_outside_the_bound_margin(n, rejected):
    vgs, vds, vsb, _ = sweep()
    near = formula(Parameters(TRUE.log_i0, n, TRUE.eta, TRUE.gamma), vgs, vds, vsb)
    if rejected:
        with pytest.raises(FitError, match=f"^{re.escape(WHERE)}: n = 1.000005 is at its bound"):
            stack_model.fit(vgs, vds, vsb, near, zeros(near), VT, WHERE)
    else:
        found = stack_model.fit(vgs, vds, vsb, near, zeros(near), VT, WHERE)
        assert found.parameters.n == pytest.approx(n, abs=1e-9)


def test_largest_ratio_of_one_point_and_of_none():
    assert stack_model.largest_ratio(np.array([3e-12]), np.array([2e-12])) == pytest.approx(1.5)
    assert math.isnan(stack_model.largest_ratio(np.array([]), np.array([])))


@pytest.mark.parametrize("under", [9.0, 11.0])
def test_scope_counts_the_gate_voltages_that_survive(under):
    # The junction current is the largest channel current at Vgs = -0.3 V over 9 or the smallest over
    # 11: at 9 that row falls to the ten-times rule and two Vgs values are left, one short of the rule.
    vgs, vds, vsb, channel = sweep(vgs=[-0.3, -0.15, 0.0], vds=[1.0, 1.8], vsb=[0.0, 0.1])
    lowest = channel[vgs == -0.3]
    junction = np.full_like(channel, (lowest.max() if under == 9.0 else lowest.min()) / under)
    found = stack_model.fit(vgs, vds, vsb, channel + junction, junction, VT, WHERE)
    if under == 9.0:
        assert isinstance(found, OutOfScope)
        assert (found.where, found.points, found.kept) == (WHERE, 12, 8)
        assert found.channel_over_bulk == pytest.approx(channel.max() / junction[0], rel=1e-9)
    else:
        assert found.kept == 12
        assert close(found.parameters, TRUE, 1e-6)


# NETWORK

@pytest.mark.parametrize("polarity, level, inner", [("n", 0.0, VT * math.log(2)), ("p", 1.8, 1.8 - VT * math.log(2))])
def test_two_device_stack_settles_at_vt_ln_2(polarity, level, inner):
    # nfets: the bottom device carries I0 (1 - exp(-Vx/vT)) and the top one I0 exp(-Vx/vT), its own
    # Vds factor being 1 within exp(-52). Equal currents give exp(-Vx/vT) = 1/2, so Vx = vT ln 2 and
    # I = I0/2. In the mirrored voltages 1.8 - V the pfet stack is the same stack upside down.
    stack = [Element("upper", polarity, UNIT, level, level, ("top", "x")),
             Element("lower", polarity, UNIT, level, level, ("x", "bottom"))]
    voltages, currents = stack_model.solve(stack, RAILS, VT)
    assert voltages["x"] == pytest.approx(inner, abs=1e-9)
    assert currents["upper"] == pytest.approx(1e-9 / 2, rel=1e-6)
    assert currents["lower"] == pytest.approx(1e-9 / 2, rel=1e-6)


def test_parallel_paths_in_either_order_add():
    # b and d are written against the current, which then comes out negative
    chain = [Element("a", "n", TRUE, 0.0, 0.0, ("top", "x")),
             Element("b", "n", Parameters(math.log(3e-10), 1.4, 0.05, 0.2), 0.0, 0.0, ("y", "x")),
             Element("c", "n", Parameters(math.log(1e-11), 1.2, 0.1, 0.1), 0.0, 0.0, ("y", "bottom"))]
    single = Element("d", "n", TRUE, 0.0, 0.0, ("bottom", "top"), multiplier=2.0)
    alone, through = stack_model.solve(chain, RAILS, VT, tolerance=1e-12)
    across = -stack_model.element_current(single, 0.0, 1.8, VT)

    for elements in (chain + [single], [single] + chain[::-1]):
        voltages, currents = stack_model.solve(elements, RAILS, VT, tolerance=1e-12)
        assert voltages["x"] == pytest.approx(alone["x"], abs=1e-10)
        assert voltages["y"] == pytest.approx(alone["y"], abs=1e-10)
        assert currents["a"] == pytest.approx(-currents["b"], rel=1e-9)
        assert currents["a"] == pytest.approx(currents["c"], rel=1e-9)
        assert currents["a"] - currents["d"] == pytest.approx(through["a"] + across, rel=1e-9)


def test_dangling_end_takes_its_neighbour_voltage():
    stack = [Element("upper", "n", UNIT, 0.0, 0.0, ("top", "x")), Element("lower", "n", UNIT, 0.0, 0.0, ("x", "bottom")),
             Element("stub", "n", TRUE, 0.0, 0.0, ("open", "x"))]
    voltages, currents = stack_model.solve(stack, RAILS, VT)
    assert voltages["open"] == voltages["x"]
    assert currents["stub"] == 0.0


def test_device_current_reverses_with_its_ends_and_mirrors_for_a_pfet():
    # gate 0.2 V over a source at 0.1 V, Vds 0.6 V, Vsb 0.1 V; the pfet sits at 1.8 V - V, so its
    # current runs from b to a
    nfet = Element("mn", "n", TRUE, 0.2, 0.0, ("a", "b"), multiplier=2.0)
    forward = stack_model.element_current(nfet, 0.7, 0.1, VT)
    assert forward == pytest.approx(2 * formula(TRUE, 0.1, 0.6, 0.1), rel=1e-12)
    assert stack_model.element_current(nfet, 0.1, 0.7, VT) == -forward

    pfet = Element("mp", "p", TRUE, 1.6, 1.8, ("a", "b"), multiplier=2.0)
    assert stack_model.element_current(pfet, 1.1, 1.7, VT) == pytest.approx(-forward, rel=1e-12)


def test_depth_is_the_shortest_path():
    def element(name, a, b):
        return Element(name, "n", UNIT, 0.0, 0.0, (a, b))

    pair_and_single = [element("a", "top", "x"), element("b", "x", "bottom"), element("c", "bottom", "top")]
    triple = [element("a", "top", "x"), element("b", "y", "x"), element("c", "y", "bottom")]
    assert stack_model.depth(pair_and_single, {"top"}, {"bottom"}) == 1
    assert stack_model.depth(triple, {"top"}, {"bottom"}) == 3
    assert stack_model.depth(triple, {"top"}, {"output"}) is None


def test_search_that_never_runs_dry_stops_at_its_bound(monkeypatch):
    # A frontier that forgets the nodes already seen swings between top and x for ever
    stack = [Element("upper", "n", UNIT, 0.0, 0.0, ("top", "x")), Element("lower", "n", UNIT, 0.0, 0.0, ("x", "bottom"))]
    monkeypatch.setattr(stack_model, "_next_frontier",
                        lambda frontier, neighbours, seen: {other for node in frontier for other in neighbours[node]})
    with pytest.raises(SolveError, match="did not end within 4 steps over 3 nodes"):
        stack_model.depth(stack, {"top"}, {"output"})


def test_too_few_sweeps_raise():
    stack = [Element("upper", "n", UNIT, 0.0, 0.0, ("top", "x")), Element("lower", "n", UNIT, 0.0, 0.0, ("x", "bottom"))]
    with pytest.raises(SolveError, match="limit of 1 sweeps: x still moved"):
        stack_model.solve(stack, RAILS, VT, sweeps=1)


# GATE CURRENT

def gate_part(vgs, vds, vsb):
    """A gate current that grows as the gate falls below the source, a 12th of the smallest channel current of
    its Vds and Vsb at Vgs = -0.3 V."""
    return formula(TRUE, -0.3, vds, vsb) / 12 * np.exp(-vgs / 0.3 - 1)


def test_synthetic_device_with_gate_current_fits_back():
    # Gate and junction current together stay under a tenth of the channel at every point, so every
    # point is kept. Left in the channel the gate current moves I0 by over 1%.
    vgs, vds, vsb, channel = sweep()
    gate = gate_part(vgs, vds, vsb)
    junction = formula(TRUE, -0.3, vds, vsb) / 100

    found = stack_model.fit(vgs, vds, vsb, channel + gate + junction, junction, VT, WHERE, i_gate=-gate)
    assert found.kept == found.points == len(vgs)
    assert close(found.parameters, TRUE, 0.01)
    assert found.vds_kept == pytest.approx(1.8)

    lost = stack_model.fit(vgs, vds, vsb, channel + gate + junction, junction, VT, WHERE)
    assert not close(lost.parameters, TRUE, 0.01)


@pytest.mark.parametrize("ratio, dropped", [(10 * (1 + 1e-6), 0), (10 * (1 - 1e-6), 1)])
def test_ten_times_rule_counts_gate_and_bulk_together(ratio, dropped):
    # Neither current alone reaches a tenth of the channel, and their sum does
    vgs, vds, vsb, channel = sweep()
    gate, junction = zeros(channel), zeros(channel)
    gate[0], junction[0] = 0.6 * channel[0] / ratio, 0.4 * channel[0] / ratio
    found = stack_model.fit(vgs, vds, vsb, channel + gate + junction, junction, VT, WHERE, i_gate=gate)
    assert found.points - found.kept == dropped


@pytest.mark.parametrize("limit", ["gate", "bulk"])
def test_device_out_of_scope_names_the_current_that_limits_it(limit):
    # The extra current exceeds the channel at Vgs = -0.3 and -0.15 V, so one Vgs value at most survives
    vgs, vds, vsb, channel = sweep(vgs=[-0.3, -0.15, 0.0], vds=[1.0, 1.8], vsb=[0.0, 0.1])
    extra = np.full_like(channel, channel[vgs == -0.15].max() * 1.1)
    small = extra / 100
    gate, junction = (extra, small) if limit == "gate" else (small, extra)
    found = stack_model.fit(vgs, vds, vsb, channel + gate + junction, junction, VT, WHERE, i_gate=gate)
    assert isinstance(found, OutOfScope) and found.limit == limit
    assert found.channel_over_bulk == pytest.approx(channel.max() / (extra[0] + small[0]), rel=1e-9)
