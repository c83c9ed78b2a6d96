"""The library table: where each kit keeps what erleak reads, and the corner table."""

import dataclasses
import functools
import gzip
import os
from pathlib import Path

from ..errors import KitError

CELLS = ("nand3_1", "nor3_2", "a21oi_1", "mux2i_1", "einvp_1", "inv_8", "buf_1", "nand2_1")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {corner.name: corner for corner in (
    Corner("tt_025C_1v80", "tt", 1.80, 25),
    Corner("ss_n40C_1v44", "ss", 1.44, -40),
    Corner("ff_100C_1v95", "ff", 1.95, 100),
    Corner("tt_100C_1v80", "tt", 1.80, 100),
    Corner("tt_125C_1v80", "tt", 1.80, 125),
    Corner("typ_1p20V_25C", "tt", 1.20, 25),
    Corner("slow_1p08V_125C", "ss", 1.08, 125),
    Corner("fast_1p32V_m40C", "ff", 1.32, -40),
    Corner("typ_1p50V_25C", "tt", 1.50, 25),
    Corner("slow_1p35V_125C", "ss", 1.35, 125),
    Corner("fast_1p65V_m40C", "ff", 1.65, -40),
)}


# THE KITS

@dataclasses.dataclass(frozen=True, eq=False)
class Kit:
    name: str
    models: str                 # model library under PDK_ROOT
    sections: dict              # process corner: section of the model library
    settings: tuple             # ngspice set variables, (name, value), True sets a flag
    osdi: tuple                 # compiled device models under PDK_ROOT, loaded before a deck
    corners: tuple              # names of the corners the kit's libraries are run at
    input_current_limit: float | None   # A; None where the devices model gate current
    override: str               # environment variable that names a regression's other model library

    def model_library(self):
        other = os.environ.get(self.override)
        if other:
            return _existing(Path(other).resolve(), f"model library named by {self.override}")
        return _existing(pdk_root() / self.models, f"{self.name} model library")

    def osdi_paths(self):
        return [_existing(pdk_root() / path, f"{self.name} compiled device model") for path in self.osdi]

    def section(self, process):
        try:
            return self.sections[process]
        except KeyError:
            raise KitError(f"{self.name} has no model section for process {process!r}; known: "
                           f"{', '.join(self.sections)}") from None

    @property
    def ngbehavior(self):
        return dict(self.settings).get("ngbehavior")

    @property
    def gate_current(self):
        """Whether the kit's devices model gate current."""
        return self.input_current_limit is None


PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# sky130's 1.8 V devices model no gate current, so an input current above the gmin level means an
# unsettled solution. SG13G2's PSP models carry 18 to 20 pA of gate current per input at 1.2 V, so
# its states are checked by KCL, gate current included.
SKY130 = Kit("sky130A", "sky130A/libs.tech/combined/sky130.lib.spice", {process: process for process in PROCESSES},
             (("ng_nomodcheck", True), ("ngbehavior", "hsa")), (), tuple(list(CORNERS)[:5]), 1e-15,
             "ERLEAK_MODEL_LIBRARY")
