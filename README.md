# lucidring

lucidring characterises six cells of sky130_fd_sc_hd (inv_1, nand2_2, a21oi_1, mux2_1, xor2_1 and buf_8) and their sky130_fd_sc_hdll twins from the kit cells' own layouts, extracted with `signoff extract`. It simulates them in ngspice 45 and writes its own NLDM Liberty files, which OpenSTA and Yosys read and `signoff` judges. LVF tables will follow. From the same cells it builds seven-stage ring oscillators, compares their periods with Eq. (1) of *Inhomogeneous Ring Oscillator for Within-Die Variability and RTN Characterization*, computes the frequency sensitivity of every transistor of three extraction rings after Eq. (5), checks the sigma that Eq. (6) predicts against an injected Monte Carlo, recovers sigma VthN, sigma VthP and sigma L from the ring frequency sigmas by generalised least squares, and fits the kit's own mismatch for the k_N and k_P of its LVF model. Every number in its libraries and reports comes from its own ngspice runs.

The libraries are written for a library and timing team. A shuttle team will later match ring silicon against the ring periods and sensitivities, so the ring reports also give the rings on the kit's plain netlists and on a stress view. The method is described in *lucidring architecture* and the design review.

## What you need

| Tool or package | Used for | Source |
|---|---|---|
| ngspice 45 | every simulation | on the machine |
| OpenSTA 3.1.0 (`sta`) | Eq. (1) of the written Liberty | on the machine |
| Yosys | reading every written file (through `signoff`) | on the machine |
| `signoff` | the sign-off, and `signoff extract` of every kit cell | on the machine |
| Tcl 8.6 | every part of the study | Debian `tcl` |
| tcllib 2.0 | `sha256`, `tcltest`, `math::statistics`, `math::linearalgebra` | Debian `tcllib` |
| tcllib's C accelerator | fast deck digests | Debian `tcllib-critcl` |
| coreutils `sha256sum` | hashing the model files | Debian `coreutils` |
| gnuplot | the PNG plots of the Monte Carlo and table-error histograms | Debian `gnuplot-nox` |
| the kit | sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll beside it | `$PDK_ROOT` |

`signoff` is a tool that the project needs and does not write. `make`, `make sample` and `make test` call `bin/setup` first, and so does `.ci/run`. It installs only the Debian packages that are missing and says what it installs. Where it cannot install, without root or without a reachable registry, it fails with a message that says why. It also checks that ngspice, `sta`, Yosys, `signoff` and git are on your PATH and that `PDK_ROOT` holds the kit. `bin/setup --check` only reports what is missing.

## Running the study

Two commands do the work:

| Command | What it does | What it writes |
|---|---|---|
| `make` | the whole study, with the sign-off of the committed libraries and the histograms of their table errors | the committed libraries in `liberty/` and the committed reports in `reports/` |
| `make test` | the tests, whose last line reads "N passed, N failed, N listed misses" | `tests/work/` |

A whole `make` of commit 31f1bc1 from an empty cache took 11,269 s on two cores (`taskset -c 6,7`, with other runs on the other cores). Every ngspice result is cached by the digest of its deck, so a second `make` runs no simulation. The extraction stage adds about 5 hours on two cores, 1.4 hours for the injected cases and 3.6 hours for the kit's own mismatch, estimated from the CPU time of its runs (*Extraction*, sections Results and Kit mismatch). `make update` after a change to the sensitivity stage that left its decks as they were took 26 s on two cores (commit 85df37b), rerunning the sensitivity, Eq. (6) and Monte Carlo stages from the cache. `make test` runs the test files two at a time, each in its own process with its own cache and run folders, and prints each file's output whole when the file ends (`LUCIDRING_TEST_JOBS` sets another count). A test that fails today stands in `signoff/pending` as `miss:test/FILE/NAME` with its measured error. `make test` prints it as a listed miss and does not fail on it, but fails on any other failure and on a listed test that passes or does not run. An accuracy gate can't stand on the list.

CI runs `.ci/run`, which calls `bin/setup`, runs `make sample` and `make test`, runs `signoff run` on every configuration in `signoff/`, runs `lucidring stale`, `lucidring gates` and `lucidring provenance`, draws the histograms into `build/reports/`, and prints the pending list. CI must end within 60 minutes on two cores, and the plan aims at 40. `.ci/run` of commit 5eafcc5 took 1,708 s on a clean clone with an empty HOME on two cores (`taskset -c 0,1`) of an otherwise idle machine, with 1,025 tests passed and every configuration signed off. `.ci/run` prints the time at which each phase starts:

