"""Session decks: every cell of a run with its own sources, filled into decks/leakage_op.sp."""

import dataclasses
import re
import string
from pathlib import Path

from . import kit, netlist
from .options import option_string

DECKS = Path(__file__).resolve().parent.parent / "decks"


@dataclasses.dataclass(frozen=True)
class Bench:
    """One cell in a session deck: its instance and the sources it owns."""
    sub: netlist.Subcircuit
    held: bool = False          # einvp_1 with Z held by an outside source

    @property
    def uid(self):
        return f"{kit.SHORT[self.sub.library]}_{self.sub.cell}" + ("_held" if self.held else "")

    @property
    def label(self):
        return self.sub.name + (" (Z held)" if self.held else "")

    @property
    def driven(self):
        """Ports that carry a source: every port but the output, which only the held bench drives."""
        return tuple(port for port in self.sub.ports if port != self.sub.output or self.held)

    def source(self, port):
        return f"V{self.uid}_{port}"

    def node(self, port):
        return f"{self.uid}_{port}"

    def text(self):
        lines = [f"X{self.uid} {' '.join(self.node(port) for port in self.sub.ports)} {self.sub.name}"]
        lines += [f"{self.source(port)} {self.node(port)} 0 dc 0 pwl(0 0 1 0)" for port in self.driven]
        return "\n".join(lines) + "\n"

    def owns(self, vector):
        """Whether a vector name (lower case) is one of this bench's nodes, sources or inner nodes."""
        uid = self.uid.lower()
        return bool(re.fullmatch(rf"v?{re.escape(uid)}_[a-z0-9]+(#branch)?|x{re.escape(uid)}\..+", vector))


def benches(library, cells, held=True):
    found = []
    for cell in cells:
        sub = netlist.subcircuit(library, cell)
        found.append(Bench(sub))
        if held and cell in kit.ENABLES:
            found.append(Bench(sub, held=True))
    return found


def session_deck(all_benches, process, temp, options=None):
    subcircuits = {bench.sub.name: bench.sub.text for bench in all_benches}
    template = string.Template((DECKS / "leakage_op.sp").read_text())
    return template.substitute(
        process=process, models=kit.model_library(), options=option_string(options), temp=f"{temp:g}",
        subcircuits="\n".join(subcircuits.values()), cells="\n".join(bench.text() for bench in all_benches))


def cell_deck_text(bench):
    """The cell's own part of the deck, for its cache key."""
    return bench.sub.text + bench.text()
