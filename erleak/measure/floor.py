"""The junction floor of the kit's netlists, and the states that read it rather than the devices."""

import dataclasses
import math

from ..sim import deck, netlist
from ..sim.kind import Kind
from .. import kit
from ..errors import RejectedState

# The kit's netlists carry no junction areas, and with zero area BSIM4 gives every junction a fixed
# saturation current of about 1e-14 A (some 1e-18 A with the drawn diffusion). A state within
# FLOOR_RATIO times the floor of its reverse-biased junctions measures that floor, not its devices.
FLOOR_RATIO = 3.0


@dataclasses.dataclass(frozen=True)
class Floors:
    """Per-junction floor current (A) of each transistor model, at one corner's temperature."""
    temp: float
    current: dict       # model name: A per junction, zero junction area

    def thermal_voltage(self):
        return kit.thermal_voltage(self.temp)


def measure(session, device, vdd, corner_name):
    """The raw currents and voltages of the device with both junctions reverse biased."""
    for port, value in device.levels(vdd).items():
        session.command(f"alter {device.source(port)} = {value:g}")
    try:
        lines, convergence = session.op()
        if convergence in ("fallback", "failed"):
            raise RejectedState(device.label, "floor", corner_name, "no operating point: " + " | ".join(lines[-3:]))
        raw = session.vectors(device.owns)
    finally:
        session.clear()
        for port in device.driven:
            session.command(f"alter {device.source(port)} = 0")
    return raw, convergence


def evaluate(device, corner_name, raw):
    """The current of one junction in A: half the bulk current, since drain and source are biased alike."""
    name = f"{device.source('B')}#branch".lower()
    value = raw.get(name)
    if value is None or not math.isfinite(value):
        raise RejectedState(device.label, "floor", corner_name, f"vector {name} is {'missing' if value is None else value}")
    if value == 0:
        raise RejectedState(device.label, "floor", corner_name, "the reverse-biased junctions carry no current")
    return {"library": device.library, "model": device.model, "drawn": device.drawn, "values": device.values,
            "junction_current": abs(value) / 2}


def junctions(bench, raw):
    """(model, multiplier, reverse bias in V) of every drain and source junction of a bench's devices."""
    def voltage(node):
        port = node if node in bench.sub.ports else None
        name = bench.node(port) if port else f"x{bench.uid}.{node}"
        value = raw.get(name.lower())
        if value is None:
            raise KeyError(name.lower())
        return value

    found = []
    for _, drain, _, source, bulk, model, values in netlist.devices(bench.sub):
        multiplier = netlist.number(values.get("m", "1")) * netlist.number(values.get("mult", "1"))
        sense = 1.0 if deck.polarity(model) == "n" else -1.0
        for node in (drain, source):
            found.append((model, multiplier, sense * (voltage(node) - voltage(bulk))))
    return found


def state_floor(bench, raw, floors, vdd):
    """The power that the state's reverse-biased zero-area junctions carry by themselves, in W.

    Each junction adds its model's floor times its multiplier, weighted by 1 - exp(-V/vT) for a
    reverse bias V, as an ideal diode saturates; a forward or zero bias adds nothing.
    """
    total = 0.0
    for model, multiplier, bias in junctions(bench, raw):
        if model not in floors.current:
            raise KeyError(model)
        if bias > 0:
            total += floors.current[model] * multiplier * -math.expm1(-bias / floors.thermal_voltage())
    return total * vdd


def limited(power, floor_power):
    return floor_power > 0 and power <= FLOOR_RATIO * floor_power


# THE KIND

class FloorKind(Kind):
    """The junction floor: each zero-area junction device of the cells beside its drawn twin, one op each."""
    name = "floor"
    devices = True

    def benches(self, library, cells):
        library = kit.library(library)
        return deck.floor_devices(library, cells) if library.floor else []

    def jobs(self, bench, corner):
        return [("floor", "floor")] if isinstance(bench, deck.Device) and bench.role.startswith("floor") else []

    def label(self, item):
        return "floor"

    def measure(self, session, bench, item, corner, options=None):
        raw, convergence = measure(session, bench, corner.vdd, corner.name)
        evaluate(bench, corner.name, raw)
        return raw, convergence


KIND = FloorKind()
