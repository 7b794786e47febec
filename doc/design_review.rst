Design review
=============

Three rounds of review of the plan found the first faults below. The first read the request and the first plan before any design work. The second read the plan and the specification without simulating. The third had only the request and the plan as changed by the second, and ran ngspice, Yosys and hand calculations on its cases. Later sections hold the reviews of the built project and of later changes to the plan. Each row is a fault shown with a concrete case, the fix taken into the plan (or the reason for none) and the test or run that covers it. A row whose part is not built yet says so and stands on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The sigma gate compared a model's population figure with the standard deviation of 200 samples. At sky130 tt_025C_0v60 a log-normal delay of s = 0.5 has a sample standard deviation with 10 to 12% standard error, so a perfect model missed 15% at 11 to 18% of points.
     - high
     - The surrogate predicts each sample's delay from its shift vector, and mean and standard deviation are gated on the same 200 shift vectors as the direct run. Population figures are reported with their intervals.
     - Not built yet (surrogate); pending as ``asnear:gate:unseen-points``.
   * - R2
     - A log-normal centred on nominal understates the tail. A 39-sample probe of sky130 xor2_1 at 0.60 V gave a Monte Carlo mean 1.19 to 1.25 times nominal against 1.04 to 1.08 from such a log-normal, because stacks make log delay convex in Vth.
     - high
     - Second-order sensitivities, the distribution from 100,000 Gaussian draws of the model, and median and nominal kept apart.
     - Not built yet (surrogate); pending as ``asnear:gate:unseen-points``.
   * - R3
     - CI overran 60 minutes. fa_1 has 28 transistors, so its training needed 1,560 decks at 1.2 to 3 s each.
     - high
     - fa_1 leaves the CI sample, every stage has a deck cap, and CI logs deck counts and wall time per step.
     - .ci/run logs each step's wall time and each stage's deck count. The record of the CI run under ``taskset -c 0,1`` is in ``runs/``.
   * - R4
     - Slow Monte Carlo samples were dropped as functional failures. At 0.60 V the slowest of 39 samples was 3.3 times nominal, and a step of a few nominal delays cut it.
     - high
     - An unsettled edge reruns its run with the period doubled, at most three times. Only a wrong static level is a functional failure, and a condition still unsettled is a listed miss with its count.
     - The rerun rule is built for the direct tables and tested in ``tests/test_measure.py`` (an edge 2.9 output slews before the next edge is a problem, 3.1 is not). For Monte Carlo, ``tests/test_montecarlo.py::test_slowest_pull_up_settles_with_a_rerun`` runs sky130 xor2_1 at tt_025C_0v60 with every pull-up PFET at 4 sigma of larger \|Vth\|: it returns every delay, rises at least 1.5 times nominal, with its rerun counted. ``test_wrong_level_after_three_reruns_is_a_functional_failure`` covers the last doubling. Since the sampler divides each shift by its measured gain, those 4 sigma are 4 sigma of extracted \|Vth\| (3.65 before). The sample then needs four doublings, one more than the three allowed, so that test is now a listed miss.
   * - R5
     - libngspice fails silently. A garbled element line is dropped with a warning, ``alter`` of a missing device only prints "no such device", and a missing library fires the exit callback while later commands return 0.
     - high
     - Every stderr line is classified against a committed allow-list with reasons, the exit callback fails the run and restarts ngspice, altered values are read back, and the classifier and caps are in the cache key.
     - ``tests/test_engine.py``: the three decks in ``tests/cases/engine`` each give a failure record, and a good deck passes next in the same worker.
   * - R6
     - The written Liberty had no pin capacitance. In a parity chain of xor2_1 at tt_025C_1v80 each stage drives about 4.4 fF, so OpenSTA would time every stage about 40% short.
     - high
     - The table bench measures input capacitance as charge over swing, rise and fall apart, and it is written at every corner.
     - ``tests/test_benches.py::test_pin_capacitance_against_gate_geometry`` compares sky130 xor2_1 pin A with a hand calculation from its gate geometry; ``signoff`` compares it with its own runs within a factor of 1.35. The timed-path gate times the parity block at tt_025C_1v80 in CI and at tt_025C_0v60 in full runs. With every pin capacitance of the six-cell sky130 library halved or doubled it fails by -19.4% and +38.2%, and with a fifth less it passes at -7.2% (``scripts/library_fault.py``, ``runs/2026-12-22-timed-paths.md``).
   * - R7
     - The timed-path POCV quantile could not meet 10%. For five stages of s = 0.6 the normal mode overstates the 99.865% point by 16%.
     - high
     - The 10% gate applies to the nominal path arrival, and the POCV quantile is reported with its interval until moment tables and ``skew_normal`` mode exist.
     - The nominal gate runs in CI (``make ci-paths``). The 200-sample Monte Carlo of the path runs in full runs at each kit's lowest 25 C study supply (``doc/results.rst``, Timed paths). OpenSTA's POCV quantile waits for the sigma tables, pending as ``asnear:liberty:ocv-sigma``.
   * - R8
     - The ranking gate was decided by seeds. sigma/mean has a 16 to 21% standard error at 50 samples, and sky130 xor2_1 and xnor2_1 are near-equal.
     - medium
     - Order is required only for pairs whose direct ratio has a bootstrap 95% interval excluding 1. Closer pairs are listed as ties.
     - Not built yet; pending as ``asnear:gate:ranking``.
   * - R9
     - A 4 x 4 slew and load grid used the whole 5% budget between points.
     - medium
     - The direct tables start from 7 x 7 points and add index points where a cell centre misses bilinear interpolation by more than half the bound. The surrogate models delay as a + b C with a cubic in log S.
     - The direct part is built: the tables start from 5 x 5 points and every cell centre of the final grid is simulated and held within half the bound, default groups included (``tests/test_measure.py``, and the worst centre miss of each CI run in ``doc/results.rst``). ``signoff`` then passed every between-point item. The surrogate part is pending as ``asnear:surrogate``.
   * - R10
     - Study and shipped corners shared names, so a direct and a predicted Liberty were written to one file at sky130 1.80 V, 25 C and IHP 1.20 V, 25 C.
     - medium
     - Direct and predicted libraries lie in separate trees, the library name carries its source, and make fails when two rules write one file.
     - ``tests/test_kits_cells_arcs.py::test_corner_names`` and ``tests/test_make.py`` (a Makefile with a duplicate target fails).
   * - R11
     - Direct quantiles from order statistics are biased at small N. With 200 samples the 99.865% point is in effect the sample maximum, 16% low on average.
     - medium
     - Quantiles beyond what N resolves come from the better of a normal and a log-normal fit with a bootstrap interval.
     - Built. ``tests/test_stats.py``: synthetic normal and log-normal samples at N = 50 and 200, the rule at its limit (N = 7,408 against 7,406 for the 0.135% tail), both tails fitted, and the fit picked by likelihood in both orders.
   * - R12
     - IHP folds fingers into one instance (sg13g2_buf_8's output NMOS has ng = 8) while sky130 lists every finger, so one draw per instance gave the two kits different spreads.
     - medium
     - A transistor is one finger, and an instance of F fingers takes one draw with sigma/sqrt(F).
     - Built. ``tests/test_vth.py::test_eight_fingers_take_a_root_eight_smaller_sigma`` (sg13g2_buf_8 XN1 against xor2_1 XN2 of the same finger geometry), and the DC proof on every device of both xor2_1.

Second review
-------------

The second review read the plan and the specification without simulating. Each case was then run as far as the parts built allow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The surrogate fits log delay, but near threshold a slow input ramp gives zero and negative delays. On sky130 inv_8 at 0.60 V and 25 C the switching point lies near 0.21 V, so for a long rising ramp the delay tends to -15% of the ramp.
     - high
     - Held in part. The table bench run (0.5 fF load) gave a falling-output delay of 55%, 38% and 22% of the ramp for ramps of 17 ns, 167 ns and 1.67 us, falling towards the negative limit. The surrogate will fit signed delay divided by a positive time scale and fit only slew in log form. The direct bench already measures signed delays from the start of the ramp.
     - Not built yet (surrogate); the rule is in ``doc/method.rst`` and the case is pending as ``asnear:surrogate:signed-delay``.
   * - S2
     - Two (S, C) training points cannot separate the slew and load dependence of a sensitivity. A fit that blames load alone matches both points and is wrong by 2 at the off-diagonal corners.
     - high
     - Sensitivities are simulated at the four corners of the slew and load range, and unseen spread points sit at both off-diagonal corners.
     - Not built yet; pending as ``asnear:surrogate:sensitivity-corners``.
   * - S3
     - Without cross terms the spread model overstates the late sigma of two series transistors by about 45%, while the standard deviation gate sees only 16%.
     - high
     - Cross second derivatives for transistors in series, and the upper and lower tails gated over the shared shift vectors.
     - Not built yet; pending as ``asnear:surrogate:series-cross-terms``.
   * - S4
     - The locked CI libraries cannot map the parity and compare block. Both IHP sample cells give 0 when all inputs are 0, so no network of them makes an equality output, and neither CI library has an inverter.
     - high
     - Wrong in its reason, as the third review showed (T6). ``abc -liberty`` refuses any library of two cell classes, whatever the design, and an a21oi_2 with its inputs tied is an inverter. The parity block is mapped onto each locked library with a Yosys ``techmap`` instead.
     - Built, with ``abc -g`` and ``techmap`` and a SAT proof of the result (design review W2); ``make ci-paths``.
   * - S5
     - The fit rule N x (1 - q) < 10 treats the 0.135% quantile as resolved by 50 samples, so the early delay is read from the smallest sample, about -2.25 sigma instead of -3.
     - medium
     - The fit is used wherever N x min(q, 1 - q) < 10, and both tails are tested.
     - Built. ``tests/test_stats.py::test_tail_rule_at_its_limit`` checks both tails at N = 7,408 (from the samples) and 7,406 (fitted).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The direct grid breaks down below about 1 V. With the slew index topped at the header's ``default_max_transition``, the load at which xor2_1's slowest slew reaches it is 70 fF on sky130 at 1.80 V, 0.69 fF at 0.90 V and below zero at 0.80 V and under, and 0.17 fF on IHP at 0.45 V. At 0.60 V sky130 xor2_1 makes 152 ns of slew into 1 fF against a 1.5 ns index.
     - high
     - A load top below the light probe (1 fF) stops the flow with an error. At a study corner both tops are set at that corner, from the fanout-4 slew of the kit's ``inv_1`` there, and a load top below four ``inv_1`` inputs is an error (``doc/method.rst``).
     - The error is built and tested in ``tests/test_measure.py::test_largest_load_refuses_a_slew_index_that_is_too_short``. The per-corner index comes with the study corners; pending as ``asnear:study:supply-temperature``.
   * - T2
     - A spread model with two values per axis misses between its corners. On sky130 xor2_1 at 1.80 V, with each transistor shifted by plus and minus one sigma, the sigma of A to X rise (B low) is 1.45, 43.0, 29.7 and 52.8 ps at the four (S, C) corners and 5.34 ps at the centre, where a bilinear fit in log S and log C gives 31.8 ps, 14.7 times the 15% plus 1 ps bound. Unseen points on training corners would not see it.
     - high
     - Sensitivities in the nominal model's form (linear in C, cubic in log S over at least three slews), and unseen spread points inside the range and in its last interval.
     - Not built yet; the rule is in ``doc/method.rst`` and the case is pending as ``asnear:surrogate:sensitivity-corners``.
   * - T3
     - The CI budget passes 60 minutes once the planned decks are counted at 0.45 s each on 2 cores (60.2 minutes before any refinement or rerun). The refinement alone turned 49 decks of a cell and corner into 284 (sky130 xor2_1) and 304 (IHP xor2_1).
     - high
     - Budgets are kept as deck counts, and the refinement must add points only on the axis that needs them before the CI sample grows. The present CI run takes 11 min 50 s on 2 cores.
     - The axis-wise refinement is built (row C1 below). ``runs/2026-12-20-ci-taskset.md`` holds the present CI run and the projected budget of the full locked sample, which does not fit 60 minutes on 2 cores with direct tables at every corner.
   * - T4
     - A tail gate with the distribution family picked separately on each side is decided by that pick. Over 200 shared vectors of a three-stage log-normal sum, the picks differ in 1.1% of seeds, and the 99.865% tail then moves by 16.6% at the median (a calculation, not a Monte Carlo run).
     - medium
     - The family is fixed by the direct samples for both sides, and each tail is gated as its distance from the median within 15% plus 1 ps.
     - Not built yet; the rule is in ``doc/method.rst`` and the case is pending as ``asnear:surrogate:series-cross-terms``.
   * - T5
     - First crossings give a wrong slew when the output is not monotonic. On IHP xor2_1 at 0.45 V and 25 C, B falling with A low couples X from 0.450 V down to 0.354 V, below the 80% threshold, before X falls 5.2 ns later. The first crossing gives a slew of 6.13 ns and the last 1.65 ns.
     - medium
     - Every crossing is the last inside its step, and the first crossing of the near threshold is kept to count non-monotonic edges.
     - Built. ``tests/test_benches.py::test_kicked_output_at_low_supply`` runs this case (slew 1.65 ns, one edge flagged) and ``tests/test_measure.py::test_a_kicked_output_is_timed_by_its_last_crossings`` checks the reading.
   * - T6
     - The separate mapping library rested on a wrong reason (S4). ``abc -liberty`` stops with "Library with only 2 cell classes cannot be used" for either locked library, even on an 8-bit parity block, while a Yosys ``techmap`` maps that block onto seven sky130 xor2_1.
     - medium
     - The parity block is mapped onto each locked library by ``techmap`` and timed there. A further library is used only if a sign-off configuration judges it.
     - Built; ``make ci-paths`` maps the block onto each locked library (design review W2).
   * - T7
     - Step control was not fixed by the plan. A 12-step xor2_1 deck at a 34.6 ns period with ``tstep`` of a 200th of the period and reltol 1e-4 was 12.2 ps off on its worst edge.
     - low
     - Does not hold for the built deck, which carries ``method=gear trtol=1`` and a charge tolerance in proportion to the supply, and whose print step (a 25th of the period) leaves the steps on each edge to ngspice's error control.
     - ``tests/test_benches.py::test_step_control_against_a_fine_step`` (within 0.1 ps of a 1 ps maximum step at a 34.6 ns period).

Findings after the first landing
--------------------------------

An independent check drew 12 points off both CI grids with a new seed and simulated each arc in decks of its own, and the cost of the direct tables was measured against what Release 1 still has to build.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The table held the faster of two histories. On sky130 xor2_1, B rising with A low was timed after a B fall, which leaves the node between X7 and X9 charged. After an A fall the node is discharged and the edge is 1.3 to 5.6 ps slower on both kits (2.4% at an 18.5 ps slew into 1.24 fF on sky130).
     - medium
     - Every arc edge is timed after every one-input change that can lead to its start vector, and the table takes the largest delay and slew over those histories. An entry whose histories differ by more than the arc bound is counted in the results.
     - ``tests/test_benches.py::test_table_takes_the_slower_history``: the table gives 81.44 ps against 81.43 ps from a hand-written deck after an A fall (78.62 ps after a B fall). ``tests/test_kits_cells_arcs.py::test_sequence_times_every_arc_edge_after_every_history`` on four cells.
   * - H2
     - The default group overshot between load indices where two side states swap order. At sky130 slew 12.6 ps and load 37.7 fF, A to X fall read 240.1 ps against 230.6 ps measured, 0.83 of the bound, and nothing checked it.
     - low
     - The centre check compares every default group, interpolated, with the slowest of its states' runs at that centre.
     - ``tests/test_measure.py::test_centre_check_sees_the_default_group_overshoot`` and ``test_default_group_is_the_slower_state_in_both_orders``; the worst centre miss of each CI run includes the default groups.
   * - C1
     - The direct tables cost 284 decks and 175 CPU-s (sky130 xor2_1) and 304 decks and 311 CPU-s (IHP xor2_1) at the nominal corners, so the 20 cells and corners of the locked CI sample would take about 40 of CI's 60 minutes on 2 cores before any Monte Carlo.
     - high
     - Held in part. Points are added on the axis that needs them, predicted from the tables' own bends before any centre is simulated. The sky130 section is cut to the devices the cells reach (load 6 to 8 s down to 0.3 s). The engine evaluates its find, when and integ lines itself from the vectors (they had cost 44% of a deck). The print step is a 25th of the period, the charge tolerance follows the supply, and the pool hands out one deck at a time. The history walk of H1 takes 17 steps where one history took 10, and the default groups of H2 add about a quarter more points, so the cost came to 0.57 (sky130) and 0.70 (IHP) of the old one, not the third asked for; with one history per edge it would be 0.43 and 0.45. In one run two workers ran sky130 1.44 and IHP 2.15 times as fast as one. With every worker started at once, repeated runs gave 1.87 (sky130, three repeats, 1.73 to 2.01 each) and 2.11 (IHP, two repeats), over the 1.85 asked for, on a machine where single repeats spread by as much as the gap. Looser step control (a third fewer points for three to four times the error at the largest load) and predicted centres in place of simulated ones (a centre predicted at a tenth of the bound missed by 0.41 of it) were measured and not taken.
     - ``scripts/compare_cost.py`` at commit 3e09ef7 against this tree, one run; ``scripts/parallel_speedup.sh``, ``scripts/step_control_sweep.py`` and ``scripts/centre_prediction.py`` at commit 7508ef7; figures in ``doc/results.rst``. The cost target is a miss, stated there.
   * - E1
     - ngspice keeps only the first 1023 characters of a command. The sky130 fa_1 walk of 131 steps writes PWL lists of about 1,400 characters, so the alter of input A kept 127 of 181 values, the last one a cut number that still parsed, and every later crossing of A was missing.
     - high
     - The engine refuses a longer command with a message. A PWL list that would be longer is built element by element in a vector that the alter reads.
     - ``tests/test_engine.py::test_command_length_limit`` (1023 characters run, 1024 are refused) and ``tests/test_benches.py::test_long_source_lists_reach_ngspice_whole`` (every value of the fa_1 lists arrives).
   * - E2
     - The sky130 ss and ff cards of nfet_01v8 bins 40 and 48 set a negative Eta0, and BSIM4's parameter check prints a warning for each instance, which failed every ff corner and fa_1 at every ss corner. The logic check then reported the cell as not functional.
     - medium
     - The allow list names the two bins' headers and the three values, with the kit's cards as the reason. A logic check whose run failed is reported as not run, never as not functional.
     - Classification cases in ``tests/cases/engine/lines.toml`` (bin 41 and a fourth value still fail); ``tests/test_measure.py::test_logic_check_that_did_not_run_fails`` and ``tests/test_cli.py::test_logic_check_that_did_not_run_is_no_functional_failure``.
   * - E3
     - At 0.60 V on sky130 the logic check's first 2 ns step leaves the inputs' own edges unfinished, and their crossing measures failed the run before the levels were judged.
     - medium
     - The logic deck carries its level measures alone, and the step doubles up to twelve times (8 us).
     - ``tests/test_measure.py::test_logic_deck_measures_levels_only`` and ``tests/test_benches.py::test_logic_check_doubles_its_step_at_low_supply``.
   * - E4
     - Below about 1 V the nominal slew index does not fit a cell: its slowest output slew at no load already passes the longest slew, and the load top fell below the light probe. The sky130 inv_8 needed 14 load points at its nominal corner, and xor2_1 19 and 20 slew points at 0.90 and 0.60 V, past the cap of 13.
     - medium
     - At a corner the kit does not ship, the slew index is the nominal one scaled by the fanout-4 slew of the kit's inv_1 there against nominal. An axis stops at 24 points.
     - ``tests/test_benches.py::test_corner_scale_follows_the_supply``; the CI sample's study corners built by ``make ci-libs SET=ci-study``, record in ``runs/2026-12-20-all-direct.md``.
   * - E5
     - The energy of an fa_1 arc included the charge of the other output's load where that output rose in the same step, so its rise plus fall energy came out 8 to 15 times signoff's figure at every corner.
     - medium
     - The energy of an arc edge leaves out the whole CV\ :sup:`2` of every other output that rises in its step.
     - ``tests/test_measure.py::test_energy_leaves_out_the_other_output_load_where_it_rises`` (each fa_1 step against the hand figure, with the other output rising, falling and still); fa_1's energy items pass at all 13 corners where it is built (``runs/2026-12-20-all-direct.md``).
   * - E6
     - At ss_100C_1v40, ss_n40C_1v28 and ss_n40C_1v35 the sky130 kit median is 27.7%, 27.5% and 25.04% with fa_1, whose own tables differ from the kit's by 36.8 to 43.1% there while they agree with ngspice.
     - medium
     - fa_1 is left out of those three libraries (``asnear merge --leave-out``, ``LEAVE_OUT_*`` in the Makefile) and stands on ``signoff/pending`` with the measured medians.
     - ``tests/test_cli.py::test_merge_leaves_out_a_built_cell``, ``tests/test_make.py::test_all_direct_leaves_out_the_listed_cells``; the sign-off of ``runs/2026-12-20-all-direct.md``.
   * - E7
     - Sample 120 of 200 of IHP nand2_2 at 1.08 V and 125 C (and one sample at 0.90 V and 125 C) met a singular matrix at the internal gate node of a PSP device on the first Newton step of its operating point. ngspice then completed the gmin stepping that every IHP bench takes, but the warning failed the run, and the study stopped the whole condition.
     - medium
     - An allow-list entry may name a later line of the same command that must follow it. The singular-matrix warning at a PSP gate node of the cell under test is allowed only where ``Dynamic gmin stepping completed`` follows, so a singular matrix that the stepping does not mend, or one in the transient, still fails the run.
     - ``tests/test_engine.py::test_singular_matrix_only_where_gmin_stepping_mends_it`` (mended, stepping unfinished, warning after the stepping, a node outside the cell) and the two cases of a bad ``followed_by`` in ``test_bad_allow_list_fails``; the sample itself runs through in the study of ``runs/2026-12-20-all-study.md``.
   * - E8
     - Sample 70 of 200 of IHP mux2_1 at 0.40 V and 125 C met a singular matrix at ``xdut.net3``, the net between the A1 and S nMOS of one series stack, on the first Newton step of its operating point. The gmin stepping that followed completed, but the node is not a PSP gate node, so E7's entry did not hold it and the study stopped the whole condition (19 of 20 mux2_1 conditions were made).
     - medium
     - E7's entry also holds a net of the cell under test (``xdut.net`` and a number), under the same condition that the gmin stepping of the same command completes.
     - ``tests/test_engine.py::test_singular_matrix_only_where_gmin_stepping_mends_it`` (stack net mended, stepping unfinished, a net outside the cell); the condition itself in the study record of ``runs/2026-12-21-all-study.md``.

Review of the study code
------------------------

A reviewer who had only the study's requirement and its code (records, tables, pending check) wrote a failing case for each fault below, without simulating.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A record of the slow process at 1.08 V and 125 C (``asnear study sg13g2_xor2_1 --corner slow_1p08V_125C``) was read as the typical condition of the same supply and temperature, and moved the 125 C supply table by +732%.
     - high
     - A record at any process other than the typical one is refused.
     - ``tests/test_study.py::test_record_of_another_process_is_refused``
   * - S2
     - A summarised record whose statistics left out an edge that its nominal delays held (a 300 ps fall) gave a worst delay over part of the cell.
     - high
     - The statistics and the nominal delays must cover the same arc edges.
     - ``test_summarised_record_short_of_an_edge_is_refused``
   * - S3
     - A summarised record whose logic check had failed, and one without nominal delays (which then stopped the tables with a division by zero), were accepted.
     - medium
     - Both are refused.
     - ``test_summarised_record_whose_logic_check_failed_is_refused``, ``test_record_without_nominal_delays_is_refused``
   * - S4
     - The pending key ``asnear:study:CELL/CORNER`` had no sample count. A condition summarised at 50 samples and not at 200 (a later sample lost) needed a row for the full run that the CI check then refused.
     - medium
     - The key carries the sample count, ``asnear:study:n200:CELL/CORNER``.
     - ``test_pending_rows_must_name_each_condition_left_unsummarised`` (a row of the other count is left alone)
   * - S5
     - Exact zeros of the temperature change were each taken as a crossing, so +5, 0, 0, +5 gave two crossings where the sign never changes.
     - low
     - A run of zeros between opposite signs gives its middle, and one between equal signs none.
     - ``test_exact_zeros_between_opposite_signs_give_their_middle``, ``test_exact_zeros_between_equal_signs_are_no_crossing``
   * - S6
     - The table of temperature changes showed an empty cell alike for a condition not run, not functional or not summarised, and reruns left out the samples that were lost after every rerun.
     - low
     - The cell names the state of the side without statistics, and a lost sample counts its three reruns.
     - ``test_change_table_names_the_side_without_statistics``, ``test_record_with_a_lost_sample_has_no_statistics``

Review of the project at 2b132c7
--------------------------------

An independent check of the project at commit 2b132c7 ran CI on a clean clone, a Monte Carlo and DC extraction with decks and seeds of its own, the commands as a new user would try them, and a study of the sky130 slow-corner gap to the kit's tables. It found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - ``make run`` on a clean clone built both xor2_1 tables and stopped in the merge with ``AttributeError: 'Namespace' object has no attribute 'leave_out'``, because ``asnear run`` built each stage's arguments by hand. No test or CI step ran it.
     - high
     - ``asnear run`` builds each stage's arguments through the argument parser, so a new option takes its default, and merges every cell library built at the corner. CI runs ``make run`` after the CI sample, from the same cache.
     - ``tests/test_cli.py::test_run_hands_each_stage_its_parsed_arguments``, ``test_run_merges_every_cell_library_of_the_corner``, ``test_run_stops_at_a_stage_that_fails``; the ``make run`` step of ``.ci/run``
   * - P2
     - An independent extraction gave d\|Vth\|/d(delvto) of 1.011 (sky130 nfet_01v8), 0.913 (pfet_01v8_hvt), 1.000 (IHP nmos) and 1.0045 (IHP pmos). The sky130 pfet's extracted sigma was 0.913 of nominal/30, 1.3% inside the DC proof's bound, and a positive delvto lowered \|Vth\| on the sky130 pfet while it raised it on the IHP pmos.
     - high
     - The signed gain is measured per kit, device type and geometry by the same extraction, and the written delvto is the drawn \|Vth\| shift divided by it. The DC proof also gates the slope of extracted on drawn shift. Every study record made before is stale and stands on ``signoff/pending``.
     - ``tests/test_vth.py::test_gain_against_a_second_simulation``, ``test_sampler_shift_raises_the_extracted_vth``, ``test_proof_with_a_wrong_gain_fails``, ``test_judge_slope_bound``; ``make check-vth`` in CI (ratios 1.005 to 1.035, slopes 1.000)
   * - P3
     - IHP xor2_1, A to X when !B, fall, at typ_0p45V_25C: 1,000 independent samples (100 ns steps, each edge after both of its one-input predecessors) gave a mean of 8906 ps and sigma/mean 0.155, against 9221.54 ps and 0.129 from 200 samples in ``doc/results.rst``.
     - medium
     - Cause measured rather than mended, see the next section. The walk agrees with a deck per history on the same draws, the first 200 of our draws sit high, and the independent sigma/mean is met when the bench's inverters are drawn too, which the plan keeps nominal. A gap of 1.5 to 2.5% in the mean is left unexplained.
     - ``scripts/dwell_probe.py samples`` and the probes named in the next section
   * - P4
     - Floating nodes near threshold take microseconds to settle. IHP mux2_1 at typ_0p45V_25C, 2.61 ns into 10.8 fF: net3 at 0.27 V after a 182 ns hold and 0.37 V at the operating point, and the rise slew of A0 to X when A1&!S from 3606 ps to 3817 ps. No rule said how long a vector must hold before a timed edge.
     - high
     - The dwell rule of ``doc/method.rst``: the step doubles until no arc edge moves by a tenth of its bound when it doubles once more, on the nominal paper bench and at the four corners of the table's first grid.
     - ``tests/test_dwell.py`` (both cases by second simulation, the rule on both, the rule's arithmetic); the cost table of ``doc/method.rst``
   * - P5
     - The per-arc study table had no median, no 0.135% point and no intervals, and its header said ``make all-study`` after a hand-run ``asnear study``.
     - medium
     - Median and both 3-sigma points with their intervals and sources, and the command and commit of the records in the header.
     - ``tests/test_study.py::test_arc_table_tails_by_hand``, ``test_arc_with_a_missing_or_garbled_quantile_is_refused``
   * - P6
     - docutils reported a malformed table in ``doc/study.rst``, two in ``doc/results.rst`` and a short title underline, and ``doc/results.rst`` sent the reader to DC proof values that ``doc/method.rst`` did not hold.
     - low
     - Tables mended, a test that parses every document, and the proof's values per geometry in ``doc/method.rst``.
     - ``tests/test_docs.py``
   * - P7
     - Every delay was printed in ps at every scale (229653.48 ps for 229.7 ns), ``--help`` showed no defaults, and a Monte Carlo of 37 decks printed no progress.
     - low
     - Times in ps up to 10,000 ps, then ns, us and ms; every default and range in ``--help``; progress on any call of more than four decks.
     - ``tests/test_report.py::test_time_text_by_scale``, ``tests/test_cli.py::test_help_shows_every_default_and_range``, ``tests/test_engine.py::test_progress_lines_by_deck_count``
   * - P8
     - sky130 inv_8 at tt_025C_0v60: the paper bench gave fall 3.5 times rise while its Liberty had rise slower than fall, and no output showed the driving inverter's edges at the pin.
     - medium
     - The paper bench measures the slew at the cell's input pin, and every paper and Monte Carlo row carries it.
     - ``tests/test_paper.py`` (against a batch deck, 46.4 ps), ``tests/test_measure.py::test_paper_reading_wants_the_input_slew_in_order``, ``test_paper_row_keeps_the_input_slew_of_its_slowest_history``
   * - P9
     - The planted fault drew 10% of nominal instead of 10%/3, three times the specified sigma, while its name and records called it ten-fold.
     - low
     - Renamed ``vth-sigma-threefold`` in its file, its ``[[fault]]`` entries and the records.
     - the ``faults`` check of both CI configurations
   * - P10
     - Found while mending P2: at 0.60 V the sample with every sky130 pull-up PFET at 4 sigma of larger \|Vth\|, now 4 sigma of extracted \|Vth\|, needs four doublings of its step where three are allowed.
     - low
     - None. The three reruns are the plan's; the sample is lost and counted, and the condition goes unsummarised onto ``signoff/pending``.
     - ``tests/test_montecarlo.py::test_slowest_pull_up_settles_with_a_rerun``, a listed miss

Review of the dwell rule and the gain
-------------------------------------

A reviewer who had only the request and the changed plan (the gain of the shift and the dwell rule, with their measured cases) ran 24 batch decks of its own on a stand-in bench that starts each copy from the operating point of the vector before.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The rule bounds the move per doubling, not the drift left. On the stand-in bench, IHP xor2_1 at 0.45 V, A falling with B low, stopped at 256 ns with 144 ps (a third of the bound) to its value from the operating point. In the project's walk the rule stops at 2.05 us, and the largest gap left is 0.11 of the bound (A to X fall with B high). At 1.80 V four sky130 xor2_1 edges lie 0.16 to 0.22 of the bound below their start from the operating point, because there the node creeps for milliseconds.
     - medium
     - Not mended. The reviewer's fix, a start from the operating point beside every walk with the larger figure taken, costs a two-step deck per arc edge, more than the CI budget holds. It stands on ``signoff/pending`` with the measured gaps.
     - ``tests/test_dwell.py::test_walk_is_no_faster_than_an_endless_hold`` (two listed misses), ``scripts/dwell_probe.py operating-point``
   * - D2
     - A Monte Carlo sample can depend on the hold more than the nominal cell. With XP0 at +3 sigma and XP1 at -3 sigma, IHP xor2_1 at the stand-in's 256 ns step moved 0.125 of the bound per doubling against the nominal's 0.090.
     - medium
     - None beyond D1's. At the project's 2.05 us step the same kind of sample moves by less. Over 1,000 samples from 100 ns to 2.05 us the move per doubling is 0.077 of the bound at the median, 0.092 at the 90th percentile and 0.125 at most, where the nominal cell moves 0.079.
     - ``scripts/dwell_probe.py samples`` (``doc/method.rst``, hold before a timed edge)
   * - D3
     - The four corners of the grid miss the middle loads, where the hold weighs most. On the stand-in's grid of IHP mux2_1 at 0.45 V (1 to 300 fF) the corners accepted 4.8 us while the slew at 10.8 fF still moved 0.109 to 0.120 of the bound.
     - low
     - The table's rule probes nine points of the first grid, its corners, the middles of its sides and its centre. On the project's own grid the result did not change (8.8 us for IHP mux2_1 at typ_0p45V_25C, ``asnear direct``).
     - ``tests/test_dwell.py::test_dwell_probes_take_the_middles_of_the_first_grid``, ``test_dwell_finds_a_creep_at_one_probe_only``
   * - D4
     - The gain was measured at the typical process and 25 C only. sky130 pfet_01v8_hvt has -0.9130 there, -0.8755 at 125 C and -0.8555 at ff and 125 C, so the sigma applied at 125 C was 4.1% short, and a DC proof at 25 C cannot see it.
     - low
     - The gain is measured at the process and temperature of each condition, around the delvto that the kit loads there. The DC proof runs at 25 C and at 125 C against the same nominal/30. Its 10% bound alone would not have caught the case (the 25 C gain at 125 C gives a slope of 0.959), which the unit tests do.
     - ``tests/test_vth.py::test_gain_against_a_second_simulation`` (25 C and 125 C), ``test_the_gain_at_25_c_falls_short_at_125_c``, ``test_gains_keep_their_temperature``, ``test_delvto_takes_the_gain_of_its_own_condition``, ``test_proof_at_125_c_shows_the_25_c_gain_in_its_slope``; ``make check-vth`` in CI
   * - D5
     - The plan did not say at what temperature the nominal Vth that sets sigma is taken. From 25 C to 125 C it falls by 10% (sky130 nfet) to 22% (sky130 pfet), so the two readings give sigmas that differ by more than the proof's 10%.
     - medium
     - None needed: the plan takes the nominal Vth at the typical process and 25 C and keeps that sigma at every supply and temperature, because mismatch is a property of the device. ``doc/method.rst`` states it.
     - ``doc/method.rst`` (threshold variation); the DC proof at 125 C judges against the same nominal/30
   * - D6
     - Energy integrates the supply over the whole step, so a long step lets leakage and the creeping node weigh in. At 0.45 V the reviewer's arithmetic gives 12% of an edge's energy in leakage over a 16.4 us step.
     - medium
     - Not mended. Leakage at the step's end is already taken off. At the 2.61 ns and 10.8 fF point of IHP mux2_1 at typ_0p45V_25C the energies moved by up to 4.9% from an 8.8 us to a 17.6 us settle time, within the factor of 1.35 that ``signoff`` allows, and the specification sets no bound on energy.
     - ``scripts/dwell_probe.py energy``
   * - D7
     - The count of doublings was ambiguous: 32 ns to 16.4 us is nine doublings, which the plan called ten.
     - low
     - ``doc/method.rst`` now counts comparisons. At most twelve are made, so the step grows by at most eleven doublings, and every comparison's move is recorded.
     - ``tests/test_dwell.py::test_dwell_doubles_until_the_move_is_below_a_tenth``, ``test_dwell_that_never_settles_fails``


Review of the Release 2 plan
----------------------------

The plan as changed for Release 2 (the nominal model on signed delay over a time scale, the stated training budget, predicted libraries at the CI sample's typical-process corners and the new CI table) had two reviews before any of it was built. The first worked its cases by reading and arithmetic (R13 to R17). The second had only the request and that plan, and ran 13 CPU-minutes of batch ngspice decks of its own on both kits (N1 to N7). A probe of the training grid with the project's table bench then measured each interpolation of the nominal model on its own and all of them at once (M1 to M5, ``runs/2026-12-21-surrogate-probe.md``). Nothing of the surrogate is built, so no row is covered by a test yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - The CI line for surrogate training was a third of its cost. At the measured prices, 216 nominal decks and sensitivities at five (S, C) points of 12 conditions cost about 6,000 CPU-s for the four CI cells (25 minutes on 2 cores even with the one-history walk), against 18 minutes, and IHP mux2_1 alone takes 16 of them.
     - high
     - Training is split into a nominal line (9 minutes) and a spread line (10 minutes), each a budget that the CI record must show met, and the training design is timed under ``taskset -c 0,1`` before it is claimed.
     - Not built; pending as ``asnear:surrogate:training-design``. M4 prices the grid that the slew and load interpolation needs.
   * - R14
     - The CI line for direct tables at the slow shipped corner allowed 148 decks per cell where about 280 are measured, so CI came to 67 to 69 minutes.
     - high
     - That line is 8 minutes, and the paper-bench study in CI shrinks to both xor2_1 at the lowest 25 C supply.
     - Not built; the CI study still runs 16 records (``runs/2026-12-21-ci-taskset.md``). N4 finds 8 minutes short as well.
   * - R15
     - The spread used log delay. sky130 inv_8 fall at tt_025C_0v60 has a zero or negative nominal delay at microsecond slews, so no sensitivity or ``ocv_sigma`` entry could be formed there.
     - high
     - The spread takes derivatives of the signed delay over the time scale, the nominal model's own quantity.
     - Not built; pending as ``asnear:surrogate:signed-delay``.
   * - R16
     - The 5% bound was spent twice. A surrogate 4% off passes the unseen-point gate, and ``signoff`` then judges the written table between grid points, where bilinear interpolation adds up to 2.5%.
     - medium
     - The predicted index is refined on the surrogate until interpolation is within a tenth of the bound. N3 extends the check from cell centres to edge midpoints.
     - Not built; pending as ``asnear:surrogate:index``.
   * - R17
     - The bound collapses where delay passes zero. There 5% or 2 ps is 2 ps while the fit's error scales with the time scale (362 ns for sky130 xor2_1 at 0.60 V), so any unseen or sign-off point near the sign change misses.
     - medium
     - The zero-delay line is found from the surrogate and the training set takes direct points along it. What still misses is left out by arc and corner with its error.
     - Not built; pending as ``asnear:surrogate:zero-delay``. The probe found negative fall delays of sky130 xor2_1 at 1.98 V and 10 C (-0.7 and -4.0 ps at 1.33 ns and 0.48 fF), so the line reaches nominal supply.
   * - N1
     - The sigma written into the Liberty file is never gated, and a spread model that passes both gates writes it 16 to 23% low. On sky130 xor2_1 with A high at 0.60 V and 25 C (2 ns on B, 5 fF) the model's mean over 200 shared vectors is 0.9% low and its standard deviation 13.4% low, so both pass. At the model's 3-sigma design point the direct delay is 122.4 ns against the model's 102.1 ns, so the late sigma is 22.6% low (16.1% for X rising).
     - high
     - Gate what is written. At each unseen point, direct decks at the surrogate's early and late 3-sigma design points of each arc edge, with the sigma from them held to 15% plus 1 ps, and tail runs at 2 and 3 sigma on the dominant devices for the spread model. A quadratic in log delay is no fix (27% and 39% over on the same runs).
     - Not built; pending as ``asnear:surrogate:written-sigma``.
   * - N2
     - The standard deviation gate on 50 shared vectors is decided by which 50 are drawn. For the N1 case four disjoint sets of 50 give 18.5, 5.8, 13.0 and 11.8% low (X falling), so one set fails and three pass. The bootstrap 95% interval is 2.7 to 25.9% low on 50 vectors and 8.3 to 18.0% low on 200.
     - high
     - The verdict comes from the bootstrap interval of the ratio, and an interval that reaches past the bound fails as undecided. The lowest-supply unseen point of each kit takes 200 vectors in CI (about 100 CPU-s more for the two sky130 cells).
     - Not built; pending as ``asnear:surrogate:sigma-vectors``.
   * - N3
     - A check of the predicted index at cell centres alone does not bound the error between grid points. Where the curvatures in slew and load have opposite signs they cancel at the centre but not at the edge midpoints. In the shipped sky130 tt_025C_1v80 tables of the six cells, 133 of 1,250 cells are within a tenth of the bound at their centre and not at an edge midpoint (inv_8 cell_rise from 10 to 53 ps and 6.4 to 81 fF: 0.07 of the bound at the centre, 0.50 at 10 ps and 22.8 fF).
     - medium
     - The index check takes every cell's centre and its four edge midpoints.
     - Not built; pending as ``asnear:surrogate:index``.
   * - N4
     - The CI line for the slow-corner direct tables cannot be met at the plan's own prices: 280 decks at 4.05 CPU-s for the four cells is 9.45 minutes on 2 cores against 8. In the CI record at b966853 the four slow-corner steps took 648 s of 2-worker wall time (10.8 minutes). With the nominal training that the plan says it needs (432 and 288 decks per cell, 8.5 to 10.9 minutes) the total comes to 59.0 to 61.4 minutes.
     - medium
     - Each CI line states CPU seconds and decks, the slow-corner line becomes 10 minutes, and the time comes back from training before the design is claimed.
     - Not built; pending as ``asnear:surrogate:training-design``.
   * - N5
     - The unseen temperatures contradict the training grid. With the probe's training temperatures (25, 75 and 125 C) a 125 C unseen point lies on the grid, and with 125 C left out and no training temperature above it every 125 C library is extrapolated. A point in the last temperature interval is not a 125 C point, yet the plan counts the two as one.
     - medium
     - Training temperatures bracket 25 C and 125 C without holding either (the probe used 10, 70 and 140 C). Unseen points at 125 C are off the grid in V, S and C, and separate points lie in the last temperature interval.
     - Not built; pending as ``asnear:surrogate:training-design``. M3 shows three such temperatures are not enough.
   * - N6
     - No transient accuracy is set near a zero crossing. sky130 inv_8 cell_rise at 0.60 V and 125 C with 0.5 fF is +15.84 ns at a 100 ns slew and -24.39 ns at 1 us. At a 572 ns slew three step settings give 779.6, 801.0 and 801.6 ps, so the coarsest is 22 ps off, ten times the 2 ps floor. At 25 C neither edge of inv_8 crosses zero, so the plan's example names the wrong edge and temperature.
     - medium
     - Not taken as proposed (a maximum step of the ramp over 2,000 on every deck). The project's decks leave the step to ngspice's error control with a charge tolerance in proportion to the supply, and were held within 0.1 ps of a 1 ps maximum step at 34.6 ns (row T7). The convergence check is to be run at this inv_8 point before the zero-delay line is trained.
     - Not built; pending as ``asnear:surrogate:zero-delay``.
   * - N7
     - The spread's regression lever saves no decks as written. Each point has 2n unknowns (20 or 24), the plus and minus one sigma runs use 2n decks, and a regression needs at least 2n + 1 vectors.
     - low
     - The lever is dropped unless it pools vectors across training points, with its count per point and its error at unseen points stated.
     - Not built; pending as ``asnear:surrogate:sensitivity-corners``.
   * - M1
     - The direct first grid (5 log-spaced nodes per axis) is too coarse for the surrogate's slew and load interpolation. Cubic in log slew and log load at simulated interval centres, sky130 xor2_1 over 48 conditions misses by 1.49 (delay) and 2.52 (slew) of the bound, 0.19 and 1.20 with 7 nodes and 0.18 and 1.04 with 9. The slew misses lie at the knee where a slow input ramp starts to set the output slew. IHP xor2_1 needs 9 nodes too (0.14 and 0.28 over 55 conditions; 1.01 for slew with 7).
     - high
     - None found yet. A grid with denser slew nodes around the knee, which moves with supply and temperature, or a slew form that carries the knee, are the candidates.
     - ``scripts/surrogate_probe.py slew-load``; pending as ``asnear:surrogate:training-design``.
   * - M2
     - Thirteen supplies from 0.58 to 1.98 V are not enough across supply. At 70 C the 12 supplies between them, found by a monotone cubic in supply of delay over the ``inv_1`` slew ratio at each grid node, miss by 0.57 (delay) and 0.70 (slew) of the bound before any slew, load or temperature interpolation, worst at 1.79 V at the slowest slew and least load. Leaving one of 13 out at 10 C gives 3.29 and 5.36.
     - high
     - None found yet. The misses lie in the widest supply interval and at the knee, so more supplies at the top and a time scale that moves the knee with the cell are the candidates.
     - ``scripts/surrogate_probe.py supply``; pending as ``asnear:surrogate:training-design``.
   * - M3
     - Three training temperatures do not carry the model. From 10, 70 and 140 C the polynomial in kelvin misses at 40 C by 1.47 (delay) and 4.34 (slew) of the bound and at 100 C by 1.09 and 3.16, at the grid nodes of 12 training supplies. At 0.62 V the ``inv_1`` time scale falls 112 times from 10 to 140 C while the cell's own output slew over it grows 20 times, and the knee moves from the first slew nodes to the seventh. On IHP xor2_1 the same three temperatures hold (0.59 and 0.45 at most). A drive-current time scale fitted per arc edge brings the delay within 0.96 but leaves the slew at 3.75. The edge's own fast-input slew as the scale of both the figures and the slew axis brings the slew to 1.97 with three temperatures and 0.72 with four, but the delay stays at 2.96 and 1.81, and only 71 to 73% of the nodes lie inside every kept grid.
     - high
     - None found yet. Four or more temperatures with the edge's own scale, on training grids wide enough to cover its slew range, are the candidates.
     - ``scripts/surrogate_probe.py temperature``; pending as ``asnear:surrogate:training-design``.
   * - M4
     - The goal of a tenth of the direct reference cannot be met with per-condition grids. A 9 by 9 grid with the dwell rule costs 111 to 166 decks per condition on sky130 xor2_1 and 112 to 121 on IHP xor2_1, so 39 conditions cost about 5,000 decks per cell, half of the direct reference (about 9,600) and five times the goal.
     - medium
     - None found yet. Sharing the slew and load shape across conditions is the candidate. On the probe's data the normalised 9 by 9 tables of sky130 xor2_1 over its 38 conditions at 10, 70 and 140 C need 8 singular vectors to come within 0.44 (delay) and 0.41 (slew) of the bound at their own nodes, and those of IHP xor2_1 over 11 supplies at 70 C need 4 (0.35 and 0.26).
     - ``scripts/surrogate_probe.py rank``; pending as ``asnear:surrogate:training-design``.
   * - M5
     - The plan's form holds the delay bound on sky130 xor2_1 only at about the cost of the direct reference. From 12 supplies and 10, 40, 70, 100 and 140 C, with 9 by 9 grids, 20 conditions outside the training set give every delay within 0.84 of the bound and 10 of 15,520 slews over it (1.34 at 0.64 V and 120 C). With 10, 70 and 140 C the worst is 1.44 and 2.76, and 892 slews miss. The five-temperature set costs about 8,000 decks for one cell. IHP xor2_1 holds the bound with 11 supplies and 10, 70 and 140 C (0.86 for delay, 0.40 for slew, at 20 conditions of its own), at about 4,300 decks.
     - high
     - None found yet. The form is kept as the accuracy reference for cheaper designs, which must match it at the same 20 conditions. Those conditions chose the five temperatures, so the unseen points of a built surrogate must be others.
     - ``scripts/surrogate_probe.py predict``; pending as ``asnear:surrogate:training-design``.

Review of the direct reference after the full study
---------------------------------------------------

An independent bench was fed with our own shift vectors and with 1,000 draws of its own seed, on the IHP xor2_1 edge of ``doc/results.rst`` (Draw error of one IHP edge). Its findings, and one that the new ``make all-direct`` met, are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Means and sigma/means of 200 samples were printed without their draw error. IHP xor2_1 at typ_0p45V_25C, A to X when !B, fall, was published as 9363.37 ps and 0.1288. Blocks of 200 of our own 1,000 samples give 8997 to 9363 ps and 0.129 to 0.148, and on sky130 xor2_1 at 0.60 V the same edge gives 0.390 to 0.528.
     - medium
     - Every Monte Carlo table prints the bootstrap 95% interval of each mean and sigma/mean, from the resamples of the quantiles. Records keep their delays by sample index, so cell figures resample whole samples across arcs and a change between two conditions resamples the same samples at both.
     - ``tests/test_stats.py::test_mean_interval_covers_the_truth_with_the_width_of_theory`` and ``::test_sigma_over_mean_interval_covers_the_truth_with_the_width_of_theory``; ``tests/test_study.py::test_change_interval_takes_the_same_samples_at_both_conditions``; the tables of ``doc/results.rst``. ``doc/study_tables.rst`` waits for a new ``make all-study`` (pending as ``asnear:study:intervals``).
   * - V2
     - The two seeds' 1,000-sample figures differ by more than draws of one distribution should. Our bench gives 9212 ps [9134 ps, 9292 ps] and 0.140 [0.134, 0.146] on our 1,000 draws and 8947.35 ps and 0.1545 on the independent check's 1,000, 4.4 standard errors apart in the mean. A straight line in each device's draw puts +97 ps of our mean on the three devices that carry the edge (2.4 standard errors), about a third of the 265 ps.
     - medium
     - None yet. The two sets of draws were not compared device by device (mean, sigma and sign of each device's draw, and the gain applied to it).
     - ``scripts/draw_blocks.py`` on the record of ``asnear montecarlo sg13g2_xor2_1 --corner typ_0p45V_25C --samples 1000``; open.
   * - V3
     - The index refinement allowed three simulated rounds. Under the dwell rule sky130 xor2_1 at ss_n40C_1v35 missed by 1.17, 0.54 and 0.60 of the bound in those rounds, because a split in the third made new centres that missed more, so the cell was left out of that corner.
     - medium
     - A fourth simulated round (0.49 at 16 by 10 points). The predicted phase keeps three rounds, so every cell and corner that had converged keeps its decks and tables.
     - ``tests/test_measure.py::test_refinement_stops_after_its_last_round``; ``runs/2026-12-22-all-direct.md``.

Review of the mapping and timed-path gates
------------------------------------------

The plan's mapping and timed-path gates were changed when they were built: ``abc -g`` and ``techmap`` in place of ``abc -liberty``, OpenSTA timing with the groups that have ``when``, and the input levels found by search. One reviewer had only the request and the changed plan (now ``doc/method.rst``, Mapping and timed paths) and ran Yosys, OpenSTA and ngspice on cases of its own, against the six-cell and one-cell direct libraries of ``make all-direct``. Rows W3 to W10 are its findings, and W1, W2 and W11 were found while the gates were built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - ABC crashed (segmentation fault) reading every library that asnear wrote, so ``abc -liberty`` failed with status B before any mapping. Its Liberty reader takes each table's size from the table's template, and our templates had no index.
     - high
     - Each template carries its index and is named by its size and a digest of it, so that a template of one name is equal across cells and the merge still unites them.
     - ``tests/test_liberty.py::test_abc_reads_a_written_library`` and ``::test_every_table_names_a_template_that_holds_its_index``
   * - W2
     - ``abc -liberty`` cannot map onto any library that asnear writes. It refuses the two-cell CI libraries ("Library with only 2 cell classes cannot be used"), ``map`` fails on the six-cell sky130 library for want of a two-input AND or NAND, and ``&nf`` crashes on the six-cell IHP library, which has no inverter.
     - high
     - abc maps to the generic gates that the library's cells realise with pins tied to a rail, ``techmap`` puts the cells in, and a SAT proof over a miter shows the mapped netlist equal to the design with the cells' logic as ``read_liberty`` reads it.
     - ``tests/test_mapping.py`` (``::test_parity_compare_maps_onto_the_example_cells``, ``::test_a_wrong_techmap_fails_the_proof``, ``::test_a_library_that_cannot_express_the_design_fails``); ``make ci-paths``
   * - W3
     - A rise and fall swap passes the gate. With the rise and fall tables of sky130 inv_8 swapped, the chain's longest path was +9.5% at tt_025C_1v80 and passed at 6 of 16 sky130 corners, because the larger of the two edges barely moves. The longest path from the other input edge was -13.3%. The hand check reads the same swapped tables and cannot see it.
     - medium
     - The longest path from each edge of the same input is timed and run in ngspice, and the gate takes the larger error. Each stage's difference is reported.
     - ``tests/test_timedpath.py::test_the_verdict_takes_the_worse_of_both_edges_in_either_order``; the swapped library of ``runs/2026-12-22-timed-paths.md``
   * - W4
     - Keeping each inverter of the chain as a module of its own does not stop ``opt_clean`` from removing the side loads, whose outputs are unused. The chain would then be timed at a fanout of 1.
     - high
     - The chain's nets are kept as well (the mapped chain has 20 inv_8), and the gate counts the inverters on every stage (four, and three beside the output on the last).
     - ``tests/test_mapping.py::test_the_chain_keeps_four_loads_on_every_stage``; the inv_chain rows of ``runs/2026-12-22-timed-paths.md``
   * - W5
     - OpenSTA's longest unconstrained path ends at the output of a side load (437.6 ps, at 0 fF) rather than at the output port (421.2 ps), so ngspice would time another route.
     - medium
     - OpenSTA reports paths to outputs only, and a path that does not end at a port fails the parse.
     - ``tests/test_timedpath.py::test_a_garbled_report_fails`` (ends at a pin)
   * - W6
     - The gate never reads a cell's default group. With the xor2_1 default groups doubled, the gated arrival stays at 589.2 ps, and only OpenSTA's default setting moves (681.8 to 1324.6 ps).
     - medium
     - None in the gate. ``signoff``'s arcs check times every table against ngspice, and by its own description a group's delay must be that of the slowest side state that its ``when`` allows, which for a group without ``when`` is every state. The report gives the default-group arrival beside the gated one.
     - ``signoff run`` in CI; ``tests/test_liberty.py::test_default_arc_takes_entry_maximum``
   * - W7
     - Yosys relays ``ABC: Warning: The network is combinational`` on every ``abc -g`` run. Read literally, the rule fails every run, and a loose filter would let real ABC warnings through.
     - low
     - Errors and warnings of Yosys and those it relays from ABC fail, except that one line, matched exactly.
     - ``tests/test_mapping.py::test_yosys_warnings_fail_but_the_quiet_line``
   * - W8
     - On IHP the first load point of a table can lie above a single pin's capacitance (4.38 fF against 3.5 fF on a mux2_1 input at typ_1p20V_25C), so OpenSTA extrapolates. A hand check that clamped to the table would miss by 2%.
     - low
     - The hand check extrapolates linearly as OpenSTA does, and the report counts the stages outside their tables. The IHP load index is left as it is, open.
     - ``tests/test_measure.py`` (extrapolation past the ends); the outside-tables column of ``runs/2026-12-22-timed-paths.md``
   * - W9
     - OpenSTA warns when two one-cell libraries of one corner are read together, since both carry the same library name.
     - low
     - None needed: the gate and ``signoff`` read the merged library of the corner, one file.
     - ``make ci-paths``
   * - W10
     - Which cell realises a gate is undefined where areas tie (sky130 xor2_1, xnor2_1 and a21oi_2 all have 8.7584 um\ :sup:`2`).
     - low
     - The order is area, then shared pins, then tied pins, then the cell's name, and each record lists the realisation of every gate.
     - ``tests/test_mapping.py::test_the_smaller_of_two_cells_is_taken``
   * - W11
     - With OpenSTA's default setting the parity path on the CI library at tt_025C_1v80 is 919.5 ps against 797.1 ps in ngspice (+15.4%). The default group of an XOR holds the slowest side state of every entry, whatever input edge gave it, so no set of side inputs gives that path.
     - medium
     - OpenSTA times with the groups that have ``when``, whose every path has one set of side inputs, and the default-group arrival is reported beside it, not gated.
     - the default-groups column of the paths tables
   * - W12
     - The full run's timed path of sky130 tt_125C_0v60 from a[6] fall misses the bound: OpenSTA 76.34 ns against ngspice 69.24 ns (+10.2%), with every xor2_1 stage 9 to 18% slow. OpenSTA's delay calculation takes the slew at each output from the cell's default group, the slowest state of every entry, even with ``sta_cond_default_arcs_enabled`` off and with the side inputs held by case analysis. There that is 11.03 ns, from A rising with B high, where the path's own state (A falling with B low) gives 5.17 ns and ngspice 4.68 ns.
     - high
     - None found yet. Without the default group OpenSTA would still take the larger of both states' slews wherever the side input is not held. The corner is left out of the CI sample's study libraries and stands on ``signoff/pending`` with its error. The path bench now measures every stage's output slew, so the report shows where OpenSTA's slews depart from ngspice's.
     - ``runs/2026-12-22-timed-paths.md``; pending as ``ci-sky130-study:liberty:tt_125C_0v60/present``

Review of the netlists
----------------------

A check outside the project's runs compared sky130 xor2_1 with its extracted layout against the direct library.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - No document said which layout parasitics the simulated netlists lack, so a reader could take the libraries for views of placed cells and time a chip fast.
     - medium
     - README and method say so.
     - none: documents only
