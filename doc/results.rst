Results
=======

Direct NLDM tables at the nominal corners
-----------------------------------------

Both xor2_1 cells were characterised at their kit's nominal corner with nominal devices by ``make ci-libs`` inside ``.ci/run``, at commit 7b3ef51, from an empty cache, under ``taskset -c 0,1`` with ``CORES=2`` and an empty ``HOME``. The worst centre miss is the largest error of bilinear interpolation against a run at a cell centre, as a share of the arc bound (5% or 2 ps), over every table and default group, per round of simulated centres.

==========================  =============  =======  ============  =============  =======================  =============  =====
cell                        corner         grid     slew (ps)     load (fF)      worst centre miss        leakage (pW)   decks
==========================  =============  =======  ============  =============  =======================  =============  =====
sky130_fd_sc_hd__xor2_1     tt_025C_1v80   12 x 11  10 to 1500    0.467 to 70.1  0.74, then 0.49          0.629 to 3.18  274
sg13g2_xor2_1               typ_1p20V_25C  12 x 11  16.7 to 2507  2.04 to 307    0.69, then 0.64, 0.48    164 to 186     281
==========================  =============  =======  ============  =============  =======================  =============  =====

No run needed a rerun for settling, and no timed edge crossed a slew threshold twice. No entry's histories differed by more than the arc bound; the largest spread was 0.76 of it on sky130 and 0.70 on IHP. Pin capacitance came out at 3.87 fF (A) and 3.35 fF (B) on sky130, and 6.08 fF (A) and 5.40 fF (B) on IHP, the larger of rise and fall. The hand calculation from gate oxide and gate area of the four transistors on sky130 pin A gives 4.1 fF (``tests/test_benches.py``).

Every cell at every shipped corner
----------------------------------

``make all-direct`` in a worktree of commit 79d2ac7, under the dwell rule, with sky130 xor2_1 at ss_n40C_1v35 built again at be68490, whose fourth simulated refinement round it needed: six cells of each kit at the 16 sky130 and 6 IHP shipped corners, signed off whole. ``runs/2026-12-22-all-direct.md`` has the per-corner and per-cell tables, the settle times that the dwell rule set and how the libraries were built. ihp-direct ended SIGNOFF PASS. sky130-direct ended SIGNOFF OPEN on three rows, fa_1 left out at three slow corners where the kit median misses with it.

==========  =======  ====================  ==============================  ======================================================
kit         corners  arcs items passed     kit median (plain), range       left out
==========  =======  ====================  ==============================  ======================================================
sky130      16       6729 of 6729          9.2% (tt_025C_1v80) to 24.6%    fa_1 at ss_100C_1v40, ss_n40C_1v28, ss_n40C_1v35
ihp-sg13g2  6        1677 of 1677          2.4% to 2.9%                    none
==========  =======  ====================  ==============================  ======================================================

The sky130 slow corners sit at 21.7 to 24.6% from the kit's tables, close to the specification's 25%, and the fast and typical ones at 9.2 to 11.3%. With fa_1 the three slow corners above come to 27.6%, 27.6% and 25.2%, while fa_1's own arcs items pass against ngspice there. The dwell rule lengthened the table's settle time at 45 of the 132 cells and corners, up to eight doublings, and moved no kit median by more than 0.3 points from the run before it (``runs/2026-12-20-all-direct.md``, commit 1d9bc3b).

The CI sample at all five corners
---------------------------------

The CI sample, xor2_1 with a21oi_2 (sky130) or mux2_1 (IHP), at each kit's nominal and slow shipped corners, which the CI configurations lock, and at three study corners, which ``signoff/ci-sky130-study.toml`` and ``signoff/ci-ihp-study.toml`` add to the locked figures. ``make -j 3 ci-libs CORES=2`` and ``make -k -j 3 ci-libs SET=ci-study CORES=2`` built the libraries in a worktree of commit be68490 under ``taskset -c 2-7`` from an empty cache, in 5 min 29 s and 8 min 53 s, and ``signoff run`` on both study configurations judged them: SIGNOFF PASS on both. The dwell rule doubled the settle time at 10 of the 20 cells and corners, up to five times (IHP mux2_1 at typ_0p70V_25C, 7.3 us). The counts and medians below are those that the libraries built before the dwell rule (commits 7508ef7 to 511a7fa) gave as well. The kit ships no tables at a study corner, so no kit median exists there.

==========  ===============  ============  ==================  ==================
kit         corner           cells         arcs items passed   kit median (plain)
==========  ===============  ============  ==================  ==================
sky130      tt_025C_1v80     2             110 of 110          7.3%
sky130      ss_n40C_1v60     2             111 of 111          18.2%
sky130      tt_025C_0v90     2             110 of 110          none
sky130      tt_025C_0v60     2             110 of 110          none
sky130      tt_125C_0v60     2             110 of 110          none
ihp-sg13g2  typ_1p20V_25C    2             133 of 133          1.8%
ihp-sg13g2  slow_1p08V_125C  2             134 of 134          1.7%
ihp-sg13g2  typ_0p70V_25C    2             134 of 134          none
ihp-sg13g2  typ_0p45V_25C    2             134 of 134          none
ihp-sg13g2  typ_0p45V_125C   2             134 of 134          none
==========  ===============  ============  ==================  ==================

CI builds the two shipped corners of each kit only; the study corners do not fit its 60 minutes on 2 cores (``runs/2026-12-20-ci-taskset.md``), and the predicted libraries of Release 2 are to cover typical-process corners there.

Sign-off of the same libraries
------------------------------

``signoff run`` on both CI configurations, in the same CI run. The arc bound is the specification's 5% or 2 ps, and the reference bound its 25% median on plain netlists. The worst single-state figure is the largest difference between a table entry and ``signoff``'s own run of a side state that the entry's ``when`` fixes.

==========  =============  =====================  =========================================  ============================
config      corner         arcs items passed      worst single-state delay or slew           kit median error (reference)
==========  =============  =====================  =========================================  ============================
ci-sky130   tt_025C_1v80   55 of 55               1.1% (delay, A to X fall when B, between)  7.2%
ci-ihp      typ_1p20V_25C  54 of 54               1.6% (delay, A to X rise when B)           2.3%
==========  =============  =====================  =========================================  ============================

