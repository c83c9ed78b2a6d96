"""The peer's deck of one circuit, filled into decks/peer_transient.sp, and a library's split into circuits."""

import dataclasses
import string
from pathlib import Path

from .. import kit as kits
from . import netlist, shipped

TEMPLATE = Path(__file__).resolve().parent.parent.parent / "decks" / "peer_transient.sp"

# gmin far below the devices' own conductance, and abstol at the rounding floor of the source
# currents; the same reasons hold as for the characterisation, but the values are the peer's own
OPTIONS = "gmin=1e-18 abstol=1e-15 reltol=1e-6 itl1=500 method=gear"
RAMP = 1e-9         # s, from 0 V to every source's level


def uid(cell, bits):
    """The name of one cell's instance in one state; a cell without inputs has one instance, named by the cell."""
    short = cell.split("__")[-1]
    return f"{short}_{bits}" if bits else short


@dataclasses.dataclass(frozen=True)
class Instance:
    """One cell in one input state, and the level of each of its sources."""
    cell: str
    bits: str
    ports: tuple
    levels: dict        # port: V of every driven port; the others are left open

    @property
    def uid(self):
        return uid(self.cell, self.bits)

    def node(self, port):
        return f"{self.uid}_{port}"

    def source(self, port):
        return f"V{self.uid}_{port}"

    def text(self):
        lines = [f"X{self.uid} {' '.join(self.node(port) for port in self.ports)} {self.cell}"]
        lines += [f"{self.source(port)} {self.node(port)} 0 DC {level:g} PWL(0 0 {RAMP:g} {level:g})"
                  for port, level in self.levels.items()]
        return "\n".join(lines)


def instances(cell, ports, supplies):
    """Every state of a written cell on the subcircuit's ports: power pins and inputs at the kit's levels
    (shipped.Supplies), inputs low at 0 V."""
    if set(cell.supplies) != set(supplies.levels):
        raise ValueError(f"{cell.name}: the written pg_pins {', '.join(sorted(cell.supplies))} are not the kit's "
                         f"{', '.join(sorted(supplies.levels))} ({supplies.source})")
    missing = sorted(set(cell.inputs) - set(supplies.high))
    if missing:
        raise ValueError(f"{cell.name}: the kit's Liberty ({supplies.source}) has no input {', '.join(missing)}")
    found = []
    for state in cell.states:
        levels = {}
        for port in ports:
            if port in supplies.levels:
                levels[port] = supplies.levels[port]
            elif port in cell.inputs:
                levels[port] = supplies.high[port] if state.bits[cell.inputs.index(port)] == "1" else 0.0
            elif port not in cell.outputs:
                raise ValueError(f"{cell.name}: the netlist port {port} is no pin of the written library")
        missing = set(cell.supplies) | set(cell.inputs) | set(cell.outputs)
        missing -= set(ports)
        if missing:
            raise ValueError(f"{cell.name}: the written pins {', '.join(sorted(missing))} are no netlist ports")
        found.append(Instance(cell.name, state.bits, tuple(ports), levels))
    return found


def deck(title, subcircuits, all_instances, temp, models_line, options=OPTIONS):
    return string.Template(TEMPLATE.read_text()).substitute(
        title=title, models=models_line, subcircuits="\n".join(subcircuits), options=options, temp=f"{temp:g}",
        instances="\n".join(instance.text() for instance in all_instances))


def split(sizes, bound):
    """Items in order, packed into groups of at most bound devices; an item larger than bound is a group of its own.

    sizes holds (item, devices) pairs.
    """
    groups, group, total = [], [], 0
    for item, devices in sizes:
        if group and total + devices > bound:
            groups.append(group)
            group, total = [], 0
        group.append(item)
        total += devices
    if group:
        groups.append(group)
    return groups


def library_deck(written, cells, root, models, section, corner):
    """(deck text, instances, where the levels came from) of every state of the chosen cells of a written
    library, with the models' section; each level is the kit's, never the written library's."""
    path = netlist.kit_netlist(root, written.family)
    found_kit = kits.library(written.family)
    pattern = str(Path(root) / found_kit.liberty)
    lef = Path(root) / found_kit.lef
    subcircuits, found, sources = [], [], set()
    for cell in cells:
        ports, text = netlist.subcircuit(path, cell.name)
        subcircuits.append(text)
        levels = shipped.supplies(pattern, lef, cell.name, corner.vdd, corner.name)
        sources.add(levels.source)
        found += instances(cell, ports, levels)
    title = f"{written.name}: every state of {len(cells)} cells"
    return deck(title, subcircuits, found, corner.temp, f'.lib "{models}" {section}'), found, sorted(sources)
