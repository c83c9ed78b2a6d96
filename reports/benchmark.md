# Benchmarks

## Characterisation time: erleak against one ngspice batch run per simulation

The run covers nand3_1, nor3_2, a21oi_1, mux2i_1, einvp_1, inv_8, buf_1, nand2_1 of sky130_fd_sc_hd and sky130_fd_sc_hdll at tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95, tt_100C_1v80, tt_125C_1v80: 26 benches (einvp_1 has a second bench with Z held, and every hd cell one of its CDL view; their states are diagnostics but are simulated too), 700 leakage states (one `op` each) and 600 pin-capacitance transients (one `tran` per pin and side state).

| Item | Simulations | Wall time |
|---|---:|---:|
| erleak, 12 sessions, --jobs 8, all cores | 1300 | 140.4 s |
| ngspice -b `op`, mean of the 18 sampled runs | 1 | 10.0 s |
| ngspice -b `tran`, mean of the 18 sampled runs | 1 | 10.2 s |
| ngspice -b `op`, mean times 700 (scaled, not run) | 700 | 7023.2 s |
| ngspice -b `tran`, mean times 600 (scaled, not run) | 600 | 6116.0 s |
| ngspice -b, both, one core | 1300 | 13139.3 s |
| ngspice -b, both, divided by 8 cores | 1300 | 1642.4 s |

erleak runs the jobs of each corner and library (states, transients, and the floor and sweep devices of the stack model) in libngspice sessions, in parallel processes with one ngspice thread each, up to `--jobs 8` at a time on a machine of 8 cores (the cores that the process may run on). A corner and library starts with one session, and a further session joins it where a worker is free and enough of its work is left; this run used 12 sessions for 10 corners and libraries. Each session loads the model library once. Its figure is the wall time of `erleak characterize --libraries sky130_fd_sc_hd sky130_fd_sc_hdll --cells nand3_1 nor3_2 a21oi_1 mux2i_1 einvp_1 inv_8 buf_1 nand2_1 --corners tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 tt_100C_1v80 tt_125C_1v80 --jobs 8 --no-cache` into an empty temporary build folder, Python start-up and the results tables included, and it uses all the cores at once.

The run took 984 s of CPU time in erleak and every process it started, 123.0 s per core, so its wall time is 1.14 times the CPU time per core (target: at most 1.2).