The arcs items include pin capacitance, leakage per state and rise plus fall energy, which ``signoff`` compares only within a factor of 1.35. Our own tests compare energy and leakage of sky130 xor2_1 with hand-written second simulations, to 3% and 1% (``tests/test_benches.py``). Both verdicts were SIGNOFF OPEN: every failed item is a cell or corner that is not built yet and stands on ``signoff/pending``.

Timed paths
-----------

Every direct library maps a small design in Yosys, and OpenSTA's longest path and the longest path from the other edge of the same input run in ngspice with the kit's transistors (``doc/method.rst``, Mapping and timed paths). The error is OpenSTA's arrival against ngspice's, and the gate bounds the larger of the two paths' errors by 10%. In CI, ``make ci-paths`` maps the parity and compare block onto the four CI libraries. At commit b62fcf2 on a clean clone under ``taskset -c 0,1`` it took 113 s, and every path passed:

==========  ===============  =====  ========================  ===========  ===========  =====  ==========
kit         corner           cells  gated path                OpenSTA      ngspice      error  other edge
==========  ===============  =====  ========================  ===========  ===========  =====  ==========
sky130      tt_025C_1v80     47     a[6] rise to parity rise  780.4 ps     774.2 ps     +0.8%  +0.5%
sky130      ss_n40C_1v60     47     a[6] rise to parity rise  1454.6 ps    1436.0 ps    +1.3%  +1.1%
ihp-sg13g2  typ_1p20V_25C    48     a[11] rise to equal fall  732.5 ps     703.8 ps     +4.1%  +3.7%
ihp-sg13g2  slow_1p08V_125C  48     a[15] fall to equal rise  1135.6 ps    1094.7 ps    +3.7%  +2.2%
==========  ===============  =====  ========================  ===========  ===========  =====  ==========

In full runs ``make all-paths CORES=6`` at commit ede05e0 under ``taskset -c 2-7`` timed the six-cell library of every shipped corner (``make all-direct``, whose tables were written again from the cache with the templates that ABC reads, at a first version of commit a29ce2a that lacked one test fixture), the one-cell libraries of sky130 inv_8 and IHP nand2_2 at the same corners with their own designs, and the CI cells at their study corners (``make ci-libs SET=ci-study``). Every path is five stages deep but the NAND parity tree's seven. The full tables, with the largest stage and slew differences and the stages outside their tables, are in ``runs/2026-12-22-timed-paths.md``.

============  ========================  =====  =====  ========================  =========  =========  =====  ==========  =======
corner        design (library)          cells  depth  gated path                OpenSTA    ngspice    error  other edge  verdict
============  ========================  =====  =====  ========================  =========  =========  =====  ==========  =======
ff_100C_1v65  inv_chain (inv_8)         20     5      a fall to y rise          430.6 ps   443.7 ps   -2.9%  -2.0%       passed
ff_100C_1v65  parity_compare (6 cells)  46     5      a[10] rise to equal rise  803.3 ps   785.7 ps   +2.2%  +0.6%       passed
ff_100C_1v95  inv_chain (inv_8)         20     5      a fall to y rise          359.9 ps   368.2 ps   -2.3%  -0.9%       passed
ff_100C_1v95  parity_compare (6 cells)  46     5      a[10] rise to equal rise  615.3 ps   609.8 ps   +0.9%  +0.2%       passed
ff_n40C_1v56  inv_chain (inv_8)         20     5      a fall to y rise          499.4 ps   509.4 ps   -2.0%  -1.7%       passed
ff_n40C_1v56  parity_compare (6 cells)  46     5      a[10] rise to equal rise  1047.4 ps  1004.9 ps  +4.2%  +1.6%       passed
ff_n40C_1v65  inv_chain (inv_8)         20     5      a fall to y rise          446.9 ps   458.5 ps   -2.5%  -1.6%       passed
ff_n40C_1v65  parity_compare (6 cells)  46     5      a[10] rise to equal rise  896.6 ps   867.7 ps   +3.3%  +1.1%       passed
ff_n40C_1v76  inv_chain (inv_8)         20     5      a fall to y rise          402.9 ps   412.2 ps   -2.3%  -1.0%       passed
ff_n40C_1v76  parity_compare (6 cells)  46     5      a[10] rise to equal rise  765.6 ps   749.2 ps   +2.2%  +0.6%       passed
ff_n40C_1v95  inv_chain (inv_8)         20     5      a fall to y rise          350.3 ps   359.9 ps   -2.7%  -0.7%       passed
ff_n40C_1v95  parity_compare (6 cells)  46     5      a[10] rise to equal rise  619.7 ps   616.4 ps   +0.5%  -0.2%       passed
ss_100C_1v40  inv_chain (inv_8)         20     5      a fall to y rise          785.7 ps   827.3 ps   -5.0%  -5.0%       passed
ss_100C_1v40  parity_compare (5 cells)  46     5      a[10] rise to equal rise  1807.8 ps  1722.2 ps  +5.0%  +1.5%       passed
ss_100C_1v60  inv_chain (inv_8)         20     5      a fall to y rise          587.3 ps   614.9 ps   -4.5%  -3.8%       passed
ss_100C_1v60  parity_compare (6 cells)  46     5      a[10] rise to equal rise  1250.0 ps  1207.5 ps  +3.5%  +0.8%       passed
ss_n40C_1v28  inv_chain (inv_8)         20     5      a rise to y fall          1647.1 ps  1705.8 ps  -3.4%  -0.6%       passed
ss_n40C_1v28  parity_compare (5 cells)  46     5      a[10] rise to equal rise  5546.8 ps  5134.9 ps  +8.0%  +3.3%       passed
ss_n40C_1v35  inv_chain (inv_8)         20     5      a rise to y fall          1171.7 ps  1213.4 ps  -3.4%  -1.1%       passed
ss_n40C_1v35  parity_compare (5 cells)  46     5      a[10] rise to equal rise  3714.5 ps  3459.2 ps  +7.4%  +3.1%       passed
ss_n40C_1v40  inv_chain (inv_8)         20     5      a rise to y fall          972.8 ps   1003.9 ps  -3.1%  -1.0%       passed
ss_n40C_1v40  parity_compare (6 cells)  46     5      a[10] rise to equal rise  2966.5 ps  2762.9 ps  +7.4%  +3.4%       passed
ss_n40C_1v44  inv_chain (inv_8)         20     5      a rise to y fall          858.3 ps   882.9 ps   -2.8%  -1.0%       passed
ss_n40C_1v44  parity_compare (6 cells)  46     5      a[10] rise to equal rise  2521.6 ps  2368.2 ps  +6.5%  +2.7%       passed
ss_n40C_1v60  inv_chain (inv_8)         20     5      a rise to y fall          595.4 ps   606.2 ps   -1.8%  -1.0%       passed
ss_n40C_1v60  parity_compare (6 cells)  46     5      a[10] rise to equal rise  1570.0 ps  1492.9 ps  +5.2%  +2.1%       passed
ss_n40C_1v76  inv_chain (inv_8)         20     5      a fall to y rise          540.6 ps   547.0 ps   -1.2%  -0.9%       passed
ss_n40C_1v76  parity_compare (6 cells)  46     5      a[10] rise to equal rise  1139.8 ps  1098.1 ps  +3.8%  +1.4%       passed
tt_025C_0v60  parity_compare (2 cells)  47     5      a[1] fall to parity rise  2.548 us   2.585 us   -1.4%  -1.2%       passed
tt_025C_0v90  parity_compare (2 cells)  47     5      a[1] fall to parity rise  29.62 ns   30.46 ns   -2.8%  -2.7%       passed
tt_025C_1v80  inv_chain (inv_8)         20     5      a fall to y rise          421.2 ps   435.8 ps   -3.3%  -1.9%       passed
tt_025C_1v80  parity_compare (6 cells)  46     5      a[10] rise to equal rise  824.0 ps   803.9 ps   +2.5%  +0.7%       passed
tt_100C_1v80  inv_chain (inv_8)         20     5      a fall to y rise          411.6 ps   426.6 ps   -3.5%  -2.3%       passed
tt_100C_1v80  parity_compare (6 cells)  46     5      a[10] rise to equal rise  789.7 ps   768.3 ps   +2.8%  +1.1%       passed
============  ========================  =====  =====  ========================  =========  =========  =====  ==========  =======