| Phase of that run | Started after |
|---|---|
| `bin/setup` | 0 s |
| `make sample` (the sample libraries, their rings, the hd sensitivities and the gated Monte Carlo) | 0 s |
| `make test` (539 s, two files at a time) | 1,006 s |
| four `signoff run` (the faults of the two sample configurations take 52 s and 58 s) | 1,545 s |
| `lucidring stale`, `gates`, `provenance`, the histograms and the pending list | 1,698 s |
| end | 1,708 s |

## A first look

- `make sample` builds the fixed sample that CI runs, inv_1 of both libraries and mux2_1 of hd with their rings, and the sensitivities and Monte Carlo of the hd extraction rings at 0.90 and 1.80 V. It writes to `build/liberty/sample/` and `build/reports/`, so the committed reports stay those of `make`.
- `tclsh bin/lucidring stale` runs no simulation. It fails when a committed library or report is missing, garbled or records a digest that differs from its current inputs, and it names the input that changed. `make update` reruns only the stale stages.
- `tclsh bin/lucidring bench` times 13 arc points of hd inv_1 as decks of their own and as one batched deck, and prints the cost of a point of each and their ratio.

## Reading the results

The committed libraries are `liberty/lucidring_sky130_fd_sc_hd__tt_025C_1v80.lib` and `liberty/lucidring_sky130_fd_sc_hdll__tt_025C_1v80.lib`. Each says in its header comment that lucidring generated it, with the command and run, and records a digest of everything that made it. The reports are short Markdown files, each naming the command and run that made it, behind a header comment with the digest of its stage.

| Path | Contents |
|---|---|
| `liberty/` | the committed libraries, one file for each library and written corner with every built cell, generated by `make` |
| `liberty/sample/` | the committed sample libraries (inv_1 and mux2_1), generated by `make sample` and copied by `lucidring keep-sample` |
| `config/index/` | the committed index of every arc of every built cell, generated by `lucidring index` |
| `reports/index.md` | each committed index, its quarter-point lattice check and the slowest side state of each timing group |
| `reports/arc_check.md` | each written arc's final grid and the worst point of each table at the check lattice |
| `reports/rings.md` | the ring periods of every swept cell in both libraries, the inv_1 stress and plain periods beside them, and the Eq. (1) comparison of every ring |
| `reports/kit_tables.md` | the inv_1 timing tables of both libraries against the kit's own, on the extracted and the stress view |
| `reports/kit_sigma.md` | the kit's own sigma of delvto of every device geometry |
| `reports/ring_range.md` | the range of each extraction ring at tt, ss and ff |
| `reports/cell_sizing.md` | the candidate slow stages and the one chosen for `cells/` |
| `reports/sensitivity.md` | the per-transistor sensitivities of the extraction rings, the slow-stage ratios and the step checks |
| `reports/eq6.md` | the frequency sigma that Eq. (6) predicts for each ring, library and supply under each variation model |
| `reports/montecarlo.md` | the injected Monte Carlo of the extraction rings against Eq. (6), with its histograms |
| `reports/extraction_rows.md` and `config/extraction_rows.tcl` | the predicted linearisation error of every extraction ring and supply under each case, and the rows kept, generated by `lucidring extraction-rows` |
| `reports/extraction.md` | the recovery of sigma VthN, sigma VthP and sigma L: the kept rows, the budget, the recovered sigmas with their bootstrap, and the k_N and k_P of the kit's own mismatch |
| `reports/histograms.md` | the error of every written timing table against the kit's own tables and against signoff's ngspice runs |

The libraries are judged by `signoff run` on the four configurations in `signoff/`, two for the sample and two for the committed libraries. The last line of a run is its verdict, one of `SIGNOFF PASS`, `SIGNOFF OPEN`, `SIGNOFF PARTIAL`, `SIGNOFF FAIL` or `SIGNOFF ERROR`. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

`signoff/pending` holds every part of the specification that is not built or not met, a row each, with its reason. A row is `unbuilt` (not built yet), `miss` (a measured figure not met) or `tool` (signoff itself is wrong or cannot serve the design). `tclsh bin/lucidring pending` checks and prints it. Nothing is released while `signoff/pending` holds a row.

