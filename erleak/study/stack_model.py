"""The closed-form subthreshold stack model of Shiue, "Leakage Power Estimation and Minimization in VLSI Circuits", section 2."""

import collections
import dataclasses
import math

import numpy as np

from .. import kit
from ..errors import ErleakError

# Below 3 vT the factor 1 - exp(-Vds/vT) is near zero and ngspice returns numerical zeros of either
# sign. Below ten times the bulk and gate current the channel is a small difference of large currents.
VDS_FLOOR_VT = 3
CHANNEL_OVER_BULK = 10

BOUNDS = {"n": (1.0, 4.0), "eta": (-0.5, 1.0), "gamma": (-0.5, 2.0)}
BOUND_MARGIN = 1e-5
LEAST_DISTINCT = {"vgs": 3, "vsb": 2, "vds": 2}

# Count distinct sweep voltages after rounding to 1 nV, so that float noise in a sweep value is not a step
VOLTAGE_RESOLUTION = 1e-9

# Far past float resolution on any rail span
BISECTIONS = 200


class FitError(ErleakError):
    pass


class SolveError(ErleakError):
    pass


thermal_voltage = kit.thermal_voltage


# DEVICE MODEL

@dataclasses.dataclass(frozen=True)
class Parameters:
    log_i0: float       # ln of A exp(-Vth0 / (n vT)), which the sweeps cannot split
    n: float
    eta: float          # DIBL
    gamma: float        # linearized body effect


def current(parameters, vgs, vds, vsb, vt):
    """The subthreshold channel current in A, for voltages in the nfet sense."""
    p = parameters
    exponent = p.log_i0 + (vgs - p.gamma * vsb + p.eta * vds) / (p.n * vt)
    return np.exp(exponent) * -np.expm1(-vds / vt)


# FIT

@dataclasses.dataclass(frozen=True)
class Fit:
    where: str
    parameters: Parameters
    points: int
    kept: int
    rms: float                  # of the residual of ln(current) over the kept points
    vds_kept: float = math.nan  # V, the largest Vds among the kept points


@dataclasses.dataclass(frozen=True)
class OutOfScope:
    where: str
    points: int
    kept: int
    channel_over_bulk: float    # largest over the points at or above the Vds floor, gate current counted with the bulk
    limit: str = "bulk"         # gate where the gate current exceeds the bulk current at most dropped points