===============  ========================  =====  =====  ========================  =========  =========  =====  ==========  =======
corner           design (library)          cells  depth  gated path                OpenSTA    ngspice    error  other edge  verdict
===============  ========================  =====  =====  ========================  =========  =========  =====  ==========  =======
fast_1p32V_m40C  nand_parity (nand2_2)     47     7      a[1] fall to parity rise  257.5 ps   238.3 ps   +8.1%  +7.2%       passed
fast_1p32V_m40C  parity_compare (6 cells)  46     5      a[15] fall to equal fall  489.5 ps   473.1 ps   +3.5%  +3.0%       passed
fast_1p65V_m40C  nand_parity (nand2_2)     47     7      a[1] fall to parity rise  183.2 ps   166.7 ps   +9.9%  +9.0%       passed
fast_1p65V_m40C  parity_compare (6 cells)  46     5      a[15] fall to equal fall  346.3 ps   330.2 ps   +4.9%  +4.4%       passed
slow_1p08V_125C  nand_parity (nand2_2)     47     7      a[1] fall to parity rise  528.6 ps   511.6 ps   +3.3%  +3.3%       passed
slow_1p08V_125C  parity_compare (6 cells)  46     5      a[15] fall to equal fall  1134.1 ps  1101.0 ps  +3.0%  +2.8%       passed
slow_1p35V_125C  nand_parity (nand2_2)     47     7      a[1] fall to parity rise  360.0 ps   338.1 ps   +6.5%  +5.8%       passed
slow_1p35V_125C  parity_compare (6 cells)  46     5      a[15] fall to equal fall  736.3 ps   713.2 ps   +3.2%  +3.1%       passed
typ_0p45V_125C   parity_compare (2 cells)  48     5      a[15] rise to equal fall  18.62 ns   18.47 ns   +0.8%  +0.6%       passed
typ_0p45V_25C    parity_compare (2 cells)  48     5      a[11] fall to equal rise  65.60 ns   60.99 ns   +7.5%  +3.1%       passed
typ_0p70V_25C    parity_compare (2 cells)  48     5      a[15] fall to equal rise  3838.6 ps  3694.1 ps  +3.9%  +1.3%       passed
typ_1p20V_25C    nand_parity (nand2_2)     47     7      a[1] fall to parity rise  362.3 ps   343.4 ps   +5.5%  +4.9%       passed
typ_1p20V_25C    parity_compare (6 cells)  46     5      a[15] fall to equal fall  733.9 ps   713.1 ps   +2.9%  +2.6%       passed
typ_1p50V_25C    nand_parity (nand2_2)     47     7      a[1] fall to parity rise  252.0 ps   233.0 ps   +8.2%  +7.4%       passed
typ_1p50V_25C    parity_compare (6 cells)  46     5      a[15] fall to equal fall  496.1 ps   478.8 ps   +3.6%  +3.3%       passed
===============  ========================  =====  =====  ========================  =========  =========  =====  ==========  =======

One study corner misses. At sky130 tt_125C_0v60 the path from a[6] falling is 76.34 ns in OpenSTA against 69.24 ns in ngspice (+10.2%), while its path from a[6] rising is -2.5%. OpenSTA takes the fall slew at each xor2_1 output from the default group, 11.03 ns from A rising with B high, where the path's own state gives 5.17 ns and ngspice 4.68 ns (design review W12). That corner is left out of the CI sample's study libraries and stands on ``signoff/pending`` with its error. The IHP nand2_2 chain comes closest to the bound at the fast corners (+9.9% at fast_1p65V_m40C), with five stages whose load lies below the first load point of their tables and stage differences up to 40% that largely cancel (design review W8). With OpenSTA's default setting, which times with the default groups, the parity paths are 1 to 22% longer than ngspice's, because those groups hold the slowest state of every entry whatever input edge gave it. The same libraries with the rise and fall tables of sky130 inv_8 swapped fail the chain at all 16 sky130 corners, by -11.3% to -17.9% on the path from the falling input (``scripts/library_fault.py swap``).

