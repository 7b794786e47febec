# CI run on two cores, 2026-12-20

Command `HOME= CORES=2 taskset -c 0,1 .ci/run` on a clean clone of commit 0cc283a, with an empty asnear cache. Other runs used the machine's remaining cores at the same time.

| step | decks | wall time |
|---|---|---|
| install (venv and pip) | none | 42 s |
| unit tests (`make test`) | small benches only | 104 s |
| logic, sky130_fd_sc_hd__xor2_1 at tt_025C_1v80 | 1 | 14.5 s |
| direct tables, sky130_fd_sc_hd__xor2_1 at tt_025C_1v80 | 284 | 158.5 s |
| logic, sg13g2_xor2_1 at typ_1p20V_25C | 1 | 2.5 s |
| direct tables, sg13g2_xor2_1 at typ_1p20V_25C | 304 | 343.5 s |
| `signoff run signoff/ci-sky130.toml` | its own | 8 s |
| `signoff run signoff/ci-ihp.toml` | its own | 5 s |
| whole run | | 11 min 27 s |

| configuration | verdict |
|---|---|
| ci-sky130 | SIGNOFF OPEN: 3 passed; open: liberty (a21oi_2 and four corners not built); lock not applicable in a clone without the lock folder beside it |
| ci-ihp | SIGNOFF OPEN: 3 passed; open: liberty (mux2_1 and four corners not built); lock as above |

Exit status 0.
