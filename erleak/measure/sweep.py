"""Single-device sweeps of gate, drain and body bias for the stack model, on a grid fixed by count."""

import math

import numpy as np

from ..errors import RejectedState
from .. import kit
from ..sim import deck
from ..sim.kind import Kind
from ..kit import thermal_voltage

VGS_POINTS, VDS_POINTS, VSB_POINTS = 7, 6, 4
VGS_LOW = -0.3      # V; the upper devices of an off stack sit at Vgs = -Vx
VDS_LOW = 3.03      # thermal voltages; just above the fit's 3 vT floor, so that rounding cannot drop the first column

GRID = (f"sweep vgs {VGS_LOW:g}..0 x{VGS_POINTS}, vds {VDS_LOW:g}vT..vdd geometric x{VDS_POINTS}, "
        f"vsb 0..vdd/2 x{VSB_POINTS}, vds+vsb <= vdd")


def grid(vdd, temp):
    """(vgs, vds, vsb) of every point, in the nfet sense; a stack never puts a drain above the rail."""
    vgs = np.linspace(VGS_LOW, 0.0, VGS_POINTS)
    vds = np.geomspace(VDS_LOW * thermal_voltage(temp), vdd, VDS_POINTS)
    vsb = np.linspace(0.0, vdd / 2, VSB_POINTS)
    return [(float(gate), float(drain), float(body)) for body in vsb for drain in vds for gate in vgs
            if drain + body <= vdd * (1 + 1e-9)]


def levels(device, point, vdd):
    """Terminal voltages of a point; a pfet sees the same point mirrored about its bulk at VDD."""
    vgs, vds, vsb = point
    nfet = {"B": 0.0, "S": vsb, "G": vsb + vgs, "D": vsb + vds}
    if device.polarity == "n":
        return nfet
    return {port: vdd - value for port, value in nfet.items()}


def currents(device):
    """(port, prefix of the raw name, column) of every current that a sweep stores."""
    found = [("D", "d", "i_drain"), ("B", "b", "i_bulk")]
    if device.gate_current:
        found.append(("G", "g", "i_gate"))
    return found


def measure(session, device, vdd, temp, corner_name):
    """Drain and bulk source currents at every grid point, as d<i> and b<i>, and the gate's as g<i> where the
    kit models gate current."""
    raw = {}
    try:
        for index, point in enumerate(grid(vdd, temp)):
            for port, value in levels(device, point, vdd).items():
                session.command(f"alter {device.source(port)} = {value:.9g}")
            lines, convergence = session.op()
            if convergence in ("fallback", "failed"):
                raise RejectedState(device.label, f"sweep point {index} {point}", corner_name,
                                    "no operating point: " + " | ".join(lines[-3:]))
            for port, prefix, _ in currents(device):
                found = session.vector(f"{device.source(port)}#branch".lower())
                raw[f"{prefix}{index}"] = found[0] if found else math.nan
            session.clear()
    finally:
        session.clear()
        for port in device.driven:
            session.command(f"alter {device.source(port)} = 0")
    return raw


def evaluate(device, vdd, temp, corner_name, raw):
    """Arrays vgs, vds, vsb, i_drain, i_bulk and i_gate (magnitudes, A) of a stored sweep; a missing or NaN
    point is an error. i_gate is zero where the kit models no gate current."""
    points = grid(vdd, temp)
    stored = currents(device)
    columns = {column: [] for _, _, column in stored}
    for index, point in enumerate(points):
        for _, prefix, column in stored:
            value = raw.get(f"{prefix}{index}")
            if not isinstance(value, float) or not math.isfinite(value):
                raise RejectedState(device.label, f"sweep point {index} {point}", corner_name,
                                    f"{column} is {'missing' if value is None else value}")
            columns[column].append(abs(value))
    if len(raw) != len(stored) * len(points):
        raise RejectedState(device.label, "sweep", corner_name,
                            f"{len(raw)} stored values for {len(points)} points of {len(stored)} currents")
    vgs, vds, vsb = (np.array(values) for values in zip(*points))
    found = {"vgs": vgs, "vds": vds, "vsb": vsb, **{name: np.array(values) for name, values in columns.items()}}
    found.setdefault("i_gate", np.zeros(len(points)))
    return found


# THE KIND

class SweepKind(Kind):
    """The stack model's sweep of each distinct device of the cells, one op per grid point."""
    name = "sweep"
    devices = True

    def benches(self, library, cells):
        return deck.sweep_devices(kit.library(library), cells)

    def jobs(self, bench, corner):
        return [("sweep", GRID)] if isinstance(bench, deck.Device) and bench.role.startswith("sweep") else []

    def label(self, item):
        return "sweep"

    def cost(self, corner):
        return len(grid(corner.vdd, corner.temp))

    def measure(self, session, bench, item, corner, options=None):
        raw = measure(session, bench, corner.vdd, corner.temp, corner.name)
        evaluate(bench, corner.vdd, corner.temp, corner.name, raw)
        return raw, "sweep"


KIND = SweepKind()
