# CI run on two cores, 2026-12-20

Command `HOME= CORES=2 taskset -c 0,1 .ci/run` on a clean clone of commit f8b4a1a, with an empty asnear cache. Other runs used the machine's remaining cores at the same time.

| step | decks | wall time |
|---|---|---|
| install (venv and pip) | none | 86 s |
| unit tests (`make test`) | small benches only | 141 s |
| logic, sky130_fd_sc_hd__xor2_1 at tt_025C_1v80 | 1 | 12.1 s |
| direct tables, sky130_fd_sc_hd__xor2_1 at tt_025C_1v80 | 284 | 144.5 s |
| logic, sg13g2_xor2_1 at typ_1p20V_25C | 1 | 3.4 s |
| direct tables, sg13g2_xor2_1 at typ_1p20V_25C | 304 | 299.9 s |
| `signoff run signoff/ci-sky130.toml` | its own | 6 s |
| `signoff run signoff/ci-ihp.toml` | its own | 7 s |
| whole run | | 11 min 50 s |

| configuration | verdict |
|---|---|
| ci-sky130 | SIGNOFF OPEN: 3 passed; open: liberty (a21oi_2 and four corners not built) |
| ci-ihp | SIGNOFF OPEN: 3 passed; open: liberty (mux2_1 and four corners not built) |

The lock check was not applicable in the clone, which has no lock folder beside it. Exit status 0. An earlier run of commit 0cc283a took 11 min 27 s with the same verdicts.
