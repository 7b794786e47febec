# asnear

asnear characterises standard cells near and below threshold supply and checks every figure against direct ngspice runs. It simulates the kits' own transistor netlists with the kits' own device models, so every number in its Liberty files comes from its own runs. Those netlists carry no wiring capacitance, and sky130's carry no diffusion areas or perimeters either (IHP's give each device estimated ones), so the libraries describe the schematic cell. The wiring of a laid-out cell, and on sky130 its junctions, add capacitance, so a laid-out cell is slower, most at light load, and has a larger pin capacitance and internal energy. The libraries are not sign-off views of placed cells. The cells are those of sky130_fd_sc_hd (sky130A) and sg13g2_stdcell (ihp-sg13g2). The method follows the reference paper (title in translation: XOR Logic Gates: Impact of PVT Variability on Performance in 32nm Technology, section IV): each cell is checked for its logic first, then every arc is timed for rise and fall separately.

## Set-up and use

Two commands do all set-up on a fresh machine. Each builds its own virtual environment in `.venv` from `pyproject.toml`, which needs access to the Python package registry to install numpy, scipy, liberty-parser, pytest, docutils and markdown-it-py.

```
make run     # both xor2_1 at their kit's nominal corner: direct Liberty, merged libraries, paper-bench delays, report
make test    # the unit tests
```

`make run` takes about 4 minutes on 2 cores from a fresh clone, the install included. A fresh clone of commit 2b132c7, with the change that lets `asnear run` reach the report applied, took 3 min 34 s under `taskset -c 4,5` with `CORES=2` and an empty cache. The job itself ran 559 decks in 177 s, and the rest was the install. It characterises both xor2_1 at their kit's nominal corner and writes one Liberty file per cell under `build/lib/direct/KIT/CORNER/cells/`. Every cell library built at each of those two corners is then merged into the corner's library under `build/lib/direct/KIT/CORNER/`, so a cell that `make ci-libs` built there beside xor2_1 (a21oi_2 or mux2_1) stays in it. The direct tables and the paper-bench delays go as JSON under `build/results/`, and `build/report.md` reports everything found there. `CORES=N` sets the number of ngspice workers, from 1 up to the number of cores, and all cores by default. Each step prints how many decks ngspice ran, how many came from the cache, and how many were rerun or retried. A call of more than four decks to run also prints its progress on stderr, every tenth of its decks and at the last one. CI runs `make run` after `make ci-study CI_STUDY_SET=lowest`, from the same cache.

Two larger targets build more than the default job:

```
make ci-libs                                # the CI sample: xor2_1 with a21oi_2 (sky130) or mux2_1 (IHP), at each kit's nominal and slow CI corners
make all-direct ALL_JOBS=3 CORES=2          # every cell at every shipped corner of both kits, then both direct sign-offs whole
make ci-libs SET=ci-study                   # the CI cells at the CI sample's study corners, which CI has no time for
make ci-paths                               # the parity and compare block mapped onto each CI library and timed against ngspice, as CI runs it
make all-paths CORES=6                      # the same on every library of make all-direct and make ci-libs SET=ci-study, the one-cell designs on inv_8 and nand2_2, and a 200-sample Monte Carlo of the path at the lowest 25 C study supply
make ci-study                               # the CI cells' logic check and Monte Carlo (50 samples) at nominal and their study corners
make ci-study CI_STUDY_SET=lowest           # only both xor2_1 at the lowest 25 C study supply, as CI runs it
make all-study STUDY_JOBS=3 CORES=2         # every cell at every study supply and temperature, 200 samples, then the tables in doc/
```

`make ci-paths` takes about 2 minutes on 2 cores, as CI runs it. `make all-paths CORES=6` took 29 minutes on six cores, 22 of them for the two Monte Carlo runs of 200 samples (`runs/2026-12-22-timed-paths.md`). It needs the libraries of `make all-direct` and `make ci-libs SET=ci-study`, and fails when a path misses the 10% bound.

`make all-direct` runs `ALL_JOBS` cells at once with `CORES` workers each. A cell that fails at a corner is left out of that corner's library, and the run goes on with the others. With `ALL_JOBS=3 CORES=2` on six cores it took 1 h 19 min from an empty cache (`runs/2026-12-22-all-direct.md`), of which the sky130 fa_1 needs about 7 minutes per corner.

`make all-study` runs `STUDY_JOBS` cells and conditions at once. It writes one record per cell and condition under `build/results/study/n200/`, and `asnear study-report` then writes the paper's supply and temperature tables to `doc/study_tables.rst`. It also writes a table of every arc and edge to `build/study-arcs-nSAMPLES.rst`, with the nominal delay, mean, max, sigma/mean, the median and the 0.135% and 99.865% points. The mean, sigma/mean and each point carry their bootstrap 95% interval, and each point its source (the samples, a normal or a log-normal fit). Every record keeps its sample delays by sample index, so the conditions table gives intervals for the cell's mean and largest sigma/mean too, and the temperature table for the change of mean, whose samples share their draws at both temperatures. Both name the command and the commit that made the records. The report fails when a condition has no record or when a condition without statistics has no row on `signoff/pending`. A run that stops resumes from the records and the cache. The 240 conditions take many hours: one Monte Carlo sample of fa_1 is a 131-step transient, and the run of `runs/2026-12-21-all-study.md` took about 7 hours 15 minutes on 8 cores, half of it for fa_1.

