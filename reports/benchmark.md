# Benchmarks

## Characterisation time: erleak against one ngspice batch run per simulation

The run covers nand3_1, nor3_2, a21oi_1, mux2i_1, einvp_1, inv_8 of sky130_fd_sc_hd and sky130_fd_sc_hdll at tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95, tt_125C_1v80: 14 benches (einvp_1 has a second bench with Z held, whose states are diagnostics but are simulated too), 336 leakage states (one `op` each) and 440 pin-capacitance transients (one `tran` per pin and side state).

| Item | Simulations | Wall time |
|---|---:|---:|
| erleak, 8 sessions, --jobs 8, all cores | 776 | 44.9 s |
| ngspice -b `op`, mean of the 14 sampled runs | 1 | 8.9 s |
| ngspice -b `tran`, mean of the 14 sampled runs | 1 | 8.3 s |
| ngspice -b `op`, mean times 336 (scaled, not run) | 336 | 3004.1 s |
| ngspice -b `tran`, mean times 440 (scaled, not run) | 440 | 3669.9 s |
| ngspice -b, both, one core | 776 | 6674.1 s |
| ngspice -b, both, divided by 8 cores | 776 | 834.3 s |

erleak runs one libngspice session per corner and library, 8 sessions in parallel processes with one ngspice thread each, up to `--jobs 8` at a time on a machine of 8 cores (os.cpu_count()). Each session loads the model library once and runs every `op` and `tran` of its corner and library. Its figure is the wall time of `erleak characterize --libraries sky130_fd_sc_hd sky130_fd_sc_hdll --cells nand3_1 nor3_2 a21oi_1 mux2i_1 einvp_1 inv_8 --corners tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 tt_125C_1v80 --jobs 8 --no-cache` into an empty temporary build folder, Python start-up and the results tables included, and it uses all the cores at once.

Each batch deck loads `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (section tt), the cell's subcircuit, `.option abstol=1e-15 gmin=1e-18 reltol=1e-06`, `.temp 25`, VPWR = VPB = 1.8 V and VGND = VNB = 0 V. A state deck sets the inputs of its state and runs `op`; a transient deck ramps its pin as erleak does and runs `tran 1e-11 1.3e-09`. Each `.control` block sets num_threads=1, and the run folder's `.spiceinit` sets ngbehavior=hsa and ng_nomodcheck, as erleak's session does. The decks ran one after another, so the batch figures are for one core.

Only 28 batch decks ran, all at tt_025C_1v80 (process tt, 25 C, 1.8 V): for every bench, its first state (all inputs low) and the first side state of its first measured pin.

| Bench | State | `op` run | Pin, side state | `tran` run |
|---|---|---:|---|---:|
| sky130_fd_sc_hd__nand3_1 | 000 | 9.8 s | A, x00 | 8.5 s |
| sky130_fd_sc_hd__nor3_2 | 000 | 9.1 s | A, x00 | 7.6 s |
| sky130_fd_sc_hd__a21oi_1 | 000 | 8.7 s | A1, x00 | 9.3 s |
| sky130_fd_sc_hd__mux2i_1 | 000 | 8.3 s | A0, x00 | 8.6 s |
| sky130_fd_sc_hd__einvp_1 | 00 | 8.9 s | A, x0 | 10.1 s |
| sky130_fd_sc_hd__einvp_1 (Z held) | 000 | 8.3 s | Z, 00x | 7.3 s |
| sky130_fd_sc_hd__inv_8 | 0 | 8.2 s | A, x | 8.7 s |
| sky130_fd_sc_hdll__nand3_1 | 000 | 11.1 s | A, x00 | 9.2 s |
| sky130_fd_sc_hdll__nor3_2 | 000 | 7.5 s | A, x00 | 8.2 s |
| sky130_fd_sc_hdll__a21oi_1 | 000 | 8.5 s | A1, x00 | 7.9 s |
| sky130_fd_sc_hdll__mux2i_1 | 000 | 10.6 s | A0, x00 | 7.7 s |
| sky130_fd_sc_hdll__einvp_1 | 00 | 8.4 s | A, x0 | 10.0 s |
| sky130_fd_sc_hdll__einvp_1 (Z held) | 000 | 9.0 s | Z, 00x | 7.0 s |
| sky130_fd_sc_hdll__inv_8 | 0 | 8.8 s | A, x | 6.8 s |

The batch estimate is the mean `op` run times the 336 states plus the mean `tran` run times the 440 transients, over all four corners. It assumes that every state and transient at every corner costs about as much as the sampled ones at tt_025C_1v80. On one core the batch approach takes 148.7 times as long as erleak on all cores; spread evenly over the 8 cores it would take 18.6 times as long.

The sampled batch runs read the same ground current (VGND plus VNB) as erleak's results table within 4.2e-06 relative, and the same rising capacitance as erleak's capacitance table within 1.8e-03 relative.

The batch runs used ngspice-45. The run was on 2026-12-19, made by `.venv/bin/python bench/characterize.py`.

## Regression time

`erleak regress` with nothing changed compares 176 states of 32 baselines and simulates nothing: every job is found in the cache before any session starts. Over 5 runs its wall time was 1.17 to 1.35 s (median 1.25 s), Python start-up included.

`erleak regress --gmin 1e-12 --corners tt_125C_1v80` into a build folder that held only that corner's rows started one session per library (92 and 48 states to simulate), each parsing the model library once, and took 9.8 s of wall time on a machine of 8 cores.

The figures come from `.venv/bin/python bench/regression.py` on 2026-12-20, after `make lib`.
