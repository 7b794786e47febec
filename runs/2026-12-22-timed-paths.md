# Mapping and timed paths on every written direct library, 2026-12-22

Commands, under `taskset -c 2-7` on this machine (8 cores), beside CI runs on cores 0 and 1:

1. In the worktree of `runs/2026-12-22-all-direct.md`, moved to f67bbc0 (commit a29ce2a before a test fixture was added to it, with no other difference), every cell library and corner library was deleted and `make all-direct ALL_JOBS=3 CORES=2` run again, so that the tables were written with the templates that carry their index (design review W1). It ran 45 decks and took 35,667 from that worktree's cache, and both sign-offs gave the verdicts and per-corner figures of `runs/2026-12-22-all-direct.md` to every printed digit: sky130-direct SIGNOFF OPEN on the three fa_1 rows of `signoff/pending`, ihp-direct SIGNOFF PASS.
2. In the worktree of the CI sample's study corners, moved to commit 698ab2e, the libraries of the six study corners were deleted and `make -j 3 ci-libs SET=ci-study CORES=2` run again from its cache, then `signoff run signoff/ci-sky130-study.toml` and `signoff run signoff/ci-ihp-study.toml`: SIGNOFF PASS on both, with tt_125C_0v60 still judged at that commit.
3. The study-corner libraries were copied beside those of step 1, and `make all-paths CORES=6` ran there at commit 698ab2e with `CORES=4` (exit 1 on the miss below; its Monte Carlo took 570 s for sky130 and 1,453 s for IHP) and again at commit ede05e0, which leaves tt_125C_0v60 out and measures each stage's output slew: 1,737 s wall on 6 cores, exit 0. The arrivals and Monte Carlo figures of both runs agree to every printed digit.
4. At ede05e0, `asnear timed-path sky130 tt_125C_0v60` in the same worktree, for the stage slews of the corner that was left out (exit 1, the miss). The swap of `scripts/library_fault.py` ran, under the script's earlier name `scripts/swapped_edges.py`, on the inv_8 library of step 1 at every sky130 shipped corner, from the working tree of main just before commit ede05e0, whose timed-path code it used.

## The miss at sky130 tt_125C_0v60

The parity and compare block on xor2_1 and a21oi_2, path from a[6] falling to parity falling, every side input B low:

| stage | OpenSTA delay | ngspice delay | OpenSTA output slew | ngspice output slew |
|---|---|---|---|---|
| u16 | 16.45 ns | 16.08 ns | 11.03 ns | 4.68 ns |
| u33 | 16.75 ns | 14.22 ns | 6.48 ns | 3.09 ns |
| u35 | 14.03 ns | 12.56 ns | 6.42 ns | 3.05 ns |
| u39 | 14.00 ns | 12.54 ns | 6.42 ns | 3.05 ns |
| u0 | 15.11 ns | 13.83 ns | 9.70 ns | 4.61 ns |
| path | 76.34 ns | 69.24 ns | | |

OpenSTA's `report_dcalc -from u16/A -to u16/X` with B held low by case analysis gives the fall slew of 11.0325 ns from the default group's table. The xor2_1 group with `when` "!B" gives 5.17 ns there, and the one with "B" (A rising) 11.03 ns. The path from a[6] rising is 76.68 ns against 78.67 ns (-2.5%). The corner stands on `signoff/pending` as `ci-sky130-study:liberty:tt_125C_0v60/present`.

## Swapped rise and fall (design review W3)

`scripts/library_fault.py swap` exchanges every delay and slew table's rise and fall in a copy of the sky130 inv_8 library and times the inverter chain with it.

