"""Session decks: every cell of a run with its own sources, filled into decks/leakage_op.sp."""

import dataclasses
import re
import string
from pathlib import Path

from . import bins
from .. import kit
from . import netlist
from ..errors import KitError
from .options import spice_options

DECKS = Path(__file__).resolve().parent.parent.parent / "decks"


@dataclasses.dataclass(frozen=True)
class Bench:
    """One cell in a session deck: its instance and the sources it owns."""
    sub: netlist.Subcircuit
    held: bool = False          # einvp_1 with Z held by an outside source

    @property
    def uid(self):
        view = "" if self.sub.view == "kit" else f"_{self.sub.view}"
        return f"{self.sub.library.short}_{self.sub.cell}{view}" + ("_held" if self.held else "")

    @property
    def label(self):
        return self.sub.name + (" (Z held)" if self.held else "")

    @property
    def subs(self):
        return (self.sub,)

    @property
    def diagnostic(self):
        """Held Z and the other netlist view are measured and reported, never written."""
        return self.held or self.sub.view != "kit"

    @property
    def driven(self):
        """Ports that carry a source: every port but the outputs; the held bench drives its three-state output too."""
        held = (self.sub.output,) if self.held else ()
        return tuple(port for port in self.sub.ports if port not in self.sub.outputs or port in held)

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
        ports = "|".join(re.escape(port.lower()) for port in self.sub.ports)
        return bool(re.fullmatch(rf"v?{re.escape(uid)}_({ports})(#branch)?|x{re.escape(uid)}\..+", vector))


def benches(library, cells, held=True, views=True):
    """Every bench of the cells: the cell, a three-state cell with its output held, and the library's other view.

    The other view is built where the cell's devices are all transistors: the kit's CDL gives conb_1's
    resistors no size and leaves diode_2's diode out, so it has no such view of them.
    """
    library = kit.library(library)
    found = []
    for cell in cells:
        sub = netlist.subcircuit(library, cell)
        found.append(Bench(sub))
        if held and cell in library.enables:
            found.append(Bench(sub, held=True))
        if views and not netlist.two_terminal(sub):
            found += [Bench(netlist.subcircuit(library, cell, view)) for view in library.views if view != "kit"]
    return found


def polarity(model):
    """"n" or "p" from the model's name (sky130_fd_pr__nfet_01v8, sg13_lv_pmos)."""
    name = model.lower()
    nfet = "nfet" in name or "nmos" in name
    pfet = "pfet" in name or "pmos" in name
    if nfet == pfet:
        raise KitError(f"the polarity of the transistor model {model} cannot be told from its name")
    return "n" if nfet else "p"


@dataclasses.dataclass(frozen=True)
class Device:
    """One transistor with a source on each terminal, filled into decks/device_sweep.sp.

    role is floor_zero or floor_drawn for the junction floor, or sweep<N> for the stack model's
    sweeps; values are the instance parameters.
    """
    library: str
    model: str          # sky130_fd_pr__nfet_01v8, sg13_lv_nmos
    values: str
    role: str

    PORTS = ("D", "G", "S", "B")    # the order of the model's subcircuit ports

    @property
    def kind(self):
        return self.model.removeprefix("sky130_fd_pr__")

    @property
    def polarity(self):
        return polarity(self.model)

    @property
    def gate_current(self):
        """Whether the kit's models carry gate current, which a sweep then reads from the gate source."""
        return kit.library(self.library).kit.gate_current

    @property
    def drawn(self):
        return self.role == "floor_drawn"

    @property
    def uid(self):
        return f"{kit.library(self.library).short}_{self.role}_{self.kind}"

    @property
    def label(self):
        return f"{self.library} {self.kind} {self.values}"

    @property
    def driven(self):
        return self.PORTS

    def source(self, port):
        return f"V{self.uid}_{port}"

    def node(self, port):
        return f"{self.uid}_{port}"

    def text(self):
        template = string.Template((DECKS / "device_sweep.sp").read_text())
        return template.substitute(label=f"{self.role} {self.label}", uid=self.uid, model=self.model, values=self.values)

    def levels(self, vdd):
        """Both junctions reverse biased by VDD with the gate at its source, so no channel or GIDL current flows."""
        if self.polarity == "n":
            return {"D": vdd, "G": vdd, "S": vdd, "B": 0.0}
        return {"D": 0.0, "G": 0.0, "S": 0.0, "B": vdd}

    def owns(self, vector):
        uid = self.uid.lower()
        return bool(re.fullmatch(rf"v?{re.escape(uid)}_[a-z]+(#branch)?", vector))


