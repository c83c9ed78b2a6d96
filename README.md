# erleak

erleak measures the state-dependent leakage of sky130_fd_sc_hd cells, their sky130_fd_sc_hdll twins and their twins in IHP's SG13G2 library (sg13g2_stdcell) in ngspice and writes it as Liberty. It is a regression bench for a sign-off engineer who does not take the kits' leakage_power tables on trust: every figure in the written libraries comes from erleak's own operating points, run through libngspice with each kit's own device models (sky130's combined models, SG13G2's PSP models compiled to OSDI).

The cells are nand3_1, nor3_2, a21oi_1, mux2i_1, einvp_1 and inv_8 of both libraries, at tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95, tt_100C_1v80 and tt_125C_1v80. buf_1 and nand2_1 are characterised the same way, because Yosys's ABC cannot map a design onto the six cells alone. A cell is added by naming it (`doc/cells.rst`): its output comes from the kit CDL's `*.PININFO`, and the enable of a three-state output from the `three_state` attribute of the kit's Liberty. A cell is known everywhere by the kit's name, in the results tables, cache keys, fragments and baselines, so SG13G2's twins of mux2i_1 and einvp_1 are mux2_1 and einvn_2 there, and a cell named twice (`mux2i_1 mux2_1`) is run and written once. A cell whose kit Liberty holds a storage group (ff, latch or statetable, such as sky130_fd_sc_hd__dfxtp_1 or sg13g2_dfrbpq_1) is refused with its group named before any session starts, because its leakage depends on a stored bit that a combinational state never sets. Each leakage state is one `op` with the cell's inputs at the rails. The leakage power is the power delivered by every source of the cell (VPWR, VPB and the inputs), and the parts are kept apart in the results table. A state whose operating point is suspect (a transient-op fallback, an input current above 1 fA, negative power, a missing vector, source currents that do not sum to zero within 1e-3 of the largest plus abstol times the cell's node count) is rejected with an error that names the cell, state and corner, nothing is stored for it, and its cell is left out while the other cells go on.

einvp_1 with TE low is the `float` class: Z is left unconnected and settles where the leakage currents balance. Pin capacitance is charge over swing, each ramp of a transient integrated on its own, the largest over every side state; einvp_1's Z is measured with the driver off.

Before a library corner is written, every measured state is compared with the kit's shipped leakage_power table of the same corner (the kit gate): the median of |erleak - kit| / kit over the 38 states of the six cells must be at most 50%. A corner that misses is left out and stands in `signoff/pending` with its median. Every cell, the six included, is held to the same bound on its own median, and a written corner leaves out a cell that misses it. A cell with one state (a tie or a decap) has no leakage_power group in either kit, so its measured state is compared with the shipped cell_leakage_power (SG13G2 typ_1p20V_25C: decap_8 791.2 pW, tiehi 58.07 pW, tielo 57.85 pW), held to the same bound on its own and kept out of the six cells' median. Any other cell for which the shipped file holds no leakage state, and a one-state cell without a cell_leakage_power, is listed by name in `reports/kit_gate.md` as not compared and never counts as a pass. hd ships one cell_leakage_power, to 1 part in 10000, for conb_1 and decap_8 (0.0032400370 and 0.0032400690 nW at tt_025C_1v80), which the report lists as a finding on the shipped library when a run holds both. In the run of 2026-12-20 (`make lib`, ngspice-45) the gate holds only at hd ss_n40C_1v44 (44.2%), which is written with nor3_2, mux2i_1 and inv_8 and leaves out nand3_1 (222.5%), a21oi_1 (70.3%), einvp_1 (97.5%), buf_1 (278.6%) and nand2_1 (140.9%), each standing in `signoff/pending`. hdll ships no tt_100C_1v80 or tt_125C_1v80 Liberty and hd none at tt_125C_1v80, so those corners have no table to compare and are written. The kit's hdll ss_n40C_1v44 Liberty ships cell_leakage_power 0 and no leakage_power group for each of the eight cells (34 of its 324 cells have states), so that corner has no states to compare either; it is written as the unshipped corners are, never counted as a pass, and the shipped zeros are listed in `reports/kit_gate.md` as a finding on the shipped library.

`reports/kit_gate.md` gives the medians per cell, the shipped states that look wrong, and the causes of the misses as erleak measures them (run `make reports`, 2026-12-20, ngspice-45). At ff_100C_1v95 every state lies 7 to 43 times below the kit, in nearly the kit's order (rank correlation 0.97 in hd and 0.95 in hdll), and at hd tt_100C_1v80 1.3 to 96 times below. From 25 to 100 C the kit's hd table rises 272 times where erleak rises 14.6 times. At tt_025C_1v80 the bulk-carried states (GIDL and junction current) miss by a median of 76% in hd and the channel-carried ones by 26%. The kit's netlists carry no junction areas, so every junction has BSIM4's fixed floor of 1e-14 A. 23 of the 38 hd states at ss_n40C_1v44, the one corner that passes, read that floor and carry the flag `floor_limited`.

## The SG13G2 twins

Each library is described once, in the library table of `erleak/kit/__init__.py`: its kit (model library and the section of each process corner, the ngspice settings and compiled models loaded before a deck, the corners it runs at, whether its inputs carry gate current), its netlist, CDL, LEF, Liberty and Verilog, its power pins, the kit's name of each erleak cell and the enable of each three-state cell. Every stage takes that object, so the SG13G2 twins run through the same decks, sessions, cache, gate, Liberty writer and regression as hd and hdll.

| erleak cell | SG13G2 cell | Difference |
|---|---|---|
| nand3_1, nor3_2, a21oi_1, inv_8, buf_1, nand2_1 | sg13g2_<cell> | output port first, VDD and VSS only (no bulk pins), sg13_lv_nmos and sg13_lv_pmos |
| mux2i_1 | sg13g2_mux2_1 | non-inverting (X); the kit has no mux2i |
| einvp_1 | sg13g2_einvn_2 | enable TE_B, active low; the float class is TE_B high, taken from TE_B and never from the output level |

The corners are the six of the kit's Liberty: typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, typ_1p50V_25C, slow_1p35V_125C and fast_1p65V_m40C, with the mos_tt, mos_ss and mos_ff sections of `cornerMOSlv.lib`. A session loads the kit's compiled models (psp103, psp103_nqs, r3_cmc, mosvar) before its deck and leaves ngbehavior unset; sky130 sessions set ngbehavior=hsa and ng_nomodcheck. A session checks the note that ngspice prints on loading against its kit's mode. The settings and the compiled models are part of the option string, and the bytes of every compiled model file are part of the model digest, so a change of either misses the cache and shows in the regression header.

The PSP models carry gate current (18 to 20 pA per input at 1.2 V), so the inputs deliver part of every state's power, and sky130's rule that rejects an input current above 1 fA does not apply; these states are checked by KCL, gate current included. The regression judges every state, on both kits, on its total leakage power over VDD and keeps the supply current beside it: with the mos_tt oxide thickness moved from 1.0000 to 1.0040, sg13g2 a21oi_1 state 111 moves -9.7% in power but -0.30 pA in supply current (`test_thicker_oxide_moves_a21oi_111_on_power_and_hardly_on_supply`).

The kit's leakage whens name the output too (inv_8: `A&!Y`), so a state is matched by its inputs and its measured output level. The kit ships no state of einvn_2 with the driver off, so its float states are not compared. In the run of 2026-12-20 (`make lib CORNERS=...` at the six corners, ngspice-45) the gate holds at every corner, with medians of 0.9 to 4.6% over the 36 compared states of the six cells, and all six corners are written. The written libraries have pg_pin VDD (primary_power) and VSS (primary_ground), a voltage_map, and the kit's units (leakage_power_unit 1pW).

## Requirements

| Item | Requirement |
|---|---|
| Python | 3.11 as `python3`, or named with `make ... SYSTEM_PYTHON=/path/to/python3.11`; the pinned packages (InSpice 1.5 among them) do not install on 3.12 |
| ngspice | the `ngspice` executable and the shared library libngspice, both ngspice 45; set `ERLEAK_LIBNGSPICE` to the library's path where the loader cannot find `libngspice` |
| Kits | `$PDK_ROOT` holds `sky130A`, `sky130_fd_sc_hdll` and `ihp-sg13g2`; the kits are read in place |
| Sign-off | the `signoff` command |

## Commands

Both commands do all their own set-up on a fresh machine (a virtual environment in `.venv` with the packages of `pyproject.toml`):

| Command | What it does |
|---|---|
| `make lib` | characterises the cells and writes the merged libraries to `build/lib/erleak_<library>__<corner>.lib` |
| `make test` | runs the tests: 11 min 6 s on two cores in `.ci/run` on 2026-12-20, after about half a minute of set-up on a fresh machine (the session tests load the model library several times) |

`make lib` ends with a summary that names every library corner, the file written for it or the reason it was left out. Cells, corners and libraries are chosen with make variables, for example `make lib CELLS="nand3_1 einvp_1" CORNERS=tt_125C_1v80` or `LIBRARIES=sky130_fd_sc_hd`. Library, cell and corner names are checked before any session starts or any file is removed. Each `make lib` first clears `build/liberty` and `build/lib`, so they hold the libraries of the last run only, and a run that fails says so in its summary and leaves no earlier library behind. The written corners and cells are held against the sign-off configurations and `signoff/pending` only by a run of all eight cells at every corner that a configuration names, as CI makes it; the summary of a smaller run says which lists it did not compare.

## The kit's catalogue and whole libraries

`.venv/bin/erleak catalogue --libraries L...` reads the kit's shipped Liberty of the library's reference corner (tt_025C_1v80 for hd and hdll, typ_1p20V_25C for SG13G2) with liberty-parser and keeps only what describes a cell: pin names and directions, functions, `three_state`, pg_pins and the storage groups. It classes every cell (combinational, tie, no signal, sequential, special), checks its pins against the netlist subcircuit's ports and the CDL's `*.PININFO`, and writes `catalogue.md` with every refused cell and its reason (`reports/catalogue.md` is the committed one). `CELLS` (`--cells`) takes the kit's names of the cells, `all` (every combinational, tie and no-signal cell that the catalogue does not refuse) or a class, such as `make lib LIBRARIES=sg13g2_stdcell CELLS=combinational CORNERS=typ_1p20V_25C`. A cell whose kit Liberty holds a storage group is refused before anything runs. The catalogue of 2026-12-20 (`erleak catalogue`) holds 428 hd cells, of which 326 are combinational, 69 sequential and 33 ties, no-signal or special cells, 324 hdll cells and 84 SG13G2 cells (58 combinational). A second power pin at the primary supply's voltage (hd's KAPWR, which the kit's Liberty gives the pg_type backup_power) is a copy of the primary supply: it sits at VDD in every state, and its power is counted in `p_vpwr`.

Every class that a block needs is measured and written. A combinational cell has a state for every input vector and every output's function, a tie (conb_1, tiehi, tielo) or a decap one state, written as cell_leakage_power and one leakage_power group without `when`, and each output of a tie its constant function. A three-state output's states with the driver off are the float class, from the output's `three_state` attribute, and the output's capacitance is measured with the driver off. A cell whose netlist holds no device (tap, fill) is left out and listed, never written as 0. The kit's netlists hold resistor and diode lines in some cells (hd conb_1, diode_2); a model that the model library defines as a subcircuit of two ports is taken as a two-terminal device. Every written function is checked against the kit's Liberty at each measured state before the cell is written.

Before any session starts, every device of every cell is checked against the kit's model library: its model must be defined in the process section and its length and width (divided by `nf`) must lie in one of the model's bins. A cell that fails is left out with the model and size named. The junction-floor device of each model is 1 um wide where the model's bins hold that width, and is placed in the middle of the widest bin otherwise (0.405 um for sky130's special_nfet_01v8, whose tt bins span 0.36 to 0.42 um).