Each batch deck loads `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (section tt), the cell's subcircuit, `.option abstol=1e-15 gmin=1e-18 itl1=500 reltol=1e-06`, `.temp 25`, VPWR = VPB = 1.8 V and VGND = VNB = 0 V. A state deck sets the inputs of its state and runs `op`; a transient deck ramps its pin as erleak does and runs `tran 1e-11 1.3e-09`. Each `.control` block sets num_threads=1, and the run folder's `.spiceinit` sets ngbehavior=hsa and ng_nomodcheck, as erleak's session does. The decks ran one after another, so the batch figures are for one core.

Only 36 batch decks ran, all at tt_025C_1v80 (process tt, 25 C, 1.8 V): for every bench, its first state (all inputs low) and the first side state of its first measured pin.

| Bench | State | `op` run | Pin, side state | `tran` run |
|---|---|---:|---|---:|
| sky130_fd_sc_hd__nand3_1 | 000 | 8.1 s | A, x00 | 7.1 s |
| sky130_fd_sc_hd__nor3_2 | 000 | 9.9 s | A, x00 | 9.8 s |
| sky130_fd_sc_hd__a21oi_1 | 000 | 10.9 s | A1, x00 | 9.5 s |
| sky130_fd_sc_hd__mux2i_1 | 000 | 9.5 s | A0, x00 | 10.1 s |
| sky130_fd_sc_hd__einvp_1 | 00 | 9.4 s | A, x0 | 10.4 s |
| sky130_fd_sc_hd__einvp_1 (Z held) | 000 | 9.7 s | Z, 00x | 10.0 s |
| sky130_fd_sc_hd__inv_8 | 0 | 10.3 s | A, x | 10.4 s |
| sky130_fd_sc_hd__buf_1 | 0 | 10.6 s | A, x | 10.3 s |
| sky130_fd_sc_hd__nand2_1 | 00 | 10.3 s | A, x0 | 10.4 s |
| sky130_fd_sc_hdll__nand3_1 | 000 | 10.1 s | A, x00 | 10.3 s |
| sky130_fd_sc_hdll__nor3_2 | 000 | 9.9 s | A, x00 | 10.3 s |
| sky130_fd_sc_hdll__a21oi_1 | 000 | 10.2 s | A1, x00 | 10.4 s |
| sky130_fd_sc_hdll__mux2i_1 | 000 | 10.7 s | A0, x00 | 10.9 s |
| sky130_fd_sc_hdll__einvp_1 | 00 | 10.2 s | A, x0 | 10.4 s |
| sky130_fd_sc_hdll__einvp_1 (Z held) | 000 | 10.3 s | Z, 00x | 10.5 s |
| sky130_fd_sc_hdll__inv_8 | 0 | 10.7 s | A, x | 10.6 s |
| sky130_fd_sc_hdll__buf_1 | 0 | 8.4 s | A, x | 10.0 s |
| sky130_fd_sc_hdll__nand2_1 | 00 | 11.3 s | A, x0 | 12.0 s |

The batch estimate is the mean `op` run times the 700 states plus the mean `tran` run times the 600 transients, over all 5 corners. It assumes that every state and transient at every corner costs about as much as the sampled ones at tt_025C_1v80. On one core the batch approach takes 93.6 times as long as erleak on all cores; spread evenly over the 8 cores it would take 11.7 times as long.

The sampled batch runs read the same ground current (VGND plus VNB) as erleak's results table within 2.1e-05 relative, and the same rising capacitance as erleak's capacitance table within 2.2e-03 relative.

The batch runs used ngspice-45. The run was on 2026-12-20, made by `.venv/bin/python bench/characterize.py`.
## Regression time

`erleak regress` with nothing changed compares 176 states of 32 baselines and simulates nothing: every job is found in the cache before any session starts. Over 5 runs its wall time was 1.17 to 1.35 s (median 1.25 s), Python start-up included.

`erleak regress --gmin 1e-12 --corners tt_125C_1v80` into a build folder that held only that corner's rows started one session per library (92 and 48 states to simulate), each parsing the model library once, and took 9.8 s of wall time on a machine of 8 cores.

The figures come from `.venv/bin/python bench/regression.py` on 2026-12-20, after `make lib`.

## Peer time

`taskset -c 0,1 erleak peer --jobs 2` checked the 11 written library corners of `build/lib`, each in a process of its own that parses the model library, solves the fresh `op` and runs the 1 s transient, two processes at a time on two cores. It took 116 s of wall time against a budget of 300 s.

| Library | Corner | Process wall time |
|---|---|---:|
| sky130_fd_sc_hd | ss_n40C_1v44 | 34 s |
| sky130_fd_sc_hd | tt_125C_1v80 | 42 s |
| sky130_fd_sc_hdll | ss_n40C_1v44 | 23 s |
| sky130_fd_sc_hdll | tt_100C_1v80 | 19 s |
| sky130_fd_sc_hdll | tt_125C_1v80 | 15 s |
| sg13g2_stdcell | typ_1p20V_25C | 10 s |
| sg13g2_stdcell | slow_1p08V_125C | 10 s |
| sg13g2_stdcell | fast_1p32V_m40C | 9 s |
| sg13g2_stdcell | typ_1p50V_25C | 12 s |
| sg13g2_stdcell | slow_1p35V_125C | 12 s |
| sg13g2_stdcell | fast_1p65V_m40C | 10 s |

The figures come from `.venv/bin/python bench/peer.py` on 2026-12-20, after `make lib`.

## MIS sweep time

`erleak mis --jobs 6` ran the full sweep (nand2_1, nand3_1, nor3_2 and a21oi_1 of hd, hdll and SG13G2, at tt_025C_1v80 and ss_n40C_1v44, typ_1p20V_25C and slow_1p08V_125C) from an empty cache: 13728 transients in 2075 s of wall time on 6 cores, 0.91 core-seconds a transient.

| Library and corner | Transients |
|---|---:|
| hd tt_025C_1v80 | 2288 |
| hdll tt_025C_1v80 | 2288 |
| hd ss_n40C_1v44 | 2288 |
| hdll ss_n40C_1v44 | 2288 |
| sg13g2 typ_1p20V_25C | 2288 |
| sg13g2 slow_1p08V_125C | 2288 |

The figures come from `.venv/bin/python bench/mis.py --jobs 6 --build build` on 2026-12-20.

## Session deck size

One session loads sky130_fd_sc_hd's tt section, nand3_1 and further combinational cells in catalogue order with their held and CDL benches, then runs the leakage states 000, 011, 101, 111 of nand3_1 and its capacitance transient of A at side state x11, at tt_025C_1v80. The sessions ran in parallel, one ngspice thread each.

| Cells | Transistors of the cells | Transistors in the deck | Parse and load | Per state | Per transient | Peak memory |
|---:|---:|---:|---:|---:|---:|---:|
| 1 | 6 | 12 | 11.4 s | 4 ms | 42 ms | 202 MB |
| 3 | 32 | 62 | 11.7 s | 19 ms | 307 ms | 202 MB |
| 4 | 60 | 102 | 10.8 s | 43 ms | 688 ms | 219 MB |
| 6 | 80 | 142 | 9.9 s | 35 ms | 546 ms | 245 MB |
| 7 | 100 | 172 | 8.9 s | 58 ms | 799 ms | 264 MB |
| 9 | 150 | 242 | 8.9 s | 102 ms | 1010 ms | 309 MB |
| 13 | 210 | 342 | 11.2 s | 94 ms | 1439 ms | 373 MB |
| 27 | 422 | 670 | 13.1 s | 373 ms | 5374 ms | 586 MB |
| 48 | 810 | 1280 | 13.5 s | 787 ms | 13298 ms | 981 MB |

Estimated CPU time of the 307 combinational cells of sky130_fd_sc_hd that load, at one corner, packed in catalogue order: a parse of 11.0 s per batch, and each state and transient at the measured time of a deck of the batch's size (interpolated on log scales; the deck holds 1.73 times the cells' transistors with the held and CDL benches).

| Bound (transistors) | Batches | CPU time | On 8 cores |
|---:|---:|---:|---:|
| 6 | 307 | 82 min | 10.3 min |
| 25 | 240 | 73 min | 9.2 min |
| 50 | 137 | 84 min | 10.6 min |
| 75 | 84 | 121 min | 15.1 min |
| 100 | 58 | 127 min | 15.9 min |
| 200 | 28 | 234 min | 29.2 min |
| 400 | 14 | 894 min | 111.8 min |

The bound is 25 transistors (`runner.DEVICE_BOUND`). Larger decks slow every transient, and smaller ones parse the model library more often.

Made by `.venv/bin/python bench/batches.py --jobs 8` on 2026-12-20, ngspice-45.

## Whole libraries at one corner

Two runs of the whole combinational library of a kit at its first corner, each into an empty build folder on a machine of 8 cores with nothing else running, timed with `/usr/bin/time -v`. Peak memory is the largest resident set of one session process, as each session logs it when it ends.

| Run | Wall time | CPU time | Sessions | Peak memory per session | Cells finished | Left out | Per-cell kit medians |
|---|---:|---:|---:|---:|---:|---|---|
| `erleak lib --libraries sg13g2_stdcell --cells combinational --corners typ_1p20V_25C --jobs 8` | 43.7 s | 249 s | 24 | 114 to 124 MB | 58 | none | 1.7% to 6.5%, 58 of 58 within 50% |
| `erleak lib --libraries sky130_fd_sc_hd --cells combinational --corners tt_025C_1v80 --jobs 8` | 11 min 38 s | 74.2 min | 241 | 156 to 206 MB | 307 | 9 cells of two outputs (fa_1, fa_2, fa_4, fah_1, fahcin_1, fahcon_1, ha_1, ha_2, ha_4), which the netlist reader refuses | 1.7% to 429%, median 66.7%, 105 of 307 within 50% |

The SG13G2 corner is written with all 58 cells. The hd corner is not written, because the median over the specification's six cells is 52.4%. The goal for the hd corner, under 5 minutes on 8 cores, is missed: the model library's parse (11 s for each of the 240 batches, about 44 CPU-minutes) and the 9440 capacitance transients take most of the time, as the estimate of "Session deck size" predicts (9.2 minutes). About 100 s of the hd run's wall time went into planning the batches before any session started, because each cell's three-state enable was parsed from the kit's Liberty; that planning takes 7.6 s since the enable is parsed only where a cell's group holds `three_state` (measured after the run with `runner.groups` on the cached build).

Both runs were on 2026-12-20 with ngspice-45.
