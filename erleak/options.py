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
"""

OPTIONS = {"gmin": 1e-18, "abstol": 1e-15, "reltol": 1e-6}

INPUT_CURRENT_LIMIT = 1e-15     # A; sky130 1.8 V devices model no gate current
NEGATIVE_POWER_LIMIT = 1e-17    # A, times VDD
KCL_RELATIVE = 1e-3
KCL_FLOOR = 1e-15               # A


def option_string(options=None):
    merged = dict(OPTIONS, **(options or {}))
    return " ".join(f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}"
                    for key, value in sorted(merged.items()))