The cells of each library and corner are run in batches: a session's deck holds cells in order up to a bound of transistors (`runner.DEVICE_BOUND`), and the single devices of the junction floor and the stack model's sweeps have a batch of their own. An `op` or transient in a larger deck is slower, because every cell of the deck is in the circuit matrix, and the bound was chosen from `bench/batches.py` (`reports/benchmark.md`, "Session deck size"). A batch whose deck does not load, or whose worker dies, is split and its cells run one by one, so that the cell that fails is named. A rejected state, a cell that cannot load, or a device outside its bins leaves out that cell only: the corner's results table holds the cells that finished, `<corner>.left_out.csv` names every cell left out with its reason, and the summary of `make lib` counts both. A run prints a progress line every 30 s: the jobs taken of all, the cells finished and left out, and the time left at the rate so far. On 8 cores, with the bound at 25 transistors, the whole combinational SG13G2 library at typ_1p20V_25C took 43.7 s and the whole combinational hd library at tt_025C_1v80 11 min 38 s, with 307 cells finished and the 9 cells of two outputs left out (`reports/benchmark.md`, "Whole libraries at one corner", 2026-12-20). With the bound at 50 and the cells of two outputs, ties and decaps added, a library corner of hd or hdll took 44 to 47 CPU-minutes in the whole-library runs (`reports/benchmark.md`, "Whole hd and hdll libraries"), 5.5 to 5.9 min on 8 cores at best, so the 5-minute goal is still missed and stands in `signoff/pending`. The whole SG13G2 library at its six corners (`bench/whole_sg13g2.py`, 2026-12-20) writes 62 cells at every corner, all within the kit gate (per-cell medians up to 10%, by family in `reports/benchmark.md`, "Whole SG13G2 library"), with sg13g2_antennanp left out because its diode models are not in the sections that the sessions load; its peer takes 77 to 97 s a corner on 2 cores, no process above 469 MB, and misses nothing.

Sessions run in parallel, one ngspice process each, as many at once as `JOBS` says (`--jobs` on the command line). It defaults to the number of cores that the process may run on (`nproc`, which a CPU affinity mask such as `taskset` narrows). Only one run at a time works in a build folder: a second run on the same `--build` waits until the first ends and then takes the first run's states from the cache.

These make variables choose what a target runs on and where it writes:

