# CI runs on two cores, 2026-12-21

Command `HOME= CORES=2 CI=true taskset -c 0,1 bash .ci/run` on clean clones, with a copy of shared/ beside each and an empty asnear cache. Other runs used cores 2 to 7 at the same time (Monte Carlo and probe runs for the documents, and at eef3633 a `make ci-study CORES=3` on a clone of its own).

These commits add the sampler's gain, the dwell rule before timed edges, the slew at the paper bench's input pin, `make run` as a CI step and the DC proof at 125 C. The steps are those of runs/2026-12-20-ci-taskset.md, with `make run` added after `make ci-study`.

| step | 2548bfe | eef3633 |
|---|---|---|
| install (venv and pip) | 31 s | 36 s |
| unit tests (`make test`) | 299 s | 309 s |
| CI sample, direct Liberty (`make -j 2 ci-libs`) | 965 s | 1099 s |
| DC proof of the Vth sampler (`make check-vth`) | 32 s (6 rows at 25 C) | 59 s (12 rows, 25 C and 125 C) |
| logic check and Monte Carlo, 50 samples, 16 records (`make ci-study`) | 1286 s | 1191 s |
| README's main command (`make run`, from the same cache) | 9 s | 8 s |
| `signoff run signoff/ci-sky130.toml`, with the planted fault of three times the sigma | 84 s | 129 s |
| `signoff run signoff/ci-ihp.toml`, the same | 81 s | 120 s |
| whole run | 2788 s (46 min 28 s), exit 0 | 2952 s (49 min 12 s), exit 0 |

The dwell rule doubled the table's settle time at four of the eight cells and corners, at nominal supply too. Its moves per comparison, as shares of the arc bound, were the same at both commits but for the two xor2_1 nominal corners, where the five probes that eef3633 adds gave the largest move. The decks are those of eef3633.

| cell | corner | moves per comparison (eef3633) | settle time | decks |
|---|---|---|---|---|
| sky130_fd_sc_hd__xor2_1 | tt_025C_1v80 | 0.061 | 32.1 ns | 283 |
| sky130_fd_sc_hd__xor2_1 | ss_n40C_1v60 | 0.127, 0.162, 0.107, 0.135, 0.074 | 567 ns | 241 |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 0.056 | 32.5 ns | 362 |
| sky130_fd_sc_hd__a21oi_2 | ss_n40C_1v60 | 0.163, 0.137, 0.132, 0.108, 0.083 | 566 ns | 223 |
| sg13g2_xor2_1 | typ_1p20V_25C | 0.090 | 51.5 ns | 290 |
| sg13g2_xor2_1 | slow_1p08V_125C | 0.093 | 52.6 ns | 233 |
| sg13g2_mux2_1 | typ_1p20V_25C | 0.144, 0.134, 0.134, 0.124, 0.098 | 782 ns | 200 |
| sg13g2_mux2_1 | slow_1p08V_125C | 0.162, 0.132, 0.114, 0.071 | 408 ns | 153 |

At typ_1p20V_25C the largest move of IHP mux2_1 is the output slew at the slowest input slew and smallest load, A1 to X when !A0&S falling: 107.86, 108.68, 109.40 and 110.15 ps at settle times of 48.9 ns and three doublings of it (``scripts/dwell_probe.py table sg13g2_mux2_1 typ_1p20V_25C --settle 4.89e-8``, on the tree that follows eef3633). Each doubling adds about 0.7 ps, so a node of the cell creeps at 1.2 V as well, more slowly than at 0.45 V, and the rule takes 16 times the settle time that the probe gave. At eef3633 the direct step took 134 s more than at 2548bfe while the other clone's Monte Carlo held cores 2 to 7. The faults check of each configuration took 119 and 111 s there against 74 and 72 s, because the planted fault now runs the DC proof at both temperatures.

The Monte Carlo step took 1286 and 1191 s, against 1503 to 1664 s at 35b1c43 and 2b132c7, because the dwell rule's longer steps at low supply leave slow samples room to settle. The 16 records of eef3633 needed 43 reruns, against 187 at 35b1c43 (doc/results.rst).

Both configurations ended SIGNOFF OPEN at both commits, with lock, logic, reference, arcs (221 of 221 on sky130 and 267 of 267 on IHP) and faults passing, and open only on the three study corners of each that `signoff/pending` lists.

## Beside the full study, at 8a3d9b6

The same command at 8a3d9b6, whose code and CI steps are those of b966853 (it adds the surrogate probe, its tests and documents). `make all-study STUDY_JOBS=3 CORES=2` held cores 2 to 7 the whole time, three study records at once on two workers each.

| step | 8a3d9b6 |
|---|---|
| install (venv and pip) | 41 s |
| unit tests (`make test`) | 310 s |
| CI sample, direct Liberty (`make -j 2 ci-libs`) | 1080 s |
| DC proof of the Vth sampler (`make check-vth`) | 54 s |
| logic check and Monte Carlo, 50 samples, 16 records (`make ci-study`) | 1497 s |
| README's main command (`make run`, from the same cache) | 9 s |
| `signoff run signoff/ci-sky130.toml`, with the planted fault of three times the sigma | 125 s |
| `signoff run signoff/ci-ihp.toml`, the same | 124 s |
| whole run | 3240 s (54 min 0 s), exit 0 |

The Monte Carlo step took 306 s more than at eef3633 with the same decks. Six busy cores beside CI's two slow each ngspice run, so the whole run took 4 min 48 s more than at eef3633 and left 6 minutes of the 60. Both configurations ended SIGNOFF OPEN, with lock, logic, reference, arcs (221 of 221 on sky130 and 267 of 267 on IHP) and faults passing, and open only on the three study corners of each.

## At fb3ca9e, after the full study

The same command on a clean clone of fb3ca9e, which adds to 6be5a59 the allow-list entry for a singular matrix at a series-stack net (design review E8) and the study's records, tables and documents. It started at 17:35 UTC, when the study had just finished. For part of the run, scratch analyses of the surrogate probe's grid files ran on one or two of cores 2 to 7, and 211 `inv_1` decks ran on cores 4 and 5; no other ngspice run shared the machine.

| step | fb3ca9e |
|---|---|
| install (venv and pip) | 34 s |
| unit tests (`make test`) | 310 s |
| CI sample, direct Liberty (`make -j 2 ci-libs`) | 872 s |
| DC proof of the Vth sampler (`make check-vth`) | 60 s |
| logic check and Monte Carlo, 50 samples, 16 records (`make ci-study`) | 1217 s |
| README's main command (`make run`, from the same cache) | 9 s |
| `signoff run signoff/ci-sky130.toml`, with the planted fault of three times the sigma | 121 s |
| `signoff run signoff/ci-ihp.toml`, the same | 96 s |
| whole run | 2720 s (45 min 20 s), exit 0 |

Both configurations ended SIGNOFF OPEN, with lock, logic, reference, arcs (221 of 221 on sky130 and 267 of 267 on IHP) and faults passing, and open only on the three study corners of each that `signoff/pending` lists.
