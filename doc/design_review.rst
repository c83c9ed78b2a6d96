Design review findings
======================

The design review of the plan looked at ordinary operation, at limits, errors and mode changes, and at
budgets. Each finding below gives the failing case, how erleak answers it, and the test or run that covers
the answer.
A finding whose part is not built yet says so and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 33 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - nand3_1 at abstol 1e-18: Newton, gmin and source stepping fail and ngspice silently falls back to a
       transient operating point that reads 128 nW for a 56 fW state.
     - high
     - abstol 1e-15 in ``erleak/sim/options.py``. A "Transient op" line in the output of an ``op`` rejects the
       state, as do an input current above 1e-15 A, power below -1e-17 A times VDD, NaN and a missing vector.
     - ``test_every_state_converges_without_fallback`` (every state of the six cells of both libraries at
       tt_025C_1v80), and ``make lib``, which fails on any rejected state at the four corners;
       ``test_transient_op_fallback_names_cell_state_and_corner`` forces the fallback on an einvp_1 float
       state at abstol 1e-18 with gmin and source stepping switched off. The review's own case does not
       fail here: ngspice 45 converges nand3_1 state 000 at abstol 1e-18 by Newton to 55.9 fW, so
       ``test_abstol_1e18_rejects_nand3_state_000`` stays as an expected failure and is listed in
       ``signoff/pending``.
   * - R2
     - One ``op`` for every cell ties their convergence together, and an error cannot name the cell.
     - high
     - One live cell per ``op``; every source of every other cell stays at 0 V.
     - ``test_float_cell_leaves_nand3_state_000_alone``: nand3_1 state 000 after two einvp_1 float states
       in the same session is within 1% of nand3_1 alone.
   * - R3
     - Converged states sum to 2e-17 to 7e-17 A, above a KCL tolerance of 4.1e-17 A.
     - high
     - KCL is a sanity check at 1e-3 of the largest source current plus abstol times the cell's node count
       (1e-15 A per node; the fixed 1e-15 A of the first build rejected states of o311ai_4 and ten other x4
       cells, whose sums reach 1.4 to 2.4 fA).
     - ``test_kcl_just_inside_and_just_past`` and ``test_kcl_limit_follows_the_largest_current_in_both_orders``.
       The rule runs on every stored state, and ``make lib`` stores all states of the six cells at
       ss_n40C_1v44 and tt_025C_1v80 with none rejected.
   * - R4
     - hdll ss_n40C_1v44 ships no leakage states; hdll nand3_1 !A&!B&!C ships 65.1 pW.
     - high
     - ``erleak/liberty/reference.py`` reports such a corner as "not compared, the kit ships no leakage states", which
       is never a pass. hdll ss_n40C_1v44 is written as the corners without a shipped Liberty are, and
       ``reports/kit_gate.md`` lists the shipped zeros (cell_leakage_power 0 and no leakage_power group for
       every cell) as a finding on the shipped library. Shipped states more than 10x off both their twin
       and erleak are listed as findings too (four at hdll tt_025C_1v80).
     - ``test_reference.py`` on the real hdll ss_n40C_1v44 and tt_025C_1v80 files, with the shipped zeros
       and their finding asserted.
   * - R5
     - The kit gate misses at ff and tt, so CI could never pass.
     - high
     - The gate runs on the full measured table before anything is written. A library corner that misses is
       left out, and ``erleak liberty`` fails unless the sign-off configuration lists no lib for it and
       ``signoff/pending`` holds its row with the measured median. No bound was widened: hd tt_025C_1v80
       (52.4%), hd ff_100C_1v95 (92.8%), hdll tt_025C_1v80 (69.4%) and hdll ff_100C_1v95 (95.8%) are left out.
     - The gate just inside and just past 50% in ``test_reference.py``; ``test_missed_corner_is_left_out_and_listed``
       and the list checks in ``test_configs.py``. ``reports/kit_gate.md`` gives the causes of the misses from
       erleak's own runs (output level and rank, carrier, the hd CDL view, the junction floor), and hd
       tt_100C_1v80 is gated too (96.2%, left out); ``test_causes.py`` and ``test_floor.py`` test them.
   * - R6
     - The integer programme is unbounded for the worst state, and watts lie below HiGHS's zero.
     - medium
     - The worst state bounds E by the chosen value from above (E <= sum e_i x_i, maximise E), and the values
       are divided by the cell's largest state before ``scipy.optimize.milp`` (``erleak/study/search.py``). A status
       other than optimal, or an E more than 1e-9 from the chosen state's scaled value, is an error.
     - ``test_least_and_greatest_in_both_orders`` (the nand3_1 table in watts, ascending and descending, for
       least and greatest), ``test_values_under_the_solver_zero_still_pick_the_right_state`` and
       ``test_solver_answer_is_checked_against_the_chosen_state``.
   * - R7
     - Near-equal states ranked by solver noise.
     - medium
     - States within max(0.5%, 1e-17 A times VDD) of the extreme are tied and the lowest state among them is
       taken; the heuristic disagrees only outside that band.
     - ``test_tie_just_inside_and_just_past_the_band`` in both orders, and
       ``test_nand3_cold_picks_do_not_follow_gmin``: hd nand3_1 at ss_n40C_1v44 with gmin 1e-18 and 1e-21 gives
       the same best, worst and heuristic state, although the values differ. In ``reports/state_search.md``
       hd a21oi_1 at tt_025C_1v80 shows no disagreement from the four states near 2.72 pW.
   * - R8
     - The stack-model fit cannot determine n and crashes at Vds = 0.
     - medium
     - The sweeps run Vgs from -0.3 V to 0, so n is determined by the slope in Vgs and not by a start value;
       the fit is linear least squares in log current once ln(1 - exp(-Vds/vT)) is moved across. Points under
       3 vT of Vds, with no positive channel current, or with under ten times the bulk current are dropped,
       and the bulk current is subtracted from the drain current (``erleak/study/stack_model.py``).
     - ``test_stack_model.py``: synthetic currents with a junction part fitted back within 1% (and missed by
       more than 1% without the subtraction), start values of n of 1.05 and 3.5 giving the same parameters,
       the 3 vT and ten-times rules just either side, zero and negative points dropped.
   * - R9
     - The peer cannot see the a21oi_1 when swap at 25 C.
     - medium
     - The fault is credited to the OpenSTA per-instance check (``make check``), which compares every instance
       of every written library and corner with the results table within 5%, and to the peer at
       tt_125C_1v80. The peer's fresh op catches it at ss_n40C_1v44 as well, because it holds every state
       below 40 pW to 5% or 1e-16 A times VDD.
     - The [[fault]] entry ``a21oi_when_swap`` in both sign-off configurations runs ``make check`` on a copy
       with ``tests/faults/a21oi_when_swap.patch`` (a21oi_1's highest and lowest states under each other's
       when) and expects "instance a21oi_1"; the check reads every corner that ``make lib`` writes.
       ``test_opensta.py`` gives the check a report just inside and just past 5%, a missing row and garbled
       numbers. The entry ``a21oi_when_swap_peer`` runs ``make peer`` on the same patch and expects the hd
       (and hdll) state 110 at tt_125C_1v80 to miss its transient bound (hd: 92.9 pW against 18.7 pW
       written).
   * - R10
     - Peer windows too short for the float states, and 48 model loads.
     - medium
     - One circuit per library and corner with one instance of each cell per state, and one window of 1 s
       at every corner, with the maximum step a thousandth of it. The peer integrates with the gear method:
       with the trapezoidal rule every source current rings by about 90 nA from step to step and the
       average reads 42 times high. The last two quarters of the window must agree within 1%. Measured on
       the written libraries: with 1 ms the hdll einvp_1 float state !A&!TE reads 49% high at tt_100C_1v80
       and four states are unsettled; with 1 s none is unsettled and every state lies inside its bounds.
       The largest relative error, +1.43% on hdll nand3_1 state 000 at ss_n40C_1v44 (0.0146 pW), lies
       inside the 2 pW floor (``reports/peer.md``).
     - ``test_settling_rule`` and ``test_a_transient_that_does_not_settle_is_named``; the time of every
       written library and corner on two cores in ``reports/benchmark.md`` (``bench/peer.py``).
   * - R11
     - tt_125C_1v80 has no shipped header, yet the plan compared with one.
     - medium
     - Units from the library's tt_025C_1v80 header, conditions from the corner table, compared with the
       shipped header only where one exists (``erleak/liberty/__init__.py``). Both libraries are written at
       tt_125C_1v80, and its kit gate reads "no kit table to compare".
     - ``test_unshipped_corner_takes_tt_units_and_its_own_conditions``, and ``erleak check-header`` on every
       merged library in ``make lib``.
   * - R12
     - With the baseline corner changed from tt to ss, only three hd states move by more than 1 pA at 25 C.
     - medium
     - Baselines at every characterised corner, tt_125C_1v80 among them, for the eight cells of both
       libraries (``baselines/``, written by ``make baseline``).
     - The [[fault]] entry ``baseline_tt_to_ss`` in both sign-off configurations runs ``make no-change`` on a
       copy whose tt_125C_1v80 is simulated at ss; it expects a flagged state at tt_125C_1v80 (hd a21oi_1 110
       moves -89.5%, -46.2 pA), so the catch is the flag rule.

