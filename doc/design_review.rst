Design review findings
======================

The plan was reviewed for ordinary operation, for limits, errors and mode changes, and for budgets. Each
finding below gives the failing case, how erleak answers it, and the test or run that covers the answer.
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
     - abstol 1e-15 in ``erleak/options.py``. A "Transient op" line in the output of an ``op`` rejects the
       state, as do an input current above 1e-15 A, power below -1e-17 A times VDD, NaN and a missing vector.
     - ``test_every_state_converges_without_fallback`` (all 20 states of the first slice);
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
     - KCL is a sanity check at 1e-3 of the largest source current plus 1e-15 A.
     - ``test_kcl_just_inside_and_just_past`` and ``test_kcl_limit_follows_the_largest_current_in_both_orders``.
       The rule runs on every stored state; the ss_n40C_1v44 corner is not characterised yet.
   * - R4
     - hdll ss_n40C_1v44 ships no leakage states; hdll nand3_1 !A&!B&!C ships 65.1 pW.
     - high
     - Not built yet: the kit gate (``reference.py``) comes with the second slice.
     - Listed in ``signoff/pending`` as ``erleak:check:kit_gate``.
   * - R5
     - The kit gate misses at ff and tt, so CI could never pass.
     - high
     - Not built yet: a missed library corner is to be left out of the written library and listed with its
       median.
     - Listed in ``signoff/pending`` as ``erleak:check:kit_gate``.
   * - R6
     - The integer programme is unbounded for the worst state, and watts lie below HiGHS's zero.
     - medium
     - Not built yet (``search.py``).
     - Listed as ``erleak:step:state_search``.
   * - R7
     - Near-equal states ranked by solver noise.
     - medium
     - Not built yet (``search.py``): tie band max(0.5%, 1e-17 A times VDD).
     - Listed as ``erleak:step:state_search``.
   * - R8
     - The stack-model fit cannot determine n and crashes at Vds = 0.
     - medium
     - Not built yet (``stack_model.py``).
     - Listed as ``erleak:step:stack_model``.
   * - R9
     - The peer cannot see the a21oi_1 when swap at 25 C.
     - medium
     - Not built yet: the fault is to be credited to the OpenSTA per-instance check.
     - Listed as ``erleak:check:opensta`` and ``erleak:fault:a21oi_when_swap``.
   * - R10
     - Peer windows too short for the float states, and 48 model loads.
     - medium
     - Not built yet (``peer.py``).
     - Listed as ``erleak:check:peer``.
   * - R11
     - tt_125C_1v80 has no shipped header, yet the plan compared with one.
     - medium
     - Units from the library's tt_025C_1v80 header, conditions from the corner table, compared with the
       shipped header only where one exists (``erleak/liberty.py``).
     - ``test_unshipped_corner_takes_tt_units_and_its_own_conditions``. No tt_125C_1v80 library is written
       yet.
   * - R12
     - With the baseline corner changed from tt to ss, only three hd states move by more than 1 pA at 25 C.
     - medium
     - Not built yet: baselines at tt_125C_1v80.
     - Listed as ``erleak:fault:baseline_tt_to_ss``.