The Monte Carlo of the gated path at each kit's lowest 25 C study supply draws every transistor of the mapped netlist (200 samples, bootstrap 95% intervals). It is reported and not gated. OpenSTA's POCV figure cannot be set beside it yet, because the libraries carry no sigma tables.

==========  =============  ==========  ===========  ===============================  =======================  ===============================
kit         corner         path        ngspice      mean                             sigma/mean               99.865% point (log-normal fit)
==========  =============  ==========  ===========  ===============================  =======================  ===============================
sky130      tt_025C_0v60   a[1] fall   2.585 us     3.118 us [3.021, 3.207]          0.2148 [0.1895, 0.2396]  5.698 us [5.257, 6.108]
ihp-sg13g2  typ_0p45V_25C  a[11] fall  60.99 ns     63.72 ns [63.00, 64.48]          0.0839 [0.0761, 0.0909]  81.57 ns [79.42, 83.49]
==========  =============  ==========  ===========  ===============================  =======================  ===============================

Monte Carlo of the threshold voltages
-------------------------------------

The reference paper's process table (its table I) for both xor2_1: ``asnear --cores 2 montecarlo sky130_fd_sc_hd__xor2_1 sg13g2_xor2_1 --samples 200``, then the same for each cell with ``--corner tt_025C_0v60`` or ``--corner typ_0p45V_25C``, at commit 9248ac9 from an empty cache under ``taskset -c 0,1``, 25 C, 200 samples each. The figures are those of commit 2548bfe to every printed digit, because no deck changed in between. Each drawn shift of \|Vth\| is divided by the device's measured gain, and the step follows the dwell rule of ``doc/method.rst`` (2 ns at nominal supply, 4.1 us for sky130 at 0.60 V and 2.05 us for IHP at 0.45 V). The bench drives each input through the kit's ``inv_1`` from an ideal ramp of 10 ps (sky130) or 16.7 ps (IHP) and loads the output with the kit's ``inv_4``. The pin slew is the mean over the samples of the slew at the cell's input pin, as the ``inv_1`` shapes it. Every sample settled and none failed its levels. At nominal supply no sample needed a rerun, at 0.60 V 56 sky130 samples needed 61 reruns, and at 0.45 V no IHP sample needed one (71 did at the 64 ns step that the paper bench took before the dwell rule). Both tails come from the better fit, because 200 samples do not resolve them. The mean and sigma/mean are given with their bootstrap 95% intervals in brackets, from the same 1,000 resamples as the quantiles; the table was taken from the ``build/report.md`` that ``asnear report`` wrote from these records.

