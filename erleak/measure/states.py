"""Leakage states: applying them in a session, and reading power from the raw currents."""

import itertools
import math

from . import floor
from ..sim import deck, netlist
from ..sim.kind import Kind
from ..errors import RejectedState
from ..sim.options import KCL_RELATIVE, NEGATIVE_POWER_LIMIT, SPICE_ABSTOL, merged

WRITTEN = ("logic", "float")     # the classes written to Liberty; held and view rows are diagnostics

COLUMNS = ["library", "cell", "bench", "state", "when", "klass", "p_total", "p_vpwr", "p_vpb", "p_inputs",
           "p_output", "i_vgnd", "i_vnb", "v_out", "v_outputs", "convergence", "p_floor", "floor_limited"]


def state_pins(bench):
    """The pins a state string sets, in order: the inputs, and Z for the held bench."""
    return bench.sub.inputs + ((bench.sub.output,) if bench.held else ())


def states(bench):
    """Every level of the state pins; a cell without an input (a tie, a decap) has the one state ""."""
    pins = state_pins(bench)
    found = ["".join(bits) for bits in itertools.product("01", repeat=len(pins))]
    enable = bench.sub.library.enables.get(bench.sub.cell)
    if enable and bench.held:
        found = [state for state in found if state[pins.index(enable[0])] != enable[1]]
    return found


def klass(bench, state):
    if bench.held:
        return "held"
    if bench.sub.view != "kit":
        return "view"
    enable = bench.sub.library.enables.get(bench.sub.cell)
    if enable and state[bench.sub.inputs.index(enable[0])] != enable[1]:
        return "float"
    return "logic"


def shown(state):
    """A state as messages name it, the one state of a cell without inputs as ""."""
    return state or '""'


def when(inputs, state):
    """Liberty's when string, every input named; empty for a cell without an input."""
    return "&".join(pin if bit == "1" else "!" + pin for pin, bit in zip(inputs, state))


def levels(bench, state, vdd):
    """Voltage of every source of the bench in a state."""
    values = {port: 0.0 for port in bench.driven}
    values.update({port: share * vdd for port, (_, share) in bench.sub.supplies.items()})
    values.update({pin: vdd if bit == "1" else 0.0 for pin, bit in zip(state_pins(bench), state)})
    return values


def apply(session, bench, state, vdd):
    for port, value in levels(bench, state, vdd).items():
        session.command(f"alter {bench.source(port)} = {value:g}")


def release(session, bench):
    for port in bench.driven:
        session.command(f"alter {bench.source(port)} = 0")


def measure(session, bench, state, vdd, corner_name):
    """One operating point of the live bench; the raw currents and voltages that it owns."""
    apply(session, bench, state, vdd)
    try:
        lines, convergence = session.op()
        if convergence == "fallback":
            raise RejectedState(bench.label, shown(state), corner_name,
                                "ngspice fell back to a transient operating point after Newton, gmin and source stepping failed")
        if convergence == "failed":
            raise RejectedState(bench.label, shown(state), corner_name, "no operating point: " + " | ".join(lines[-3:]))
        raw = session.vectors(bench.owns)
    finally:
        session.clear()
        release(session, bench)
    return raw, convergence


