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

``make all-direct`` at commit 1d9bc3b: six cells of each kit at the 16 sky130 and 6 IHP shipped corners, signed off whole (``runs/2026-12-20-all-direct.md`` has the per-corner and per-cell tables and how the libraries were built). ihp-direct ended SIGNOFF PASS. sky130-direct ended SIGNOFF OPEN on three rows, fa_1 left out at three slow corners where the kit median misses with it.

==========  =======  ====================  ==============================  ======================================================
kit         corners  arcs items passed     kit median (plain), range       left out
==========  =======  ====================  ==============================  ======================================================
sky130      16       6729 of 6729          9.2% (tt_025C_1v80) to 24.3%    fa_1 at ss_100C_1v40, ss_n40C_1v28, ss_n40C_1v35
ihp-sg13g2  6        1677 of 1677          2.4% to 2.9%                    none
==========  =======  ====================  ==============================  ======================================================

The sky130 slow corners sit at 21.5 to 24.3% from the kit's tables, close to the specification's 25%, and the fast and typical ones at 9.2 to 11.2%. With fa_1 the three slow corners above come to 27.7%, 27.5% and 25.04%, while fa_1's own arcs items pass against ngspice there.

The CI sample at all five corners
---------------------------------

The locked CI sample, xor2_1 with a21oi_2 (sky130) or mux2_1 (IHP) at each kit's nominal, slow shipped and three study corners. The libraries came from ``make ci-libs`` and ``make ci-libs SET=ci-study`` between commits 7508ef7 and 511a7fa; the changes in between touch the classification of ngspice's messages, the logic deck and the cap on index points, not the tables of a corner that ran through. ``signoff run signoff/ci-sky130-study.toml`` and ``signoff/ci-ihp-study.toml`` judged them together, and ``scripts/signoff_summary.py`` tabled the reports. Both verdicts were SIGNOFF PASS. The kit ships no tables at a study corner, so no kit median exists there.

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

CI builds the two shipped corners of each kit only; the study corners do not fit its 60 minutes on 2 cores (``runs/2026-12-20-ci-taskset.md``).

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

Monte Carlo of the threshold voltages
-------------------------------------

The reference paper's process table (its table I) for both xor2_1: ``asnear --cores 6 montecarlo sky130_fd_sc_hd__xor2_1 sg13g2_xor2_1 --samples 200``, and the same with ``--corner tt_025C_0v60`` and ``--corner typ_0p45V_25C``, at commit 551b2bf, 25 C, 200 samples each. The bench drives each input through the kit's ``inv_1`` from an ideal ramp of 10 ps (sky130) or 16.7 ps (IHP) and loads the output with the kit's ``inv_4``. Every sample settled and none failed its levels. At nominal supply no sample needed a rerun; at 0.60 V 44 sky130 samples needed 46 reruns, and at 0.45 V 71 IHP samples needed one each.