Cases from the second review
----------------------------

The second review read the plan without simulating. Its cases and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Case
     - Outcome
     - Covered by
   * - 1
     - The peer's 2 pW floor cannot see a state of 56 fW written 20 times too high, and a cold library such as
       hd ss_n40C_1v44 is then checked only by a median and three sign-off states.
     - Every written state below 40 pW also meets an ``op`` of the peer's circuit, the first analysis of a
       process that has loaded that circuit only, held to 5% or 1e-16 A times VDD. At ss_n40C_1v44 the worst
       is 0.51% (hdll nand2_1 !A&!B, ``reports/peer.md``).
     - ``test_fresh_op_bound`` just either side of both limits, ``test_states_below_the_limit_meet_the_fresh_op_too``,
       and the swap fault, which the fresh op catches at ss_n40C_1v44.
   * - 2
     - Integrating the pin current over both ramps gives zero, and integrating its magnitude gives twice the
       capacitance.
     - Fixed in the design. Each ramp is integrated on its own and the larger charge over VDD is written;
       rise and fall capacitance are written too. The error against the kit is in
       ``reports/pin_capacitance.md``.
     - ``test_each_ramp_on_its_own`` (3.6 fC at 1.8 V is 2 fF), and the small-signal admittance comparison
       in ``test_second_simulation.py`` (nand3_1 A at B = C = 1: 2.056 fF against 2.053 fF; einvp_1 Z with
       A = 0: 1.622 fF against 1.629 fF). A probe at the other side of einvp_1 Z (A = 1) read 1.264 fF
       against 1.374 fF at 100 Hz, 8% low: the node between the two pfets follows Z only through
       subthreshold current and does not settle within the 0.5 ns hold, so the transient gives the fast
       figure. The case is in the same test and passes inside its 10% bound.
   * - 3
     - A worker that crashes breaks the shared process pool, which ends every other worker's session, and
       pin capacitance was not cached.
     - Fixed. Every session runs in a one-worker pool of its own; a dead worker is reported for its corner and
       library while the others finish, and every capacitance transient is stored in the cache as it ends.
     - ``test_a_worker_that_dies_stops_only_its_own_session``.