=======================  =============  ============  ====  =============================  ========  ====================  ====================  ====================  ========
cell                     corner         arc           edge  mean                           max       sigma/mean            0.135% (fit)          99.865% (fit)         pin slew
=======================  =============  ============  ====  =============================  ========  ====================  ====================  ====================  ========
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   A->X when !B  fall  129.2 ps [128.7 ps, 129.7 ps]  142.8 ps  0.029 [0.026, 0.032]  118.6 ps (lognormal)  140.6 ps (lognormal)  17.38 ps
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   A->X when !B  rise  199.3 ps [198.1 ps, 200.5 ps]  228.2 ps  0.043 [0.039, 0.048]  174.9 ps (lognormal)  226.7 ps (lognormal)  47.44 ps
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   A->X when B   fall  75.48 ps [75.20 ps, 75.76 ps]  80.47 ps  0.028 [0.026, 0.030]  69.17 ps (normal)     81.78 ps (normal)     45.76 ps
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   A->X when B   rise  200.5 ps [199.3 ps, 201.8 ps]  230.9 ps  0.047 [0.042, 0.052]  173.9 ps (lognormal)  230.6 ps (lognormal)  17.27 ps
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   B->X when !A  fall  115.6 ps [115.2 ps, 116.1 ps]  127.6 ps  0.031 [0.028, 0.034]  105.4 ps (lognormal)  126.8 ps (lognormal)  15.28 ps
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   B->X when !A  rise  204.1 ps [202.9 ps, 205.4 ps]  232.9 ps  0.044 [0.040, 0.048]  178.6 ps (lognormal)  232.8 ps (lognormal)  48.01 ps
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   B->X when A   fall  72.63 ps [72.38 ps, 72.91 ps]  79.17 ps  0.028 [0.025, 0.031]  66.66 ps (lognormal)  79.07 ps (lognormal)  38.29 ps
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   B->X when A   rise  183.7 ps [182.5 ps, 184.8 ps]  211.1 ps  0.047 [0.042, 0.052]  159.4 ps (lognormal)  211.3 ps (lognormal)  16.01 ps
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   A->X when !B  fall  383.1 ns [356.6 ns, 412.4 ns]  2054 ns   0.528 [0.373, 0.673]  103.2 ns (lognormal)  1184 ns (lognormal)   8707 ps
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   A->X when !B  rise  532.1 ns [499.0 ns, 566.7 ns]  1794 ns   0.457 [0.372, 0.525]  157.2 ns (lognormal)  1539 ns (lognormal)   100.2 ns
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   A->X when B   fall  143.9 ns [141.0 ns, 147.2 ns]  232.2 ns  0.158 [0.137, 0.177]  90.93 ns (lognormal)  222.6 ns (lognormal)  99.80 ns
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   A->X when B   rise  477.5 ns [441.7 ns, 515.3 ns]  2699 ns   0.584 [0.442, 0.731]  106.8 ns (lognormal)  1693 ns (lognormal)   8835 ps
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   B->X when !A  fall  362.3 ns [337.6 ns, 389.0 ns]  1879 ns   0.523 [0.375, 0.662]  96.45 ns (lognormal)  1131 ns (lognormal)   8538 ps
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   B->X when !A  rise  532.0 ns [498.7 ns, 567.3 ns]  2417 ns   0.464 [0.354, 0.572]  162.7 ns (lognormal)  1496 ns (lognormal)   99.24 ns
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   B->X when A   fall  124.0 ns [121.5 ns, 126.5 ns]  186.9 ns  0.149 [0.132, 0.163]  79.93 ns (lognormal)  188.4 ns (lognormal)  96.82 ns
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   B->X when A   rise  466.4 ns [428.1 ns, 503.8 ns]  1916 ns   0.572 [0.473, 0.657]  98.39 ns (lognormal)  1730 ns (lognormal)   8787 ps
sg13g2_xor2_1            typ_1p20V_25C  A->X when !B  fall  117.7 ps [117.3 ps, 117.9 ps]  123.4 ps  0.018 [0.017, 0.020]  111.3 ps (lognormal)  124.3 ps (lognormal)  20.48 ps
sg13g2_xor2_1            typ_1p20V_25C  A->X when !B  rise  134.4 ps [134.0 ps, 134.8 ps]  143.5 ps  0.023 [0.020, 0.025]  125.3 ps (normal)     143.6 ps (normal)     29.47 ps
sg13g2_xor2_1            typ_1p20V_25C  A->X when B   fall  89.18 ps [88.82 ps, 89.49 ps]  95.96 ps  0.027 [0.024, 0.029]  82.01 ps (normal)     96.34 ps (normal)     28.96 ps
sg13g2_xor2_1            typ_1p20V_25C  A->X when B   rise  113.1 ps [112.7 ps, 113.4 ps]  121.0 ps  0.023 [0.021, 0.026]  105.4 ps (lognormal)  121.2 ps (lognormal)  20.76 ps
sg13g2_xor2_1            typ_1p20V_25C  B->X when !A  fall  108.2 ps [107.9 ps, 108.6 ps]  114.3 ps  0.021 [0.019, 0.022]  101.8 ps (lognormal)  115.1 ps (lognormal)  18.23 ps
sg13g2_xor2_1            typ_1p20V_25C  B->X when !A  rise  135.4 ps [135.0 ps, 135.8 ps]  144.7 ps  0.021 [0.019, 0.023]  127.0 ps (normal)     143.9 ps (normal)     28.15 ps
sg13g2_xor2_1            typ_1p20V_25C  B->X when A   fall  82.47 ps [82.15 ps, 82.79 ps]  89.76 ps  0.030 [0.027, 0.033]  75.12 ps (normal)     89.81 ps (normal)     24.80 ps
sg13g2_xor2_1            typ_1p20V_25C  B->X when A   rise  103.5 ps [103.2 ps, 103.8 ps]  109.1 ps  0.022 [0.020, 0.024]  96.94 ps (lognormal)  110.5 ps (lognormal)  18.84 ps
sg13g2_xor2_1            typ_0p45V_25C  A->X when !B  fall  9363 ps [9207 ps, 9513 ps]     12.89 ns  0.129 [0.117, 0.139]  6351 ps (lognormal)   13.58 ns (lognormal)  1761 ps
sg13g2_xor2_1            typ_0p45V_25C  A->X when !B  rise  9151 ps [8905 ps, 9409 ps]     15.92 ns  0.202 [0.177, 0.224]  5007 ps (lognormal)   16.10 ns (lognormal)  1077 ps
sg13g2_xor2_1            typ_0p45V_25C  A->X when B   fall  8964 ps [8668 ps, 9273 ps]     16.14 ns  0.243 [0.217, 0.264]  4283 ps (lognormal)   17.73 ns (lognormal)  1070 ps
sg13g2_xor2_1            typ_0p45V_25C  A->X when B   rise  6913 ps [6760 ps, 7064 ps]     10.76 ns  0.163 [0.144, 0.180]  4263 ps (lognormal)   10.93 ns (lognormal)  1784 ps
sg13g2_xor2_1            typ_0p45V_25C  B->X when !A  fall  8511 ps [8345 ps, 8663 ps]     11.80 ns  0.136 [0.123, 0.148]  5649 ps (lognormal)   12.60 ns (lognormal)  1731 ps
sg13g2_xor2_1            typ_0p45V_25C  B->X when !A  rise  8889 ps [8669 ps, 9103 ps]     15.89 ns  0.168 [0.148, 0.191]  5345 ps (lognormal)   14.39 ns (lognormal)  1071 ps
sg13g2_xor2_1            typ_0p45V_25C  B->X when A   fall  8311 ps [8022 ps, 8589 ps]     15.26 ns  0.248 [0.222, 0.271]  3893 ps (lognormal)   16.72 ns (lognormal)  1058 ps
sg13g2_xor2_1            typ_0p45V_25C  B->X when A   rise  6503 ps [6372 ps, 6633 ps]     9493 ps   0.148 [0.134, 0.161]  4152 ps (lognormal)   9969 ps (lognormal)   1746 ps
=======================  =============  ============  ====  =============================  ========  ====================  ====================  ====================  ========

At nominal supply the spread is 1.8 to 4.7% of the mean, and on sky130 the rising edges, which pass through the series PMOS, spread most. Near threshold it grows to 15 to 58% on sky130 at 0.60 V and 13 to 25% on IHP at 0.45 V, and the log-normal fits better everywhere there. The sample max lies above the fitted 99.865% point on seven of the eight sky130 edges at 0.60 V, six at 1.80 V and one IHP edge at each supply, so the tail is heavier than the log-normal, as the second-order term of review finding R2 predicts. The sky130 figures at 0.60 V lie above those of commit 551b2bf (15 to 46%), because each pfet shift is now divided by the pfet's gain of -0.913, so its extracted spread has the specified sigma, where it was 9% short before. One sigma/mean was compared with a hand calculation from the sensitivities of two devices (``tests/test_montecarlo.py::test_sigma_over_mean_against_two_device_sensitivities``): with only X4 and X8 of sky130 xor2_1 varying at 1.80 V, 60 samples gave 0.0389 for A to X rise with B low, against 0.0348 from their plus and minus one sigma runs summed in quadrature, a ratio of 1.12 that the test holds between 0.7 and 1.4 (the same computation at commit 2548bfe). The DC proof of the sampler gave sample sigmas of 1.005 to 1.035 of nominal/30 and slopes of 1.000 on the six device geometries of both xor2_1, at 25 C and at 125 C (``make check-vth``, 1,000 devices each; the values per geometry are in ``doc/method.rst``).

Draw error of one IHP edge
--------------------------