| Variable | Default | Meaning |
|---|---|---|
| `LIBRARIES` | sky130_fd_sc_hd, sky130_fd_sc_hdll and sg13g2_stdcell | the libraries that every target runs on |
| `CELLS` | the eight cells of every library, and `sg13g2_stdcell:all` | the cells that `make lib`, `check`, `map` and `peer` run on; a name written `LIBRARY:NAME` asks for that library only. `make reports`, `stack`, `search`, `loading` and `baseline` run on the eight cells (`SPEC_CELLS`) unless `CELLS` is named on the command line, and `make mis` on its four MIS cells, refusing any other |
| `CORNERS` | the five sky130 corners and slow_1p08V_125C | the corners, each library at those of its own kit (`SG13G2_CORNERS` names all six of SG13G2); `make baseline` runs at every corner of each kit, and `make loading` and `make mis` keep their own corners unless `CORNERS` is named on the command line; the loading bench refuses a corner other than tt_025C_1v80, tt_125C_1v80, typ_1p20V_25C and slow_1p08V_125C |
| `JOBS` | the cores that the process may run on | sessions at once |
| `BUILD` | `build` | the folder of the cache, results, libraries and reports |
| `REPORTS` | `$(BUILD)/reports` | where every target writes its reports; `REPORTS=reports` rewrites the committed ones |
| `CHANGES` | the whole fixed list | the kinds of change that `make regress` runs, such as `none` |
| `SYSTEM_PYTHON` | `python3` | the Python 3.11 that the environment is made with |