def evaluate(bench, state, corner_name, raw, convergence="newton", floors=None, options=None):
    """The results row of one state, or RejectedState under the plan's rules; floors adds the floor flag, and
    options are the run's simulator options, whose abstol sets the KCL floor."""
    def reject(reason):
        raise RejectedState(bench.label, shown(state), corner_name, reason)

    def read(name):
        value = raw.get(name.lower())
        if value is None:
            reject(f"vector {name.lower()} is missing")
        if not math.isfinite(value):
            reject(f"vector {name.lower()} is {value}")
        return value

    current = {port: read(f"{bench.source(port)}#branch") for port in bench.driven}
    voltage = {port: read(bench.node(port)) for port in bench.driven}
    power = {port: -voltage[port] * current[port] for port in bench.driven}
    library = bench.sub.library
    power_pin, nwell, ground, pwell = map(library.pin_of, ("primary_power", "nwell", "primary_ground", "pwell"))
    vdd = voltage[power_pin]
    inputs = bench.sub.inputs

    limit = library.kit.input_current_limit
    for pin in inputs if limit is not None else ():
        if abs(current[pin]) > limit:
            reject(f"input {pin} carries {current[pin]:.3g} A, above {limit:g} A, so the solution has not settled")
    total = sum(power.values())
    abstol = merged(options).get("abstol", SPICE_ABSTOL)
    largest = max(abs(value) for value in current.values())
    if total < -NEGATIVE_POWER_LIMIT * vdd:
        # sky130's decaps carry no gate current and hold every junction at zero bias, so they read this
        below = f"; every source current is below abstol ({largest:.3g} A), so no leakage is resolved" \
            if largest < abstol else ""
        reject(f"leakage power is negative ({total:.3g} W){below}")

    # A converged op leaves each node's residual within abstol, so the floor counts every net that a
    # device of the cell touches, its ports and its inner nodes alike
    nodes = len({node for _, found, _, _ in netlist.elements(bench.sub) for node in found})
    residual = sum(current.values())
    if abs(residual) > KCL_RELATIVE * largest + abstol * nodes:
        reject(f"source currents sum to {residual:.3g} A, above {KCL_RELATIVE:g} of {largest:.3g} A plus "
               f"{abstol:g} A for each of its {nodes} nodes")

    p_floor, limited = math.nan, None
    if floors is not None:
        try:
            p_floor = floor.state_floor(bench, raw, floors, vdd)
        except KeyError as error:
            reject(f"no {error.args[0]} for the junction floor")
        limited = floor.limited(total, p_floor)

    # A copy of the primary supply (KAPWR) delivers part of the primary supply's power
    primary = power[power_pin] + sum(power[pin] for pin, _, copied in bench.sub.copies if copied == power_pin)
    outputs = {pin: read(bench.node(pin)) for pin in bench.sub.outputs}
    return {
        "library": bench.sub.library, "cell": bench.sub.cell, "bench": bench.uid, "state": state,
        "when": when(inputs, state[:len(inputs)]), "klass": klass(bench, state),
        "p_total": total, "p_vpwr": primary, "p_vpb": power[nwell] if nwell else 0.0,
        "p_inputs": sum(power[pin] for pin in inputs), "p_output": power.get(bench.sub.output, 0.0) if bench.held else 0.0,
        "i_vgnd": current[ground], "i_vnb": current[pwell] if pwell else 0.0,
        "v_out": next(iter(outputs.values()), math.nan), "v_outputs": output_text(outputs),
        "convergence": convergence, "p_floor": p_floor, "floor_limited": limited,
    }


def output_text(outputs):
    """The voltage of every output as the results table holds it: COUT=1.8;SUM=0."""
    return ";".join(f"{pin}={value:.7g}" for pin, value in outputs.items())


def output_voltages(text):
    """{output: V} from a v_outputs entry; an entry that cannot be read is a ValueError."""
    found = {}
    for part in text.split(";") if text else ():
        pin, equals, value = part.partition("=")
        if not equals or not pin or pin in found:
            raise ValueError(f"{part!r} is not one output's voltage")
        found[pin] = float(value)
    return found


# THE KIND

class StateKind(Kind):
    """The leakage states of a cell bench, one op each."""
    name = "state"

    def benches(self, library, cells):
        return deck.benches(library, cells)

    def jobs(self, bench, corner):
        return [(state, state) for state in states(bench)] if isinstance(bench, deck.Bench) else []

    def measure(self, session, bench, item, corner, options=None):
        raw, convergence = measure(session, bench, item, corner.vdd, corner.name)
        evaluate(bench, item, corner.name, raw, convergence, options=options)
        return raw, convergence


KIND = StateKind()