Faults from the review of the first build
-----------------------------------------

A review of the first build (commit 8178cf0) ran ``.ci/run`` twice on clean clones, used erleak as a new user
would, fed it bad input and interrupts, and drew twelve random one-line faults. Each fault below has its fix at
the cause and a test that fails without the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Case
     - Fix
     - Covered by
   * - 1
     - Sessions that open a fresh cache at the same moment fail with "database is locked", because the switch
       to WAL takes its lock in one attempt without the busy handler.
     - ``Cache`` takes an exclusive ``flock`` on the cache folder around the WAL switch and the schema, so
       every opener makes them in turn.
     - ``test_fresh_cache_opened_by_eight_processes_at_once``: 20 tries of 8 spawned processes behind a
       barrier, none may fail. Without the lock 14 of the 20 tries failed here.
   * - 2
     - A locked or read-only cache was called unusable and the user was told to remove it.
     - The message follows sqlite's primary result code. Only a corrupt file or one that is no database is
       called unusable with the advice to run ``erleak clean``; a locked cache and a read-only folder or file
       get their own messages.
     - ``test_read_only_folder_is_not_called_unusable`` (a fresh and an existing cache, run without the
       power to override file modes when the tests run as root) and ``test_locked_cache_is_not_called_unusable``.
   * - 3
     - ``erleak clean`` reported success when it removed nothing.
     - It collects every path that it could not remove and exits 1 naming them; a missing cache is reported
       as nothing to remove.
     - ``test_clean_that_removes_nothing_fails_and_says_what`` and the two other tests in ``test_cli.py``.
   * - 4
     - Ctrl-C did not stop the sessions, and a second Ctrl-C hung the run.
     - Session processes ignore SIGINT. On the first Ctrl-C the main process ignores SIGINT from then on,
       kills every session process, closes the pools and exits with status 130. A row is stored in one
       transaction, so only whole rows remain.
     - ``test_ctrl_c_stops_every_session_and_keeps_whole_rows``: SIGINT twice to the process group after 20
       stored rows of 194, exit 130 within 200 polls, fewer than 20 rows stored after the signal, no row
       added after the exit, and a re-run takes every stored row from the cache.
   * - 5
     - The leakage table of a corner was written before its capacitances were evaluated.
     - Both tables are evaluated first and each is written to a file beside its path and moved in place. A
       corner whose session failed gets no tables, and an earlier run's tables of it are removed; the other
       corners are still written.
     - ``test_rejected_capacitance_writes_nothing_of_the_corner``, ``test_each_table_is_written_whole_or_not_at_all``
       and ``test_failed_corner_loses_its_tables_and_the_others_are_written``.
   * - 6
     - A garbled length (``l=15O000u``) made ngspice refuse the deck with a message that named neither the
       cell nor the line, and the whole corner was lost.
     - ``netlist.check_values`` rejects an instance parameter that is neither a number nor an expression,
       naming the cell and the line; that cell is left out of the session and the others go on. Where ngspice
       still refuses a deck, the message names the subcircuit and line of the assignment that it quotes.
     - ``test_garbled_value_names_the_cell_and_line``, ``test_garbled_cell_is_left_out_and_named`` and
       ``test_deck_that_ngspice_refuses_names_the_cell_and_line`` (a real session).
   * - 7
     - A corrupt cache row was named by a key prefix.
     - The message names the library, cell, state and corner of the row.
     - ``test_corrupt_row_names_cell_state_and_corner``.
   * - 8
     - The ngspice version was not part of the cache key, and a stored row's version was not compared.
     - The version of the libngspice that sessions load is asked once per process and enters every key; a
       row stored by another version is a miss, and a session whose library reports another version than
       the keys were made for stops with an error.
     - ``test_row_of_another_ngspice_is_a_miss`` (a row stored under the made-up version 44-nokit) and the
       version case of ``test_any_change_misses``.
   * - 9
     - The results table written with three significant digits passed all of CI, and a kit-gate median of
       exactly 50% was not tested.
     - Tests only.
     - ``test_results_table_reads_back_within_a_millionth`` and ``test_gate_passes_a_median_of_exactly_half``.