`make check`, `make map`, `make peer`, `make stack`, `make search` and `make loading` run on all three libraries, each at its own kit's corners (`CHECKED` in the Makefile). CI builds and signs off the eight cells of hd and hdll at their five corners and the whole SG13G2 library (its combinational cells, ties and decaps, 62 written cells) at slow_1p08V_125C, where the planted SG13G2 faults are caught: the whole library at SG13G2's six corners does not fit in CI's hour on 2 cores, so the other five SG13G2 corners are not built in CI, `signoff/erleak_sg13g2.toml` lists exactly what CI builds, and those corners stand in `signoff/pending`. `make lib LIBRARIES=sg13g2_stdcell CORNERS="typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_25C slow_1p35V_125C fast_1p65V_m40C"` builds them (the committed SG13G2 baselines hold the eight cells at all six, and `make no-change` runs them). CI runs the loading bench on nand3_1 and einvp_1 and the MIS sweep on hd nand2_1 and nor3_2 at tt_025C_1v80; `make loading` and `bench/mis.py` run them whole. `make check` runs OpenSTA (sta 3.1.0) on every written library. Its netlist is generated for each written library and corner from the cells that the library file holds, so a cell that the kit gate leaves out of a corner is not in that corner's netlist. It goes to `build/opensta/<library>/<corner>/cells.v` and holds one instance of each written cell, named by its short name, with every input a primary input. `CELLS` narrows it to the written cells among those named, and a library that holds none of them is not checked. Vector k of `set_case_analysis` puts state k (k modulo the cell's state count) on every cell, and there are as many vectors as the largest state count among the cells, so every state of every cell is visited (eight vectors for the eight cells). The Leakage column of `report_power`, for the design and for each instance, must lie within 5% of the results table (for einvp_1 with TE low and einvn_2 with TE_B high, the float state); a miss fails CI. In the run of 2026-12-20 (`make check`, on the netlist of the six specification cells that it used then) the worst per-instance error is 3.3e-6 at hd ss_n40C_1v44, 3.9e-6 at hd tt_125C_1v80, 3.5e-6 at hdll tt_100C_1v80, 3.9e-6 at hdll tt_125C_1v80 and 3.1e-6 to 3.9e-6 at the six SG13G2 corners, the rounding of the six written digits.

OpenSTA reads leakage in ways a user of these libraries must know. Each was measured with sta 3.1.0 on erleak's hd tt_125C_1v80 library (`tests/test_opensta.py` for the first three):

- An input left without case analysis makes it ignore the case analysis of the others and weight every when by its duty, so nand3_1 under vector 1xx reports the plain mean of its eight states.
- Where no when group matches the vector (nand3_1 with its A&B&C group removed, vector 111), it also ignores the case analysis: each remaining when counts at a duty of 1/8 and the uncovered eighth at cell_leakage_power.
- With `related_pg_pin : "VGND"` in the leakage groups it drops every when, and vectors 111 and 000 both report the mean.
- An output with no timing arc keeps its default activity under case analysis: with every input of the six-cell netlist at 0, einvp_1 shows 0.286 uW of switching power on Z. The check therefore reads the Leakage column, not Total, and sets the inputs' activity to zero as well.

`make map` maps `tests/cases/adder_mux.v` (a 4-bit adder and a 4:1 mux) onto every written library with Yosys (`read_liberty -lib`, `synth -flatten`, `abc -liberty`, `stat -liberty`) and proves the mapped netlist equal to the RTL with `equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`. The cells are modelled by the kit's own Verilog functional models, which erleak extracts from the kit's file because Yosys cannot read SG13G2's `sg13g2_stdcell.v` as it is shipped. The extraction drops the specify blocks, names every unnamed instance of a table primitive (the `ihp_mux2` of mux2_1) and writes each `notif0` as an assignment, since Yosys 0.69 reads `notif0` as `notif1`. The combinational table primitives that the models use (sky130's `primitives.v`, SG13G2's `sg13g2_udp.v`) become Verilog modules with the same truth tables, sequential ones are left out, and a table row that cannot be read is an error. In the run of 2026-12-20 (`make map`) the design maps onto 43 cells at hd tt_125C_1v80, hdll tt_100C_1v80 and hdll tt_125C_1v80 alike: 19 nand2_1, 13 inv_8, 7 nand3_1, 3 mux2i_1 and 1 a21oi_1. `erleak map` on the six SG13G2 corners (2026-12-20) gives the same 43 cells, with mux2_1 in place of mux2i_1. hd ss_n40C_1v44 lacks buf_1 and nand2_1 and stands in `signoff/pending`. ABC skips einvp_1 (SG13G2's einvn_2) as a three-state cell, and a design's `en ? ~a : 1'bz` is folded into plain logic (one inv_8).

`make peer` checks every written library against an independent simulation. The peer (`erleak/peer/`) shares nothing with the characterisation but the kit's files and the corner table: it reads the kit's netlists with its own reader, fills its own deck (`decks/peer_transient.sp`, one instance of every written cell per state, each on sources of its own), drives libngspice through InSpice's NgSpiceShared, and reads the figures it checks from the merged Liberty with liberty-parser. It takes the level of every power pin and input from the kit's shipped Liberty of the library (each pg_pin's voltage_name in the voltage_map, or for SG13G2, whose Liberty has no pg_pin, the LEF's power and ground pins at nom_voltage and 0 V; scaled to the corner's VDD where the kit ships no Liberty for the corner), and the ngspice settings from the kit's own start-up file (sky130A's `libs.tech/ngspice/spinit`, SG13G2's `.spiceinit`, whose osdi lines it loads). It never reads them from erleak's library table or from the library under test, so a wrong level or mode in the characterisation shows as a miss: the planted faults `vpb_at_0p9` (VPB at 0.9 of VDD in erleak's pin table) and `hsa_dropped` (ngbehavior=hsa dropped from erleak's sky130 settings) are each caught by the peer, on hd nand3_1 state 111 (-65.3%) and hdll inv_8 state 1 (+8.45%) at tt_125C_1v80 (`make peer` with the fault's `CELLS` and `CORNERS`, on a copy with each patch applied, 2026-12-20, ngspice-45). A tie or a decap is written with one leakage_power group without `when`, which the peer reads as the cell's one state, and a KAPWR cell's KAPWR pin and the inputs related to it take the KAPWR voltage of the kit's voltage_map. Each library and corner is split into circuits of at most 1000 devices, counting the device lines of each cell's kit subcircuit once per state, in the written library's order; a cell with more is a circuit of its own. Each circuit runs in a process of its own, at most `JOBS` at once, and each process's wall time and peak memory are logged and written to `peer_circuits.csv` beside `peer.md`. A circuit that fails, or whose process ends without a result, fails the peer with its cells named, and the other circuits are still compared. The bound was chosen with `bench/peer.py` (`reports/benchmark.md`, section Peer time, 2026-12-20, measured while other work ran on the machine's other cores): on hd at tt_125C_1v80 a circuit of 1000 devices took 44 s and 957 MB in its process, one of 2000 took 84 s and 1756 MB and one of 4000 took 3366 MB, and hd's largest cell, mux4_4 with 2048 devices, took 113 s and 1595 MB as a circuit of its own. In the same run the whole SG13G2 library at slow_1p08V_125C (62 cells, 454 states, five circuits) took 126 s of wall time on two cores, its largest process 465 MB, over the budget of 2 minutes (2 GB a process is met); that miss stands in `signoff/pending`. `bench/whole_sg13g2.py` on the same day measured the peer of the whole library at each of the six SG13G2 corners at 77 to 97 s on two cores, no process above 469 MB (`reports/benchmark.md`, "Whole SG13G2 library"). The time of a library and corner in the report is the sum of its circuits' process times, and its memory the largest peak among them. `CELLS` narrows the peer to some of the written cells, as the planted faults do. Ctrl-C stops every process at once and exits 130. Each process first solves an `op`, and every written state below 40 pW must agree with it within 5% or 1e-16 A times VDD. A transient follows in which every source ramps from 0 V in 1 ns (each is written `DC V PWL(0 0 1n V)`, so the `op` solves at V), with a window of 1 s, the maximum step a thousandth of it, and the gear method. The power of every source of a cell, supplies and inputs, is averaged over the second half of the window and must agree with the written leakage_power within 5% or 2 pW, whichever is larger. The last two quarters of the window must agree within 1%, or the state is unsettled and fails. A miss fails CI. In the run of 2026-12-20 (`make peer REPORTS=reports`, ngspice-45, `reports/peer.md`) every state of the eleven written library corners (five of sky130, six of SG13G2) lies inside its bounds. The largest relative error of the transient is +1.43%, on hdll nand3_1 state 000 at ss_n40C_1v44 (0.01463 pW against 0.01442 pW written, inside the 2 pW floor), and of the fresh op -0.51%, on hdll nand2_1 state 00 at ss_n40C_1v44. The SG13G2 states, inputs' power included, agree within 0.0005%. The window was measured at the SG13G2 corners before it was kept at 1 s for every kit (`bench/peer_window.py`, `reports/peer_window.md`, 2026-12-20): at 1 us, 9 to 22 of the 44 states of a corner are unsettled and 6 to 26 miss; at 1 ms and at 1 s none is unsettled and none misses.

`make loading` runs the loading bench of "Routing Resistance Influence in Loading Effect on Leakage Analysis" (its Figure 4): every cell drives three inv_1 of its own library through one resistor R of 10 ohm to 10 kohm, in every input state, at tt_025C_1v80 and tt_125C_1v80 (SG13G2: typ_1p20V_25C and slow_1p08V_125C), beside an isolated copy of the driver and of a load in the same state (`decks/loading.sp`). It writes `reports/loading.md`, and every row to `reports/loading.csv`, which is not committed. sky130's 1.8 V devices model no gate current, so in every logic state I(R) stays under abstol, V(N0) - V(N1) under R times abstol and the loaded total within abstol times VDD per source of the isolated sum: no loading effect above the floor (`make loading`, 2026-12-20, ngspice-45). SG13G2's PSP models carry gate current, and in the same run every one of its 840 logic rows lies above a floor: the three loads draw up to 64 pA through R (inv_8 with its output high, typ_1p20V_25C), V(N0) - V(N1) reaches 0.64 uV at 10 kohm, and the loaded total differs from the isolated sum by at most 2.9e-5 of itself (32 rows above its floor, all at slow_1p08V_125C), so the effect is resolved and still negligible. `test_gate_current_of_the_sg13g2_loads_drops_r_times_i_across_r` checks one such row against a hand calculation: V(N0) - V(N1) is R times I(R), and I(R) the sum of the loads' input currents. The one large effect is a floating input: with its enable off (TE low on einvp_1, TE_B high on einvn_2) the driver leaves its output floating, the loads' inputs sit between the rails, and each load leaks up to 6.5e4 times its leakage at a clean level in sky130 and 1.7e5 times in SG13G2 (typ_1p20V_25C, inputs at 0.65 V of 1.2 V). Those rows come from a 10 s transient averaged over its second half, because Newton cannot solve the loaded float node, and the report gives how far they move between the last two quarters of the window.

`make mis` measures multiple-input-switching delay on the cells whose inputs steer one output edge through parallel or series devices of one stage: nand2_1, nand3_1, nor3_2 and a21oi_1 of hd, hdll and SG13G2, at tt_025C_1v80 and ss_n40C_1v44 (SG13G2: typ_1p20V_25C and slow_1p08V_125C). mux2i_1 and einvp_1 have no such pair of inputs and are left out. Every set of two or three inputs that moves in one direction at side levels where each of them can decide the output is swept: input k arrives at k times the skew, over plus and minus two input slews in 21 steps, at the kit's index_1 slews nearest 0.05 and 0.5 ns and at 2 and 20 fF. The inputs are linear ramps (`decks/mis_transient.sp`, in sessions of their own beside the leakage decks and cached like them), and every threshold comes from the kit's Liberty header (`erleak/liberty/timing.py`, which also reads the kit's delay tables; hdll's slew_derate_from_library is 0.75). The delay is timed from the input whose arrival first changes the kit's function of the cell, so a21oi_1 with A1, A2 and B1 rising in that order is timed from A2, and each point is compared with the single-input delay of that input with the others at the levels they hold when it arrives. `reports/mis_delay.md` gives, per cell, input set, slew and load, the single-input delay, the delay at zero skew, their ratio and the skew range over which they differ by more than 5%, with a plot of delay against skew per cell and output edge; nothing is written to Liberty. In the run of 2026-12-20 (`make mis`, ngspice-45) all 13728 transients of the six library corners completed. At zero skew and 20 fF, a switch through parallel devices takes down to 0.347 times the single-input delay (hd nor3_2 A+B+C rising at tt_025C_1v80, 650.7 ps: 64.3 ps against 185.1 ps) and a series stack up to 1.47 times (hd nand3_1 A+B+C rising, same corner and slew: 461.9 ps against 314.1 ps); at 2 fF the ratios run from 0.05 to 1.95. The study reproduces the point measured while it was planned: hd nor3_2 A+B rising at ss_n40C_1v44, 28.17 ps, 20 fF takes 47.4 ps at zero skew against 78.9 ps single-input. With 0.65 ns input slews and 2 fF, the output of parallel devices can cross before the reference input reaches its threshold, so three zero-skew delays of hd nor3_2 at tt_025C_1v80 are negative (down to -0.305 times the single-input delay for A+B+C). The 5% range reaches an end of the sweep in 20 to 41 of the 104 sweeps of a library corner, marked clipped. The single-input delays, against the kit's own cell_rise and cell_fall tables interpolated bilinearly at the same slew and load, have a median error per cell of -8.6% to +0.6% at hd tt_025C_1v80, -21.3% to -13.9% at hd ss_n40C_1v44, -11.5% to -2.3% and -23.8% to -15.6% at the same hdll corners, and -4.3% to +1.5% at both SG13G2 corners; the kit's tables come from extracted layouts. `test_one_single_input_and_one_zero_skew_delay_against_a_batch_deck` holds one single-input and one zero-skew delay of hd nand2_1 (tt_025C_1v80, 53.13 ps, 20 fF: 186.1 and 108.4 ps) against `tests/cases/hd_mis_nand2_1_tt.sp`, measured by `.meas`, within 0.5%. CI runs nand2_1 and nor3_2 of hd at tt_025C_1v80; `bench/mis.py` times the full sweep.

`make stack` fits the closed-form stack model of "Leakage Power Estimation and Minimization in VLSI Circuits" (section 2) to single-device sweeps at each cell's own device sizes, predicts every state from the netlist, and writes `reports/stack_model.md` and `reports/stack_model.csv`. In the run of 2026-12-20 (`make stack`, ngspice-45) the median error at tt_125C_1v80 is 23.3%, 4.4% and 3.5% at stack depths 1, 2 and 3 in hd (33, 9 and 2 states of the eight cells) and 14.5%, 6.6% and 6.6% in hdll. At tt_025C_1v80 and ss_n40C_1v44 no device keeps enough points where its channel carries ten times its bulk current, so the model is out of scope there. The model gates nothing; a cell whose median error exceeds 50% at a corner must stand in `signoff/pending`, and `make stack` fails when the list disagrees.

On the SG13G2 twins the sweeps take single sg13_lv_nmos and sg13_lv_pmos devices at the twins' own instance lines (w, l, ng, ad, as, pd, ps and m as the netlist gives them) in every SG13G2 session. The polarity is taken from the model name, and a pmos is mirrored about its bulk at VDD. In the library table, `floor` marks a netlist with zero-area junctions, whose floor devices are run and whose states carry the floor flag (sky130 only); `sweeps` marks the libraries whose sessions hold the sweeps (all three), and `length_unit` gives the metres per netlist unit of w and l, so that a sweep is named by its size in micrometres. The PSP models carry gate current. The fit takes the current of the gate source out of the drain current together with the bulk current, and keeps a point only where the channel carries ten times their sum; a state's rail currents are taken less the gate current that its inputs exchange on each side. The cells have no bulk pins, so the junction current of their drawn diffusions stays in the measured figure. In the run of 2026-12-20 (`erleak stack-model` on the three libraries, ngspice-45) the median error at depths 1, 2 and 3 is 10.5%, 2.7% and 0.6% at slow_1p08V_125C (11, 4 and 1 states), 22.1%, 5.8% and 2.8% at slow_1p35V_125C, 46.7%, 10.6% and 8.0% at typ_1p20V_25C (12, 4 and 1 states) and 134.1%, 7.8% and 7.2% at typ_1p50V_25C. At typ_1p50V_25C the ten-times rule drops every nmos point at Vds = VDD, where the gate current is largest, so a single off nmos across the rails is an extrapolation of the fit; nand3_1, nor3_2, a21oi_1, inv_8 and nand2_1 (134.1%) and einvp_1 (55.2%) stand in `signoff/pending` for that corner. Every pmos is out of scope at the slow corners by its drain junction current, and at the typ corners every pmos but the two narrowest (0.64 and 0.84 um) by its gate current. At fast_1p32V_m40C and fast_1p65V_m40C no device keeps enough points, so no state is predicted there. Where an input at VDD turns on a device between two off devices (nand3_1 with B high and A and C low), its gate current enters the inner node of the off network, which the model's single series current cannot describe: that state is predicted at about 490 times its measured current at typ_1p20V_25C. The inputs deliver a median of 0.8% to 3.0% of a state's power at the slow corners and 21% to 63% at the typ and fast corners.

`make search` finds the best and worst state of every cell and corner three ways on the measured tables (exhaustive search, the integer programme of section 4 of the same document, and its two-state heuristic of section 5) and writes `reports/state_search.md`. States within max(0.5%, 1e-17 A times VDD) of the extreme are tied. In the run of 2026-12-20 (`make search`, ngspice-45) the integer programme agrees with the exhaustive search everywhere, and the heuristic's pick lies outside the tie band in 22 of the 80 cell corners, for 7 of the 16 cells at one corner or more of hd and hdll, and in 31 of the 48 SG13G2 cell corners, for 6 of its 8 cells. SG13G2's nand3_1 has 110 as its least state, not the document's 000, at typ_1p20V_25C, typ_1p50V_25C and both fast corners, and agrees at both slow corners: its inputs at 1 draw gate current (63.6 pA with all three high at typ_1p20V_25C) of the size of the states' channel leakage, which the document's ranking by subthreshold current leaves out. `off_devices` takes each device's polarity from its model name (nfet or nmos, pfet or pmos), so the report names the off devices of either kit.

## Block leakage

`.venv/bin/erleak block NETLIST --top NAME --library L --corners C...` (or `make block DESIGN=NETLIST TOP=NAME`, at tt_025C_1v80 in hd unless `LIBRARY` and `CORNERS` name others) gives the leakage of a block from its gate-level Verilog netlist. OpenSTA reads the netlist with the kit's Liberty and lists every leaf instance with its cell, and each cell type is classed from the kit's catalogue. Every combinational cell, tie and decap among them that the catalogue does not refuse is characterised at every corner asked for, from the cache where it can, together with the specification's six cells, so that the kit gate decides a corner as `make lib` does. The block's figures are evaluated from the cache, so the results tables of the build stay those of its last `make lib`. The report, `block_<top>.md`, goes to the reports folder of the build unless `--folder` names another, and it names its run (`--run`, or by default the command, the date and the ngspice version).

At each corner OpenSTA's `report_power` runs twice on the block, with every activity at zero and no case analysis, and the Leakage column is read. The first run uses the kit's Liberty. The second uses a study library, `build/block/<top>/<library>__<corner>.lib`, which is the kit's Liberty of the corner with erleak's own group (from the Liberty writer) in place of the kit's for every type that erleak measured. The study library is never a written library, and a cell that misses the kit gate says so in a comment above its group. Per measured type the report gives the count, class, shipped and measured leakage per instance and in total, the type's share of the block's shipped leakage, its kit-gate median and whether `make lib` writes it at that corner. It then gives the share of the block's shipped leakage that erleak measured, and every type that erleak did not measure with its share and reason:

| Reason | Cells |
|---|---|
| a storage cell | flip-flops and latches, whose kit Liberty holds a storage group |
| a refused cell | cells that the catalogue refuses for another reason (isolation cells, level shifters, probes) |
| no device | cells whose netlist subcircuit holds no device (taps, fill) |
| left out by the run | a cell that the run left out, with its message (hd decap_8 reads below abstol at tt_025C_1v80) |
| no Liberty group | a measured cell whose group the Liberty writer cannot write |

A final netlist often lacks the physical cells of the placed block. `--def FILE` reads the placed design's COMPONENTS, and every component that is not an instance of the netlist is added to the counts. Where the kit's Liberty holds its cell, it is also placed beside the netlist's top in a wrapper module (`build/block/<top>/physical.v`), which OpenSTA reads. A component statement that cannot be read, a count that differs from the section's, a DESIGN other than the top, a component that gives a netlist instance another cell and a cell that the kit does not have are errors, each naming the file and, for a statement, its line. Without `--def` the report says plainly when the netlist holds no physical cell (tie, decap, tap or fill).

The study library's total over the measured types is checked against a second computation that does not pass through the Liberty writer: the instance counts times the mean of each type's measured states in the results table. OpenSTA reads a cell without case analysis at the mean of its states. A cell whose every input is held by tie cells is read at the state that they select, and the second computation takes that state too, from the levels that OpenSTA reports. A cell with any free input is read at the mean, however many of its other inputs are held (sta 3.1.0). The two must agree within 1e-5 of the total (OpenSTA prints seven significant digits and the study library holds six), or the command writes the report with the disagreement and exits 1. A netlist that names an unknown cell, a top that the netlist does not hold, a corner whose kit ships no Liberty (hd and hdll at tt_125C_1v80, hdll at tt_100C_1v80) and a garbled DEF are errors before any session starts.

On adder_mux mapped by Yosys onto the kit's hd Liberty at tt_025C_1v80 (8 xnor2_1, 4 maj3_1 and 1 mux4_2, proved equal to the RTL), the kit's Liberty gives the block 31.25 pW and the study library 67.39 pW (+115.6%). All three types miss the kit gate there (xnor2_1 64.6%, maj3_1 241.6%, mux4_2 84.1%), and the corner has no written library (`erleak block` on the mapped netlist, 2026-12-20, ngspice-45). The same design mapped onto the kit's SG13G2 Liberty holds 21 instances of 10 types, all within the kit gate: the study library reads 5.2% below the kit's at typ_1p20V_25C (3022 against 3187 pW) and 0.9% below at slow_1p08V_125C (`erleak block --library sg13g2_stdcell --corners typ_1p20V_25C slow_1p08V_125C`, the same day). `bench/block.py` times the command on a generated block of 500 instances of 20 hd cell types with every type cached, against a budget of 2 minutes: it took 16.3 s at tt_025C_1v80 on two cores that other work shared (`reports/benchmark.md`, "Block leakage", 2026-12-20).

## Regression

The regression holds every later change of model, option or corner against committed baselines. `baselines/<library>/<cell>/<corner>.csv` holds, per state of the eight cells at every corner of the library's kit (the five sky130 corners for hd and hdll, the six SG13G2 corners for sg13g2_stdcell), p_total, p_vpwr, p_vpb, p_inputs and the total supply current, under a header line with the corner, the option string, the model and netlist digests and the ngspice version. `make baseline` writes them from the cached results. A baseline is kept at every corner because a change shows most where the states are largest: the doubled nfet under A of hdll nand3_1 moves state 011 by -7.0% (-0.86 pA) at tt_125C_1v80, under the flag floor, and by -61.7% (-11.6 pA) at ff_100C_1v95, where it is flagged (`erleak regress --libraries sky130_fd_sc_hdll --cells nand3_1` on a copy with `tests/faults/nand3_nfet_length.patch` applied, 2026-12-20, ngspice-45). In SG13G2 the same doubled length raises the state: sg13g2_nand3_1 state 011 moves +81.3% (+60.5 pA) at typ_1p20V_25C and +689% (+902 pA) at slow_1p08V_125C (`make no-change LIBRARIES=sg13g2_stdcell` on a copy with the same patch, 2026-12-20, ngspice-45), because one off sg13_lv_nmos 740 nm wide drawn at 260 nm leaks 4.7 times its current at 130 nm at typ_1p20V_25C and 8.7 times at slow_1p08V_125C (`test_a_longer_sg13_lv_nmos_leaks_more_at_both_corners_of_the_fault`). gmin 1e-9 moves no SG13G2 state by more than 0.00023 pA, so gmin, which shunts every junction of sky130's built-in BSIM4 devices, changes nothing measurable in the compiled PSP devices (in `reports/loading.md` the isolated einvn_2 reads the same at gmin 1e-12 as at 1e-18); the regression then fails on the option string of the baseline headers alone, and that fault stands in `signoff/pending`.

`.venv/bin/erleak regress` re-runs the baselines' states with at most one change and judges each state on its total leakage power over VDD, the current that would carry it. It reads every baseline of the libraries, cells and corners asked for (by default every library, the eight cells and every corner of each library's kit). `--models` replaces the model library of one kit, so it needs the libraries of that kit (`--libraries`). A missing baseline file, a library without baselines, any other file under `baselines/`, and a row that is missing, repeated, unreadable or whose `when` disagrees with its state are errors. A row error names the file, the line and the state.

| Change | Option | Accepted values |
|---|---|---|
| process corner | `--process` | `tt`, `ff`, `ss`, `sf` or `fs` |
| temperature | `--temp` | above -273.15 C |
| supply | `--vdd` | above 0 V, the same supply at every corner |
| supply scale | `--vdd-scale` | above 0, each corner's own supply times the factor |
| model library | `--models PATH` | a readable file with a closed `.lib` section for the process of every corner that runs |
| netlist | `--netlist sky130_fd_sc_hd=PATH` | a readable file that holds every cell asked for, each device a line with two or four nodes and a model |
| simulator option | `--gmin`, `--abstol` | above 0 |
| | `--reltol` | above 0 and below 1 |
| | `--ngbehavior MODE` | ngspice's flags hs, ps, xs, lt, ki, ll, s3, eg, spe and a, joined (`hsa`, `ltpsa`, `all`), or `default` to leave it unset |

Every number must be finite, and the change is checked before any session starts. A mode of which ngspice 45 would drop a flag (hs with ps, or spe with ps, lt, ki or eg) is refused. A session checks the note that ngspice prints on loading its deck (`Note: Compatibility modes selected: hs a`, or `Note: No compatibility mode selected!`) against the mode asked for, and fails where they differ.

A state is flagged when its current moves by more than 3% or 1 pA, whichever is larger. The output starts with every header field that differs, as requested where the change asked for it and unrequested otherwise. The flagged states follow, then a table of every state, largest change of current first:

| Column | Meaning |
|---|---|
| flag | `*` on a flagged state |
| cell, corner, state, when | the baseline's cell, corner, input bits and Liberty when string |
| baseline A, run A | total leakage power over VDD, of the baseline and of the run |
| change pA, relative | run minus baseline, in pA and as a share of the baseline |
| dp_vpwr pW, dp_vpb pW, dp_inputs pW | change of the power delivered by the primary supply (VPWR or VDD), by VPB and by the inputs |
| supply change pA | change of the total supply current, which is not judged |

A difference within the rounding of the baseline's eight significant digits is shown as no change. The last line counts the states and baselines compared and names the largest move in current and the largest relative move, which can be different states. `--csv FILE` writes the same table in SI units (A, W, and the relative change as a ratio), one row per state, under two comment lines that name the change and erleak's revision (`git describe --always --dirty` of the checkout, or `not a git checkout`). Its folder must exist, and the file is checked before any session starts. The state column is read as text, so that state 011 keeps its leading zero:

```python
table = pd.read_csv(path, comment="#", dtype={"state": str})
```

The exit status tells the outcomes apart:

| Status | Meaning |
|---|---|
| 0 | nothing moved: no state is flagged and no header field differs unrequested |
| 1 | a state is flagged or a header field differs unrequested |
| 2 | the regression cannot run: a bad option, a baseline error, a missing file, a netlist that cannot be read, a `--csv` file that cannot be written, or a session that failed |
| 130 | interrupted by Ctrl-C |

With nothing changed it simulates nothing, since every job is looked up in the cache before any session starts. `bench/regression.py` measured 1.17 to 1.35 s for that on 2026-12-20, and 9.8 s for a changed gmin at one corner, which starts one session per library (`reports/benchmark.md`). CI runs `make no-change`, the regression with no change, on the libraries it has just built.

The committed baselines are those of the eight cells. For any other cells, such as a whole library, the baselines are the user's own: `.venv/bin/erleak baseline --folder DIR --libraries L --cells all --corners C` writes them from the cached results into DIR (the same `LIBRARY/CELL/CORNER.csv` files and headers), and `.venv/bin/erleak regress --baselines DIR` reads them with every check of the committed ones: a file that is not a baseline of a library of the table and a corner of its kit, a cell, corner or library asked for that the folder lacks, a missing, repeated or unreadable row, each fails with exit status 2, and a flagged state exits 1. Without `--libraries`, `--cells` or `--corners` it takes every baseline that DIR holds.

`make regress` runs a fixed list of changes (every process corner, the three temperatures, each corner's VDD plus and minus 10%, gmin 1e-12, abstol 1e-12, reltol 1e-3, ngbehavior left at its default and the older model set in libs.tech/ngspice) and writes `regression.md` into the reports folder. Per change and library it gives the states compared, the flagged states, the largest move in current and the largest relative move with their states, and the header fields that differ unrequested.

`make reports` writes the short reports (kit gate, hd/hdll ratio, einvp_1 float states, pin capacitance against the kit, and the Liberty sample) from the cached results into `build/reports`, and `make reports REPORTS=reports` rewrites the committed ones in `reports/`. hd is characterised from the kit's SPICE netlist, which has no sa, sb and sd, and hdll from its CDL, which keeps them, so the hd/hdll ratio holds that difference of netlist view as well as the cells' own. `CHANGES` limits `make regress` to some kinds of its fixed list (`none` is the run with nothing changed, which simulates nothing), and CI runs `make reports stack search regress loading REPORTS=build/reports CHANGES=none`.

Every subcommand that writes a report (`report`, `stack-model`, `search`, `peer`, `loading`, `mis`, `block` and `regression-report`) writes into the `reports` folder of its `--build` folder (`build/reports` by default) unless `--folder` names another, so that a run of a few cells cannot overwrite the committed reports. With one library in `--libraries`, `report` writes the kit gate, float and capacitance reports of that library and leaves out the hd/hdll ratio, which needs both, with a line that says so.

The command line is `.venv/bin/erleak` once `make` has set up the environment (`.venv/bin/erleak --help` lists its subcommands, and the help of each, such as `.venv/bin/erleak lib --help`, lists the library, cell and corner names and the defaults). Every subcommand that reads or writes results takes `--build`, which defaults to `./build` relative to the current folder. `.venv/bin/erleak --version` prints erleak's revision (`git describe --always --dirty` of the checkout, or `not a git checkout`) and the version of the ngspice that sessions load.

## Results

`make lib` writes three tables per library and corner to `build/results/<library>/`. A corner with a failure that concerns no one cell (its device batch failed, or a session could not start) gets none, and an earlier run's tables of that corner are removed. Figures are in SI units with seven significant digits.

`<corner>.csv`, one row per state:

| Column | Unit | Meaning |
|---|---|---|
| library, cell | | the kit library and the kit's name of the cell without the library's prefix |
| bench | | `hd_nand3_1`; `hd_einvp_1_held` for einvp_1 with Z held by an outside source; `hd_nand3_1_cdl` for the same hd cell from the kit's CDL, with sa, sb and sd kept |
| state | | input bits in pin order (then Z for the held bench), `101` is A = 1, B = 0, C = 1 |
| when | | Liberty's when string of the state |
| klass | | `logic`, `float` (einvp_1 with TE low, Z open), or the diagnostics `held` and `view`, which are never written to Liberty |
| p_total | W | power delivered by every source of the cell |
| p_vpwr, p_vpb, p_inputs | W | the parts delivered by VPWR (VDD for SG13G2), by VPB (0 for SG13G2, which has no bulk pins) and by the input pins together |
| p_output | W | power of the source that holds Z, held bench only |
| i_vgnd, i_vnb | A | branch currents of the VGND (VSS) and VNB sources, positive where current returns from the cell |
| v_out | V | voltage of the first output (NaN for a cell with no output) |
| v_outputs | | every output's voltage, such as `COUT=1.8;SUM=2.1e-09` |
| convergence | | `newton`, or `stepping` where gmin or source stepping completed |
| p_floor | W | the power that the state's reverse-biased junctions carry at the zero-area floor alone |
| floor_limited | | true where p_total is at most 3 times p_floor: the figure measures the netlist's junction floor, not its devices |

`<corner>.capacitance.csv`, one row per measured pin and side state: library, cell, pin, side (the other pins' levels, `x` at the pin itself), and rise_capacitance and fall_capacitance in F.

`<corner>.left_out.csv`, one row per cell that the run left out: library, cell and the reason (a rejected state with its message, a deck of that cell that did not load, a device outside the model's bins, a netlist line that cannot be read).

## Written libraries

Each merged library records how it was made: its header holds `revision` (the output of `git describe --always --dirty` of the checkout, or `not a git checkout`), `date` (UTC) and a `comment` that names erleak's revision, the ngspice version, the SHA-256 digest of the model library section and the option string, as the baseline headers do. Every cell has the pg_pin groups VPWR (primary_power) and VGND (primary_ground), each with its `related_bias_pin` (VPB and VNB), and VPB (nwell) and VNB (pwell), as the kit's own files have them. A pin's `capacitance` is the larger of its `rise_capacitance` and `fall_capacitance`, each of which is the largest over every side state.

`reports/liberty_sample.lib` is a small sample of a written library: nand3_1, einvp_1 and inv_8 of hd at tt_125C_1v80. `make reports` generates it together with `reports/liberty_sample.csv`, the results rows that it is written from. A test writes the library again from those rows and must get the committed file exactly, and a slow test holds the rows to a fresh simulation within 1e-4.

## Cache and interrupts

Every operating point and transient is stored in `build/cache/erleak.sqlite` as raw currents and voltages, under a key made of the cell's deck text, the corner, the options, a digest of the model files and the ngspice version. A change of any of them is a cache miss. `.venv/bin/erleak clean` removes the cache of `./build` (`--build` names another folder) and exits 1, naming what is left, if it cannot. `.venv/bin/erleak characterize --no-cache` simulates everything again.

Ctrl-C stops every session at once and exits with status 130. A state is stored in one transaction, so the cache holds only whole rows, and a re-run takes them from there.

## Sign-off

The project needs the `signoff` command. Its configurations are `signoff/erleak_hd.toml`, `signoff/erleak_hdll.toml` and `signoff/erleak_sg13g2.toml`, which include the locked limits files. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part of the plan that is not built yet.

The whole hd and hdll libraries are built outside CI: `make lib LIBRARIES="sky130_fd_sc_hd sky130_fd_sc_hdll" CELLS=all` characterises every combinational cell, tie and decap that the catalogue does not refuse at the five sky130 corners, writes each corner whose six specification cells pass the kit gate with the cells that pass on their own, and leaves the others out with their medians. Its summary says that the sign-off lists of CI were not compared, because the run asks for cells that they do not list. `make pending` then writes, from the same build's tables, the whole-library configurations `signoff/erleak_hd_all.toml` and `signoff/erleak_hdll_all.toml` (every corner of the run, with its lib where it is written, and every cell asked for; each includes its library's locked limits) and, for each, a generated block of `signoff/pending` between `# GENERATED FOR erleak_hd_all by make pending ...` and `# END OF GENERATED ROWS FOR erleak_hd_all`, with a row for every corner left out and every cell left out of a written corner, with its median or the run's reason. Each run of `make pending` rewrites its blocks in place; the hand-written rows above them and the other blocks stay. `make signoff-all` runs `make pending` and signs off both whole-library configurations, and `make audit` writes the kit audit (`reports/kit_audit.md`) from the same tables.

