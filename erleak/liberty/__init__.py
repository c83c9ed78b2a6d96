"""Liberty fragments from the results table, their header, and the header check after merging."""

import datetime
import re
import shutil
import subprocess
from pathlib import Path

import sympy
from liberty.parser import parse_boolean_function, parse_liberty

from ..sim import cache, netlist
from ..measure import capacitance, states
from ..kit import catalogue
from .. import kit
from ..errors import LibertyError
from ..sim.options import option_string
from ..sim.session import ngspice_version

UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
COPIED = ("input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
          "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
          "slew_upper_threshold_pct_rise", "slew_derate_from_library")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
RAIL_SHARE = 0.1
BIASES = {"primary_power": "nwell", "primary_ground": "pwell"}     # pg_type: pg_type of its related_bias_pin
ROOT = Path(__file__).resolve().parent.parent.parent
NOT_A_CHECKOUT = "not a git checkout"
NO_GIT = "unknown, git is not installed"
PROVENANCE = ("revision", "ngspice", "models", "options")     # the fields of the library's comment


# READING HEADERS

BRACES = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', re.S)


def header_text(text, where):
    """The library group up to its first cell, closed, so that liberty-parser reads the header alone.

    The text may end before the first cell or be a whole library; the library's own closing brace is
    found by counting, because a header can end with a group of its own (a template).
    """
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if not re.match(r"\s*(/\*.*?\*/\s*)*library\s*\(", text, re.S):
        raise LibertyError(f"{where} does not begin with a library group")
    head = text[:cut.start()] if cut else text
    depth, closing = 0, None
    for token in BRACES.finditer(head):
        if token[0] == "{":
            depth += 1
        elif token[0] == "}":
            depth -= 1
            if depth == 0:
                closing = token.start()
                break
    return (head[:closing] if closing is not None else head) + "\n}\n"


def parsed_header(text, where):
    cut = header_text(text, where)
    try:
        return parse_liberty(cut)
    except Exception as error:
        raise LibertyError(f"{where}: the header cannot be parsed ({str(error).splitlines()[0][:200]})") from None


def _number(value, name, where):
    try:
        return float(str(value).strip('"'))
    except ValueError:
        raise LibertyError(f"{where}: {name} {value} is not a number") from None


def read_header(text, where):
    group = parsed_header(text, where)
    facts = {}
    for attribute in group.attributes:
        if attribute.name in UNITS:
            facts[attribute.name] = str(attribute.value).strip('"')
        elif attribute.name == "capacitive_load_unit":
            number, unit = attribute.value
            facts["capacitive_load_unit"] = f"{_number(number, attribute.name, where):g}{str(unit).strip(chr(34))}"
        elif attribute.name in ("nom_process", "nom_temperature", "nom_voltage") + COPIED:
            facts[attribute.name] = _number(attribute.value, attribute.name, where)
        elif attribute.name == "voltage_map":
            facts.setdefault("voltage_map", {})[str(attribute.value[0]).strip('"')] = _number(
                attribute.value[1], "voltage_map", where)
        elif attribute.name == "default_operating_conditions":
            facts["default_operating_conditions"] = str(attribute.value).strip('"')
    conditions = group.get_groups("operating_conditions")
    if conditions:
        first = conditions[0]
        facts["operating_conditions"] = {"name": str(first.args[0]).strip('"'),
                                         **{key: _number(first[key], f"operating_conditions {key}", where)
                                            for key in ("process", "voltage", "temperature")}}
    missing = [name for name in UNITS + ("capacitive_load_unit", "nom_voltage", "nom_temperature") if name not in facts]
    if missing:
        raise LibertyError(f"{where}: the header has no {', '.join(missing)}")
    return facts


def shipped_header(library, corner_name):
    """Units, conditions and voltage map of the kit's Liberty, or None where the kit ships no such corner."""
    path = kit.shipped_liberty_path(library, corner_name)
    if path is None:
        return None
    text = kit.read_text(path)
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    return read_header(text[:cut.start()] if cut else text, str(path))