Findings of the second review
-----------------------------

The second review of the plan (S1 to S5) came after the first build. Those whose part is built:

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Case
     - Fix
     - Covered by
   * - S3
     - At the cold corners no single-device point has ten times more channel than bulk current, so a fit
       that must succeed could never pass.
     - A device and corner left with fewer than three Vgs, two Vds or two Vsb values is outside the model's
       scope and is reported with its largest channel-to-bulk ratio; its states are not predicted, and that
       is no error. In the run of ``make stack`` every device is out of scope at tt_025C_1v80 and
       ss_n40C_1v44 (largest ratios 0.13 to 11 and 1.1e-05 to 0.0044), and the fit and the error by depth
       stand at ff_100C_1v95, tt_100C_1v80 and tt_125C_1v80.
     - ``test_scope_counts_the_gate_voltages_that_survive`` (one Vgs value short, and met), and the scope
       table of ``reports/stack_model.md``.
   * - S2
     - Adding buf_1 and nand2_1 to the gate's population moves hd ss_n40C_1v44 out of it (median 57.2%
       over 44 states).
     - The gate's median is taken over the 38 states of the specification's six cells only. Every cell, the
       six included since the whole-library step, is held to the same 50% on its own median at every shipped
       corner and left out of that corner's library where it misses, with its row in ``signoff/pending``; no
       cell is chosen by its error. In the run of ``make lib`` of 2026-12-20 hd ss_n40C_1v44 stays at 44.2% and
       leaves out buf_1 (278.6%) and nand2_1 (140.9%), and nand3_1, a21oi_1 and einvp_1 with them, and that
       library, left without the mapping cells, stands as ``erleak:yosys:...``.
     - ``configs.cell_problems`` fails ``erleak liberty`` when a left-out cell has no row or a written cell
       is not listed; ``test_library_without_the_needed_cells_needs_its_row`` for the mapping.
   * - S5
     - With cells modelled from the written Liberty, a nand2_1 written as (A|B) maps consistently and the
       proof still passes.
     - The equivalence proof models every cell with the kit's own Verilog functional models, read in place,
       and the kit's combinational table primitives turned into Verilog with the same truth tables.
     - ``test_nand2_written_as_or_is_not_equivalent``, and the [[fault]] entry ``nand2_or_function`` in both
       sign-off configurations, which runs ``make map`` on a copy with ``tests/faults/nand2_or_function.patch``.

   * - S1
     - A header mismatch stopped every planted regression fault before a state was compared.
     - ``erleak regress`` always computes and flags every state's move; it prints each header difference
       above the deltas as the stated cause, marked requested where the one change asked for it, and an
       unrequested difference makes the exit status 1 even where no state moves.
     - ``test_unrequested_difference_is_named_and_the_deltas_still_come``,
       ``test_command_exits_1_and_prints_the_field``, and the three regression faults, whose ``says`` name a
       flagged state (hd nand3_1 011 at tt_125C_1v80 moves -19.4% with the A nfet doubled; a fresh batch
       deck of the changed netlist reads the same current within 0.5%, ``test_long_nfet_delta_against_a_fresh_batch_deck``).
       In hdll the same fault moves that state -7.0% (-0.86 pA) at tt_125C_1v80, under the 1 pA floor, and
       -61.7% (-11.6 pA) at ff_100C_1v95, where it is flagged now that a baseline is kept at every corner.
   * - S4
     - ngbehavior was set outside the option string, so a changed mode found every row cached.
     - Every ``set`` that can change a solution (ngbehavior and ng_nomodcheck) is part of the option string,
       and so of every cache key and baseline header; the session sets them from the same options.
     - ``test_changed_mode_misses_the_cache``; ``make regress`` runs ngbehavior left at its default, which
       flags 17 hd and 51 hdll states over the five baseline corners (``reports/regression.md``).

