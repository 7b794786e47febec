# CI runs on two cores, 2026-12-22

Command `HOME= CORES=2 CI=true taskset -c 0,1 bash .ci/run` on clean clones of main, each with a copy of shared/ beside it and an empty asnear cache.

At 9b8aabd CI ran the Monte Carlo of the whole CI sample (16 records), as before. At f16d22b it runs both xor2_1 at the lowest 25 C study supply of the CI sample (sky130 tt_025C_0v60, IHP typ_0p45V_25C), which is the study line of the plan's CI budget; `make ci-study` still runs the whole sample outside CI. Since the lock was copied, both CI configurations hold the nominal and slow shipped corners only.

| step | 9b8aabd | f16d22b | budget line |
|---|---|---|---|
| install (venv and pip) | 23 s | 22 s | |
| unit tests (`make test`) | 204 s | 197 s | |
| DC proof of the Vth sampler (`make check-vth`) | 37 s | 31 s | |
| install, unit tests and DC proof together | 264 s | 250 s | 7 min |
| CI sample, direct Liberty (`make -j 2 ci-libs`) | 698 s | 691 s | 17 min |
| Monte Carlo, 50 samples (`make ci-study`) | 905 s (16 records) | 65 s (2 records) | |
| README's main command (`make run`, from the same cache) | 5 s | 9 s | |
| Monte Carlo and main command together | 910 s | 74 s | 4 min |
| `signoff run signoff/ci-sky130.toml`, with the planted fault of three times the sigma | 76 s | 79 s | |
| `signoff run signoff/ci-ihp.toml`, the same | 83 s | 82 s | |
| both sign-offs | 159 s | 161 s | 9 min (four configurations) |
| whole run | 2031 s (33 min 51 s) | 1176 s (19 min 36 s), exit 0 | 59 min |

At 9b8aabd the Monte Carlo step ran over its line, which the plan sets for two records. At f16d22b every step that exists keeps to its line. The lines for surrogate training, unseen points, predicted Liberty, mapping and timed paths (22 minutes in all) have no step yet.

Both configurations ended SIGNOFF PASS at both commits: lock, liberty, logic, reference, arcs (221 of 221 on sky130 and 267 of 267 on IHP) and faults. At 9b8aabd `make all-direct`, and then `make ci-libs` and `make ci-libs SET=ci-study` in another worktree, ran on cores 2 to 7 beside CI. At f16d22b the study runs of the machine were stopped (SIGSTOP) for the whole CI run, so no other ngspice run shared the machine.

The two study records of f16d22b are those of `make ci-study` at 9248ac9 to every printed digit (`doc/results.rst`): sky130 xor2_1 at tt_025C_0v60 with mean 363.8 ns [340.6, 392.5] and largest sigma/mean 0.5090 [0.4075, 0.6288] after 11 reruns of 10 samples, and IHP xor2_1 at typ_0p45V_25C with 8.364 ns [8.173, 8.566] and 0.2288 [0.1909, 0.2637].