=======================  =============  ============  ====  ==========  ===========  ==========  =======================
cell                     corner         arc           edge  mean        max          sigma/mean  99.865% (fit)
=======================  =============  ============  ====  ==========  ===========  ==========  =======================
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   A->X when !B  fall  128.64 ps   137.61 ps    0.028       139.60 ps (normal)
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   A->X when !B  rise  199.73 ps   235.46 ps    0.039       224.37 ps (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   A->X when B   fall  75.43 ps    80.51 ps     0.028       81.86 ps (normal)
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   A->X when B   rise  201.38 ps   228.97 ps    0.044       229.32 ps (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   B->X when !A  fall  114.90 ps   123.07 ps    0.030       125.31 ps (normal)
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   B->X when !A  rise  205.15 ps   235.31 ps    0.042       232.28 ps (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   B->X when A   fall  72.61 ps    78.63 ps     0.029       79.11 ps (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_1v80   B->X when A   rise  183.87 ps   217.67 ps    0.044       209.31 ps (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   A->X when !B  fall  360.81 ns   977.04 ns    0.422       1079.65 ns (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   A->X when !B  rise  501.27 ns   1817.29 ns   0.371       1259.88 ns (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   A->X when B   fall  143.90 ns   236.34 ns    0.161       224.18 ns (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   A->X when B   rise  469.17 ns   1542.45 ns   0.449       1481.91 ns (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   B->X when !A  fall  338.59 ns   877.48 ns    0.421       1020.48 ns (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   B->X when !A  rise  527.55 ns   1627.67 ns   0.374       1360.12 ns (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   B->X when A   fall  123.96 ns   188.84 ns    0.151       189.71 ns (lognormal)
sky130_fd_sc_hd__xor2_1  tt_025C_0v60   B->X when A   rise  428.47 ns   1741.03 ns   0.460       1375.34 ns (lognormal)
sg13g2_xor2_1            typ_1p20V_25C  A->X when !B  fall  117.66 ps   123.37 ps    0.018       124.34 ps (lognormal)
sg13g2_xor2_1            typ_1p20V_25C  A->X when !B  rise  134.42 ps   143.54 ps    0.023       143.60 ps (normal)
sg13g2_xor2_1            typ_1p20V_25C  A->X when B   fall  89.17 ps    95.97 ps     0.027       96.34 ps (normal)
sg13g2_xor2_1            typ_1p20V_25C  A->X when B   rise  113.05 ps   120.99 ps    0.023       121.24 ps (lognormal)
sg13g2_xor2_1            typ_1p20V_25C  B->X when !A  fall  108.24 ps   114.36 ps    0.021       115.11 ps (lognormal)
sg13g2_xor2_1            typ_1p20V_25C  B->X when !A  rise  135.43 ps   144.74 ps    0.021       143.92 ps (normal)
sg13g2_xor2_1            typ_1p20V_25C  B->X when A   fall  82.47 ps    89.76 ps     0.030       89.81 ps (normal)
sg13g2_xor2_1            typ_1p20V_25C  B->X when A   rise  103.53 ps   109.15 ps    0.022       110.55 ps (lognormal)
sg13g2_xor2_1            typ_0p45V_25C  A->X when !B  fall  9221.54 ps  12684.36 ps  0.129       13378.03 ps (lognormal)
sg13g2_xor2_1            typ_0p45V_25C  A->X when !B  rise  9127.91 ps  15888.56 ps  0.202       16087.52 ps (lognormal)
sg13g2_xor2_1            typ_0p45V_25C  A->X when B   fall  8815.40 ps  15921.48 ps  0.244       17515.86 ps (lognormal)
sg13g2_xor2_1            typ_0p45V_25C  A->X when B   rise  6643.44 ps  10222.41 ps  0.162       10487.01 ps (lognormal)
sg13g2_xor2_1            typ_0p45V_25C  B->X when !A  fall  8515.03 ps  11817.58 ps  0.136       12615.30 ps (lognormal)
sg13g2_xor2_1            typ_0p45V_25C  B->X when !A  rise  8922.48 ps  15902.87 ps  0.167       14397.35 ps (lognormal)
sg13g2_xor2_1            typ_0p45V_25C  B->X when A   fall  8311.25 ps  15259.22 ps  0.248       16722.26 ps (lognormal)
sg13g2_xor2_1            typ_0p45V_25C  B->X when A   rise  6297.06 ps  9059.85 ps   0.146       9620.16 ps (lognormal)
=======================  =============  ============  ====  ==========  ===========  ==========  =======================


At nominal supply the spread is 1.9 to 4.4% of the mean, and on sky130 the rising edges, which pass through the series PMOS, spread most. Near threshold it grows to 15 to 46% on sky130 at 0.60 V and 13 to 25% on IHP at 0.45 V, and the log-normal fits better everywhere there. Where the sample max lies above the fitted 99.865% point (five of the eight sky130 edges at 0.60 V, three sky130 rising edges at 1.80 V and one IHP edge at 0.45 V), the tail is heavier than the log-normal, as the second-order term of review finding R2 predicts. One sigma/mean was compared with a hand calculation from the sensitivities of two devices (``tests/test_montecarlo.py::test_sigma_over_mean_against_two_device_sensitivities``): with only X4 and X8 of sky130 xor2_1 varying at 1.80 V, 60 samples gave 0.0382 for A to X rise with B low, against 0.0318 from their plus and minus one sigma runs summed in quadrature, a ratio of 1.20 that the test holds between 0.7 and 1.4. The DC proof of the sampler gave sample sigmas of 0.94 to 1.04 of nominal/30 on the six device geometries of both xor2_1 (``make check-vth``, 1,000 devices each; the values are in ``doc/method.rst``).

The CI sample over supply and temperature
-----------------------------------------

``make ci-study`` inside ``.ci/run`` at commit 35b1c43, from an empty cache under ``taskset -c 0,1`` with ``CORES=2``: the logic check and 50 Monte Carlo samples of each CI cell at its kit's nominal corner and its three study corners. Every cell passed its logic check and every sample settled with its levels right, so every condition is summarised. Reruns count the doublings of the step that slow samples needed (samples in brackets). The mean is the average over a cell's arcs and edges of each one's sample mean, and the worst the largest sample delay of any arc.

========================  ==============  ========  =========  ==========  ==================
cell                      corner          reruns    mean (ns)  worst (ns)  largest sigma/mean
========================  ==============  ========  =========  ==========  ==================
sky130_fd_sc_hd__xor2_1   tt_025C_1v80    0 (0)     0.1485     0.2355      0.047
sky130_fd_sc_hd__xor2_1   tt_025C_0v90    37 (36)   4.138      12.79       0.311
sky130_fd_sc_hd__xor2_1   tt_025C_0v60    14 (13)   373.4      1817        0.549
sky130_fd_sc_hd__xor2_1   tt_125C_0v60    47 (46)   13.78      31.96       0.250
sky130_fd_sc_hd__a21oi_2  tt_025C_1v80    0 (0)     0.07478    0.138       0.030
sky130_fd_sc_hd__a21oi_2  tt_025C_0v90    0 (0)     1.986      5.732       0.204
sky130_fd_sc_hd__a21oi_2  tt_025C_0v60    9 (9)     166.5      556.6       0.322
sky130_fd_sc_hd__a21oi_2  tt_125C_0v60    0 (0)     6.861      13.34       0.163
sg13g2_xor2_1             typ_1p20V_25C   0 (0)     0.1108     0.1415      0.031
sg13g2_xor2_1             typ_0p70V_25C   0 (0)     0.5213     0.693       0.084
sg13g2_xor2_1             typ_0p45V_25C   19 (19)   8.272      14.01       0.229
sg13g2_xor2_1             typ_0p45V_125C  26 (26)   2.422      3.474       0.155
sg13g2_mux2_1             typ_1p20V_25C   0 (0)     0.129      0.1836      0.026
sg13g2_mux2_1             typ_0p70V_25C   0 (0)     0.6513     0.9718      0.070
sg13g2_mux2_1             typ_0p45V_25C   35 (34)   11.28      21.66       0.201
sg13g2_mux2_1             typ_0p45V_125C  0 (0)     3.162      5.28        0.129
========================  ==============  ========  =========  ==========  ==================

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
