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

### Circuit size

Each row but the last of a library is the fullest circuit that the peer cuts, with its bound set to the size swept, from every combinational cell of the kit's catalogue in its order (every state at a stand-in 0 W); the last is the library's largest cell alone, which is a circuit of its own under any bound below its size. Each ran alone in a process of its own on core 0: the model parse, the fresh `op` and the 1 s transient. Time is the process's wall time and memory its peak resident size.

| Library | Corner | Bound | Devices | Cells | States | Time | Time per device | Peak memory |
|---|---|---:|---:|---|---:|---:|---:|---:|
| sg13g2_stdcell | typ_1p20V_25C | 20 | 20 | 5 | 10 | 2.1 s | 107 ms | 134 MB |
| sg13g2_stdcell | typ_1p20V_25C | 100 | 96 | 2 | 16 | 3.5 s | 36 ms | 151 MB |
| sg13g2_stdcell | typ_1p20V_25C | 250 | 248 | 9 | 32 | 8.3 s | 34 ms | 185 MB |
| sg13g2_stdcell | typ_1p20V_25C | 500 | 496 | 4 | 56 | 15.0 s | 30 ms | 243 MB |
| sg13g2_stdcell | typ_1p20V_25C | 1000 | 976 | 20 | 144 | 39.5 s | 40 ms | 360 MB |
| sg13g2_stdcell | typ_1p20V_25C | 2000 | 2000 | 9 | 116 | 90.2 s | 45 ms | 552 MB |
| sg13g2_stdcell | typ_1p20V_25C | 4000 | 3924 | 48 | 362 | 204.8 s | 52 ms | 1060 MB |
| sg13g2_stdcell | typ_1p20V_25C | largest cell | 1664 | sg13g2_mux4_1 | 64 | 68.4 s | 41 ms | 467 MB |
| sky130_fd_sc_hd | tt_125C_1v80 | 20 | 20 | 1 | 2 | 8.3 s | 416 ms | 221 MB |
| sky130_fd_sc_hd | tt_125C_1v80 | 100 | 100 | 2 | 4 | 10.1 s | 101 ms | 246 MB |
| sky130_fd_sc_hd | tt_125C_1v80 | 250 | 248 | 5 | 10 | 12.8 s | 52 ms | 360 MB |
| sky130_fd_sc_hd | tt_125C_1v80 | 500 | 500 | 10 | 20 | 20.6 s | 41 ms | 556 MB |
| sky130_fd_sc_hd | tt_125C_1v80 | 1000 | 1000 | 20 | 52 | 44.0 s | 44 ms | 957 MB |
| sky130_fd_sc_hd | tt_125C_1v80 | 2000 | 2000 | 5 | 76 | 84.0 s | 42 ms | 1756 MB |
| sky130_fd_sc_hd | tt_125C_1v80 | 4000 | 3984 | 14 | 204 | 235.6 s | 59 ms | 3366 MB |
| sky130_fd_sc_hd | tt_125C_1v80 | largest cell | 2048 | mux4_4 | 64 | 112.9 s | 55 ms | 1595 MB |

### A whole library on two cores

The peer checked each written library below in circuits of at most 1000 devices, each in a process of its own, two processes at a time on cores 0,1. Wall time is that of the whole library, reading and splitting included, against a budget of 120 s; process time is the sum of its circuits' process wall times. No process may go over 2 GB.

| Library | Corner | Cells | States | Circuits | Devices | Largest circuit | Wall time | Process time | Largest peak memory | Misses |
|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|
| sg13g2_stdcell | slow_1p08V_125C | 62 | 454 | 5 | 4688 | 1664 (sg13g2_mux4_1) | 126 s | 243 s | 465 MB | 0 |

The figures come from `.venv/bin/python bench/peer.py` on 2026-12-20.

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
| 1 | 6 | 12 | 9.7 s | 5 ms | 71 ms | 202 MB |
| 3 | 32 | 62 | 9.0 s | 21 ms | 168 ms | 203 MB |
| 4 | 60 | 102 | 7.9 s | 21 ms | 250 ms | 219 MB |
| 6 | 80 | 142 | 7.5 s | 28 ms | 395 ms | 245 MB |
| 7 | 100 | 172 | 8.4 s | 56 ms | 524 ms | 264 MB |
| 9 | 150 | 242 | 10.3 s | 93 ms | 796 ms | 309 MB |
| 13 | 210 | 342 | 9.8 s | 116 ms | 1303 ms | 374 MB |
| 27 | 422 | 670 | 9.2 s | 272 ms | 4096 ms | 587 MB |
| 48 | 810 | 1280 | 10.9 s | 768 ms | 8869 ms | 981 MB |