| corner | longest path | path from the other edge | verdict |
|---|---|---|---|
| tt_025C_1v80 | OpenSTA 421.7 ps, ngspice 385.1 ps, +9.5% | OpenSTA 377.8 ps, ngspice 435.8 ps, -13.3% | failed: -13.3% on the path from a fall |
| tt_100C_1v80 | OpenSTA 410.8 ps, ngspice 387.3 ps, +6.1% | OpenSTA 378.2 ps, ngspice 426.6 ps, -11.3% | failed: -11.3% on the path from a fall |
| ss_n40C_1v60 | OpenSTA 686.2 ps, ngspice 606.2 ps, +13.2% | OpenSTA 593.0 ps, ngspice 697.5 ps, -15.0% | failed: -15.0% on the path from a fall |
| ss_n40C_1v28 | OpenSTA 1993.5 ps, ngspice 1705.8 ps, +16.9% | OpenSTA 1647.4 ps, ngspice 2005.5 ps, -17.9% | failed: -17.9% on the path from a fall |
| ss_n40C_1v35 | OpenSTA 1402.7 ps, ngspice 1213.4 ps, +15.6% | OpenSTA 1174.1 ps, ngspice 1414.9 ps, -17.0% | failed: -17.0% on the path from a fall |
| ss_n40C_1v40 | OpenSTA 1155.4 ps, ngspice 1003.9 ps, +15.1% | OpenSTA 973.9 ps, ngspice 1165.5 ps, -16.4% | failed: -16.4% on the path from a fall |
| ss_n40C_1v44 | OpenSTA 1009.0 ps, ngspice 882.9 ps, +14.3% | OpenSTA 856.3 ps, ngspice 1022.2 ps, -16.2% | failed: -16.2% on the path from a fall |
| ss_n40C_1v76 | OpenSTA 539.8 ps, ngspice 475.3 ps, +13.6% | OpenSTA 470.6 ps, ngspice 547.0 ps, -14.0% | failed: -14.0% on the path from a fall |
| ss_100C_1v40 | OpenSTA 787.4 ps, ngspice 748.7 ps, +5.2% | OpenSTA 712.3 ps, ngspice 827.3 ps, -13.9% | failed: -13.9% on the path from a fall |
| ss_100C_1v60 | OpenSTA 587.0 ps, ngspice 557.6 ps, +5.3% | OpenSTA 536.0 ps, ngspice 614.9 ps, -12.8% | failed: -12.8% on the path from a fall |
| ff_n40C_1v56 | OpenSTA 501.1 ps, ngspice 440.8 ps, +13.7% | OpenSTA 434.1 ps, ngspice 509.4 ps, -14.8% | failed: -14.8% on the path from a fall |
| ff_n40C_1v65 | OpenSTA 446.6 ps, ngspice 393.9 ps, +13.4% | OpenSTA 387.3 ps, ngspice 458.5 ps, -15.5% | failed: -15.5% on the path from a fall |
| ff_n40C_1v76 | OpenSTA 402.3 ps, ngspice 352.0 ps, +14.3% | OpenSTA 348.2 ps, ngspice 412.2 ps, -15.5% | failed: -15.5% on the path from a fall |
| ff_n40C_1v95 | OpenSTA 349.3 ps, ngspice 302.8 ps, +15.3% | OpenSTA 300.4 ps, ngspice 359.9 ps, -16.5% | failed: -16.5% on the path from a fall |
| ff_100C_1v65 | OpenSTA 431.8 ps, ngspice 398.8 ps, +8.3% | OpenSTA 391.2 ps, ngspice 443.7 ps, -11.8% | failed: -11.8% on the path from a fall |
| ff_100C_1v95 | OpenSTA 359.4 ps, ngspice 325.1 ps, +10.6% | OpenSTA 321.9 ps, ngspice 368.2 ps, -12.6% | failed: -12.6% on the path from a fall |

## Pin capacitance scaled (design review R6)

`scripts/library_fault.py capacitance=F sky130 tt_025C_1v80 LIB` on the six-cell library of step 1, every input pin capacitance (and its rise and fall figures) multiplied by F, from the working tree of main on commit 16ff6e8 with the script as it was committed next:

| F | path from a[10] falling | path from a[10] rising | verdict |
|---|---|---|---|
| 0.5 | OpenSTA 725.5 ps, ngspice 900.2 ps, -19.4% | OpenSTA 673.7 ps, ngspice 803.9 ps, -16.2% | failed |
| 0.8 | OpenSTA 835.6 ps, ngspice 900.2 ps, -7.2% | OpenSTA 765.5 ps, ngspice 803.9 ps, -4.8% | passed |
| 1.25 | OpenSTA 992.4 ps, ngspice 900.2 ps, +10.2% | OpenSTA 894.7 ps, ngspice 803.9 ps, +11.3% | failed |
| 2 | OpenSTA 1244.2 ps, ngspice 900.2 ps, +38.2% | OpenSTA 1100.6 ps, ngspice 803.9 ps, +36.9% | failed |

