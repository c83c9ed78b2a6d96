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

ngbehavior=hsa and ng_nomodcheck are the kit's spinit settings.  Without hsa
the ff and hdll states move by up to 29%, so the settings are part of the
option string, and with it of every cache key and baseline header.
"""

OPTIONS = {"gmin": 1e-18, "abstol": 1e-15, "reltol": 1e-6, "itl1": 500}
SETTINGS = {"ngbehavior": "hsa", "ng_nomodcheck": True}     # ngspice 'set' variables; True sets a flag

INPUT_CURRENT_LIMIT = 1e-15     # A; sky130 1.8 V devices model no gate current
NEGATIVE_POWER_LIMIT = 1e-17    # A, times VDD
KCL_RELATIVE = 1e-3
KCL_FLOOR = 1e-15               # A


def merged(options=None):
    """Options and settings with the changes of options; a change to None leaves that one unset."""
    found = dict(OPTIONS, **SETTINGS)
    for key, value in (options or {}).items():
        if key not in found:
            raise ValueError(f"unknown simulator option {key!r}; known: {', '.join(found)}")
        found[key] = value
    return {key: value for key, value in found.items() if value is not None}


def _text(key, value):
    if value is True:
        return key
    return f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}"


def option_string(options=None):
    """Every option and setting, for the cache key and the baseline header."""
    found = merged(options)
    spice = [_text(key, value) for key, value in sorted(found.items()) if key in OPTIONS]
    settings = [f"set {_text(key, value)}" for key, value in sorted(found.items()) if key in SETTINGS]
    return " ".join(spice + settings)


def spice_options(options=None):
    """The .option line's text."""
    return " ".join(_text(key, value) for key, value in sorted(merged(options).items()) if key in OPTIONS)


def set_commands(options=None):
    return [f"set {_text(key, value)}" for key, value in sorted(merged(options).items()) if key in SETTINGS]