Findings of the third review
----------------------------

The third review (T1 to T7) covered the peer, the loading bench, the SG13G2 twins and multiple-input
switching. Those whose part is built:

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Case
     - Fix
     - Covered by
   * - T1
     - A peer or a regression that reads the supply power only misses the power that a kit with gate current
       delivers through the inputs.
     - The peer sums -V times I over every source of a cell, supplies and inputs, at every sample of the
       transient and in the fresh op. The regression judges every state on its total leakage power over
       VDD and keeps the supply current as a column.
     - ``test_averaged_power_of_a_resistor_is_v_squared_over_r``: the peer's deck with a 1 Mohm resistor
       from VPWR to VGND reads 3.24 uW, V squared over R, from the op and from the transient.
       ``test_thicker_oxide_moves_a21oi_111_on_power_and_hardly_on_supply``: with the mos_tt toxo of both
       SG13G2 devices at 1.0040, a21oi_1 state 111 at typ_1p20V_25C moves -9.7% in power and is flagged,
       while its supply current moves -0.30 pA, which the flag rule would pass;
       ``test_a_move_of_the_input_power_alone_is_flagged``.
   * - T2
     - SG13G2's device equations live in psp103.osdi, which a ``.spiceinit`` line loads; a kit update that
       replaced the file at the same path would keep every cache key.
     - The model digest holds the bytes of every compiled model file that the kit loads, and the option
       string names each of them, so both enter every cache key and baseline header.
     - ``test_a_changed_compiled_model_misses_the_cache_and_names_models``: a copy of the kit whose
       psp103.osdi differs by one byte changes every job key of sg13g2_nand3_1 and the models field of its
       baseline header, and the regression names that field unrequested.
   * - T3
     - Yosys cannot read the kit's SG13G2 Verilog: ``read_verilog`` stops at the edge-sensitive specify
       paths, mux2_1 is an anonymous ``ihp_mux2`` table instance, and sg13g2_udp.v fails at its first
       primitive.
     - erleak extracts functional models from the kit's file: the specify blocks are dropped, each
       unnamed table instance is named, each ``notif0`` is written as an assignment (Yosys 0.69 reads
       ``notif0`` as ``notif1``), and the table primitives that the models use become Verilog modules with
       the same truth tables; a row that cannot be read is an error.
     - ``test_mux2_1_names_its_table_and_the_table_becomes_a_module`` (the generated ``ihp_mux2`` against
       the kit's table at all eight inputs), ``test_einvn_2_loses_its_timing_and_its_notif0_becomes_an_assignment``,
       ``test_yosys_reads_the_extracted_einvn_2_with_te_b_low_driving``, ``test_unreadable_table_row_is_an_error``
       and ``test_design_maps_onto_sg13g2_and_is_proved``; ``make map`` proves adder_mux on every written
       SG13G2 corner in CI, and the fault nand2_or_function fails the proof.
   * - T4
     - A worker keeps ngbehavior=hsa from a sky130 circuit into an SG13G2 one, so a fixed log check rejects
       SG13G2 sessions or passes sky130 ones by chance.
     - The library table holds each kit's mode (hsa for sky130, none for SG13G2). Every session sets or
       unsets ngbehavior before it loads a deck and checks the note that ngspice prints against the mode.
     - ``test_a_session_of_each_kit_after_one_of_the_other``, in both orders in one libngspice, and the
       session tests of a refused note in ``test_regress.py``.
   * - T5
     - With A1 at 0, A2 at +s and B1 at +2s, all rising, a21oi_1's Y falls when A2 arrives; a reference of the
       earliest input (A1) or the latest (B1) would time the whole sweep from the wrong input.
     - The reference is the input whose arrival first changes the function, found by applying the inputs to
       the kit's function in their order of arrival; each point is compared with the single-input delay of
       that input with the others at the levels they hold when it arrives.
     - ``test_a21oi_triple_rising_in_order_is_timed_from_a2`` (A2 with A1 high and B1 low, and B1 for the
       reversed order) and ``test_nand_and_nor_take_the_earliest_controlling_and_the_latest_non_controlling``.
   * - T6
     - A fresh ``op`` of a peer circuit whose sources are bare PWL ramps reads every source at 0 V.
     - Every peer source is written ``DC V PWL(0 0 1n V)``: the op solves at V and the transient still starts
       from 0 V.
     - The same resistor test: its op reads V squared over R, not 0, and ``peer.sp`` holds the source as
       written.
   * - T7
     - The SG13G2 limits were not in the lock.
     - ``signoff/erleak_sg13g2.limits.toml`` is the lock's copy, made with ``rsync -rl --exclude pending``.
     - signoff's lock check (``signoff run ... --only lock``) in CI.


Findings of the fourth review
-----------------------------

The fourth review (U1 to U5) covered whole libraries, block leakage, sequential cells and every shipped
corner, where they meet the built parts. Where a part is not built yet, its finding names the part that is
missing, its row in ``signoff/pending`` and the test planned for it.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 33 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The peer runs one circuit per library and corner. With the built peer decks copied ten times (440
       instances), hd tt_125C_1v80 grows from 11 s and 278 MB to 139 s and 2.53 GB, so a whole hd corner of
       4468 instances would need about 25 GB. The SG13G2 peer also runs three times in every CI run.
     - high
     - The peer splits each library and corner into circuits bounded by a device count, one process each,
       logs the peak memory and names the cells of a failing circuit. A peer fault runs only the cell and
       corner that it needs, and the whole-library peer has a time budget.
     - Every peer fault of the three sign-off configurations runs ``make peer`` with the library, ``CELLS``
       and ``CORNERS`` that it needs. The peer packs a library and corner into circuits of at most 1000
       devices (each cell's device lines times its states), one process each, and logs each process's peak
       memory: ``test_a_bound_just_past_a_cell_starts_a_new_circuit``,
       ``test_a_failing_circuit_names_its_cells_and_the_others_are_compared`` and
       ``test_the_circuits_of_a_library_corner_are_gathered_into_one_outcome``. ``bench/peer.py`` measured
       the whole SG13G2 library at one corner in 92 to 101 s on 2 cores, no process above 467 MB
       (``reports/benchmark.md``, "Peer time").
   * - U2
     - With CLK and D low, the storing transient of hd dfxtp_1 at tt_025C_1v80 ends at Q = 0.28 uV, but an
       ``op`` of the same loaded circuit gives Q = 1.8 V (12.66 pW). With ``.nodeset`` cards in the deck it
       gives Q = 2 nV at 16.73 pW, 32% higher, and ngspice cannot set a nodeset once the deck is loaded.
     - high
     - A held state is the settled end of a hold transient under the peer's settling rule, or the ``op`` of
       a deck with one instance per state and its nodesets, loaded once per batch, whichever measurement
       chooses. Q must sit at the stored value or the state is rejected. The peer stores the bit its own
       way.
     - Nothing yet. Sequential cells are not built and stand as ``erleak:sequential:stored_bit``. Their
       planned test holds dfxtp_1 states !CLK&!D&!Q and !CLK&!D&Q, each with the right Q, in erleak and in
       the peer.
   * - U3
     - Ties and decaps ship no leakage state. SG13G2 typ_1p20V_25C ships only cell_leakage_power for
       decap_8 (791.2 pW), tiehi and tielo, and hd tt_025C_1v80 ships 0.00324 nW for both decap_8 and
       conb_1. No when can be evaluated and "not compared" is never a pass, so decap_8, 90% of the SG13G2
       gcd block, would be left out, although ngspice gives it 802.7 pW, 1.5% from the kit.
     - high
     - A one-state cell is gated on the shipped cell_leakage_power. Other cells without shipped states are
       listed by name, and hd's one figure for two different cells is listed as a finding on the shipped
       library.
     - ``test_one_state_cell_is_gated_on_its_cell_leakage_power`` (SG13G2 decap_8, tiehi and tielo, hd conb_1
       and decap_8, each just inside and just past 50% of the shipped figure in both directions),
       ``test_cells_without_a_shipped_figure_are_listed_as_not_compared`` and
       ``test_hd_tie_and_decap_ship_one_figure``. In ``tests/test_classes.py`` SG13G2 decap_8 reads 802.7 pW
       in a session at typ_1p20V_25C against the kit's 791.2 pW.
   * - U4
     - The built SG13G2 rows and baselines are keyed by erleak's names (mux2i_1, einvp_1), while ``all``
       from the kit's catalogue names the same cells mux2_1 and einvn_2. The two decks name their sources
       differently, so a run that needs both would simulate one kit cell twice under two cache keys and
       write two groups named sg13g2_mux2_1.
     - medium
     - The kit's full cell name is the one identity in the cache, the results, the fragments and the
       baselines. The specification's names resolve to it, and a request that names one kit cell twice runs
       it once.
     - ``test_one_kit_cell_named_three_ways_is_run_and_written_once``: mux2i_1, mux2_1 and sg13g2_mux2_1
       on SG13G2 run one bench and write one cell group, sg13g2_mux2_1, whose results rows name mux2_1;
       ``test_catalogue.py`` resolves ``mux2i_1 all`` to mux2_1 once. The committed SG13G2 baselines of
       mux2i_1 and einvp_1 are kept under mux2_1 and einvn_2, and ``make no-change`` reads them in CI.
   * - U5
     - The block report's second computation multiplies the instance counts by the written figures. The
       plan's own example, gcd at hd tt_025C_1v80, has no written library (six-cell median 52.4%). Where a
       corner is written, the per-cell gate leaves types out, and the report sets no case analysis.
     - medium
     - The second computation is the instance counts times the mean of each type's measured states from
       the results table. OpenSTA with no case analysis reads cell_leakage_power, which is that mean (inv_8
       driven by nand2_1 read 0.428011 nW exactly in the fourth review).
     - ``test_adder_mux_at_hd_tt_025c_1v80`` in ``tests/test_block.py`` runs the project's adder_mux, mapped
       by Yosys onto the kit's hd Liberty, at hd tt_025C_1v80, where no library is written and every type
       misses the gate. It holds the second computation against the instance counts times each type's mean
       state from the cache, a hand calculation.
       ``test_a_second_computation_that_disagrees_fails_the_command`` fails the command where the two
       computations differ by more than 1e-05 of the total.