The whole libraries were characterised in four runs of 2026-12-20 (`bench/whole_sky130.py`, `reports/benchmark.md`, "Whole hd and hdll libraries") and written by `erleak liberty` on the merged build on 2026-12-21. hd is written at ss_n40C_1v44 (223 cells, 115 left out by their own medians and diode_2 by the run) and at tt_125C_1v80, where the kit ships no Liberty (338 cells); hdll at ss_n40C_1v44 (247 cells), tt_100C_1v80 and tt_125C_1v80. The kit gate of the six cells leaves out hd at tt_025C_1v80 (52.4%), ff_100C_1v95 (92.8%) and tt_100C_1v80 (96.2%) and hdll at tt_025C_1v80 (69.4%) and ff_100C_1v95 (95.8%). The run leaves out the sky130 decaps wherever their power, below abstol, comes out negative, hdll's conb_1 and diodes, whose CDL lines the netlist converter refuses, and hd's diode_2, whose state or transient is rejected; each is listed with its reason. The kit audit counts the cells within the gate: 111 of 328 hd cells at tt_025C_1v80, 223 of 338 at ss_n40C_1v44 and 1 of 331 at ff_100C_1v95, and 56 of 257 hdll cells at tt_025C_1v80. At the one passing hd corner, ss_n40C_1v44, 2375 of the 4481 written states read the zero-area junction floor. `make signoff-all` on those libraries (`signoff run` of both whole-library configurations, 2026-12-21) ends in `SIGNOFF OPEN erleak_hd_all (not signed off): 3 passed; open: liberty; not applicable: reference, spec, rebuilt, goals, faults` and `SIGNOFF OPEN erleak_hdll_all (not signed off): 3 passed; open: liberty; not applicable: reference, spec, rebuilt, goals, faults`. Every logic vector and every arc that the sign-off simulates passes (567 and 3762 items for hd, 761 and 5062 for hdll), and what stays open is the cells and corners of the generated rows. The whole-library configurations hold each logic vector for 6 ns, because the written libraries carry no delay tables and the SUM of hd fa_4 at ss_n40C_1v44 had not settled after the 1.8 ns that the check chose by itself.

