"""Single-device sweeps of gate, drain and body bias for the stack model, on a grid fixed by count."""

import math

import numpy as np

from .errors import RejectedState
from .kit import thermal_voltage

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
    if device.kind.startswith("nfet"):
        return nfet
    return {port: vdd - value for port, value in nfet.items()}


def measure(session, device, vdd, temp, corner_name):
    """Drain and bulk source currents at every grid point, as d<i> and b<i>."""
    raw = {}
    try:
        for index, point in enumerate(grid(vdd, temp)):
            for port, value in levels(device, point, vdd).items():
                session.command(f"alter {device.source(port)} = {value:.9g}")
            lines, convergence = session.op()
            if convergence in ("fallback", "failed"):
                raise RejectedState(device.label, f"sweep point {index} {point}", corner_name,
                                    "no operating point: " + " | ".join(lines[-3:]))
            for port, prefix in (("D", "d"), ("B", "b")):
                found = session.vector(f"{device.source(port)}#branch".lower())
                raw[f"{prefix}{index}"] = found[0] if found else math.nan
            session.clear()
    finally:
        session.clear()
        for port in device.driven:
            session.command(f"alter {device.source(port)} = 0")
    return raw


def evaluate(device, vdd, temp, corner_name, raw):
    """Arrays vgs, vds, vsb, i_drain and i_bulk (magnitudes, A) of a stored sweep; a missing or NaN point is an error."""
    points = grid(vdd, temp)
    columns = {"i_drain": [], "i_bulk": []}
    for index, point in enumerate(points):
        for prefix, column in (("d", "i_drain"), ("b", "i_bulk")):
            value = raw.get(f"{prefix}{index}")
            if not isinstance(value, float) or not math.isfinite(value):
                raise RejectedState(device.label, f"sweep point {index} {point}", corner_name,
                                    f"{column} is {'missing' if value is None else value}")
            columns[column].append(abs(value))
    if len(raw) != 2 * len(points):
        raise RejectedState(device.label, "sweep", corner_name,
                            f"{len(raw)} stored values for {len(points)} points of two currents")
    vgs, vds, vsb = (np.array(values) for values in zip(*points))
    return {"vgs": vgs, "vds": vds, "vsb": vsb, **{name: np.array(values) for name, values in columns.items()}}
