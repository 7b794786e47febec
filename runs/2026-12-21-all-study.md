# Supply and temperature study, 2026-12-21

Command: `make all-study STUDY_JOBS=3 CORES=2` under `taskset -c 2-7` on this machine (8 cores), in a worktree at commit b966853, from an empty cache. Each target is `asnear --cores 2 study CELL --corner CORNER --samples 200`. Cheap cells come first in the Makefile, so the run fills whole cells before it reaches fa_1. The records of 2026-12-20 (commit 4c977cf) were not reused, because every deck of the study has changed since (the sampler's gain, the dwell rule and the pin slew of the paper bench).

| span (UTC) | what ran |
|---|---|
| 09:22 to 13:38 | the make above; a second `make -k` of the fa_1 targets, from its last condition back, on cores 0 and 1 between other jobs; stopped at 13:38 with 219 records |
| 14:38 to 17:35 | the same make again, which resumed from the records and the cache; from 14:53 a `make -k` of the 20 fa_1 targets, 125 C at 0.60 V first, on cores 0 and 1 |
| 14:43 to 14:52 | IHP mux2_1 at typ_0p40V_125C, in the main checkout at commit 1bbe905 with its own build folder, under `taskset -c 0,1` with 2 workers; the record was copied into the worktree's record folder |

The make at b966853 stopped IHP mux2_1 at typ_0p40V_125C twice on "singular matrix: check node xdut.net3" in sample 70, a warning that its allow list did not hold (design review E8). From b966853 to 1bbe905 nothing under `asnear/` or in the Makefile changed but the allow list, so that record is the only one made at another commit. Where the two fa_1 makes reached the same condition, the later run was stopped, twice.

`asnear study-report --samples 200 --command "make all-study" --tables doc/study_tables.rst --arcs /tmp/study-arcs.rst --pending signoff/pending --every-condition` with the twelve cells, the report step of `make all-study`, then ran in the main checkout with `ASNEAR_BUILD` at the worktree's build folder, and wrote the tables from all 240 records at 17:36 UTC. `scripts/study_summary.py 200` made the table below from the records and the four logs of the runs above.

## Records

Decks count the ngspice runs of each record's last run (logic check, the nominal walk and its dwell doublings, the Vth gains and the samples with their reruns), not the decks it took from the cache. Wall time is the sum over the cell's records, each on 2 workers, with up to three other records running beside it.

| cell | conditions | summarised | decks run | reruns (samples) | wall (s) | records without a step line |
|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 20 of 20 | 20 | 4146 | 0 (0) | 5964 | 0 |
| sg13g2_buf_8 | 20 of 20 | 20 | 4120 | 18 (18) | 475 | 0 |
| sg13g2_mux2_1 | 20 of 20 | 20 | 4171 | 0 (0) | 11198 | 0 |
| sg13g2_nand2_2 | 20 of 20 | 20 | 4124 | 0 (0) | 1331 | 0 |
| sg13g2_xnor2_1 | 20 of 20 | 20 | 4156 | 0 (0) | 3720 | 0 |
| sg13g2_xor2_1 | 20 of 20 | 20 | 4161 | 0 (0) | 2662 | 0 |
| sky130_fd_sc_hd__a21oi_2 | 20 of 20 | 20 | 4158 | 0 (0) | 5053 | 0 |
| sky130_fd_sc_hd__fa_1 | 20 of 20 | 20 | 3633 | 0 (0) | 36518 | 0 |
| sky130_fd_sc_hd__inv_8 | 20 of 20 | 20 | 4162 | 4 (4) | 553 | 0 |
| sky130_fd_sc_hd__mux2i_1 | 20 of 20 | 20 | 4586 | 434 (427) | 6403 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 20 of 20 | 20 | 4180 | 28 (28) | 1747 | 0 |
| sky130_fd_sc_hd__xor2_1 | 20 of 20 | 20 | 4729 | 579 (541) | 2127 | 0 |

The fa_1 records took 4,529 decks, 896 of them from the cache: 17 in most records, and 168, 173, 216 and 67 at tt_025C_1v62, tt_025C_1v80, tt_025C_1v98 and tt_125C_0v60, whose decks runs stopped before 13:38 had run. The sixteen records with 17 from the cache took 1,894 to 2,452 s on 2 workers, about 19 to 23 CPU-s per deck.

Every cell passed its logic check at every condition, and every sample settled with its levels right, so every condition is summarised and no study row is left on `signoff/pending`. The most reruns were 161, by 144 of the 200 samples of sky130 xor2_1 at tt_025C_0v70, and 153 by 149 samples of mux2i_1 at tt_025C_0v80. No IHP condition needed more than 13 (buf_8 at typ_0p45V_125C). fa_1 and IHP mux2_1 needed none.