Each stage also runs on its own:

| command | does |
|---|---|
| `asnear kit sky130` | the kit's shipped corners and header figures (units, thresholds, slew derate) |
| `asnear cell sky130_fd_sc_hd__xor2_1` | ports, function and transistors of a kit cell |
| `asnear arcs sg13g2_xor2_1` | its timing arcs, with `when` and sense |
| `asnear logic CELL --corner C` | the logic check in the paper bench |
| `asnear direct CELL... --corner C` | the logic check, then the direct NLDM tables and one Liberty file per cell |
| `asnear merge KIT CORNER [CELL...]` | one library of a corner from its cell files |
| `asnear paper CELL... [--corner C]` | nominal delays and slews of every arc in the paper bench, with the input slew at the cell's pin |
| `asnear montecarlo CELL... [--corner C] [--samples N]` | the Vth Monte Carlo of every arc in the paper bench |
| `asnear study CELL... [--corner C] [--samples N]` | the logic check, then the Monte Carlo, as one study record per cell |
| `asnear timed-path KIT CORNER... [--cell CELL]` | maps the small design that each written library can express in Yosys, times its longest path in OpenSTA and runs the same path in ngspice; fails over 10% |
| `asnear paths-report` | the table of the timed-path records in `build/paths-direct.rst` |
| `asnear study-report [--samples N]` | the paper's supply and temperature tables from the study records, and the per-arc table with its tails |
| `asnear report` | a short report of the results under `build/results` in `build/report.md` |
| `asnear run` | the default job of `make run`: `direct`, `merge`, `paper` and `report` in turn, each with its own defaults |

`asnear --help` and `asnear COMMAND --help` list every option with its accepted range and default. Delays and slews are printed on the console in ps up to 10,000 ps, then in ns, us and ms, to four significant figures.

`--corner` defaults to the kit's nominal corner. It takes a shipped corner name such as `tt_025C_1v80` or `typ_1p20V_25C`, which keeps the conditions the kit ships it with. It also takes a study name in the kit's style, such as `tt_025C_0v90` or `typ_0p90V_25C`, whose supply must be above 0 V and at most 1.1 times the kit's nominal supply. That is 1.98 V on sky130 and 1.32 V on ihp-sg13g2. Below the nominal supply the logic check decides whether a cell still works.

An error in the input or the environment ends the command with exit code 1 and one line on stderr that says what was wrong and what is accepted. The top-level option `--debug` (as in `asnear --debug logic ...`) shows the traceback instead. Ctrl-C stops the ngspice workers and exits with code 130. The decks that finished are kept in the cache, so a rerun resumes from them.

## Environment

| variable | meaning | default |
|---|---|---|
| `ASNEAR_BUILD` | the folder where everything is written | `build` |
| `ASNEAR_CACHE` | the cache of ngspice results, keyed by deck hash | `$ASNEAR_BUILD/cache` |
| `NGSPICE_LIBRARY` | the path of libngspice | the usual install places, such as `/usr/local/lib/libngspice.so` |
| `PDK_ROOT` | the folder that holds the process kits | `/opt/pdk` |

The Makefile names its targets under `build`, so `make` works with the default `ASNEAR_BUILD` only.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 with libngspice | every simulation, driven through ctypes |
| OpenSTA (`sta`) and Yosys | map and time the small designs under `synth/` on every written library (`sta/timed_path.tcl`), and read the written Liberty files in the tests |
| `signoff` | the project's sign-off of its Liberty files |
| Python 3.11 | numpy, scipy, liberty-parser, pytest, docutils, markdown-it-py |
| process kits in `$PDK_ROOT` (default `/opt/pdk`) | sky130A and ihp-sg13g2 |

The tests parse every document under `doc/` with docutils and fail on any message of WARNING level or above. They parse `README.md` with markdown-it-py and fail on a table row whose cell count differs from its header and on a pipe row outside a table.

`signoff` is installed on the machine and is not part of this repository. CI runs `signoff run signoff/ci-sky130.toml` and `signoff run signoff/ci-ihp.toml` whole on the libraries it has just built. Their locked limits hold the paper's cells at the nominal and slow shipped corners. The locked limits of `ci-sky130-predicted` and `ci-ihp-predicted` hold sky130 inv_8 and IHP nand2_2 at four typical-process corners, for the predicted libraries of Release 2. Until the surrogate writes those libraries, both stand on `signoff/pending` and CI does not run them. `signoff/ci-sky130-study.toml` and `signoff/ci-ihp-study.toml` add the CI cells' study corners to the locked figures, for `make ci-libs SET=ci-study` outside CI. Only its last line, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, the single list of what is not built yet, which CI prints. No release is made while that list holds a row.

## Layout

| path | holds |
|---|---|
| `asnear/` | the package: kits, cells, arcs, logic, deck, engine, direct, paper, vth, montecarlo, study, liberty, mapping, timedpath, report, cli |
| `decks/` | SPICE templates of the paper bench, the table bench and the path bench |
| `synth/` | the small designs and the Yosys scripts that map them and prove the result equal |
| `sta/` | the OpenSTA script of the timed path |
| `signoff/` | sign-off configurations, their locked limits and the pending list |
| `tests/` | pytest tests, with inputs we write in `tests/cases` and files taken from elsewhere in `tests/fixtures` |
| `doc/` | the method, results, the supply and temperature study and the design review |
| `scripts/` | measurement scripts that are not tests |
