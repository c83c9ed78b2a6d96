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