Estimated CPU time of the 326 combinational cells of sky130_fd_sc_hd that load, at one corner, packed in catalogue order: a parse of 9.2 s per batch, and each state and transient at the measured time of a deck of the batch's size (interpolated on log scales; the deck holds 1.73 times the cells' transistors with the held and CDL benches).

| Bound (transistors) | Batches | CPU time | On 8 cores |
|---:|---:|---:|---:|
| 6 | 326 | 71 min | 8.8 min |
| 25 | 255 | 61 min | 7.7 min |
| 50 | 149 | 54 min | 6.8 min |
| 75 | 91 | 61 min | 7.7 min |
| 100 | 63 | 90 min | 11.2 min |
| 200 | 31 | 212 min | 26.6 min |
| 400 | 15 | 691 min | 86.4 min |

The bound is 50 transistors (`runner.DEVICE_BOUND`), the least estimate of this run. Larger decks slow every transient, and smaller ones parse the model library more often.

Made by `.venv/bin/python bench/batches.py --jobs 6` on 2026-12-20, ngspice-45.

## Whole libraries at one corner

Two runs of the whole combinational library of a kit at its first corner, each into an empty build folder on a machine of 8 cores with nothing else running, timed with `/usr/bin/time -v`. Both ran with the batch bound at 25 transistors, before it was set to 50. Peak memory is the largest resident set of one session process, as each session logs it when it ends.

| Run | Wall time | CPU time | Sessions | Peak memory per session | Cells finished | Left out | Per-cell kit medians |
|---|---:|---:|---:|---:|---:|---|---|
| `erleak lib --libraries sg13g2_stdcell --cells combinational --corners typ_1p20V_25C --jobs 8` | 43.7 s | 249 s | 24 | 114 to 124 MB | 58 | none | 1.7% to 6.5%, 58 of 58 within 50% |
| `erleak lib --libraries sky130_fd_sc_hd --cells combinational --corners tt_025C_1v80 --jobs 8` | 11 min 38 s | 74.2 min | 241 | 156 to 206 MB | 307 | 9 cells of two outputs (fa_1, fa_2, fa_4, fah_1, fahcin_1, fahcon_1, ha_1, ha_2, ha_4), which the netlist reader refuses | 1.7% to 429%, median 66.7%, 105 of 307 within 50% |

The SG13G2 corner is written with all 58 cells. The hd corner is not written, because the median over the specification's six cells is 52.4%. The goal for the hd corner, under 5 minutes on 8 cores, is missed: the model library's parse (11 s for each of the 240 batches, about 44 CPU-minutes) and the 9440 capacitance transients take most of the time, as the estimate of "Session deck size" predicts for that bound. About 100 s of the hd run's wall time went into planning the batches before any session started, because each cell's three-state enable was parsed from the kit's Liberty; that planning takes 7.6 s since the enable is parsed only where a cell's group holds `three_state` (measured after the run with `runner.groups` on the cached build).

Both runs were on 2026-12-20 with ngspice-45.

## Whole SG13G2 library

`erleak lib --libraries sg13g2_stdcell --cells all --corners typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_25C slow_1p35V_125C fast_1p65V_m40C --jobs 6` into an empty build folder took 329 s of wall time and 29.9 min of CPU time, the sessions peaking at 123 to 139 MB.

| Corner | Cells written | Left out by the kit gate | Left out by the run | Median of the six cells |
|---|---:|---:|---|---:|
| typ_1p20V_25C | 62 | 0 | antennanp (dantenna is no subcircuit or model of section mos_tt of cornerMOSlv.lib (devices XD1)) | 4.6% |
| slow_1p08V_125C | 62 | 0 | antennanp (dantenna is no subcircuit or model of section mos_ss of cornerMOSlv.lib (devices XD1)) | 0.9% |
| fast_1p32V_m40C | 62 | 0 | antennanp (dantenna is no subcircuit or model of section mos_ff of cornerMOSlv.lib (devices XD1)) | 2.3% |
| typ_1p50V_25C | 62 | 0 | antennanp (dantenna is no subcircuit or model of section mos_tt of cornerMOSlv.lib (devices XD1)) | 2.3% |
| slow_1p35V_125C | 62 | 0 | antennanp (dantenna is no subcircuit or model of section mos_ss of cornerMOSlv.lib (devices XD1)) | 0.9% |
| fast_1p65V_m40C | 62 | 0 | antennanp (dantenna is no subcircuit or model of section mos_ff of cornerMOSlv.lib (devices XD1)) | 0.9% |

