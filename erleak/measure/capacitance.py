"""Pin capacitance as charge over swing: each ramp of a transient integrated on its own."""

import itertools

import numpy as np

from . import states
from ..sim import deck
from ..sim.kind import Kind
from ..errors import RejectedState

# RAMP TIMING (s)
START, RAMP, HOLD = 0.1e-9, 0.1e-9, 0.5e-9
STEP = 10e-12
RISE_END = START + RAMP + HOLD
STOP = RISE_END + RAMP + HOLD


def side_states(bench, pin):
    """Every level of the other state pins; a three-state output is measured with its driver off."""
    pins = states.state_pins(bench)
    others = [other for other in pins if other != pin]
    found = []
    for bits in itertools.product("01", repeat=len(others)):
        levels = dict(zip(others, bits))
        enable = bench.sub.library.enables.get(bench.sub.cell)
        if bench.held and levels.get(enable[0]) == enable[1]:
            continue
        found.append("".join(levels.get(other, "x") for other in pins))
    return found


def measured_pins(bench):
    """The held bench measures only the three-state output, the plain bench its inputs, another view none."""
    if bench.sub.view != "kit":
        return ()
    return (bench.sub.output,) if bench.held else bench.sub.inputs


def _pwl(session, source, points):
    session.command(f"alter @{source}[pwl] = [ {' '.join(f'{value:g}' for value in points)} ]")


def measure(session, bench, pin, side, vdd, corner_name):
    """Charge delivered by the pin's source on the rising and on the falling ramp, in coulombs."""
    levels = states.levels(bench, side.replace("x", "0"), vdd)
    for port, value in levels.items():
        if port != pin:
            _pwl(session, bench.source(port), [0, value, 1, value])
    _pwl(session, bench.source(pin), [0, 0, START, 0, START + RAMP, vdd, RISE_END, vdd, RISE_END + RAMP, 0, STOP, 0])
    try:
        lines = session.command(f"tran {STEP:g} {STOP:g} 0 {STEP:g}")
        time = np.array(session.vector("time") or [])
        current = np.array(session.vector(f"{bench.source(pin)}#branch".lower()) or [])
        if len(time) < 10 or len(time) != len(current) or not np.all(np.isfinite(current)):
            raise RejectedState(bench.label, f"{pin} side {side}", corner_name,
                                "the transient gave no usable source current: " + " | ".join(lines[-3:]))
        if time[-1] < STOP * (1 - 1e-9):
            raise RejectedState(bench.label, f"{pin} side {side}", corner_name, f"the transient stopped at {time[-1]:.3g} s")
        delivered = -np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])

        # The end of the rise is a corner of the pin's waveform, so ngspice puts a time point on it.
        middle = int(np.argmin(np.abs(time - RISE_END)))
        if abs(time[middle] - RISE_END) > 1e-15:
            raise RejectedState(bench.label, f"{pin} side {side}", corner_name,
                                f"no time point at the end of the rise ({RISE_END:g} s)")
        return {"q_rise": float(delivered[middle]), "q_fall": float(delivered[-1] - delivered[middle]), "vdd": float(vdd)}
    finally:
        session.clear()
        for port in bench.driven:
            _pwl(session, bench.source(port), [0, 0, 1, 0])


def evaluate(bench, pin, side, corner_name, raw):
    """Rise and fall capacitance in farads; the rising ramp must take charge in and the falling one give it back."""
    def reject(reason):
        raise RejectedState(bench.label, f"{pin} side {side}", corner_name, reason)

    for name in ("q_rise", "q_fall", "vdd"):
        if name not in raw or not np.isfinite(raw[name]):
            reject(f"charge value {name} is missing")
    if raw["q_rise"] <= 0 or raw["q_fall"] >= 0:
        reject(f"the ramps moved charge the wrong way (rise {raw['q_rise']:.3g} C, fall {raw['q_fall']:.3g} C)")
    return {"library": bench.sub.library, "cell": bench.sub.cell, "pin": pin, "side": side,
            "rise_capacitance": raw["q_rise"] / raw["vdd"], "fall_capacitance": -raw["q_fall"] / raw["vdd"]}


def largest(rows):
    """Per pin, the largest rise, fall and overall capacitance over its side states."""
    found = {}
    for row in rows:
        pin = found.setdefault(row["pin"], {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
        pin["rise_capacitance"] = max(pin["rise_capacitance"], row["rise_capacitance"])
        pin["fall_capacitance"] = max(pin["fall_capacitance"], row["fall_capacitance"])
    for pin in found.values():
        pin["capacitance"] = max(pin["rise_capacitance"], pin["fall_capacitance"])
    return found


# THE KIND

RAMPS = f"ramps {START:g} {RAMP:g} {HOLD:g} {STEP:g}"     # in each job's cache key


class CapacitanceKind(Kind):
    """The rise and fall capacitance of every measured pin of a cell bench at every side state, one transient each."""
    name = "capacitance"
    weight = 20

    def benches(self, library, cells):
        return deck.benches(library, cells)

    def jobs(self, bench, corner):
        if not isinstance(bench, deck.Bench):
            return []
        return [((pin, side), f"{pin} {side} {RAMPS}") for pin in measured_pins(bench) for side in side_states(bench, pin)]

    def label(self, item):
        return f"capacitance {item[0]} side {item[1]}"

    def measure(self, session, bench, item, corner, options=None):
        raw = measure(session, bench, *item, corner.vdd, corner.name)
        evaluate(bench, *item, corner.name, raw)
        return raw, "transient"


KIND = CapacitanceKind()
