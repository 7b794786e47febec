# Supply and temperature study, 2026-12-21

Command: `make all-study STUDY_JOBS=3 CORES=2` under `taskset -c 2-7` on this machine (8 cores), in a worktree at commit b966853, from an empty cache. Each target is `asnear --cores 2 study CELL --corner CORNER --samples 200`. Cheap cells come first in the Makefile, so the run fills whole cells before it reaches fa_1. For part of the time a second `make -k` of the fa_1 targets, from its last condition back, ran on cores 0 and 1; it was stopped each time cores 0 and 1 were needed for CI and the surrogate probe, and it finished no record. The records of 2026-12-20 (commit 4c977cf) were not reused, because every deck of the study has changed since (the sampler's gain, the dwell rule and the pin slew of the paper bench).

`asnear study-report --samples 200 --command "make all-study" --tables doc/study_tables.rst --pending signoff/pending`, the report step of `make all-study` without its `--every-condition`, run in the worktree with the main checkout's `doc/study_tables.rst` and `signoff/pending` as paths, then wrote the tables from the records there at 12:50 UTC, 3 hours 28 minutes after the start, and `scripts/study_summary.py 200` the table below from the records and make's log. The run went on after that; `make all-study` resumes from the records and the cache.

## Records

Decks count the ngspice runs of each record (logic check, the nominal walk and its dwell doublings, the Vth gains and the samples with their reruns). Wall time is the sum over the cell's records, each on 2 workers, with two other records running beside it.

| cell | conditions | summarised | decks run | reruns (samples) | wall (s) | records without a step line |
|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 20 of 20 | 20 | 4146 | 0 (0) | 5964 | 0 |
| sg13g2_buf_8 | 20 of 20 | 20 | 4120 | 18 (18) | 475 | 0 |
| sg13g2_mux2_1 | 9 of 20 | 9 | 1871 | 0 (0) | 5614 | 0 |
| sg13g2_nand2_2 | 20 of 20 | 20 | 4124 | 0 (0) | 1331 | 0 |
| sg13g2_xnor2_1 | 20 of 20 | 20 | 4156 | 0 (0) | 3720 | 0 |
| sg13g2_xor2_1 | 20 of 20 | 20 | 4161 | 0 (0) | 2662 | 0 |
| sky130_fd_sc_hd__a21oi_2 | 20 of 20 | 20 | 4158 | 0 (0) | 5053 | 0 |
| sky130_fd_sc_hd__inv_8 | 20 of 20 | 20 | 4162 | 4 (4) | 553 | 0 |
| sky130_fd_sc_hd__mux2i_1 | 20 of 20 | 20 | 4586 | 434 (427) | 6403 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 20 of 20 | 20 | 4180 | 28 (28) | 1747 | 0 |
| sky130_fd_sc_hd__xor2_1 | 20 of 20 | 20 | 4729 | 579 (541) | 2127 | 0 |

Every cell passed its logic check at every condition it reached, and every sample settled with its levels right, so every condition that ran is summarised and no study row of `signoff/pending` names a condition. The most reruns were 161, by 144 of the 200 samples of sky130 xor2_1 at tt_025C_0v70, and 153 by 149 samples of mux2i_1 at tt_025C_0v80. No IHP condition needed more than 13 (buf_8 at typ_0p45V_125C).

## What is left

| cell | conditions left | cost |
|---|---|---|
| sg13g2_mux2_1 | 11: typ_0p40V_25C and every 125 C condition | about 620 s on 2 workers each (1,250 CPU-s), 3.8 CPU-hours |
| sky130_fd_sc_hd__fa_1 | 20 | about 20 CPU-hours (runs/2026-12-20-all-study.md) |

`signoff/pending` lists these cells with their figures, and the report of `make all-study` fails until every cell has every condition (`--every-condition`).