An independent check of sg13g2_xor2_1 at typ_0p45V_25C, A to X when !B, fall, first disagreed with the table above (8906 ps and sigma/mean 0.155 on 1,000 draws of its own). Fed with our own shift vectors, its bench gave 9349.59 ps and 0.1285 against our 9363.37 ps and 0.1288, sample by sample within 0.14% (correlation 0.99999). On its own 1,000 draws it gave 8906.50 ps and 0.1547, and our bench on those same draws 8947.35 ps and 0.1545. Those four figures come from the independent check's runs, not from ours. The two benches agree, so the gap lies in the draws.

Our own 1,000 samples show the same. ``asnear --cores 2 montecarlo sg13g2_xor2_1 --corner typ_0p45V_25C --samples 1000`` ran at commit 9248ac9 under ``taskset -c 0,1``. Its first 200 samples are those of the table above, because each draw is seeded by its sample index. ``scripts/draw_blocks.py`` split its record into blocks of 200 and fitted the delay as a straight line in the draw of every transistor over all 1,000 samples. Intervals are bootstrap 95%. The same was run for sky130 xor2_1 at tt_025C_0v60, on the same edge.

===============  ========================  ==============================  =======================
samples          kit                       mean                            sigma/mean
===============  ========================  ==============================  =======================
0 to 199         ihp-sg13g2, 0.45 V        9363 ps [9200 ps, 9533 ps]      0.1288 [0.1168, 0.1398]
200 to 399       ihp-sg13g2, 0.45 V        9196 ps [9015 ps, 9387 ps]      0.1466 [0.1332, 0.1596]
400 to 599       ihp-sg13g2, 0.45 V        9215 ps [9043 ps, 9384 ps]      0.1330 [0.1188, 0.1464]
600 to 799       ihp-sg13g2, 0.45 V        9290 ps [9113 ps, 9480 ps]      0.1481 [0.1330, 0.1627]
800 to 999       ihp-sg13g2, 0.45 V        8997 ps [8822 ps, 9172 ps]      0.1419 [0.1296, 0.1523]
all 1,000        ihp-sg13g2, 0.45 V        9212 ps [9134 ps, 9292 ps]      0.1402 [0.1335, 0.1458]
0 to 199         sky130, 0.60 V            383.1 ns [357.5 ns, 413.9 ns]   0.5277 [0.3709, 0.6763]
200 to 399       sky130, 0.60 V            367.7 ns [345.5 ns, 390.9 ns]   0.4557 [0.4078, 0.4993]
400 to 599       sky130, 0.60 V            388.0 ns [365.7 ns, 413.7 ns]   0.4359 [0.3798, 0.4909]
600 to 799       sky130, 0.60 V            381.6 ns [360.1 ns, 405.2 ns]   0.4623 [0.3792, 0.5453]
800 to 999       sky130, 0.60 V            358.5 ns [339.1 ns, 377.2 ns]   0.3898 [0.3377, 0.4334]
all 1,000        sky130, 0.60 V            375.8 ns [365.9 ns, 386.4 ns]   0.4582 [0.4149, 0.5046]
===============  ========================  ==============================  =======================

On IHP the first block is the slowest of the five and has the smallest sigma/mean. Three devices carry this edge, with slopes of 832 ps (XN2), 796 ps (XP0) and 549 ps (XP1) per sigma, and every other device less than 18 ps. In the first 200 samples their mean draws are +0.107, +0.178 and +0.034 sigma, which puts +249 ps of the first block's mean on the slow side, 2.7 standard errors of a 200-sample mean (91 ps). That explains the gap between the 200-sample table and our own 1,000 samples. It does not explain all of the gap between the two sets of 1,000 draws: our mean of 9212 ps [9134 ps, 9292 ps] lies 265 ps above the 8947.35 ps that our bench gave on the independent check's draws, 4.4 standard errors of the difference of two 1,000-sample means, and our sigma/mean of 0.140 [0.134, 0.146] lies below its 0.1545. Over all 1,000 of our samples the same line puts +97 ps of the mean on those three devices (mean draws of +0.066, +0.057 and -0.006 sigma), 2.4 standard errors of the line's part of a 1,000-sample mean (40 ps), so about a third of the gap lies in our own draws. The independent check's draws were not compared device by device, so the rest of the gap is open. On sky130 the first block's sigma/mean (0.528) is the largest of five that run from 0.390 to 0.528, against 0.432 from 400 draws of the independent check's seed and 0.526 from our own draws through its bench. There the sigma/mean is set by the few slowest samples (the first block holds the 2054 ns maximum), and the block means sit within 30 ns of each other.

So a 200-sample figure near threshold carries a draw error of 2% (IHP) to 6% (sky130) in its mean and a tenth (IHP) to a third (sky130) in its sigma/mean, at 95%, which the intervals in every Monte Carlo table now show. The 1,000-sample run at 0.60 V needed 317 reruns of 294 samples, and the one at 0.45 V none.

The CI sample over supply and temperature
-----------------------------------------

``make ci-study CORES=2`` on the tree of commit 9248ac9 under ``taskset -c 0,1`` (two records at once, two workers each), after the Monte Carlo runs above in the same tree, so that their decks came from its cache: the logic check and 50 Monte Carlo samples of each CI cell at its kit's nominal corner and its three study corners, with the gain of each shift at the condition's temperature and the step of the dwell rule. The figures are those of commit eef3633 to every printed digit. Every cell passed its logic check and every sample settled with its levels right, so every condition is summarised. Reruns count the doublings of the step that slow samples needed (samples in brackets). The mean is the average over a cell's arcs and edges of each one's sample mean, and the worst the largest sample delay of any arc. The mean and the largest sigma/mean are given with their bootstrap 95% intervals, from 1,000 resamples that take whole samples across the cell's arcs; the table is the conditions table of the ``build/study-n50.rst`` that ``asnear study-report`` wrote. Before the dwell rule (commit 35b1c43) the same sample needed 187 reruns over seven conditions, and now 43 over two.

