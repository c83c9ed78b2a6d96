# erleak

erleak measures the state-dependent leakage of sky130_fd_sc_hd cells and their sky130_fd_sc_hdll twins in ngspice and writes it as Liberty. It is a regression bench for a sign-off engineer who does not take the kit's leakage_power tables on trust: every figure in the written libraries comes from erleak's own operating points, run through libngspice with the kit's combined device models.

The cells are nand3_1, nor3_2, a21oi_1, mux2i_1, einvp_1 and inv_8 of both libraries, at tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95 and tt_125C_1v80. Each leakage state is one `op` with the cell's inputs at the rails. The leakage power is the power delivered by every source of the cell (VPWR, VPB and the inputs), and the parts are kept apart in the results table. A state whose operating point is suspect (a transient-op fallback, an input current above 1 fA, negative power, a missing vector) is rejected with an error that names the cell, state and corner, and nothing is stored for it.

einvp_1 with TE low is the `float` class: Z is left unconnected and settles where the leakage currents balance. Pin capacitance is charge over swing, each ramp of a transient integrated on its own, the largest over every side state; einvp_1's Z is measured with the driver off.

Before a library corner is written, every measured state is compared with the kit's shipped leakage_power table of the same corner (the kit gate): the median of |erleak - kit| / kit over the 38 states must be at most 50%. A corner that misses is left out and stands in `signoff/pending` with its median. In the run of 2026-12-19 (`make lib`, ngspice-45) the gate holds only at hd ss_n40C_1v44 (44.0%); tt_125C_1v80 has no shipped table and is written for both libraries. `reports/kit_gate.md` gives the medians per cell and the shipped states that look wrong.

## Commands

Both commands do all their own set-up on a fresh machine (a Python 3.11 virtual environment in `.venv` with the packages of `pyproject.toml`):

| Command | What it does |
|---|---|
| `make lib` | characterises the cells and writes the merged libraries to `build/lib/erleak_<library>__<corner>.lib` |
| `make test` | runs the tests (about two minutes; the session tests load the model library several times) |

`make reports` rewrites the short reports in `reports/` (kit gate, hd/hdll ratio, einvp_1 float states, pin capacitance against the kit) from the cached results.

The kit is read in place from `$PDK_ROOT`, which must hold `sky130A` and `sky130_fd_sc_hdll`. `ngspice` and `libngspice` (ngspice 45) must be installed. Results are cached in `build/cache/erleak.sqlite`; `.venv/bin/erleak clean` removes the cache and `erleak characterize --no-cache` simulates everything again.

## Sign-off

The project needs the `signoff` command. Its configurations are `signoff/erleak_hd.toml` and `signoff/erleak_hdll.toml`, which include the locked limits files. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part of the plan that is not built yet.

## Package versions

InSpice 1.5 is installed for the peer simulation, which is not built yet, because it is the newest release that imports on Python 3.11 (later releases need 3.12).

## Layout

| Path | Contents |
|---|---|
| `erleak/` | the Python package: kit paths, netlists, session, states, pin capacitance, cache, Liberty, kit gate, reports, command line |
| `decks/` | SPICE deck templates |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `tests/` | pytest; `tests/cases/` holds decks and netlists written for the tests, `tests/faults/` the planted faults |
| `bench/` | benchmarks, whose figures go to `reports/` |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | design notes |
