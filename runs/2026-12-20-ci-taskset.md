# CI run on two cores, 2026-12-20

Command `HOME= CORES=2 CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit 7b3ef51, with a copy of shared/ beside it and an empty asnear cache. Other runs used the machine's remaining cores at the same time.

| step | decks | wall time |
|---|---|---|
| install (venv and pip) | none | 39 s |
| unit tests (`make test`, 247 tests) | small benches only | 89 s |
| logic, sky130_fd_sc_hd__xor2_1 at tt_025C_1v80 | 1 | 2.3 s |
| direct tables, sky130_fd_sc_hd__xor2_1 at tt_025C_1v80 | 274 | 57.3 s |
| logic, sg13g2_xor2_1 at typ_1p20V_25C | 1 | 2.5 s |
| direct tables, sg13g2_xor2_1 at typ_1p20V_25C | 281 | 130.6 s |
| `signoff run signoff/ci-sky130.toml` | its own | 5 s |
| `signoff run signoff/ci-ihp.toml` | its own | 4 s |
| whole run | | about 5 min 40 s |

| configuration | verdict |
|---|---|
| ci-sky130 | SIGNOFF OPEN: 4 passed (lock, logic, reference, arcs 55 of 55); open: liberty (a21oi_2 and four corners not built) |
| ci-ihp | SIGNOFF OPEN: 4 passed (lock, logic, reference, arcs 54 of 54); open: liberty (mux2_1 and four corners not built) |

Exit status 0. The run of commit f8b4a1a, before the direct tables took every history and the cheaper decks, took 11 min 50 s with the same verdicts (its direct tables 144.5 s and 299.9 s).

## The same at commit a86fc3d, with the Monte Carlo and the DC proof

Same command and set-up, on a clean clone of commit a86fc3d.

| step | decks | wall time |
|---|---|---|
| install | none | 39 s |
| unit tests (`make test`, 392 passed, 1 listed miss) | small benches only | 169 s |
| direct tables of both xor2_1 at nominal | 274 and 281, with logic | 197 s |
| DC proof of the Vth sampler (`make check-vth`, 6 geometries x 1,000 devices) | 6 circuits | 45 s |
| Monte Carlo, 50 samples of each xor2_1 at nominal | 53 and 56 | 87 s |
| `signoff run signoff/ci-sky130.toml`, with the planted fault of three times the sigma | its own | 103 s |
| `signoff run signoff/ci-ihp.toml`, the same | its own | 102 s |
| whole run | | about 12 min 20 s |

Both configurations ended SIGNOFF OPEN with 5 checks passed (lock, logic, reference, arcs, faults: the planted fault was caught) and only the cells and corners of `signoff/pending` open. Exit status 0. The test of sigma/mean against two device sensitivities came in the next commit and adds about 45 s to the unit tests.

## Projected budget of the full locked CI sample

The locked CI sample is two cells at five corners per kit (20 cells and corners), with Monte Carlo of 50 samples at the nominal and the three study conditions of each kit. CPU seconds per deck were measured on this tree (one deck of each bench per cell, at the nominal supply and at the kit's lowest CI supply, 25 C, in one worker; `table` at 100 to 150 ps and 10 to 20 fF nominal, 20 ns and 2 fF low). Decks per cell and corner are taken as 280, the count of both xor2_1 at their nominal corners; a21oi_2 and mux2_1 have more arcs and may need more.

| cell | steps per deck | table deck CPU s (nominal, low) | paper deck CPU s (nominal, low) | direct tables, 5 corners x 280 decks | Monte Carlo, 4 conditions x 50 |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__xor2_1 | 17 | 0.25, 0.20 | 0.94, 0.73 | 315 s | 170 s |
| sky130_fd_sc_hd__a21oi_2 | 49 | 0.75, 0.47 | 2.50, 1.70 | 855 s | 420 s |
| sg13g2_xor2_1 | 17 | 0.67, 0.47 | 1.44, 1.80 | 800 s | 325 s |
| sg13g2_mux2_1 | 55 | 2.38, 2.08 | 5.75, 5.30 | 3120 s | 1105 s |
| total | | | | 5090 s | 2020 s |

With install (1 min) and unit tests (2 to 3 min) and sign-off of both configurations (an estimate of 3 min for ten cells and corners each, against 13 s for one now), CI would need about 7,110 CPU-s of ngspice, or 59 minutes on 2 cores at a perfect speed-up and about 80 minutes at the 1.6 that this machine gives two ngspice processes, with the fixed steps. It does not fit 60 minutes. The study corners are therefore to take the surrogate's tables, which need no direct grid, once Release 2 exists. Until then the CI sample can grow by the shipped corners (2,270 CPU-s of direct tables) and the Monte Carlo (2,020 CPU-s), about 52 minutes in all at a speed-up of 1.6.

## The same at commit a4a3fd1, with the CI sample's new cells and slow corners

Same command and set-up, on a clean clone of commit a4a3fd1, while `make all-direct` work held cores 2 to 7. The CI sample now builds xor2_1 with a21oi_2 (sky130) and mux2_1 (IHP) at each kit's nominal and slow shipped corner, and the Monte Carlo covers all four cells at nominal.

| step | decks | wall time |
|---|---|---|
| install | none | 38 s |
| unit tests (`make test`, 406 passed, 1 listed miss) | small benches only | 219 s |
| direct tables, sky130 xor2_1 at tt_025C_1v80 and ss_n40C_1v60 | 274 and 196 | 47 s and 31 s |
| direct tables, sky130 a21oi_2 at the same | 353 and 178 | 120 s and 81 s |
| direct tables, sg13g2_xor2_1 at typ_1p20V_25C and slow_1p08V_125C | 281 and 224 | 130 s and 115 s |
| direct tables, sg13g2_mux2_1 at the same | 155 and 117 | 247 s and 208 s |
| whole direct step, logic checks and merges included | | 1041 s |
| DC proof of the Vth sampler | 6 circuits | 42 s |
| Monte Carlo, 50 samples of each of the four cells at nominal | 53, 52, 56 and 53 | 331 s |
| `signoff run signoff/ci-sky130.toml`, with the planted fault of three times the sigma | its own | 112 s |
| `signoff run signoff/ci-ihp.toml`, the same | its own | 106 s |
| whole run | | 31 min 30 s |

Both configurations ended SIGNOFF OPEN with 5 checks passed (lock, logic, reference, arcs 221 of 221 and 267 of 267, faults) and only the three study corners of each open, as `signoff/pending` lists them. Exit status 0.

The study corners of the sample, built outside CI by `make ci-libs SET=ci-study` on two cores while other runs held the other six (runs/2026-12-20-all-direct.md), took 770 s of direct tables on sky130 (xor2_1 72, 77 and 46 s at tt_025C_0v90, tt_025C_0v60 and tt_125C_0v60; a21oi_2 183, 188 and 204 s) and at least 1,048 s on IHP (mux2_1 301, 306 and 263 s; xor2_1 178 s at typ_0p45V_125C, while its other two study corners came from the cache of an earlier run and were not timed). With them CI would take at least 62 minutes before their sign-off, past the 60, so they stay out of CI until the surrogate of Release 2 writes those corners.

## The same at commits 1d9bc3b and 8b24ec4

Same command and set-up on clean clones; 1d9bc3b under `taskset -c 6,7` and 8b24ec4 under `taskset -c 0,1`, while fa_1 rebuilds or the other CI run held other cores.

| step | 1d9bc3b | 8b24ec4 |
|---|---|---|
| install | 42 s | 33 s |
| unit tests (411 passed, 1 listed miss) | 204 s | 214 s |
| CI sample, direct Liberty | 1108 s | 969 s |
| DC proof of the Vth sampler | 35 s | 41 s |
| Monte Carlo of the four cells at nominal | 285 s | 341 s |
| `signoff run signoff/ci-sky130.toml` | 87 s | 103 s |
| `signoff run signoff/ci-ihp.toml` | 94 s | 87 s |
| whole run | 31 min | 29 min 50 s |

Both runs: exit status 0; both configurations SIGNOFF OPEN with 5 checks passed (lock, logic, reference, arcs 221 of 221 and 267 of 267, faults), open only on the study corners that `signoff/pending` lists.

## The same at commits 35b1c43 and ad19728, with the study conditions of the CI sample

Same command and set-up on clean clones under `taskset -c 0,1`, while `make all-study` held cores 2 to 7. The Monte Carlo step is now `make ci-study`: the logic check and 50 samples of each of the four cells at its kit's nominal corner and its three study corners (16 records), then `asnear study-report`, which fails when a condition without statistics has no row on `signoff/pending`. Commit ad19728 runs two cells or records at once (`make -j 2 ci-libs`, and two records at once inside `ci-study`).

| step | 35b1c43 | ad19728 |
|---|---|---|
| install | 37 s | 37 s |
| unit tests (447 and 448 passed, 1 listed miss) | 219 s | 219 s |
| CI sample, direct Liberty | 1022 s | 866 s |
| DC proof of the Vth sampler | 37 s | 38 s |
| `make ci-study`, 16 records of 50 samples | 1572 s | 1503 s |
| `signoff run signoff/ci-sky130.toml` | 104 s | 107 s |
| `signoff run signoff/ci-ihp.toml` | 90 s | 101 s |
| whole run | 51 min 21 s | 47 min 51 s |

Both runs: exit status 0; both configurations SIGNOFF OPEN with 5 checks passed (lock, logic, reference, arcs, faults), open only on the study corners that `signoff/pending` lists, with arcs 221 of 221 and 267 of 267 items. Every one of the 16 study records was summarised, all 50 samples settled with their levels right. In the ad19728 run the four mux2_1 records came last and took 340 to 501 s each beside one another, so later commits start the dearest cell first.