========================  ==============  =======  =========================  ==========  =======================
cell                      corner          reruns   mean (ns)                  worst (ns)  largest sigma/mean
========================  ==============  =======  =========================  ==========  =======================
sky130_fd_sc_hd__xor2_1   tt_025C_1v80    0 (0)    0.1473 [0.1462, 0.1484]    0.2329      0.0483 [0.0382, 0.0605]
sky130_fd_sc_hd__xor2_1   tt_025C_0v90    32 (31)  4.061 [3.891, 4.244]       11.5        0.3192 [0.2580, 0.3809]
sky130_fd_sc_hd__xor2_1   tt_025C_0v60    11 (10)  363.8 [340.6, 392.5]       1406        0.5090 [0.4075, 0.6288]
sky130_fd_sc_hd__xor2_1   tt_125C_0v60    0 (0)    13.66 [13.19, 14.13]       28.79       0.2590 [0.2174, 0.3212]
sky130_fd_sc_hd__a21oi_2  tt_025C_1v80    0 (0)    0.07471 [0.07433, 0.0751]  0.1369      0.0327 [0.0280, 0.0380]
sky130_fd_sc_hd__a21oi_2  tt_025C_0v90    0 (0)    1.976 [1.91, 2.035]        5.219       0.2029 [0.1785, 0.2429]
sky130_fd_sc_hd__a21oi_2  tt_025C_0v60    0 (0)    166.2 [158.7, 173.9]       547.3       0.3222 [0.2783, 0.3900]
sky130_fd_sc_hd__a21oi_2  tt_125C_0v60    0 (0)    6.881 [6.723, 7.049]       12.92       0.1673 [0.1505, 0.1931]
sg13g2_xor2_1             typ_1p20V_25C   0 (0)    0.1108 [0.1104, 0.1111]    0.1414      0.0306 [0.0249, 0.0357]
sg13g2_xor2_1             typ_0p70V_25C   0 (0)    0.5266 [0.5222, 0.5313]    0.6927      0.0836 [0.0716, 0.0950]
sg13g2_xor2_1             typ_0p45V_25C   0 (0)    8.364 [8.173, 8.566]       14.25       0.2288 [0.1909, 0.2637]
sg13g2_xor2_1             typ_0p45V_125C  0 (0)    2.429 [2.393, 2.468]       3.491       0.1552 [0.1311, 0.1729]
sg13g2_mux2_1             typ_1p20V_25C   0 (0)    0.129 [0.1285, 0.1294]     0.1836      0.0263 [0.0227, 0.0315]
sg13g2_mux2_1             typ_0p70V_25C   0 (0)    0.6512 [0.6445, 0.6572]    0.9714      0.0699 [0.0632, 0.0829]
sg13g2_mux2_1             typ_0p45V_25C   0 (0)    11.48 [11.18, 11.81]       21.97       0.2047 [0.1850, 0.2419]
sg13g2_mux2_1             typ_0p45V_125C  0 (0)    3.182 [3.124, 3.24]        5.309       0.1302 [0.1150, 0.1525]
========================  ==============  =======  =========================  ==========  =======================

At the lowest CI supply the mean delay at 125 C is 27 (sky130 xor2_1) to 3.4 (IHP xor2_1) times shorter than at 25 C, the temperature inversion of subthreshold operation. The full study of every cell is in ``doc/study.rst``.

Cost of the direct tables
-------------------------

``.venv/bin/python scripts/compare_cost.py`` ran commit 3e09ef7 and the tree of commit 7b3ef51 one after the other on the same 8-core machine, each from an empty cache, for one cell at its kit's nominal corner. CPU time is that of the ``asnear direct`` process and every process it waited for. Time points per deck are those of one table deck at the middle of the first grid with a 20 ns settling time. "One history" replaces the walk of every history by the commit 3e09ef7 walk of one history per arc edge and changes nothing else.

=======================  ================  =====  ======  ======  =====  =======  ======================  =====
cell                     run               cores  CPU s   wall s  decks  grid     time points per deck    steps
=======================  ================  =====  ======  ======  =====  =======  ======================  =====
sky130_fd_sc_hd__xor2_1  3e09ef7           1      130.2   129.5   284    11 x 13  6411                    10
sky130_fd_sc_hd__xor2_1  7b3ef51           1      74.3    72.0    275    12 x 11  2903                    17
sky130_fd_sc_hd__xor2_1  one history       1      55.8    53.8    300    13 x 11  1762                    10
sky130_fd_sc_hd__xor2_1  7b3ef51           2      96.9    50.1    275    12 x 11  2903                    17
sg13g2_xor2_1            3e09ef7           1      344.1   343.6   304    12 x 13  6202                    10
sg13g2_xor2_1            7b3ef51           1      242.3   240.4   282    12 x 11  3062                    17
sg13g2_xor2_1            one history       1      156.0   154.1   282    12 x 11  1838                    10
sg13g2_xor2_1            7b3ef51           2      216.2   111.7   282    12 x 11  3062                    17
=======================  ================  =====  ======  ======  =====  =======  ======================  =====

The CPU time came down to 0.57 (sky130) and 0.70 (IHP) of the old, and to 0.43 and 0.45 with one history per edge. Both miss the third that was asked for. The history walk needs 17 steps where one history needed 10, and ngspice's error control spends most time points on the edges, so fewer quiet points saved less than their count suggests. Two workers ran 1.44 (sky130) and 2.15 (IHP) times as fast as one. The machine itself is noisy: three runs of the same old sky130 build took 172, 152 and 130 CPU-s, and two ngspice processes side by side each take about 25% more CPU per deck (0.23 s alone, 0.29 s each when pinned to two cores), so a speed-up of 1.85 is out of reach on sky130 here whatever the serial part.

Two workers against one, repeated. The logic of ``scripts/parallel_speedup.sh`` ran each cell from an empty build folder, one worker and two in turn, pinned to cores 6 and 7, on the tree of commit 7508ef7 (workers start at once, so that the second loads its circuit while the logic check runs), while other runs held cores 0 to 5.

=======================  =======  ========================  ========================  ==============  ================
cell                     repeats  1 worker, wall (s)        2 workers, wall (s)       ratio of sums   per repeat
=======================  =======  ========================  ========================  ==============  ================
sky130_fd_sc_hd__xor2_1  3        112.2, 96.4, 99.0         55.8, 51.7, 57.3          1.87            2.01, 1.87, 1.73
sg13g2_xor2_1            2        256.0, 286.0              125.6, 131.2              2.11            2.04, 2.18
=======================  =======  ========================  ========================  ==============  ================

The repeats spread by as much as the gap to 1.85, so one run decides nothing here; over the repeats both kits reach it.