SG13G2 = Kit("ihp-sg13g2", "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
             {process: f"mos_{process}" for process in PROCESSES}, (),
             tuple(f"ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
             tuple(list(CORNERS)[5:]), None, "ERLEAK_MODEL_LIBRARY_SG13G2")


# THE LIBRARIES

SKY130_PINS = {"VGND": ("primary_ground", 0.0), "VNB": ("pwell", 0.0), "VPB": ("nwell", 1.0), "VPWR": ("primary_power", 1.0)}


class Library(str):
    """One library of the table, which is also its own name, so that it stands wherever a name did.

    kit, short, signoff_kit; netlist, cdl, lef, liberty ({corner} in the file name), verilog and
    primitives under PDK_ROOT; pins (power pin: pg_type and share of VDD); twins (the specification's
    name of a cell: the kit's full name, where the two differ); views
    of the kit's netlist; floor where the netlist's junctions have zero area, so that the floor
    devices are run and every state carries the floor flag; length_unit, metres per unit of the
    netlist's w and l;
    output_whens where the kit's leakage whens name the output level as well.
    """

    def __new__(cls, name, **facts):
        found = super().__new__(cls, name)
        found.__dict__.update(facts)
        return found

    def __reduce__(self):
        return library, (str(self),)

    def cell_name(self, cell):
        """The kit's full name of a cell, named by its kit short name or the specification's name."""
        return self.twins.get(cell, f"{self.prefix}{cell}")

    def kit_cell(self, name):
        """A cell's identity in every table, cache key and baseline: the kit's name without the library's prefix,
        from the specification's name (through the twins), the kit's short name or its full name."""
        return (name if name.startswith(self.prefix) else self.cell_name(name)).removeprefix(self.prefix)

    def cell_of(self, name):
        """The kit short name of one of the kit's full cell names."""
        if not name.startswith(self.prefix):
            raise KitError(f"{name} is no cell of {self}")
        return name.removeprefix(self.prefix)

    @property
    def enables(self):
        """{three-state cell: (its enable, the level that drives the output)}, from the kit's Liberty."""
        from . import catalogue

        return catalogue.enables(self)

    def pin_of(self, kind):
        """The power pin of a pg_type, or None."""
        return next((pin for pin, (found, _) in self.pins.items() if found == kind), None)

    def netlist_path(self):
        """The netlist that erleak characterises, or the one that ERLEAK_NETLIST_<SHORT> names for a regression."""
        variable = f"ERLEAK_NETLIST_{self.short.upper()}"
        other = os.environ.get(variable)
        if other:
            return _existing(Path(other).resolve(), f"{self.short} netlist named by {variable}")
        return _existing(pdk_root() / self.netlist, f"{self} netlist")

    def cdl_path(self):
        return _existing(pdk_root() / self.cdl, f"{self} CDL netlist")

    def lef_path(self):
        return _existing(pdk_root() / self.lef, f"{self} LEF")

    def verilog_paths(self):
        return (_existing(pdk_root() / self.verilog, f"{self} Verilog models"),
                _existing(pdk_root() / self.primitives, f"{self} primitives"))

    def shipped_liberty_path(self, corner_name):
        path = pdk_root() / self.liberty.format(corner=corner_name)
        return path if path.is_file() else None


HD_LIB = "sky130A/libs.ref/sky130_fd_sc_hd"
SG13G2_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell"

TABLE = (
    Library("sky130_fd_sc_hd", kit=SKY130, short="hd", signoff_kit="sky130hd", prefix="sky130_fd_sc_hd__",
            netlist=f"{HD_LIB}/spice/sky130_fd_sc_hd.spice", cdl=f"{HD_LIB}/cdl/sky130_fd_sc_hd.cdl",
            lef=f"{HD_LIB}/lef/sky130_fd_sc_hd.lef", liberty=HD_LIB + "/lib/sky130_fd_sc_hd__{corner}.lib",
            verilog=f"{HD_LIB}/verilog/sky130_fd_sc_hd.v", primitives=f"{HD_LIB}/verilog/primitives.v",
            pins=SKY130_PINS, twins={}, views=("kit", "cdl"), floor=True,
            length_unit=1e-6, output_whens=False),
    Library("sky130_fd_sc_hdll", kit=SKY130, short="hdll", signoff_kit="sky130hdll", prefix="sky130_fd_sc_hdll__",
            netlist="sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl", cdl="sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
            lef="sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
            liberty="sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
            verilog="sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v", primitives="sky130_fd_sc_hdll/verilog/primitives.v",
            pins=SKY130_PINS, twins={}, views=("kit",), floor=True,
            length_unit=1e-6, output_whens=False),
    Library("sg13g2_stdcell", kit=SG13G2, short="sg13g2", signoff_kit="ihp-sg13g2", prefix="sg13g2_",
            netlist=f"{SG13G2_LIB}/spice/sg13g2_stdcell.spice", cdl=f"{SG13G2_LIB}/cdl/sg13g2_stdcell.cdl",
            lef=f"{SG13G2_LIB}/lef/sg13g2_stdcell.lef", liberty=SG13G2_LIB + "/lib/sg13g2_stdcell_{corner}.lib",
            verilog=f"{SG13G2_LIB}/verilog/sg13g2_stdcell.v", primitives=f"{SG13G2_LIB}/verilog/sg13g2_udp.v",
            pins={"VSS": ("primary_ground", 0.0), "VDD": ("primary_power", 1.0)},
            twins={"mux2i_1": "sg13g2_mux2_1", "einvp_1": "sg13g2_einvn_2"},
            views=("kit",), floor=False, length_unit=1.0,
            output_whens=True),
)
LIBRARIES = TABLE
SHORT = {library: library.short for library in TABLE}
POWER_PINS = tuple(sorted({pin for library in TABLE for pin in library.pins}))


BOLTZMANN_OVER_CHARGE = 8.617333262e-5     # V/K


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def library_name(library, corner_name):
    """The name of a written library, and of its file under build/lib."""
    return f"erleak_{library}__{corner_name}"


def corner(name):
    """A corner of the table by name; a Corner made elsewhere (a regression's changed one) passes as it is."""
    if isinstance(name, Corner):
        return name
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


def cells_of(cells, name):
    """The kit short names of one library's cells, from a {library: cells} mapping or one list of names for every
    library, each resolved by Library.kit_cell and named once."""
    found = library(name)
    names = cells.get(found, ()) if isinstance(cells, dict) else cells
    return list(dict.fromkeys(found.kit_cell(name) for name in names))


def library(name):
    """The table's library of a name; a Library passes as it is."""
    for found in TABLE:
        if found == name:
            return found
    raise KitError(f"unknown library {name!r}; known: {', '.join(TABLE)}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A, sky130_fd_sc_hdll and ihp-sg13g2")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return path


def _existing(path, what):
    if not path.is_file():
        raise KitError(f"the kit has no {what} at {path}")
    return path


def netlist_path(lib):
    return library(lib).netlist_path()


def cdl_path(lib):
    return library(lib).cdl_path()


def verilog_paths(lib):
    """(cell models, table primitives) of the kit's Verilog for a library."""
    return library(lib).verilog_paths()


def lef_path(lib):
    return library(lib).lef_path()


def model_library(lib=None):
    """The model library of a library's kit (sky130's where none is named), or a regression's other one."""
    return (library(lib).kit if lib is not None else SKY130).model_library()


def shipped_liberty_path(lib, corner_name):
    """The kit's Liberty of a library and corner, or None where the kit ships none."""
    return library(lib).shipped_liberty_path(corner_name)


def pairs(libraries, corners):
    """(library, corner) of every corner asked for that a library's kit runs; a changed Corner counts by the name
    that it was changed from."""
    return [(library(name), corner(item)) for name in libraries for item in corners
            if corner(item).name.split("+")[0] in library(name).kit.corners]


@functools.lru_cache(maxsize=8)
def read_text(path):
    """A kit file's text; the shipped Liberty files are read by several steps, so the last few are kept."""
    path = Path(path)
    if path.suffix == ".gz":
        with gzip.open(path, "rt", errors="replace") as file:
            return file.read()
    return path.read_text(errors="replace")


# THE KIT'S NETLIST FILES

@functools.cache
def subckt_blocks(path):
    """Every .subckt block of a netlist file, by lower-case name, continuation lines joined, each line with the
    number of the file line where it starts."""
    lines = read_text(path).splitlines()
    joined = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line.rstrip()])
    blocks, current = {}, None
    for number, line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = [(number, line)]
            blocks[words[1].lower()] = current
        elif current is not None:
            current.append((number, line))
            if head == ".ends":
                current = None
    return blocks