## Package versions

InSpice 1.5 runs the peer simulation. It is the newest release that imports on Python 3.11 (later releases need 3.12). Its subprocess server cannot read ngspice 45's raw output, and its high-level simulator parses the model library again for every analysis, so the peer loads its circuit once and drives NgSpiceShared itself.

## Layout

The package is split by stage, in the order a corner flows through it. The runner knows no bench kind: each bench module offers a kind of job (`erleak/sim/kind.py`: its benches, its jobs with the text of their cache keys, a job's cost, its measurement and evaluation), and the command line hands the kinds of a run to the runner, the leakage states, pin capacitance, junction floor and sweeps for a written library (`erleak.measure.tables.KINDS`), the loading bench or the MIS transients alone. The cache module holds the jobs' keys and the lookup of stored results, below every bench, so no bench imports the runner. A corner is resolved once, by the command line, into the Corner that every stage receives.

| Path | Contents |
|---|---|
| `erleak/kit/` | the library table and the corner table, the kit's catalogue read from its Liberty, the subcircuit blocks of its netlist files |
| `erleak/sim/` | netlist reader, the model bins check, deck filling, libngspice session, options, cache and the jobs' keys, the interface of a bench kind, the runner (batches and workers) |
| `erleak/measure/` | the benches of a written library: leakage states, pin capacitance, junction floor, device sweeps, and the results tables evaluated from the cache |
| `erleak/liberty/` | the Liberty writer and header check, the kit gate and its causes, the kit's delay tables, the committed sample |
| `erleak/study/` | stack model, state search, loading bench, MIS delay, block leakage |
| `erleak/check/` | OpenSTA check, Yosys mapping, regression, and the comparison of the written corners with the sign-off lists |
| `erleak/peer/` | the independent peer: its own netlist reader, deck and InSpice driver; from erleak it imports only the library and corner tables, the errors and the sign-off lists |
| `erleak/cli.py`, `erleak/report.py` | the command line and the short reports |
| `decks/` | SPICE deck templates: leakage op, device sweep, peer transient, loading bench, MIS transient |
| `sta/`, `yosys/` | the OpenSTA leakage check, the block's power report and the Yosys mapping script |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `tests/` | pytest; `tests/cases/` holds decks and netlists written for the tests, `tests/faults/` the planted faults |
| `bench/` | benchmarks, whose figures go to `reports/` |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | design notes |
