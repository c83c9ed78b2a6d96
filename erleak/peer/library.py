"""What a merged library says of its cells, read with liberty-parser: pins, supplies and leakage states."""

import dataclasses
import itertools
import re
from pathlib import Path

import sympy
from liberty.parser import parse_boolean_function, parse_liberty

from ..errors import ErleakError, LibertyError

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


@dataclasses.dataclass(frozen=True)
class State:
    bits: str           # input levels in the order of Cell.inputs
    when: str
    power: float        # W, the written leakage_power


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    supplies: dict      # pg_pin: V
    high: dict          # input pin: V of its related_power_pin
    states: tuple


@dataclasses.dataclass(frozen=True)
class Library:
    path: str
    name: str
    temperature: float
    voltage: float
    cells: tuple

    @property
    def family(self):
        """The kit library, from the written library's name (erleak_<library>__<corner>); every cell must be one of
        its cells."""
        from .. import kit as kits

        match = re.fullmatch(r"erleak_(\w+?)__\w+", self.name)
        try:
            if match is None:
                raise ErleakError(f"{self.name} is not a name that erleak writes (erleak_<library>__<corner>)")
            found = kits.library(match[1])
            for cell in self.cells:
                found.cell_of(cell.name)
        except ErleakError as error:
            raise LibertyError(f"{self.path}: {error}") from None
        return found


def _text(value):
    return str(value).strip().strip('"')


def unit(text, where):
    match = re.fullmatch(r"1([fpnum]?)W", _text(text))
    if not match:
        raise LibertyError(f"{where}: leakage_power_unit {text} is not a power unit such as 1nW")
    return PREFIXES[match[1]]


def _one(group, name, where):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{where} has {len(values)} {name} attributes, not one")
    return values[0]


def _number(value, where):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {value} is not a number") from None


def states(inputs, leakage, scale, where):
    """One written state for every input vector: the leakage_power group whose when holds for it, exactly one. A group
    without when holds for every vector that no when covers, so a cell without inputs has one state, bits ""."""
    parsed, default = [], []
    for group in leakage:
        values = group.get_attributes("when")
        if not values:
            default.append(_number(_one(group, "value", f"{where}: a leakage_power group without when"), where) * scale)
            continue
        when = _text(_one(group, "when", f"{where}: a leakage_power group"))
        try:
            expression = parse_boolean_function(when)
        except Exception as error:
            raise LibertyError(f'{where}: when "{when}" cannot be parsed ({str(error).splitlines()[0][:120]})') from None
        unknown = sorted(symbol.name for symbol in expression.free_symbols if symbol.name not in inputs)
        if unknown:
            raise LibertyError(f'{where}: when "{when}" names {", ".join(unknown)}, not an input')
        parsed.append((when, expression, _number(_one(group, "value", f'{where}: when "{when}"'), where) * scale))
    if len(default) > 1:
        raise LibertyError(f"{where} has {len(default)} leakage_power groups without when, not one at most")

    found = []
    for levels in itertools.product("01", repeat=len(inputs)):
        assignment = {sympy.Symbol(pin): sympy.true if level == "1" else sympy.false for pin, level in zip(inputs, levels)}
        holding = [(when, power) for when, expression, power in parsed if expression.xreplace(assignment) == sympy.true]
        if not holding and default:
            holding = [("", default[0])]
        bits = "".join(levels)
        if len(holding) != 1:
            named = ", ".join(when for when, _ in holding) or "none"
            vector = (f"input state {bits} of {', '.join(inputs)}" if inputs
                      else "the one state of a cell without inputs")
            raise LibertyError(f"{where}: {vector} matches {len(holding)} leakage_power groups ({named}), not one")
        found.append(State(bits, *holding[0]))
    return tuple(found)


def read(path):
    """The written library at path; an error where it is missing or any part cannot be read."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no written library; run 'make lib'")
    try:
        top = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path} cannot be parsed ({str(error).splitlines()[0][:200]})") from None
    name = _text(top.args[0]) if top.args else path.stem
    scale = unit(_one(top, "leakage_power_unit", str(path)), str(path))
    voltages = {_text(attribute.value[0]): _number(attribute.value[1], f"{path}: voltage_map")
                for attribute in top.attributes if attribute.name == "voltage_map"}
    temperature = _number(_one(top, "nom_temperature", str(path)), str(path))
    voltage = _number(_one(top, "nom_voltage", str(path)), str(path))

    cells = []
    for group in top.get_groups("cell"):
        cell = _text(group.args[0])
        where = f"{path}: cell {cell}"
        supplies = {}
        for pin in group.get_groups("pg_pin"):
            pg_name = _text(pin.args[0])
            voltage_name = _text(_one(pin, "voltage_name", f"{where}: pg_pin {pg_name}"))
            if voltage_name not in voltages:
                raise LibertyError(f"{where}: pg_pin {pg_name} names voltage {voltage_name}, which voltage_map lacks")
            supplies[pg_name] = voltages[voltage_name]
        pins, high = {"input": [], "output": []}, {}
        for pin in group.get_groups("pin"):
            pin_name = _text(pin.args[0])
            direction = _text(_one(pin, "direction", f"{where}: pin {pin_name}"))
            if direction not in pins:
                raise LibertyError(f"{where}: pin {pin_name} has direction {direction}")
            pins[direction].append(pin_name)
            if direction == "input":
                power = _text(_one(pin, "related_power_pin", f"{where}: pin {pin_name}"))
                if power not in supplies:
                    raise LibertyError(f"{where}: pin {pin_name} names related_power_pin {power}, not a pg_pin")
                high[pin_name] = supplies[power]
        if not supplies:
            raise LibertyError(f"{where} has no pg_pin")
        found = states(tuple(pins["input"]), group.get_groups("leakage_power"), scale, where)
        cells.append(Cell(cell, tuple(pins["input"]), tuple(pins["output"]), supplies, high, found))
    if not cells:
        raise LibertyError(f"{path} holds no cell")
    return Library(str(path), name, temperature, voltage, tuple(cells))