def floor_devices(library, cells):
    """A zero-area and a drawn-area device of each transistor model in the cells.

    The zero-area floor does not depend on size, so each device is 1 um wide at the model's most
    common length in the library, or as wide as the middle of its widest bin where its bins do not
    hold 1 um (sky130_fd_pr__special_nfet_01v8 at 0.405 um); the drawn device's junctions have the
    diffusion that the CDL's most common sa describes (w by sa, and w plus twice sa around it).
    """
    models = sorted({device[5] for cell in cells for device in netlist.devices(netlist.subcircuit(library, cell))})
    found = []
    for model in models:
        common = netlist.common_values(library, model)
        length, extent = common["l"], common["sa"]
        width = bins.floor_width(library, model, length)
        area, perimeter = width * extent, width + 2 * extent
        size = f"w={width:g} l={length:g}"
        found.append(Device(library, model, size, "floor_zero"))
        found.append(Device(library, model, f"{size} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}", "floor_drawn"))
    return found


MICRON = 1e-6    # m


def sweep_role(library, values):
    """sweep_w0p65_l0p15_m1: named by size in micrometres, with ng where the line gives it, so that a device's
    cache key does not follow the cell list."""
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise KitError(f"a {library} device line without {' or '.join(missing)} cannot be named for its sweep: "
                       + " ".join(f"{key}={value}" for key, value in values.items()))
    scale = kit.library(library).length_unit / MICRON
    size = {key: netlist.number(values[key]) * scale for key in ("w", "l")}
    if "ng" in values:
        size["ng"] = netlist.number(values["ng"])
    size["m"] = netlist.number(values.get("m", "1"))
    return "sweep_" + "_".join(f"{key}{value:g}" for key, value in size.items()).replace(".", "p")


def sweep_uid(library, model, values):
    """The uid of the sweep device that a cell's device line of these values is fitted from."""
    return Device(library, model, "", sweep_role(library, values)).uid


def same_values(one, other):
    """Whether two device lines give the same parameters by value (hdll writes w=1 in one cell and w=1.0 in
    another)."""
    def parsed(device):
        return dict((key, netlist.number(value)) for key, _, value in
                    (word.partition("=") for word in device.values.split()))
    return one.model == other.model and parsed(one) == parsed(other)


def sweep_devices(library, cells):
    """One device for each distinct model and instance line among the cells, with that line's values as they are.
    Lines that differ only in how a number is written are one device, whose text is the least of theirs, so that
    its deck text and cache key do not follow the order of the cells."""
    found = {}
    for cell in cells:
        for _, _, _, _, _, model, values in netlist.devices(netlist.subcircuit(library, cell)):
            device = Device(library, model, " ".join(f"{key}={value}" for key, value in values.items()),
                            sweep_role(library, values))
            other = found.setdefault(device.uid, device)
            if other != device:
                if not same_values(device, other):
                    raise KitError(f"{device.label} and {other.label} would share the sweep {device.uid}")
                found[device.uid] = min(device, other, key=lambda item: item.values)
    return list(found.values())


def session_deck(all_benches, process, temp, options=None):
    """The deck of one session; its benches are of one library, whose kit gives the model library and section."""
    owners = {getattr(bench, "library", None) or bench.subs[0].library for bench in all_benches}
    if len(owners) != 1:
        raise KitError(f"a session deck holds one library's benches, not {', '.join(sorted(map(str, owners)))}")
    found = kit.library(owners.pop()).kit
    subcircuits = {sub.name: sub.text for bench in all_benches for sub in getattr(bench, "subs", ())}
    template = string.Template((DECKS / "leakage_op.sp").read_text())
    return template.substitute(
        process=found.section(process), models=found.model_library(), options=spice_options(options), temp=f"{temp:g}",
        subcircuits="\n".join(subcircuits.values()), cells="\n".join(bench.text() for bench in all_benches))


def cell_deck_text(bench):
    """The cell's own part of the deck, for its cache key."""
    return "".join(sub.text for sub in getattr(bench, "subs", ())) + bench.text()
