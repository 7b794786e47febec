# CI with the mapping and timed-path gates, 2026-12-22

Command `HOME= CORES=2 CI=true taskset -c 0,1 bash .ci/run` on a clean clone of main at commit b62fcf2, with a copy of shared/ beside it and an empty asnear cache. The new step is `make ci-paths`: the parity and compare block mapped onto the four CI libraries and its two timed paths at each corner run in ngspice. Other jobs ran on cores 2 to 7 meanwhile (the rewrite of the `make all-direct` libraries from their cache, then `make all-paths`), so no step shared the two CI cores with them, but they shared the machine's memory and disk.

| step | b62fcf2 | budget line |
|---|---|---|
| install (venv and pip) | 30 s | |
| unit tests (`make test`) | 261 s | |
| DC proof of the Vth sampler (`make check-vth`) | 36 s | |
| install, unit tests and DC proof together | 327 s | 7 min |
| CI sample, direct Liberty (`make -j 2 ci-libs`) | 782 s | 17 min |
| mapping and nominal timed paths (`make ci-paths`), 8 paths at 4 corners | 113 s | 4 min |
| Monte Carlo, 50 samples (`make ci-study CI_STUDY_SET=lowest`) | 63 s | |
| README's main command (`make run`, from the same cache) | 10 s | |
| Monte Carlo and main command together | 73 s | 4 min |
| `signoff run signoff/ci-sky130.toml`, with the planted fault of three times the sigma | 90 s | |
| `signoff run signoff/ci-ihp.toml`, the same | 85 s | |
| both sign-offs | 175 s | 9 min (four configurations) |
| whole run | 1470 s (24 min 30 s), exit 0 | 59 min |

Every step keeps to its line. The lines for surrogate training, unseen points and predicted Liberty (18 minutes in all) have no step yet. Both configurations ended SIGNOFF PASS.

`make ci-paths` printed:

| kit | corner | path | OpenSTA | ngspice | error |
|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | a[6] fall to parity rise | 800.9 ps | 797.1 ps | +0.5% |
| sky130 | tt_025C_1v80 | a[6] rise to parity rise | 780.4 ps | 774.2 ps | +0.8% |
| sky130 | ss_n40C_1v60 | a[6] fall to parity rise | 1498.8 ps | 1482.8 ps | +1.1% |
| sky130 | ss_n40C_1v60 | a[6] rise to parity rise | 1454.6 ps | 1436.0 ps | +1.3% |
| ihp-sg13g2 | typ_1p20V_25C | a[11] rise to equal fall | 732.5 ps | 703.8 ps | +4.1% |
| ihp-sg13g2 | typ_1p20V_25C | a[11] fall to equal fall | 711.0 ps | 685.7 ps | +3.7% |
| ihp-sg13g2 | slow_1p08V_125C | a[15] fall to equal rise | 1135.6 ps | 1094.7 ps | +3.7% |
| ihp-sg13g2 | slow_1p08V_125C | a[15] rise to equal rise | 1094.0 ps | 1070.5 ps | +2.2% |

With its default setting, which times with each cell's default group, OpenSTA gave 919.5 ps (+15.4% against ngspice's longest path) at sky130 tt_025C_1v80, 1814.5 ps (+22.4%) at ss_n40C_1v60, 815.7 ps (+15.9%) at IHP typ_1p20V_25C and 1269.4 ps (+16.0%) at slow_1p08V_125C. These are reported and not gated.