def unit_corner(library):
    """The corner whose shipped header gives a library's units: the first corner of its kit."""
    return kit.library(library).kit.corners[0]


def header_facts(library, corner):
    """What our header says: units from the shipped header of the kit's first corner, conditions from the corner
    table, and the voltage of every power pin."""
    library = kit.library(library)
    units = shipped_header(library, unit_corner(library))
    if units is None:
        raise LibertyError(f"the kit ships no {unit_corner(library)} Liberty for {library}, so the units are unknown")
    shipped = shipped_header(library, corner.name)
    facts = {key: units[key] for key in UNITS + ("capacitive_load_unit",)}
    facts.update({key: (shipped or units)[key] for key in COPIED if key in (shipped or units)})
    facts["nom_process"] = (shipped or units).get("nom_process", 1.0)
    facts["nom_voltage"], facts["nom_temperature"] = corner.vdd, float(corner.temp)
    facts["operating_conditions"] = {"name": corner.name, "process": facts["nom_process"],
                                     "voltage": corner.vdd, "temperature": float(corner.temp)}
    facts["voltage_map"] = voltages(library, corner)
    return facts


def voltages(library, corner):
    """The voltage of every power pin, the primary power and ground first."""
    library = kit.library(library)
    first = [library.pin_of("primary_power"), library.pin_of("primary_ground")]
    order = first + [pin for pin in library.pins if pin not in first]
    return {pin: library.pins[pin][1] * corner.vdd for pin in order}


def unit_value(text):
    match = re.fullmatch(r"\s*([\d.eE+-]+)?\s*([fpnumk]?)(W|F|V|A|s|ohm|f)\s*", text.replace("pf", "pF").replace("ff", "fF"))
    if not match:
        raise LibertyError(f"unreadable unit {text!r}")
    return float(match[1] or 1) * PREFIXES[match[2]]


# PROVENANCE