def columns_of(where, **arrays):
    columns = {name: np.asarray(values, dtype=float).ravel() for name, values in arrays.items()}
    lengths = {name: len(values) for name, values in columns.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise FitError(f"{where}: arrays of unequal length ({listed})")
    for name, values in columns.items():
        bad = np.count_nonzero(~np.isfinite(values))
        if bad:
            raise FitError(f"{where}: {name} holds {bad} NaN or infinite values")
    return columns


def largest_ratio(channel, bulk):
    if len(channel) == 0:
        return math.nan

    # a point with no current on either terminal counts as 0, not as inf
    with np.errstate(divide="ignore", invalid="ignore"):
        ratios = np.where(bulk > 0, channel / bulk, np.where(channel > 0, np.inf, 0.0))
    return float(ratios.max())


def distinct(values):
    return len(np.unique(np.round(values / VOLTAGE_RESOLUTION)))


def fit(vgs, vds, vsb, i_drain, i_bulk, vt, where, start_n=1.5, i_gate=None):
    """Parameters of one device from the points of one sweep, or OutOfScope where too few points survive.

    i_gate is the gate source's current where the kit models gate current; it is taken out of the
    drain current with the bulk current.
    """
    if i_gate is None:
        i_gate = np.zeros_like(np.asarray(i_drain, dtype=float))
    c = columns_of(where, vgs=vgs, vds=vds, vsb=vsb, i_drain=i_drain, i_bulk=i_bulk, i_gate=i_gate)
    if not (math.isfinite(vt) and vt > 0):
        raise FitError(f"{where}: thermal voltage {vt}")
    low, high = BOUNDS["n"]
    if not low <= start_n <= high:
        raise ValueError(f"start_n {start_n} is outside [{low}, {high}]")

    # Point selection
    bulk, gate = np.abs(c["i_bulk"]), np.abs(c["i_gate"])
    other = bulk + gate
    channel = np.abs(c["i_drain"]) - other
    above_floor = c["vds"] >= VDS_FLOOR_VT * vt
    keep = above_floor & (channel > 0) & (channel >= CHANNEL_OVER_BULK * other)
    points, kept = len(channel), int(np.count_nonzero(keep))

    # Scope rule
    if any(distinct(c[name][keep]) < least for name, least in LEAST_DISTINCT.items()):
        dropped = above_floor & ~keep
        gate_larger = np.count_nonzero(gate[dropped] > bulk[dropped])
        limit = "gate" if 2 * gate_larger > np.count_nonzero(dropped) else "bulk"
        return OutOfScope(where, points, kept, largest_ratio(channel[above_floor], other[above_floor]), limit)
    vgs, vds, vsb = c["vgs"][keep], c["vds"][keep], c["vsb"][keep]
    if np.linalg.matrix_rank(np.column_stack([np.ones(kept), vgs, vds, vsb])) < 4:
        raise FitError(f"{where}: the kept points do not vary Vgs, Vds and Vsb independently")

    # Log model with the Vds factor moved to the left
    target = np.log(channel[keep]) - np.log(-np.expm1(-vds / vt))

    def residual(x):
        log_i0, n, eta, gamma = x
        return log_i0 + (vgs - gamma * vsb + eta * vds) / (n * vt) - target

    def jacobian(x):
        _, n, eta, gamma = x
        drive = (vgs - gamma * vsb + eta * vds) / (n * vt)
        return np.column_stack([np.ones(kept), -drive / n, vds / (n * vt), -vsb / (n * vt)])

    # Least squares; scipy.optimize is imported here, because importing it costs a second that
    # every erleak command would otherwise pay
    from scipy import optimize

    start = [float(np.mean(target - vgs / (start_n * vt))), start_n, 0.0, 0.0]
    names = ["n", "eta", "gamma"]
    lower = [-np.inf] + [BOUNDS[name][0] for name in names]
    upper = [np.inf] + [BOUNDS[name][1] for name in names]
    result = optimize.least_squares(residual, start, jac=jacobian, bounds=(lower, upper), method="trf",
                                    x_scale="jac", ftol=1e-15, xtol=1e-15, gtol=1e-15)
    if not result.success:
        raise FitError(f"{where}: least squares did not converge: {result.message}")
    for name, value in zip(names, result.x[1:]):
        low, high = BOUNDS[name]
        if min(value - low, high - value) <= BOUND_MARGIN:
            raise FitError(f"{where}: {name} = {value:.9g} is at its bound [{low:g}, {high:g}] "
                           f"(within {BOUND_MARGIN:g})")

    parameters = Parameters(*(float(value) for value in result.x))
    return Fit(where, parameters, points, kept, float(np.sqrt(np.mean(result.fun ** 2))), float(vds.max()))


# NETWORK

@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    polarity: str       # "n" or "p"
    parameters: Parameters
    gate: float         # V
    bulk: float         # V
    ends: tuple         # two node names
    multiplier: float = 1.0

    def __post_init__(self):
        if self.polarity not in ("n", "p"):
            raise ValueError(f"{self.name}: polarity {self.polarity!r} is not n or p")
        if len(self.ends) != 2:
            raise ValueError(f"{self.name}: {len(self.ends)} ends, not 2")


def element_current(element, va, vb, vt):
    """The current in A from ends[0] at va to ends[1] at vb."""
    high, low = max(va, vb), min(va, vb)
    if element.polarity == "n":
        vgs, vsb = element.gate - low, low - element.bulk
    else:
        # mirrored voltages bulk - V, in which the higher end is the source
        vgs, vsb = high - element.gate, element.bulk - high
    magnitude = element.multiplier * float(current(element.parameters, vgs, high - low, vsb, vt))
    return magnitude if va >= vb else -magnitude


def solve(elements, known, vt, sweeps=400, tolerance=1e-9):
    """Voltages of every node and currents of every element, by KCL at each node not in known."""
    names = [element.name for element in elements]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SolveError(f"elements named more than once: {', '.join(twice)}")
    if not known:
        raise SolveError("no node has a known voltage")
    bottom, top = min(known.values()), max(known.values())

    # Node incidence
    touching = collections.defaultdict(list)     # node: (element, +1 where its current flows in)
    for element in elements:
        a, b = element.ends
        if a != b:
            touching[a].append((element, -1.0))
            touching[b].append((element, 1.0))
    unknown = [node for node in dict.fromkeys(node for e in elements for node in e.ends) if node not in known]
    voltages = dict(known) | {node: 0.5 * (bottom + top) for node in unknown}

    def inflow(node, v):
        total = 0.0
        for element, sign in touching[node]:
            a, b = element.ends
            va = v if a == node else voltages[a]
            vb = v if b == node else voltages[b]
            total += sign * element_current(element, va, vb, vt)
        return total

    def settle(node):
        if len(touching[node]) == 1:
            element, _ = touching[node][0]
            a, b = element.ends
            return voltages[b if a == node else a]
        low, high = bottom, top
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if not low < middle < high:
                break
            if inflow(node, middle) > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # Gauss-Seidel
    moves = {}
    for _ in range(sweeps):
        moves = {}
        for node in unknown:
            previous = voltages[node]
            voltages[node] = settle(node)
            moves[node] = abs(voltages[node] - previous)
        if not moves or max(moves.values()) <= tolerance:
            break
    else:
        node = max(moves, key=moves.get) if moves else None
        detail = f": {node} still moved {moves[node]:.3g} V" if moves else ""
        raise SolveError(f"no convergence within the limit of {sweeps} sweeps{detail}")

    currents = {e.name: element_current(e, voltages[e.ends[0]], voltages[e.ends[1]], vt) for e in elements}
    return voltages, currents


def depth(elements, sources, sinks):
    """The fewest elements on any path from a node in sources to a node in sinks, or None."""
    neighbours = collections.defaultdict(set)
    for element in elements:
        a, b = element.ends
        neighbours[a].add(b)
        neighbours[b].add(a)

    # Each step reaches at least one new node, so the search ends within one step per node
    nodes = len(set(neighbours) | set(sources))
    sinks = set(sinks)
    seen = set(sources)
    frontier = set(sources)
    for steps in range(nodes + 1):
        if not frontier:
            return None
        if frontier & sinks:
            return steps
        frontier = _next_frontier(frontier, neighbours, seen)
        seen |= frontier
    raise SolveError(f"the search for a path of off devices did not end within {nodes + 1} steps over {nodes} nodes")


def _next_frontier(frontier, neighbours, seen):
    return {other for node in frontier for other in neighbours[node]} - seen