## Commands

You run a command as `tclsh bin/lucidring COMMAND`. `tclsh bin/lucidring help` lists the commands with their rough cost, and `tclsh bin/lucidring COMMAND --help` prints its arguments and what it writes. Extra arguments to a command are an error. The costs below are those of the help, on two workers from an empty cache.

| Command | What it does | Cost |
|---|---|---|
| `run` | the whole study (`make`) | about 3.1 hours |
| `sample` | the fixed CI sample (`make sample`) | about 18 min |
| `extract` | extracts the six kit cells of both libraries | about 15 s |
| `liberty [BUILD]` | characterises the cells of a build (`sample`, the default, or `full`) | about 8 min for `sample`, hours for `full` |
| `index CELL [LIBRARY] [CORNER]` | searches a cell's index (a design step) | 4 min (inv_1) to 72 min (hd buf_8) a library for both corners |
| `lattice LIBRARY CORNER FILE` | judges a written library at its check lattice | about 10 min for a library of six cells |
| `update` | reruns only the stale stages of `make` (`make update`) | that of the stale stages |
| `stale` | checks the committed libraries and reports against their digests | seconds |
| `gates` | judges the gates of the committed reports that CI does not rebuild | seconds |
| `provenance` | holds the sample's figures to the committed reports | seconds |
| `kit-tables` | compares inv_1 of both libraries with the kit's own tables | not timed |
| `rings` | sweeps the homogeneous rings and checks Eq. (1) | about 6 min for six cells in both libraries, about 2 min for the sample's three rings |
| `kit-sigma` | probes the kit's own sigma of every device geometry | not timed |
| `range` | runs the range study at tt, ss and ff | about 16 min |
| `sizing` | sweeps the candidate slow stages, checks `cells/` (a design step) | about 51 min |
| `sensitivity` | computes the sensitivities with their step checks | about 36 min for the whole sweep, about 5 min at two supplies of hd |
| `eq6` | predicts the frequency sigma after Eq. (6) | that of `sensitivity`, or seconds from the cache |
| `montecarlo` | runs the injected Monte Carlo against Eq. (6) | 50 min for the whole sweep at the long window of commit 31f1bc1, about 4 min for the 6 gated comparisons of hd |
| `extraction-rows` | chooses the extraction rows by the linearisation rule (a design step) | about 20 min on five workers, not timed on two |
| `extraction` | recovers sigma VthN, VthP and L from the injected Monte Carlo of the kept rows, and k_N and k_P from the kit's own mismatch | about 5 hours, estimated from the CPU time of its runs |
| `quick` | the Monte Carlo of the gated comparisons with 50 samples | not timed |
| `keep-sample` | copies the built sample libraries into `liberty/sample/` | seconds |
| `bench` | times 13 points of hd inv_1 as decks of their own and as one batched deck | about 10 s |
| `histograms [FOLDER]` | draws the table-error histograms from the full sign-off runs | seconds |
| `pending` | checks and prints `signoff/pending` | seconds |
| `help [COMMAND]` | lists the commands, or prints the arguments of one | none |

## Method notes

Each stage of the data flow has a page of its own, with the runs and figures behind it.

| Page | Contents |
|---|---|
| [*Kit views*](doc/kit.md) | the netlists, the kit's tables against the extracted inv_1, the kit sigma |
| [*Simulation engine*](doc/engine.md) | the job pool, failed jobs, batched decks |
| [*Characterising a library*](doc/liberty.md) | arc decks, time step, settling, index search, lattices, side states, energy, outliers |
| [*Rings*](doc/rings.md) | the ring cells, the extraction rings, runs from a saved state, the range study |
| [*Sensitivities*](doc/sensitivity.md) | the Vth and L steps, the step and time-step checks, the device bench |
| [*Variation models, Eq. (6) and Monte Carlo*](doc/montecarlo.md) | the variation rules, Eq. (6), the Monte Carlo and its gates |
| [*Extraction*](doc/extraction.md) | the estimator, the rows, the budget, the recovery and its gates |
| [*Sign-off*](doc/signoff.md) | the configurations, verdicts, results and the pending list |
| [*Builds and budgets*](doc/budgets.md) | the two builds, what CI proves, the CI times and the index search times |

`build/` and `tests/work/` hold results and scratch files, and git ignores them.
