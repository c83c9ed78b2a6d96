"""Cell subcircuits read from the kit's netlists by the peer's own reader."""

import functools
import gzip
from pathlib import Path

from .. import kit as kits
from ..errors import KitError

# CDL transistor parameters that the sign-off command keeps
KEPT = ("m", "w", "l", "mult", "sa", "sb", "sd")


def kit_netlist(root, library):
    """The kit's own netlist of a library (hd's and SG13G2's SPICE, hdll's CDL), where the library table says it is;
    a regression's other netlist never stands for it."""
    path = Path(root) / kits.library(library).netlist
    if not path.is_file():
        raise KitError(f"the kit has no {library} netlist at {path}")
    return path


def _lines(path):
    opener = gzip.open if str(path).endswith(".gz") else open
    with opener(path, "rt", errors="replace") as file:
        text = file.read()
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


@functools.lru_cache(maxsize=4)
def _blocks(path):
    """{lower-case cell name: [its lines from .subckt to .ends]} of a whole netlist, read once."""
    found, block = {}, None
    for line in _lines(path):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            if block is not None:
                found.setdefault(block[0].split()[1].lower(), []).append(None)
            block = [line]
        elif block is not None:
            block.append(line)
            if head == ".ends":
                found.setdefault(block[0].split()[1].lower(), []).append(block)
                block = None
    if block is not None:
        found.setdefault(block[0].split()[1].lower(), []).append(None)
    return found


def cell_block(path, name):
    """The lines from .subckt to .ends of one cell, continuation lines joined; an error where it is not there once."""
    found = _blocks(str(path)).get(name.lower(), [])
    if None in found:
        raise KitError(f"{path}: the subcircuit {name} has no .ends")
    if len(found) != 1:
        raise KitError(f"{path} holds {len(found)} subcircuits named {name}, not one")
    return found[0]


def cdl_transistor(line):
    """A CDL M line as an X instance of the kit's sky130_fd_pr__ model, with the parameters kept."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise KitError(f"a CDL transistor line needs a name, four nodes and a model: {line}")
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise KitError(f"the CDL parameter {word!r} is not key=value: {line}")
        values[key.lower()] = value
    kept = " ".join(f"{key}={values[key]}" for key in KEPT if key in values)
    return f"X{words[0]} {' '.join(words[1:5])} sky130_fd_pr__{words[5]} {kept}".rstrip()


def _body(path, name):
    """(ports, device lines) of one cell, CDL transistors as X instances."""
    block = cell_block(path, name)
    ports = tuple(block[0].split()[2:])
    body = []
    for line in block[1:-1]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped[0] in "Mm":
            body.append(cdl_transistor(stripped))
        elif stripped[0] in "Xx":
            body.append(stripped)
        else:
            raise KitError(f"{path}: cell {name} holds a line that the peer cannot read: {stripped}")
    if not body or not ports:
        raise KitError(f"{path}: cell {name} has no ports or no devices")
    if len(set(ports)) != len(ports):
        raise KitError(f"{path}: cell {name} names a port twice")
    return ports, body


def subcircuit(path, name):
    """(ports, text) of one cell: hd's SPICE lines as they are, CDL transistors as X instances."""
    ports, body = _body(path, name)
    return ports, "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"


def device_count(path, name):
    """The device lines of one cell's subcircuit, each placed once per instance."""
    return len(_body(path, name)[1])
