# erleak

erleak measures the state-dependent leakage of sky130_fd_sc_hd cells and their sky130_fd_sc_hdll twins in ngspice and writes it as Liberty. It is a regression bench for a sign-off engineer who does not take the kit's leakage_power tables on trust: every figure in the written libraries comes from erleak's own operating points, run through libngspice with the kit's combined device models.

Each leakage state is one `op` with the cell's inputs at the rails. The leakage power is the power delivered by every source of the cell (VPWR, VPB and the inputs), and the parts are kept apart in the results table. A state whose operating point is suspect (a transient-op fallback, an input current above 1 fA, negative power, a missing vector) is rejected with an error that names the cell, state and corner, and nothing is stored for it.

## Commands

Both commands do all their own set-up on a fresh machine (a Python 3.11 virtual environment in `.venv` with the packages of `pyproject.toml`):

| Command | What it does |
|---|---|
| `make lib` | characterises the cells and writes the merged libraries to `build/lib/erleak_<library>__<corner>.lib` |
| `make test` | runs the tests (about a minute; the session tests load the model library several times) |

The kit is read in place from `$PDK_ROOT`, which must hold `sky130A` and `sky130_fd_sc_hdll`. `ngspice` and `libngspice` (ngspice 45) must be installed. Results are cached in `build/cache/erleak.sqlite`; `erleak clean` removes the cache and `erleak characterize --no-cache` simulates everything again.

## Sign-off

The project needs the `signoff` command. Its configurations are `signoff/erleak_hd.toml` and `signoff/erleak_hdll.toml`, which include the locked limits files. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part of the plan that is not built yet.

## Package versions

InSpice 1.5 is used for the peer simulation because it is the newest release that imports on Python 3.11 (later releases need 3.12).

## Layout

| Path | Contents |
|---|---|
| `erleak/` | the Python package: kit paths, netlists, session, states, cache, Liberty, command line |
| `decks/` | SPICE deck templates |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `tests/` | pytest; `tests/cases/` holds inputs written for the tests |
| `bench/` | benchmarks, whose figures go to `reports/` |
| `doc/` | design notes |