Per-cell kit medians over the six corners, counted by cell family (a one-state cell's median is its error against the shipped cell_leakage_power):

| Family | Cell corners | 0% to 1% | 1% to 2% | 2% to 5% | 5% to 10% | 10% to 50% | above 50% |
|---|---:|---:|---:|---:|---:|---:|---:|
| a21o | 12 | 6 | 0 | 6 | 0 | 0 | 0 |
| a21oi | 12 | 6 | 4 | 2 | 0 | 0 | 0 |
| a221oi | 6 | 3 | 3 | 0 | 0 | 0 | 0 |
| a22oi | 6 | 1 | 2 | 3 | 0 | 0 | 0 |
| and2 | 12 | 5 | 2 | 5 | 0 | 0 | 0 |
| and3 | 12 | 5 | 2 | 5 | 0 | 0 | 0 |
| and4 | 12 | 5 | 3 | 4 | 0 | 0 | 0 |
| buf | 30 | 10 | 5 | 14 | 1 | 0 | 0 |
| decap | 12 | 6 | 6 | 0 | 0 | 0 | 0 |
| dlygate4sd1 | 6 | 0 | 3 | 2 | 1 | 0 | 0 |
| dlygate4sd2 | 6 | 1 | 2 | 2 | 1 | 0 | 0 |
| dlygate4sd3 | 6 | 3 | 2 | 1 | 0 | 0 | 0 |
| ebufn | 18 | 2 | 7 | 9 | 0 | 0 | 0 |
| einvn | 18 | 8 | 7 | 3 | 0 | 0 | 0 |
| inv | 30 | 0 | 11 | 14 | 5 | 0 | 0 |
| mux2 | 12 | 5 | 1 | 6 | 0 | 0 | 0 |
| mux4 | 6 | 2 | 1 | 2 | 1 | 0 | 0 |
| nand2 | 12 | 1 | 2 | 9 | 0 | 0 | 0 |
| nand2b | 12 | 2 | 4 | 5 | 1 | 0 | 0 |
| nand3 | 6 | 1 | 0 | 5 | 0 | 0 | 0 |
| nand3b | 6 | 2 | 1 | 3 | 0 | 0 | 0 |
| nand4 | 6 | 0 | 1 | 5 | 0 | 0 | 0 |
| nor2 | 12 | 6 | 1 | 5 | 0 | 0 | 0 |
| nor2b | 12 | 5 | 1 | 5 | 1 | 0 | 0 |
| nor3 | 12 | 6 | 2 | 4 | 0 | 0 | 0 |
| nor4 | 12 | 7 | 3 | 2 | 0 | 0 | 0 |
| o21ai | 6 | 3 | 2 | 1 | 0 | 0 | 0 |
| or2 | 12 | 0 | 6 | 4 | 2 | 0 | 0 |
| or3 | 12 | 0 | 6 | 4 | 2 | 0 | 0 |
| or4 | 12 | 0 | 6 | 4 | 2 | 0 | 0 |
| tiehi | 6 | 6 | 0 | 0 | 0 | 0 | 0 |
| tielo | 6 | 6 | 0 | 0 | 0 | 0 | 0 |
| xnor2 | 6 | 2 | 1 | 3 | 0 | 0 | 0 |
| xor2 | 6 | 1 | 2 | 2 | 1 | 0 | 0 |

The peer on the written library of each corner, split as `erleak peer` splits it and run two processes at a time on cores 0,1:

| Corner | Comparisons | Circuits | Wall time | Largest process | Misses |
|---|---:|---:|---:|---:|---:|
| typ_1p20V_25C | 457 | 5 | 77 s | 467 MB | 0 |
| slow_1p08V_125C | 461 | 5 | 80 s | 465 MB | 0 |
| fast_1p32V_m40C | 454 | 5 | 89 s | 468 MB | 0 |
| typ_1p50V_25C | 454 | 5 | 97 s | 468 MB | 0 |
| slow_1p35V_125C | 454 | 5 | 87 s | 467 MB | 0 |
| fast_1p65V_m40C | 454 | 5 | 83 s | 469 MB | 0 |

Over 2734 comparisons the largest relative error is -0.0006%, sg13g2_a221oi_1 state 11001 at typ_1p20V_25C (transient); no peer process went above 469 MB.

Made by `.venv/bin/python bench/whole_sg13g2.py --jobs 6` on 2026-12-20, ngspice-45.

## Block leakage

`bench/block.py` generates a block of 500 instances of 20 hd cell types (xnor2_1, maj3_1, mux4_2, nand3_1, nor3_2, a21oi_1, mux2i_1, einvp_1, inv_8, buf_1, nand2_1, nor2_1, inv_1, xor2_1, o21ai_1, a22oi_1, and2_1, or2_1, clkbuf_1, buf_2), every input on one of 64 primary inputs, and runs `erleak block` on it at tt_025C_1v80 with `--jobs 2` on cores 2, 3. The first run characterises the types and the specification's six cells (683 jobs) and fills the cache, and the second run finds every job cached. The budget of 2 minutes applies to the second run.

| Run | Wall time | CPU time |
|---|---:|---:|
| first, 683 jobs simulated | 155.5 s | 195.2 s |
| second, every type cached | 16.3 s | 16.1 s |

The cached run is within the budget of 120 s. It reads the netlist with OpenSTA, evaluates the results table and the kit gate from the cache, writes the study library and runs OpenSTA with the kit's Liberty and with the study library. erleak measured 20 of the 20 types, and the command printed: `block bench_block tt_025C_1v80: kit 1414 pW, erleak 1863 pW; 20 of 20 types measured; second computation agrees`.

Run on 2026-12-20 with ngspice-45, while other work ran on the machine (load average 9.2 over the first minute at the start).

## Whole hd and hdll libraries

Every combinational cell, tie and decap of sky130_fd_sc_hd and sky130_fd_sc_hdll that the catalogue does not refuse, at erleak's sky130 corners. Each row of the first table is one run of `erleak characterize --libraries sky130_fd_sc_hd sky130_fd_sc_hdll --cells all --corners ...` into an empty build folder of its own, under `/usr/bin/time -v`, with one session per core on the cores named; runs that shared the machine ran on separate cores. CPU per library corner is the run's CPU time over its library corners. Peak memory is the largest peak of any session of the run.

| Corners | Cores | Wall time | CPU time | CPU per library corner | Largest session peak |
|---|---|---:|---:|---:|---:|
| tt_025C_1v80, ss_n40C_1v44 | 4-7 | 62.6 min | 3.13 h | 47.0 min | 230 MB |
| ff_100C_1v95 | 2-3 | 48.2 min | 1.48 h | 44.3 min | 229 MB |
| tt_100C_1v80 | 4-7 | 23.6 min | 1.52 h | 45.7 min | 229 MB |
| tt_125C_1v80 | 2-3 | 47.7 min | 1.57 h | 47.0 min | 229 MB |

| Library | Corner | Cells finished | Left out | Left out by reason |
|---|---|---:|---:|---|
| hd | tt_025C_1v80 | 328 | 11 | 1 a state or transient rejected, 10 negative power below abstol |
| hdll | tt_025C_1v80 | 257 | 10 | 5 negative power below abstol, 5 netlist line not converted |
| hd | ss_n40C_1v44 | 338 | 1 | 1 a state or transient rejected |
| hdll | ss_n40C_1v44 | 262 | 5 | 5 netlist line not converted |
| hd | ff_100C_1v95 | 331 | 8 | 1 a state or transient rejected, 7 negative power below abstol |
| hdll | ff_100C_1v95 | 262 | 5 | 5 netlist line not converted |
| hd | tt_100C_1v80 | 329 | 10 | 1 a state or transient rejected, 9 negative power below abstol |
| hdll | tt_100C_1v80 | 261 | 6 | 1 negative power below abstol, 5 netlist line not converted |
| hd | tt_125C_1v80 | 338 | 1 | 1 a state or transient rejected |
| hdll | tt_125C_1v80 | 262 | 5 | 5 netlist line not converted |

Spread evenly over 8 cores, the CPU of a library corner would take 5.5 to 5.9 min, over the goal of one hd corner under 5 minutes on 8 cores; the runs themselves kept their cores busy for 75% to 99% of their wall time, because the last sessions of a run each parse the model library for a batch of a few jobs.

A no-change regression of the whole hd library at tt_025C_1v80 from a folder of the user's own baselines (`erleak baseline --folder`, then `erleak regress --baselines`, every state cached in the run's build): the baselines of 328 cells took 26.7 s to write, and the regression of their 4471 states took 25.9 s on one session (every state cached), over the goal of 5 s.

The figures come from `.venv/bin/python bench/whole_sky130.py` on 2026-12-21: the runs' logs a.out, ff.log, t100.log, t125.log and the regression timed then. The run of a.out was started by hand with the command in its first line, before the script's run mode existed, and that line was added to its log afterwards. Every run shared the machine with CI runs and tests on the other cores.