Looser step control. ``scripts/step_control_sweep.py`` ran both xor2_1 at their nominal corners at five points of their last tables, at commit 7508ef7. The reference has reltol 1e-5 and a tenth of the print step. Each entry is the time points of the whole walk, then the largest delay and slew difference from the reference over every arc edge, in ps.

=============  ================  ===================  ===================  ====================  ===================
kit            point             deck (reltol 2e-4)   reltol 1e-3          reltol 1e-3, trtol 7  trap
=============  ================  ===================  ===================  ====================  ===================
sky130         10 ps, 0.47 fF    3013, 0.07, 0.07     1848, 0.07, 0.23     1180, 0.32, 1.15      2348, 0.04, 0.09
sky130         10 ps, 70.1 fF    3046, 1.49, 4.74     1921, 5.93, 16.73    1215, 13.03, 92.33    2405, 2.40, 3.78
sky130         1500 ps, 70.1 fF  2908, 1.76, 5.02     1897, 5.34, 14.83    1151, 11.63, 44.54    2281, 2.25, 3.37
ihp-sg13g2     17 ps, 2.04 fF    3040, 0.03, 0.11     1940, 0.11, 0.41     1266, 0.32, 1.81      2404, 0.03, 0.14
ihp-sg13g2     17 ps, 307 fF     3284, 1.89, 8.41     2086, 6.79, 24.07    1315, 13.31, 106.34   2571, 4.02, 6.94
ihp-sg13g2     2507 ps, 307 fF   3263, 1.97, 8.79     2111, 5.79, 26.96    1246, 23.58, 75.66    2546, 1.89, 8.79
=============  ================  ===================  ===================  ====================  ===================

Loosening reltol to 1e-3 saves a third of the points and makes three to four times the error at the largest load; ngspice's default controls (reltol 1e-3, trtol 7) save three fifths and make up to 106 ps of slew error at the largest IHP load. The trapezoidal rule saves a fifth at about the same error, but the energy and leakage figures, which integrate the supply current that the trapezoidal rule is known to ring on, were not compared, so it was not taken.

Predicted centres in place of simulated ones. ``scripts/centre_prediction.py`` ran the refinement of both xor2_1 at their nominal corners from the cache, at commit 7508ef7, and set each simulated centre's miss beside the share that the tables' own bends predicted for its cell.

=======================  ========  ==========================================================
predicted share          centres   largest simulated miss, sky130 (136) / IHP (144) centres
=======================  ========  ==========================================================
below 0.05               5 / 34    0.227 / 0.066
0.05 to 0.10             26 / 12   0.412 / 0.323
0.10 to 0.20             45 / 38   0.550 / 0.347
0.20 to 0.30             29 / 41   0.487 / 0.677
0.30 to 0.50             25 / 17   0.739 / 0.644
0.50 to 1.00             6 / 2     0.515 / 0.686
=======================  ========  ==========================================================

A centre predicted at a tenth of the bound missed by up to 0.41 of it, and one predicted at a fifth by 0.55, past the target of one half. The prediction does not see the kinks where side states or histories swap, so every centre stays simulated. With these three levers closed, the cost stays at 0.57 (sky130) and 0.70 (IHP) of commit 3e09ef7, and 0.43 and 0.45 with one history per edge.

Paper bench, nominal
--------------------

Command ``asnear --cores 2 paper sky130_fd_sc_hd__xor2_1 sg13g2_xor2_1`` at commit f8b4a1a, from an empty cache. Delay runs from the cell's input pin, as shaped by its driving ``inv_1``, to its output pin loaded by ``inv_4``, at the 50% thresholds of the kit's header. The ideal source ramp is the table's fastest slew (10 ps on sky130, 16.7 ps on IHP).

========================  ==============  ===========  ==========  =========
cell                      arc             output edge  delay (ps)  slew (ps)
========================  ==============  ===========  ==========  =========
sky130_fd_sc_hd__xor2_1   A->X when !B    rise         198.25      210.29
sky130_fd_sc_hd__xor2_1   A->X when !B    fall         128.47      51.24
sky130_fd_sc_hd__xor2_1   A->X when B     rise         200.10      224.30
sky130_fd_sc_hd__xor2_1   A->X when B     fall         75.38       81.99
sky130_fd_sc_hd__xor2_1   B->X when !A    rise         201.57      224.04
sky130_fd_sc_hd__xor2_1   B->X when !A    fall         115.08      51.54
sky130_fd_sc_hd__xor2_1   B->X when A     rise         183.10      210.26
sky130_fd_sc_hd__xor2_1   B->X when A     fall         72.59       82.35
sg13g2_xor2_1             A->X when !B    rise         133.24      143.74
sg13g2_xor2_1             A->X when !B    fall         116.88      65.91
sg13g2_xor2_1             A->X when B     rise         112.19      152.58
sg13g2_xor2_1             A->X when B     fall         89.11       108.99
sg13g2_xor2_1             B->X when !A    rise         133.29      152.39
sg13g2_xor2_1             B->X when !A    fall         107.78      66.14
sg13g2_xor2_1             B->X when A     rise         103.26      143.77
sg13g2_xor2_1             B->X when A     fall         82.38       108.86
========================  ==============  ===========  ==========  =========

One of these figures, A to X rise when B is low on sky130, is compared with a hand-written batch deck of the same bench to 2% in ``tests/test_paper.py``.

Engine cost
-----------

``scripts/bench_engine.py`` at commit 2eaefe9, one xor2_1 deck of ``tran 1p 10n`` with a supply alter, median of five decks, on a machine shared with other runs.

==========  ==========  ===============  ==============  =========  =========
kit         model load  tran in ngspice  deck in engine  deck/tran  load/deck
==========  ==========  ===============  ==============  =========  =========
sky130      9.59 s      0.681 s          0.706 s         1.04       13.6
ihp-sg13g2  0.206 s     2.378 s          2.417 s         1.02       0.1
==========  ==========  ===============  ==============  =========  =========

A deck costs 2 to 4% more than its transient, which is the ``reset`` between decks, the read-back of each altered value and the classification of ngspice's messages. Loading the sky130 models costs as much as 14 decks, so a worker loads each bench circuit once and keeps it across calls.
