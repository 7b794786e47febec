Design review
=============

The plan was reviewed before any design work by reviewers who had only the request and the plan, and again after the second review's cases changed it. Each row below is a fault shown with a concrete case, the fix taken into the plan (or the reason for none) and the test or run that covers it. A row whose part is not built yet says so and stands on ``signoff/pending``.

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
     - The rerun rule is built for the direct tables (``asnear/direct.py``) and tested in ``tests/test_measure.py`` (an edge 2.9 output slews before the next edge is a problem, 3.1 is not). The Monte Carlo case (every pull-up PFET at +4 sigma) is not built yet; pending as ``asnear:monte-carlo``.
   * - R5
     - libngspice fails silently. A garbled element line is dropped with a warning, ``alter`` of a missing device only prints "no such device", and a missing library fires the exit callback while later commands return 0.
     - high
     - Every stderr line is classified against a committed allow-list with reasons, the exit callback fails the run and restarts ngspice, altered values are read back, and the classifier and caps are in the cache key.
     - ``tests/test_engine.py``: the three decks in ``tests/cases/engine`` each give a failure record, and a good deck passes next in the same worker.
   * - R6
     - The written Liberty had no pin capacitance. In a parity chain of xor2_1 at tt_025C_1v80 each stage drives about 4.4 fF, so OpenSTA would time every stage about 40% short.
     - high
     - The table bench measures input capacitance as charge over swing, rise and fall apart, and it is written at every corner.
     - ``tests/test_capacitance.py`` compares sky130 xor2_1 pin A with a hand calculation from its gate geometry; ``signoff`` compares it with its own runs within a factor of 1.35. The timed-path gate is not built yet; pending as ``asnear:gate:timed-paths``.
   * - R7
     - The timed-path POCV quantile could not meet 10%. For five stages of s = 0.6 the normal mode overstates the 99.865% point by 16%.
     - high
     - The 10% gate applies to the nominal path arrival, and the POCV quantile is reported with its interval until moment tables and ``skew_normal`` mode exist.
     - Not built yet; pending as ``asnear:gate:timed-paths``.
   * - R8
     - The ranking gate was decided by seeds. sigma/mean has a 16 to 21% standard error at 50 samples, and sky130 xor2_1 and xnor2_1 are near-equal.
     - medium
     - Order is required only for pairs whose direct ratio has a bootstrap 95% interval excluding 1. Closer pairs are listed as ties.
     - Not built yet; pending as ``asnear:gate:ranking``.
   * - R9
     - A 4 x 4 slew and load grid used the whole 5% budget between points.
     - medium
     - The direct tables start from 7 x 7 points and add index points where a cell centre misses bilinear interpolation by more than half the bound. The surrogate models delay as a + b C with a cubic in log S.
     - The direct part is built: on both xor2_1 at nominal the first 7 x 7 grid missed by 1.28 (sky130) and 0.80 (IHP) of the bound at its worst centre, and after one round of added points by 0.42 and 0.31 (``make ci-libs``, see ``doc/results.rst``). ``signoff`` then passed every between-point item. The surrogate part is pending as ``asnear:surrogate``.
   * - R10
     - Study and shipped corners shared names, so a direct and a predicted Liberty were written to one file at sky130 1.80 V, 25 C and IHP 1.20 V, 25 C.
     - medium
     - Direct and predicted libraries lie in separate trees, the library name carries its source, and make fails when two rules write one file.
     - ``tests/test_kits_cells_arcs.py::test_corner_names`` and ``tests/test_make.py`` (a Makefile with a duplicate target fails).
   * - R11
     - Direct quantiles from order statistics are biased at small N. With 200 samples the 99.865% point is in effect the sample maximum, 16% low on average.
     - medium
     - Quantiles beyond what N resolves come from the better of a normal and a log-normal fit with a bootstrap interval.
     - Not built yet; pending as ``asnear:monte-carlo``.
   * - R12
     - IHP folds fingers into one instance (sg13g2_buf_8's output NMOS has ng = 8) while sky130 lists every finger, so one draw per instance gave the two kits different spreads.
     - medium
     - A transistor is one finger, and an instance of F fingers takes one draw with sigma/sqrt(F).
     - The finger count is read (``tests/test_kits_cells_arcs.py::test_ihp_fingers``). The draw is not built yet; pending as ``asnear:vth``.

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
     - Held by reasoning on the functions: xor2 and mux2 give 0 for all-zero inputs, and neither CI library has an inverter cell. No mapping was run. The mapping and path gates use a separate library from our own runs that adds the kit's inverter and NAND2. The locked libraries stay.
     - Not built yet; pending as ``asnear:gate:yosys-mapping`` and ``asnear:gate:timed-paths``.
   * - S5
     - The fit rule N x (1 - q) < 10 treats the 0.135% quantile as resolved by 50 samples, so the early delay is read from the smallest sample, about -2.25 sigma instead of -3.
     - medium
     - The fit is used wherever N x min(q, 1 - q) < 10, and both tails are tested.
     - Not built yet; the rule is in ``doc/method.rst`` and the case is pending as ``asnear:monte-carlo``.
