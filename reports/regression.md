# Regression against the baselines

Each change below re-runs every state of the committed baselines (tt_025C_1v80 and tt_125C_1v80, the eight cells of both libraries) with that one change, and compares the total supply current of each state. A state is flagged when it moves by more than 3% or 1 pA, whichever is larger. Figures from run make regress, 2026-12-20, ngspice-45.

## process

| Change | Library | States | Flagged | Largest move | State | Unrequested |
|---|---|---:|---:|---:|---|---|
| process=tt | sky130_fd_sc_hd | 88 | 0 | +0.0% | nand3_1 111 at tt_125C_1v80 |  |
| process=tt | sky130_fd_sc_hdll | 88 | 0 | -0.0% | nand3_1 011 at tt_125C_1v80 |  |
| process=ff | sky130_fd_sc_hd | 88 | 59 | +2055.9% | inv_8 1 at tt_125C_1v80 |  |
| process=ff | sky130_fd_sc_hdll | 88 | 47 | +527.7% | einvp_1 01 at tt_125C_1v80 |  |
| process=ss | sky130_fd_sc_hd | 88 | 46 | -89.5% | a21oi_1 110 at tt_125C_1v80 |  |
| process=ss | sky130_fd_sc_hdll | 88 | 40 | -87.3% | einvp_1 00 at tt_125C_1v80 |  |
| process=sf | sky130_fd_sc_hd | 88 | 51 | +912.2% | einvp_1 00 at tt_025C_1v80 |  |
| process=sf | sky130_fd_sc_hdll | 88 | 46 | +748.5% | einvp_1 00 at tt_125C_1v80 |  |
| process=fs | sky130_fd_sc_hd | 88 | 45 | +1467.1% | einvp_1 11 at tt_125C_1v80 |  |
| process=fs | sky130_fd_sc_hdll | 88 | 44 | +1119.5% | einvp_1 11 at tt_125C_1v80 |  |

## temp

| Change | Library | States | Flagged | Largest move | State | Unrequested |
|---|---|---:|---:|---:|---|---|
| temp=-40 | sky130_fd_sc_hd | 88 | 44 | -100.0% | inv_8 0 at tt_125C_1v80 |  |
| temp=-40 | sky130_fd_sc_hdll | 88 | 43 | -99.9% | nand2_1 01 at tt_125C_1v80 |  |
| temp=25 | sky130_fd_sc_hd | 88 | 44 | -99.7% | a21oi_1 110 at tt_125C_1v80 |  |
| temp=25 | sky130_fd_sc_hdll | 88 | 43 | -99.8% | a21oi_1 110 at tt_125C_1v80 |  |
| temp=125 | sky130_fd_sc_hd | 88 | 44 | +33363.6% | a21oi_1 110 at tt_025C_1v80 |  |
| temp=125 | sky130_fd_sc_hdll | 88 | 43 | +60161.8% | a21oi_1 110 at tt_025C_1v80 |  |

## vdd

| Change | Library | States | Flagged | Largest move | State | Unrequested |
|---|---|---:|---:|---:|---|---|
| vdd=1.62 | sky130_fd_sc_hd | 88 | 59 | -72.4% | einvp_1 11 at tt_025C_1v80 |  |
| vdd=1.62 | sky130_fd_sc_hdll | 88 | 36 | -71.8% | einvp_1 11 at tt_025C_1v80 |  |
| vdd=1.98 | sky130_fd_sc_hd | 88 | 60 | +197.5% | einvp_1 11 at tt_025C_1v80 |  |
| vdd=1.98 | sky130_fd_sc_hdll | 88 | 51 | +195.7% | einvp_1 11 at tt_025C_1v80 |  |

## gmin

| Change | Library | States | Flagged | Largest move | State | Unrequested |
|---|---|---:|---:|---:|---|---|
| gmin=1e-12 | sky130_fd_sc_hd | 88 | 88 | +9062.9% | nand3_1 100 at tt_025C_1v80 |  |
| gmin=1e-12 | sky130_fd_sc_hdll | 88 | 88 | +10580.7% | nand3_1 100 at tt_025C_1v80 |  |

## abstol

| Change | Library | States | Flagged | Largest move | State | Unrequested |
|---|---|---:|---:|---:|---|---|
| abstol=1e-12 | sky130_fd_sc_hd | 88 | 0 | -0.1% | nand3_1 100 at tt_025C_1v80 |  |
| abstol=1e-12 | sky130_fd_sc_hdll | 88 | 0 | +0.5% | nand3_1 001 at tt_025C_1v80 |  |

## reltol

| Change | Library | States | Flagged | Largest move | State | Unrequested |
|---|---|---:|---:|---:|---|---|
| reltol=0.001 | sky130_fd_sc_hd | 88 | 0 | -0.1% | nand3_1 100 at tt_025C_1v80 |  |
| reltol=0.001 | sky130_fd_sc_hdll | 88 | 0 | +0.5% | nand3_1 001 at tt_025C_1v80 |  |

## ngbehavior

| Change | Library | States | Flagged | Largest move | State | Unrequested |
|---|---|---:|---:|---:|---|---|
| ngbehavior=default | sky130_fd_sc_hd | 88 | 0 | -0.1% | nand3_1 100 at tt_025C_1v80 |  |
| ngbehavior=default | sky130_fd_sc_hdll | 88 | 21 | -7.9% | a21oi_1 110 at tt_125C_1v80 |  |

## models

| Change | Library | States | Flagged | Largest move | State | Unrequested |
|---|---|---:|---:|---:|---|---|
| models=$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice | sky130_fd_sc_hd | 88 | 47 | +162.3% | nand2_1 11 at tt_125C_1v80 |  |
| models=$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice | sky130_fd_sc_hdll | 88 | 29 | +355.4% | buf_1 1 at tt_125C_1v80 |  |