def revision(root=ROOT):
    """erleak's git describe, or a plain statement of why there is none."""
    if not (Path(root) / ".git").exists():
        return NOT_A_CHECKOUT
    if shutil.which("git") is None:
        return NO_GIT
    done = subprocess.run(["git", "-C", str(root), "describe", "--always", "--dirty"], capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise LibertyError(f"git describe cannot name the revision of {root}: "
                           f"{(done.stderr.strip().splitlines() or ['no answer'])[-1]}")
    return done.stdout.strip()


def provenance(corner, options=None, library="sky130_fd_sc_hd"):
    """How a library of the corner is made now, for its comment, revision and date; the date is UTC."""
    found = kit.library(library).kit
    return {"revision": revision(), "ngspice": ngspice_version(),
            "models": cache.kit_digest(found, corner.process),
            "options": option_string(options, found),
            "date": datetime.datetime.now(datetime.timezone.utc).date().isoformat()}


def provenance_comment(fields):
    for key in PROVENANCE + ("date",):
        if any(mark in str(fields[key]) for mark in ('"', ";", "\\", "\n")):
            raise LibertyError(f"the provenance field {key} ({fields[key]!r}) cannot stand in a Liberty string")
    return "erleak " + "; ".join(f"{key}={fields[key]}" for key in PROVENANCE)


def read_provenance(text, where):
    """The provenance fields of a written library, read back from its comment, revision and date."""
    found = {}
    for attribute in parsed_header(text, where).attributes:
        if attribute.name in ("comment", "revision", "date"):
            if attribute.name in found:
                raise LibertyError(f"{where}: the header has more than one {attribute.name}")
            found[attribute.name] = str(attribute.value).strip('"')
    missing = [name for name in ("comment", "revision", "date") if name not in found]
    if missing:
        raise LibertyError(f"{where}: the header has no {', '.join(missing)}")
    if not found["comment"].startswith("erleak "):
        raise LibertyError(f"{where}: the comment is not erleak's provenance")
    fields = {}
    for part in found["comment"].removeprefix("erleak ").split("; "):
        key, equals, value = part.partition("=")
        if not equals or key not in PROVENANCE or key in fields:
            raise LibertyError(f"{where}: the comment's field {part!r} cannot be read")
        fields[key] = value
    missing = [key for key in PROVENANCE if key not in fields]
    if missing:
        raise LibertyError(f"{where}: the comment has no {', '.join(missing)}")
    if fields["revision"] != found["revision"]:
        raise LibertyError(f"{where}: the comment names revision {fields['revision']}, the revision attribute "
                           f"{found['revision']}")
    try:
        datetime.date.fromisoformat(found["date"])
    except ValueError:
        raise LibertyError(f"{where}: the date {found['date']!r} is not an ISO date") from None
    return fields | {"date": found["date"]}


# WRITING

library_name = kit.library_name


def write_header(library, corner, facts, made):
    """The library group's header; made holds the provenance fields, as provenance() returns them."""
    conditions = facts["operating_conditions"]
    number, unit = re.fullmatch(r"([\d.]+)(\w+)", facts["capacitive_load_unit"]).groups()
    lines = [f'library ("{library_name(library, corner.name)}") {{',
             '  technology ("cmos");',
             '  delay_model : "table_lookup";']
    lines += [f'  {key} : "{facts[key]}";' for key in UNITS]
    lines += [f'  capacitive_load_unit ({number}, "{unit}");']
    lines += [f"  {key} : {facts[key]:g};" for key in COPIED if key in facts]
    lines += [f"  nom_process : {facts['nom_process']:g};",
              f"  nom_temperature : {facts['nom_temperature']:g};",
              f"  nom_voltage : {facts['nom_voltage']:g};",
              f'  operating_conditions ("{conditions["name"]}") {{',
              f"    process : {conditions['process']:g};",
              f"    temperature : {conditions['temperature']:g};",
              f"    voltage : {conditions['voltage']:g};",
              "  }",
              f'  default_operating_conditions : "{conditions["name"]}";']
    lines += [f'  voltage_map ("{name}", {value:g});' for name, value in facts["voltage_map"].items()]
    lines += [f'  revision : "{made["revision"]}";',
              f'  date : "{made["date"]}";',
              f'  comment : "{provenance_comment(made)}";']
    return "\n".join(lines) + "\n"


def logic_level(voltage, vdd):
    if voltage <= RAIL_SHARE * vdd:
        return 0
    if voltage >= (1 - RAIL_SHARE) * vdd:
        return 1
    return None


def liberty_expression(expression):
    text = str(expression)
    if text in ("True", "False"):
        raise LibertyError(f"the measured output is constant ({text})")
    return text.replace("~", "!").replace(" ", "")


def output_levels(sub, row):
    """{output: V} of one results row: its v_outputs, or for a one-output cell whose rows lack them (the committed
    sample's), its v_out."""
    text = getattr(row, "v_outputs", None)
    if isinstance(text, str) and text:
        try:
            found = states.output_voltages(text)
        except ValueError as error:
            raise LibertyError(f"{sub.name} state {row.state}: v_outputs {text!r} cannot be read, {error}") from None
    else:
        found = {sub.outputs[0]: row.v_out} if len(sub.outputs) == 1 else {}
    if sorted(found) != sorted(sub.outputs):
        raise LibertyError(f"{sub.name} state {row.state}: the measured outputs are {', '.join(found) or 'none'}, "
                           f"the cell's {', '.join(sub.outputs) or 'none'}")
    return found


def function(sub, table, vdd):
    """({output: sum of products of the measured truth table}, three-state condition); float states are don't-cares,
    and each output of a cell without inputs is the constant it measures."""
    symbols = [sympy.Symbol(pin) for pin in sub.inputs]
    ones, cares = {pin: [] for pin in sub.outputs}, []
    for row in table.itertuples():
        bits = [int(bit) for bit in row.state]
        if row.klass == "float":
            cares.append(bits)
            continue
        for pin, voltage in output_levels(sub, row).items():
            level = logic_level(voltage, vdd)
            if level is None:
                raise LibertyError(f"{sub.name} state {row.state}: output {pin} at {voltage:.3g} V is not within "
                                   f"{RAIL_SHARE:.0%} of a rail")
            if level:
                ones[pin].append(bits)
    if sub.inputs:
        expressions = {pin: liberty_expression(sympy.SOPform(symbols, found, cares)) for pin, found in ones.items()}
    else:
        expressions = {pin: "1" if found else "0" for pin, found in ones.items()}
    three_state = None
    if cares:
        three_state = liberty_expression(sympy.SOPform(symbols, cares))
    return expressions, three_state


def check_kit(sub, table, expressions, entry):
    """An error where the cell's pins differ from the kit's Liberty, or a measured function from the kit's at a
    logic state."""
    for kind, ours, kits in (("inputs", sub.inputs, entry.inputs), ("outputs", sub.outputs, entry.outputs)):
        if sorted(ours) != sorted(kits):
            raise LibertyError(f"{sub.name}: the netlist's {kind} are {', '.join(ours) or 'none'}, the kit's Liberty's "
                               f"{', '.join(kits) or 'none'}")
    logic = [row.state for row in table.itertuples() if row.klass == "logic"]
    for pin in entry.pins:
        if pin.direction != "output":
            continue
        try:
            kits = parse_boolean_function(pin.function)
        except Exception as error:
            raise LibertyError(f'{sub.name}: the kit\'s function "{pin.function}" of {pin.name} cannot be read '
                               f"({str(error).splitlines()[0][:200]})") from None
        ours = parse_boolean_function(expressions[pin.name])
        differ = [state for state in logic
                  if bool(kits.xreplace(levels(sub, state))) != bool(ours.xreplace(levels(sub, state)))]
        if differ:
            raise LibertyError(f'{sub.name}: output {pin.name} measures "{expressions[pin.name]}", the kit\'s function '
                               f'"{pin.function}" differs at states {", ".join(differ[:4])}')


def levels(sub, state):
    return {sympy.Symbol(pin): sympy.true if bit == "1" else sympy.false for pin, bit in zip(sub.inputs, state)}


def _capacitance_lines(values, unit):
    return [f"      {name} : {values[name] / unit:.6g};" for name in ("capacitance", "rise_capacitance", "fall_capacitance")]


def write_cell(sub, table, corner, leakage_unit, capacitance, capacitance_unit):
    """One cell group; table holds the cell's rows of one corner, capacitance the largest per pin (F). A cell
    without inputs (a tie, a decap) has one state, written without a when."""
    written = table[table.klass.isin(["logic", "float"])]
    if len(written) != 2 ** len(sub.inputs):
        raise LibertyError(f"{sub.name} at {corner.name}: {len(written)} states, {2 ** len(sub.inputs)} expected")
    functions, three_state = function(sub, written, corner.vdd)
    entry = catalogue.entry(sub.library, sub.cell)
    check_kit(sub, written, functions, entry)
    if bool(three_state) != bool(entry.three_state):
        raise LibertyError(f"{sub.name} at {corner.name}: the float states give the three-state condition "
                           f"{three_state}, the kit's Liberty {entry.three_state or 'none'}")
    tristated = tuple(pin for pin in sub.outputs if three_state and pin in entry.three_state)
    pins = sub.inputs + tristated
    missing = [pin for pin in pins if pin not in capacitance]
    if missing:
        raise LibertyError(f"{sub.name} at {corner.name}: no measured capacitance of {', '.join(missing)}")
    mean = written.p_total.mean() / leakage_unit
    lines = [f'  cell ("{sub.name}") {{',
             f"    area : {netlist.area(sub.library, sub.cell):g};",
             f"    cell_leakage_power : {mean:.6g};"]
    library = sub.library
    copied = {pin: primary for pin, _, primary in sub.copies}
    for name, (kind, _) in sub.supplies.items():
        bias = library.pin_of(BIASES.get(kind, ""))
        lines += [f'    pg_pin ("{name}") {{', f'      pg_type : "{kind}";']
        lines += [f'      related_bias_pin : "{bias}";'] if bias else []
        lines += [f'      voltage_name : "{copied.get(name, name)}";']
        if kind in ("pwell", "nwell"):
            lines += ['      physical_connection : "device_layer";']
        lines += ["    }"]
    if sub.inputs:
        for row in written.itertuples():
            lines += ["    leakage_power () {", f'      when : "{row.when}";', f"      value : {row.p_total / leakage_unit:.6g};",
                      "    }"]
    else:
        lines += ["    leakage_power () {", f"      value : {mean:.6g};", "    }"]
    for pin in sub.inputs:
        lines += [f'    pin ("{pin}") {{', '      direction : "input";']
        lines += _capacitance_lines(capacitance[pin], capacitance_unit)
        lines += related(sub)
    for pin in sub.outputs:
        lines += [f'    pin ("{pin}") {{', '      direction : "output";', f'      function : "{functions[pin]}";']
        if pin in tristated:
            lines += [f'      three_state : "{three_state}";']
            lines += _capacitance_lines(capacitance[pin], capacitance_unit)
        lines += related(sub)
    return "\n".join(lines + ["  }"]) + "\n"


def related(sub):
    """A signal pin's supplies: the primary ones, or a copy of the primary power where the cell has one, since
    the KAPWR cells power every device from KAPWR and the kit's Liberty relates their pins to it."""
    library = sub.library
    power = library.pin_of("primary_power")
    power = next((pin for pin, _, primary in sub.copies if primary == power), power)
    return [f'      related_power_pin : "{power}";',
            f'      related_ground_pin : "{library.pin_of("primary_ground")}";', "    }"]


def cell_text(library, cell, corner, table, pins, facts):
    """One cell's group from the results and capacitance tables of its corner, in the units of facts."""
    cell = kit.library(library).kit_cell(cell)
    largest = capacitance.largest(pins[pins.cell == cell].to_dict("records"))
    return write_cell(netlist.subcircuit(library, cell), table[table.cell == cell], corner,
                      unit_value(facts["leakage_power_unit"]), largest, unit_value(facts["capacitive_load_unit"]))


def library_text(library, corner, cells, table, pins, made=None):
    """A whole merged library, header and cells, as make lib writes it; made defaults to this run's provenance."""
    facts = header_facts(library, corner)
    return (write_header(library, corner, facts, made or provenance(corner, library=library))
            + "".join(cell_text(library, cell, corner, table, pins, facts) for cell in cells) + "}\n")


# CHECKING A MERGED LIBRARY

def check_header(path, library, corner):
    """Differences between a merged library's header and the kit and corner table; empty when it agrees."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path} cannot be read: {error.strerror}") from None
    written = read_header(text, str(path))
    library = kit.library(library)
    reference = shipped_header(library, unit_corner(library))
    shipped = shipped_header(library, corner.name)
    problems = []
    for key in UNITS + ("capacitive_load_unit",):
        if unit_value(written[key]) != unit_value(reference[key]):
            problems.append(f"{key} is {written[key]}, the kit's {library} {unit_corner(library)} header has "
                            f"{reference[key]}")
    expected = {"nom_voltage": corner.vdd, "nom_temperature": float(corner.temp)}
    conditions = written.get("operating_conditions")
    if conditions is None:
        problems.append("no operating_conditions group")
    else:
        expected |= {"operating_conditions.voltage": corner.vdd, "operating_conditions.temperature": float(corner.temp)}
        written |= {f"operating_conditions.{key}": value for key, value in conditions.items()}
        if conditions["name"] != corner.name:
            problems.append(f"operating_conditions is named {conditions['name']}, not {corner.name}")
    for key, value in expected.items():
        if abs(written[key] - value) > 1e-9:
            problems.append(f"{key} is {written[key]:g}, the corner table has {value:g}")
        if shipped and key in shipped and abs(shipped[key] - written[key]) > 1e-9:
            problems.append(f"{key} is {written[key]:g}, the kit's {corner.name} header has {shipped[key]:g}")
    voltage_map = written.get("voltage_map", {})
    for pin, value in voltages(library, corner).items():
        if pin not in voltage_map or abs(voltage_map[pin] - value) > 1e-9:
            problems.append(f"voltage_map of {pin} is not {value:g}")
    return problems
