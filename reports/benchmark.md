# Characterisation time: erleak against one ngspice batch run per state

The run covers nand3_1 and inv_8 of sky130_fd_sc_hd and sky130_fd_sc_hdll at tt_025C_1v80 (process tt, 25 C, 1.8 V), 20 input states in all.

| Item | States | Wall time |
|---|---:|---:|
| erleak characterize --no-cache, fresh build folder | 20 | 17.3 s |
| ngspice -b, sky130_fd_sc_hd__nand3_1 state 000 | 1 | 10.0 s |
| ngspice -b, sky130_fd_sc_hd__inv_8 state 0 | 1 | 10.6 s |
| ngspice -b, sky130_fd_sc_hdll__nand3_1 state 000 | 1 | 10.2 s |
| ngspice -b, sky130_fd_sc_hdll__inv_8 state 0 | 1 | 9.6 s |
| ngspice -b, mean of the 4 runs above | 1 | 10.1 s |
| ngspice -b, mean times 20 (scaled, not run) | 20 | 202.3 s |

erleak loads the model library once in a libngspice session and runs one `op` per state. Its figure is the wall time of the whole command into an empty temporary build folder with `--no-cache`, Python start-up and the results tables included. With one process corner it runs a single ngspice worker.

Each batch deck loads `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (section tt), the cell's subcircuit, `.option abstol=1e-15 gmin=1e-18 reltol=1e-06`, `.temp 25`, VPWR = VPB = 1.8 V, VGND = VNB = 0 V and the inputs of its state, and its `.control` block sets num_threads=1, runs `op` and prints the four supply currents. The run folder's `.spiceinit` sets ngbehavior=hsa and ng_nomodcheck, as erleak's session does. The decks ran one after another, so both approaches use one core for the simulation.

Only 4 of the 20 states ran as batch decks: the first state (all inputs low) of each cell. The 20-state figure is their mean time per run multiplied by 20; it assumes every state costs about as much as the sampled ones. On this basis the batch approach takes 11.7 times as long as erleak.

The sampled batch runs read the same ground current (VGND plus VNB) as erleak, within 6.8e-07 relative.

The machine has 8 cores (os.cpu_count()). The batch runs used ngspice-45. The run was on 2026-12-19, made by `.venv/bin/python bench/characterize.py`.
