"""Simulator options for every leakage operating point.

gmin 1e-18: at ngspice's default of 1e-12 the gmin conductance carries more
current than the devices in the low states (nand3_1 state 000 at tt, 25 C
reads 1.87 pA of gmin current against 31 fA of device current).  From 1e-18
down the state currents move by less than 0.1%.

abstol 1e-15: the source currents cannot be resolved below their rounding
floor of 2e-17 to 7e-17 A.  A tighter abstol can make Newton, gmin and
source stepping fail, after which ngspice falls back to a transient operating
point that reads nanowatts for a state of tens of femtowatts.  At 1e-15 the
low states agree within 0.02% with the tighter settings where those converge.

reltol 1e-6: the large states (well current through VPB) settle to six digits.

itl1 500: in a deck of the eight hd cells with the floor and sweep devices,
einvp_1's float state 00 at tt, 25 C ran out of ngspice's default 100 Newton
iterations, and gmin and source stepping then failed into a transient operating
point; with 500 Newton converges to within 3e-5 of the same state in a deck of
einvp_1 alone.

Each kit's spinit settings are in the library table: sky130 sets
ngbehavior=hsa and ng_nomodcheck (without hsa the ff and hdll states move by
up to 29%), and SG13G2 sets neither but loads its compiled PSP models.  They
are part of the option string, and with it of every cache key and baseline
header.
"""

import math

from .. import kit as kits
from ..errors import OptionError

OPTIONS = {"gmin": 1e-18, "abstol": 1e-15, "reltol": 1e-6, "itl1": 500}
SETTINGS = ("ng_nomodcheck", "ngbehavior")      # ngspice set variables that a kit may give a value

NEGATIVE_POWER_LIMIT = 1e-17    # A, times VDD
KCL_RELATIVE = 1e-3
SPICE_ABSTOL = 1e-12            # A, ngspice's own abstol, where a run leaves it unset


def merged(options=None, kit=None):
    """Options and the kit's settings (sky130's where no kit is named) with the changes of options; a change
    to None leaves that one unset."""
    found = dict(OPTIONS, **dict((kit or kits.SKY130).settings))
    for key, value in (options or {}).items():
        if key not in OPTIONS and key not in SETTINGS:
            raise ValueError(f"unknown simulator option {key!r}; known: {', '.join((*OPTIONS, *SETTINGS))}")
        found[key] = value
    return {key: value for key, value in found.items() if value is not None}


def _text(key, value):
    if value is True:
        return key
    return f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}"


def option_string(options=None, kit=None):
    """Every option, setting and compiled model that the kit loads, for the cache key and the baseline header."""
    found = merged(options, kit)
    spice = [_text(key, value) for key, value in sorted(found.items()) if key in OPTIONS]
    settings = [f"set {_text(key, value)}" for key, value in sorted(found.items()) if key in SETTINGS]
    return " ".join(spice + settings + [f"osdi $PDK_ROOT/{path}" for path in (kit or kits.SKY130).osdi])


def spice_options(options=None):
    """The .option line's text."""
    return " ".join(_text(key, value) for key, value in sorted(merged(options).items()) if key in OPTIONS)


def set_commands(options=None, kit=None):
    """What a session sends before it loads a deck: the set variables, then the compiled models."""
    kit = kit or kits.SKY130
    found = merged(options, kit)
    return ([f"set {_text(key, value)}" for key, value in sorted(found.items()) if key in SETTINGS]
            + [f"osdi {path}" for path in kit.osdi_paths()])


# CHANGED VALUES

# Open bounds of a value that a regression may change
LIMITS = {"gmin": (0.0, None), "abstol": (0.0, None), "reltol": (0.0, 1.0), "vdd": (0.0, None), "vdd_scale": (0.0, None),
          "temp": (-273.15, None)}


def check(name, value):
    """OptionError where a changed option or operating condition cannot be simulated."""
    if name == "ngbehavior":
        compatibility(value)
        return
    low, high = LIMITS[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= low or (high is not None and value >= high):
        bound = f"above {low:g}" + ("" if high is None else f" and below {high:g}")
        raise OptionError(f"must be a finite number {bound}")


# COMPATIBILITY MODES

# ngspice 45 prints the selected flags after loading a deck, in this order
FLAGS = ("hs", "ps", "xs", "lt", "ki", "ll", "s3", "eg", "spe", "a")
SPECTRE_CLEARS = ("ps", "lt", "ki", "eg")     # flags that ngspice 45 drops when spe is given


def _joined(mode):
    return mode == "" or any(mode.startswith(flag) and _joined(mode[len(flag):]) for flag in FLAGS)


def compatibility(mode):
    """The flags that ngspice selects for an ngbehavior mode, in its printed order; None selects none."""
    if mode is None:
        return ()
    if not isinstance(mode, str) or not mode or not _joined(mode):
        raise OptionError(f"unknown ngbehavior mode {mode!r}; a mode joins the flags {', '.join(FLAGS)} "
                          "(such as hsa, lta, ltpsa, kia, spe or all), or 'default' leaves it unset")

    # ngspice searches the whole text for each flag, so a flag can also form across two others
    found = [flag for flag in FLAGS if flag in mode]

    # Reject the pairs of which ngspice drops one, so that the mode asked for is the mode simulated
    if "hs" in found and "ps" in found:
        raise OptionError(f"ngbehavior mode {mode!r} holds hs and ps, and ngspice drops hs for ps")
    if "spe" in found and any(flag in found for flag in SPECTRE_CLEARS):
        raise OptionError(f"ngbehavior mode {mode!r} holds spe, which makes ngspice drop "
                          + ", ".join(flag for flag in SPECTRE_CLEARS if flag in found))
    return tuple(found)


def mode_note(mode):
    """The line that ngspice prints on loading a deck under an ngbehavior mode."""
    flags = compatibility(mode)
    if not flags:
        return "Note: No compatibility mode selected!"
    return "Note: Compatibility modes selected: " + " ".join(flags)
