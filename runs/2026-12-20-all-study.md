# Supply and temperature study, 2026-12-20

Command: `make all-study STUDY_JOBS=2 CORES=2` under `taskset -c 2-7` on this machine (8 cores), from a worktree at commit 35b1c43 and later, with further `make -k` runs of the same record targets in other orders on the free cores (fa_1 and mux2_1 from their last condition, then mux2i_1 with a21oi_2, and a21oi_1 with mux2_1 on cores 0 and 1 once CI was done). Each target is `asnear --cores 2 study CELL --corner CORNER --samples 200`. The run was stopped after about 3 hours with 190 of the 240 records written. Every record was then written again from the cache at commit 4c977cf (`make -k -j 8 CORES=1` on the 190 targets; 228 decks ran again, the failing step doublings that the cache does not keep), so that every record names one commit; the statistics and counts came out the same in all 190. `asnear study-report --samples 200 --command "make all-study" --tables doc/study_tables.rst --pending signoff/pending` wrote the tables of `doc/study.rst`.

A first start at commit f8d38e3 was stopped after about 60 records: one sample of IHP nand2_2 at 1.08 V and 125 C (and one at 0.90 V and 125 C) failed on a singular-matrix warning that gmin stepping had mended, which stopped the whole condition. The allow list learnt that case at commit 35b1c43 (review row E7), which changes the cache identity, and the run started again from nothing.

## Records

Decks count the ngspice runs of each record (logic check, nominal doublings, the Vth extraction and the samples with their reruns); wall time is the sum over the cell's records, each on 2 workers, while other records ran beside it.

| cell | conditions | decks | wall (s) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_8 | 20 of 20 | 4112 | 497 |
| sky130_fd_sc_hd__xor2_1 | 20 of 20 | 4849 | 2344 |
| sky130_fd_sc_hd__xnor2_1 | 20 of 20 | 4769 | 2268 |
| sky130_fd_sc_hd__mux2i_1 | 20 of 20 | 4668 | 6987 |
| sky130_fd_sc_hd__a21oi_2 | 6 of 20 | 1223 | 1606 |
| sky130_fd_sc_hd__fa_1 | 0 of 20 | | |
| sg13g2_buf_8 | 20 of 20 | 4085 | 415 |
| sg13g2_nand2_2 | 20 of 20 | 4162 | 1283 |
| sg13g2_xor2_1 | 20 of 20 | 4505 | 3816 |
| sg13g2_xnor2_1 | 20 of 20 | 4385 | 4101 |
| sg13g2_a21oi_1 | 20 of 20 | 4245 | 7254 |
| sg13g2_mux2_1 | 4 of 20 | 696 | 2079 |

Every cell passed its logic check at every condition it reached, and every sample settled with its levels right, so all 190 conditions are summarised and no study row of `signoff/pending` names a condition. The most reruns were 165, by 162 of the 200 samples of sky130 xor2_1 at tt_125C_0v60, whose nominal step left little room for slower samples.

## What is left

| cell | conditions left | cost |
|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 14 | about 540 CPU-s each, 2 CPU-hours |
| sg13g2_mux2_1 | 16 | about 1,200 CPU-s each, 5 CPU-hours |
| sky130_fd_sc_hd__fa_1 | 20 | about 18 CPU-s a sample (80 samples at tt_125C_0v60 in about 12 minutes on 2 workers, where that record was stopped), 20 CPU-hours |

`signoff/pending` lists the three cells with these figures. `make all-study` resumes from the records and the cache, and its report fails until every cell has every condition (`--every-condition`).