A pin capacitance a fifth low passes the gate, as the bound allows. `signoff` compares each pin capacitance with its own runs within a factor of 1.35 only.

## Every record

Generated by `asnear paths-report` at the end of `make all-paths` at ede05e0 (49 records). "largest stage" and "largest slew" are the stage whose OpenSTA delay, or output slew, lies furthest from ngspice's; "outside tables" counts the stages whose slew or load OpenSTA extrapolates; "default groups" is OpenSTA's arrival with its default setting against ngspice's arrival of the longest path.

```
Generated by asnear paths-report from the records of ``make all-paths``.

ihp-sg13g2
----------

===============  ==============  ==============  =====  ========================  =====  ============  ============  =====  =============  ============  ==============  ==============  =======
corner           design          library         cells  path                      depth  OpenSTA (ps)  ngspice (ps)  error  largest stage  largest slew  outside tables  default groups  verdict
===============  ==============  ==============  =====  ========================  =====  ============  ============  =====  =============  ============  ==============  ==============  =======
fast_1p32V_m40C  nand_parity     sg13g2_nand2_2  47     a[1] rise to parity fall  7      270.2         252.2         +7.2%  +23.3%         +78.4%        5               +7.2%           passed
                                                        a[1] fall to parity rise  7      257.5         238.3         +8.1%  +36.7%         +113.8%       5
fast_1p32V_m40C  parity_compare  6 cells         46     a[15] fall to equal fall  5      489.5         473.1         +3.5%  +6.3%          +26.4%        4               +19.9%          passed
                                                        a[15] rise to equal fall  5      473.4         459.5         +3.0%  +7.2%          +15.1%        4
fast_1p65V_m40C  nand_parity     sg13g2_nand2_2  47     a[1] rise to parity fall  7      189.4         173.8         +9.0%  +24.5%         +88.3%        5               +9.0%           passed
                                                        a[1] fall to parity rise  7      183.2         166.7         +9.9%  +39.8%         +122.1%       5
fast_1p65V_m40C  parity_compare  6 cells         46     a[15] fall to equal fall  5      346.3         330.2         +4.9%  +7.4%          +39.5%        4               +21.6%          passed
                                                        a[15] rise to equal fall  5      331.3         317.5         +4.4%  +6.9%          +12.2%        4
slow_1p08V_125C  nand_parity     sg13g2_nand2_2  47     a[1] rise to parity fall  7      563.5         545.4         +3.3%  +12.5%         +32.3%        0               +3.3%           passed
                                                        a[1] fall to parity rise  7      528.6         511.6         +3.3%  +16.5%         +57.2%        0
slow_1p08V_125C  parity_compare  6 cells         46     a[15] fall to equal fall  5      1134.1        1101.0        +3.0%  +7.3%          +25.2%        0               +19.1%          passed
                                                        a[15] rise to equal fall  5      1091.3        1061.9        +2.8%  +8.5%          +25.2%        0
slow_1p35V_125C  nand_parity     sg13g2_nand2_2  47     a[1] rise to parity fall  7      374.1         353.6         +5.8%  +16.9%         +50.3%        1               +5.8%           passed
                                                        a[1] fall to parity rise  7      360.0         338.1         +6.5%  +26.6%         +84.2%        1
slow_1p35V_125C  parity_compare  6 cells         46     a[15] fall to equal fall  5      736.3         713.2         +3.2%  +6.7%          +19.0%        0               +19.8%          passed
                                                        a[15] rise to equal fall  5      705.9         684.9         +3.1%  +7.9%          +17.2%        0
typ_0p45V_125C   parity_compare  2 cells         48     a[15] rise to equal fall  5      18617.6       18465.8       +0.8%  -5.6%          +42.4%        0               +13.1%          passed
                                                        a[15] fall to equal fall  5      17575.7       17463.3       +0.6%  -6.5%          +42.4%        0
typ_0p45V_25C    parity_compare  2 cells         48     a[11] rise to equal rise  5      67710.1       65702.7       +3.1%  +9.4%          +57.3%        3               +12.9%          passed
                                                        a[11] fall to equal rise  5      65598.5       60993.6       +7.5%  +16.8%         +172.3%       3
typ_0p70V_25C    parity_compare  2 cells         48     a[15] fall to equal rise  5      3838.6        3694.1        +3.9%  +12.7%         +113.1%       0               +16.6%          passed
                                                        a[15] rise to equal rise  5      3769.5        3721.5        +1.3%  +8.9%          +40.0%        0
typ_1p20V_25C    nand_parity     sg13g2_nand2_2  47     a[1] rise to parity fall  7      378.5         360.8         +4.9%  +18.8%         +61.8%        1               +4.9%           passed
                                                        a[1] fall to parity rise  7      362.3         343.4         +5.5%  +28.1%         +92.9%        1
typ_1p20V_25C    parity_compare  6 cells         46     a[15] fall to equal fall  5      733.9         713.1         +2.9%  +6.3%          +21.4%        0               +18.7%          passed
                                                        a[15] rise to equal fall  5      704.8         686.8         +2.6%  +6.8%          +21.4%        0
typ_1p50V_25C    nand_parity     sg13g2_nand2_2  47     a[1] rise to parity fall  7      257.4         239.7         +7.4%  +20.8%         +69.8%        5               +7.4%           passed
                                                        a[1] fall to parity rise  7      252.0         233.0         +8.2%  +34.2%         +108.5%       5
typ_1p50V_25C    parity_compare  6 cells         46     a[15] fall to equal fall  5      496.1         478.8         +3.6%  +5.9%          +30.1%        1               +19.5%          passed
                                                        a[15] rise to equal fall  5      474.2         459.2         +3.3%  +7.4%          +14.2%        1
===============  ==============  ==============  =====  ========================  =====  ============  ============  =====  =============  ============  ==============  ==============  =======

Monte Carlo of the gated path, every transistor of the mapped netlist drawn, reported and not gated:

=============  ==========  =======  ====================  ==========================  =======================  ==========================  =========
corner         path        samples  ngspice nominal (ps)  mean (ps)                   sigma/mean               99.865% (ps)                from
=============  ==========  =======  ====================  ==========================  =======================  ==========================  =========
typ_0p45V_25C  a[11] fall  200      60993.6               63716.9 [62998.9, 64484.6]  0.0839 [0.0761, 0.0909]  81568.0 [79421.1, 83494.5]  lognormal
=============  ==========  =======  ====================  ==========================  =======================  ==========================  =========

Largest error: +9.9% (nand_parity at fast_1p65V_m40C, path from a[1] fall), bound 10%.

sky130
------

============  ==============  ======================  =====  ========================  =====  ============  ============  =====  =============  ============  ==============  ==============  =======
corner        design          library                 cells  path                      depth  OpenSTA (ps)  ngspice (ps)  error  largest stage  largest slew  outside tables  default groups  verdict
============  ==============  ======================  =====  ========================  =====  ============  ============  =====  =============  ============  ==============  ==============  =======
ff_100C_1v65  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      430.6         443.7         -2.9%  -6.1%          -17.3%        0               -2.9%           passed
                                                             a rise to y fall          5      390.7         398.8         -2.0%  +8.8%          -18.7%        0
ff_100C_1v65  parity_compare  6 cells                 46     a[10] fall to equal rise  5      866.1         860.7         +0.6%  +1.2%          +10.7%        0               +2.0%           passed
                                                             a[10] rise to equal rise  5      803.3         785.7         +2.2%  +7.7%          +94.7%        0
ff_100C_1v95  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      359.9         368.2         -2.3%  -7.5%          -17.5%        0               -2.3%           passed
                                                             a rise to y fall          5      322.1         325.1         -0.9%  +9.8%          -18.7%        0
ff_100C_1v95  parity_compare  6 cells                 46     a[10] fall to equal rise  5      665.9         664.9         +0.2%  +0.6%          +10.5%        0               +1.3%           passed
                                                             a[10] rise to equal rise  5      615.3         609.8         +0.9%  +3.4%          +84.7%        0
ff_n40C_1v56  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      499.4         509.4         -2.0%  -9.4%          -10.1%        0               -2.0%           passed
                                                             a rise to y fall          5      433.1         440.8         -1.7%  -11.1%         -9.2%         0
ff_n40C_1v56  parity_compare  6 cells                 46     a[10] fall to equal rise  5      1164.2        1145.6        +1.6%  +3.0%          +3.8%         0               +10.8%          passed
                                                             a[10] rise to equal rise  5      1047.4        1004.9        +4.2%  +13.9%         +117.7%       0
ff_n40C_1v65  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      446.9         458.5         -2.5%  -5.8%          -9.9%         0               -2.5%           passed
                                                             a rise to y fall          5      387.5         393.9         -1.6%  +9.6%          -9.3%         0
ff_n40C_1v65  parity_compare  6 cells                 46     a[10] fall to equal rise  5      997.2         985.9         +1.1%  +2.5%          +4.8%         0               +10.6%          passed
                                                             a[10] rise to equal rise  5      896.6         867.7         +3.3%  +10.7%         +111.9%       0
ff_n40C_1v76  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      402.9         412.2         -2.3%  -5.4%          -9.5%         0               -2.3%           passed
                                                             a rise to y fall          5      348.5         352.0         -1.0%  +10.8%         -9.7%         0
ff_n40C_1v76  parity_compare  6 cells                 46     a[10] fall to equal rise  5      853.7         848.8         +0.6%  +1.6%          +5.3%         0               +10.2%          passed
                                                             a[10] rise to equal rise  5      765.6         749.2         +2.2%  +7.2%          +107.3%       0
ff_n40C_1v95  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      350.3         359.9         -2.7%  -8.4%          -11.1%        0               -2.7%           passed
                                                             a rise to y fall          5      300.8         302.8         -0.7%  +12.5%         -12.3%        0
ff_n40C_1v95  parity_compare  6 cells                 46     a[10] fall to equal rise  5      694.8         695.9         -0.2%  -1.5%          +6.2%         0               +10.0%          passed
                                                             a[10] rise to equal rise  5      619.7         616.4         +0.5%  +2.4%          +100.8%       0
ss_100C_1v40  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      785.7         827.3         -5.0%  -9.7%          -13.0%        0               -5.0%           passed
                                                             a rise to y fall          5      711.3         748.7         -5.0%  +11.1%         +14.8%        0
ss_100C_1v40  parity_compare  5 cells                 46     a[10] fall to equal rise  5      1956.5        1928.1        +1.5%  +2.6%          +6.9%         0               +2.5%           passed
                                                             a[10] rise to equal rise  5      1807.8        1722.2        +5.0%  +17.6%         +128.5%       0
ss_100C_1v60  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      587.3         614.9         -4.5%  -9.0%          -14.3%        0               -4.5%           passed
                                                             a rise to y fall          5      536.2         557.6         -3.8%  +10.1%         -15.4%        0
ss_100C_1v60  parity_compare  6 cells                 46     a[10] fall to equal rise  5      1352.8        1342.6        +0.8%  +1.8%          +8.1%         0               +1.9%           passed
                                                             a[10] rise to equal rise  5      1250.0        1207.5        +3.5%  +12.9%         +120.2%       0
ss_n40C_1v28  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      1993.1        2005.5        -0.6%  -18.7%         -8.2%         0               -0.6%           passed
                                                             a rise to y fall          5      1647.1        1705.8        -3.4%  -19.2%         +34.9%        0
ss_n40C_1v28  parity_compare  5 cells                 46     a[10] fall to equal rise  5      6222.8        6025.2        +3.3%  +5.6%          +3.4%         0               +14.9%          passed
                                                             a[10] rise to equal rise  5      5546.8        5134.9        +8.0%  +28.6%         +158.3%       0
ss_n40C_1v35  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      1399.2        1414.9        -1.1%  -17.0%         -8.1%         0               -1.1%           passed
                                                             a rise to y fall          5      1171.7        1213.4        -3.4%  -17.6%         +32.4%        0
ss_n40C_1v35  parity_compare  5 cells                 46     a[10] fall to equal rise  5      4154.4        4028.8        +3.1%  +5.4%          +4.1%         0               +13.6%          passed
                                                             a[10] rise to equal rise  5      3714.5        3459.2        +7.4%  +26.3%         +155.1%       0
ss_n40C_1v40  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      1153.8        1165.4        -1.0%  -15.4%         -8.0%         0               -1.0%           passed
                                                             a rise to y fall          5      972.8         1003.9        -3.1%  -16.7%         +30.5%        0
ss_n40C_1v40  parity_compare  6 cells                 46     a[10] fall to equal rise  5      3310.9        3203.4        +3.4%  +5.0%          +4.0%         0               +13.3%          passed
                                                             a[10] rise to equal rise  5      2966.5        2762.9        +7.4%  +25.0%         +151.5%       0
ss_n40C_1v44  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      1012.0        1022.2        -1.0%  -14.5%         -8.1%         0               -1.0%           passed
                                                             a rise to y fall          5      858.3         882.9         -2.8%  -15.5%         +27.3%        0
ss_n40C_1v44  parity_compare  6 cells                 46     a[10] fall to equal rise  5      2810.9        2737.1        +2.7%  +4.1%          +3.1%         0               +12.2%          passed
                                                             a[10] rise to equal rise  5      2521.6        2368.2        +6.5%  +22.9%         +146.8%       0
ss_n40C_1v60  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      690.2         697.5         -1.0%  -11.2%         -8.1%         0               -1.0%           passed
                                                             a rise to y fall          5      595.4         606.2         -1.8%  -12.1%         +19.4%        0
ss_n40C_1v60  parity_compare  6 cells                 46     a[10] fall to equal rise  5      1745.7        1709.7        +2.1%  +3.0%          +1.8%         0               +10.4%          passed
                                                             a[10] rise to equal rise  5      1570.0        1492.9        +5.2%  +18.0%         +135.6%       0
ss_n40C_1v76  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      540.6         547.0         -1.2%  -6.2%          -8.9%         0               -1.2%           passed
                                                             a rise to y fall          5      471.0         475.3         -0.9%  +9.3%          +12.0%        0
ss_n40C_1v76  parity_compare  6 cells                 46     a[10] fall to equal rise  5      1267.1        1250.2        +1.4%  +2.3%          +1.1%         0               +9.2%           passed
                                                             a[10] rise to equal rise  5      1139.8        1098.1        +3.8%  +13.5%         +126.0%       0
tt_025C_0v60  parity_compare  2 cells                 47     a[1] fall to parity rise  5      2548342.0     2584830.8     -1.4%  +6.9%          +3.3%         0               +5.6%           passed
                                                             a[1] rise to parity rise  5      2487674.6     2518801.9     -1.2%  +7.7%          +5.0%         0
tt_025C_0v90  parity_compare  2 cells                 47     a[1] fall to parity rise  5      29615.7       30456.2       -2.8%  -6.7%          -6.4%         0               +11.9%          passed
                                                             a[1] rise to parity rise  5      28571.4       29362.9       -2.7%  -6.0%          -2.6%         0
tt_025C_1v80  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      421.2         435.8         -3.3%  -7.8%          -12.9%        0               -3.3%           passed
                                                             a rise to y fall          5      377.6         385.1         -1.9%  +10.7%         -13.7%        0
tt_025C_1v80  parity_compare  6 cells                 46     a[10] fall to equal rise  5      906.3         900.2         +0.7%  +1.6%          +6.6%         0               +5.3%           passed
                                                             a[10] rise to equal rise  5      824.0         803.9         +2.5%  +8.7%          +114.9%       0
tt_100C_1v80  inv_chain       sky130_fd_sc_hd__inv_8  20     a fall to y rise          5      411.6         426.6         -3.5%  -8.6%          -18.4%        0               -3.5%           passed
                                                             a rise to y fall          5      378.5         387.3         -2.3%  +10.1%         -19.9%        0
tt_100C_1v80  parity_compare  6 cells                 46     a[10] fall to equal rise  5      855.7         846.4         +1.1%  +1.9%          +9.8%         0               +2.8%           passed
                                                             a[10] rise to equal rise  5      789.7         768.3         +2.8%  +8.9%          +112.0%       0
============  ==============  ======================  =====  ========================  =====  ============  ============  =====  =============  ============  ==============  ==============  =======

Monte Carlo of the gated path, every transistor of the mapped netlist drawn, reported and not gated:

============  =========  =======  ====================  ================================  =======================  ================================  =========
corner        path       samples  ngspice nominal (ps)  mean (ps)                         sigma/mean               99.865% (ps)                      from
============  =========  =======  ====================  ================================  =======================  ================================  =========
tt_025C_0v60  a[1] fall  200      2584830.8             3117880.6 [3020551.8, 3206931.4]  0.2148 [0.1895, 0.2396]  5698093.7 [5257368.8, 6107848.4]  lognormal
============  =========  =======  ====================  ================================  =======================  ================================  =========

Largest error: +8.0% (parity_compare at ss_n40C_1v28, path from a[10] rise), bound 10%.
```
