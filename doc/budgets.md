# Builds and budgets

There are two builds. `make` is the whole study: it characterises every built cell (inv_1, nand2_2, a21oi_1, mux2_1, xor2_1 and buf_8) of both libraries on the committed indexes into the committed libraries in `liberty/`, checks them at the half-point lattice, and writes the committed reports in `reports/`. `make sample` is the build that CI runs. It covers each mechanism once, in the library where it differs: inv_1 of both libraries (the slew derate and the m-finger cards differ) and mux2_1 of hd (side states, one timing group per sense) at every written corner in `build/liberty/sample/`, with their 1.2 V check libraries and their rings, and the sensitivities, Eq. (6) and injected Monte Carlo of the three extraction rings of hd at 0.90 and 1.80 V, the six gated comparisons of `sample_rings` in `config/comparisons.tcl`. Its step and time-step checks run again only for the devices that carry at least 1% of the Eq. (6) variance of one of those comparisons (`sample_check_share`), and it runs no loose-tolerance comparison. Its reports go to `build/reports/`, so that the committed reports in `reports/` stay those of `make`. `lucidring run` is the study that `make` runs (`extract`, the index report, `liberty full`, `kit-tables`, `rings`, `range`, `sensitivity`, `eq6` and `montecarlo`), and `lucidring sample` is `make sample`. `liberty/sample/` holds the committed sample, copied from a `make sample` by `lucidring keep-sample`. The index search (`lucidring index`) and the cell sizing (`lucidring sizing`) are design steps in neither build.

The study is a chain of stages, each named in a header comment of every report that it writes:

| Stage | Reports | Reads the stages |
|---|---|---|
| liberty | `arc_check.md` and the committed libraries | |
| kit-tables | `kit_tables.md` | |
| rings | `rings.md` | liberty |
| kit-sigma | `kit_sigma.md` | |
| range | `ring_range.md` | kit-sigma |
| sensitivity | `sensitivity.md` | |
| eq6 | `eq6.md` | sensitivity, kit-sigma |
| montecarlo | `montecarlo.md` | sensitivity |
| histograms | `histograms.md` | liberty |
| index | `index.md` | |
| sizing (design step) | `cell_sizing.md` | |

Each header comment records a digest of what made the report, a short digest of each input (the Tcl files of the stage, its deck templates, its configuration files, the project files it reads, the extracted netlists and the kit views) and of each stage it reads, and a digest of the report's own body. A committed library records the same for its characteriser files, templates, corner entry and each cell's index, netlist and kit header. `lucidring stale` fails on a missing, garbled, changed or stale library or report and names the input that changed, so a change to one stage makes that stage and the stages that read it stale (tests in `tests/stage.test`). `make update` reruns only the stale stages in data-flow order and names the ones it skipped. It does not run a design step, and it stops at a stale one.

`.ci/run` calls `bin/setup`, runs `make sample` and `make test`, runs `signoff run` on every configuration in `signoff/`, runs `lucidring stale`, `lucidring gates` and `lucidring provenance`, draws the table-error histograms of the committed libraries from their sign-off runs into `build/reports/` with `lucidring histograms build/reports`, and prints the pending list. CI proves four things about the committed outputs without rebuilding them. signoff's `[[rebuilt]]` holds every committed sample file to the sample that CI has just built, and `tests/twins.test` holds every group of each sample cell to the same cell in the committed library. `lucidring stale` holds every committed library and report to its inputs. `lucidring gates` reads the gates that CI does not rebuild from the committed reports: the half-point lattice of `arc_check.md`, Eq. (1) of `rings.md`, the Eq. (6) error of every gated comparison of `montecarlo.md`, the step and time-step checks of `sensitivity.md`, and the recovered sigmas, kept rows and budget of `extraction.md`. An accuracy gate (the lattice, Eq. (1) and Eq. (6)) fails on any miss, listed or not, and a check fails on a miss that `signoff/pending` does not list and on a listed one that passes (tests in `tests/gate.test`). `lucidring provenance` holds every figure of the sample's `rings.md`, `sensitivity.md`, `eq6.md` and `montecarlo.md` that the committed report also holds to the committed figure as printed, and names the first that differs.

## CI time

CI must end within 60 minutes on two cores. The CI run that landed commit ed51825 took 4,038 s, past that budget, where a `.ci/run` of the same commit on this machine had taken 3,312 s. Three engine changes followed. A batched arc deck takes a step of at least a 4000th of each run's window (see *Characterising a library*, section Time step), `make sample` sweeps the nominal rings alone for the periods of its sensitivity decks (see *Sensitivities*), and `make test` runs two test files at a time. With an empty cache and an empty HOME, `.ci/run` then took 3,014 s on two cores (`taskset -c 0,1`) on a clean clone of commit c1d41ee, with 694 tests passed, all four configurations signed off and both committed libraries current:

| Part of that run | Finished after |
|---|---|
| hd sample library (inv_1 and mux2_1 at tt_025C_1v80) | 6.4 min |
| hd 1.2 V check library | 7.7 min |
| hdll sample and 1.2 V check libraries | 15.2 min |
| inv_1 and mux2_1 rings | 17.0 min |
| sensitivities at 0.90 and 1.80 V | 31.0 min |
| Monte Carlo of the 12 gated comparisons | 40.7 min |
| `make test` (434 s, two files at a time) | about 48 min |
| four signoff runs, the staleness check and the pending list | 50.2 min |

Other work ran on the machine's other cores during part of that run (a `make` of the next commit while the hdll libraries were built, and a test run during `make test`). The same phases took 44.5 min to the end of `make sample` in a run of commit 2cf1cc9 with six other ngspice processes on the machine, against 40.7 min here, so such load moves the figures by about a tenth. Against the `.ci/run` of commit ed51825, the window step cut the 1.2 V check libraries from 2.7 min (hd) and 1.3 min (hdll) to 1.3 and 1.0 min, while at tt_025C_1v80 the mux2_1 decks are bound by their expected edges and took as long as before (the hd sample library 6.4 min in both). The nominal sweep cut the ring runs that give the sensitivity decks their periods from about 5 min to 2 min. `make test` took 434 s two files at a time, where its files took 588 s one after another in the `.ci/run` of commit ed51825.

With xor2_1 and buf_8 in the committed libraries, `.ci/run` took 2,869 s on a clean clone of commit 058a8eb, on two cores of an otherwise idle machine, with 763 tests passed, all four configurations signed off, the histograms drawn and both committed libraries current. Its sample libraries were written after 14.6 min, its rings after 16.8 min, its sensitivities after 29.4 min and its Monte Carlo after 39.0 min, and `make test` took 395 s. The sample of one library where the libraries share a mechanism (inv_1 of both libraries, mux2_1 of hd, the extraction rings of hd) and the checks of the devices that carry at least 1% of a gated comparison's variance brought `make sample` from 39.0 min to 20.1 min and the whole `.ci/run` to 1,732 s in the run of commit a863bb6. With the extraction's tests, which run no ngspice (`tests/extraction.test` and `tests/methods.test`, whose 200 synthetic two-unknown sets took 91 s in the `.ci/run` of commit 5eafcc5), `.ci/run` of commit d121ba9 took 1,919 s on two cores while a Monte Carlo ran on the other six, and that of commit 5eafcc5 took 1,708 s on an otherwise idle machine, whose phases the user guide, *lucidring*, gives.

## Index search and the whole study

The index search is a design step and is in neither build. After the arc decks came to run each input edge from DC, every index of the six cells was searched again (the runs that `reports/index.md` names) from an empty cache, with two workers for each of three searches at a time and the extraction stage on two more workers for most of the time: for both corners, inv_1 took 315 s (hd) and 263 s (hdll), nand2_2 823 s and 796 s, a21oi_1 1,796 s and 1,993 s, mux2_1 1,707 s and 2,384 s, xor2_1 1,807 s and 1,834 s, and buf_8 3,489 s and 1,256 s, 18,463 s in all. The whole `make` of commit 31f1bc1 ran from an empty cache on two cores (`taskset -c 6,7`, with an empty HOME, while other runs used the machine's other cores) in 11,269 s:

| Stage | Time |
|---|---|
| extract and the index report | 14 s |
| liberty (both libraries at tt_025C_1v80 with the half-point lattice, and the 1.2 V check libraries) | 4,699 s |
| kit-tables | 15 s |
| rings | 335 s |
| kit-sigma | 12 s |
| range | 985 s |
| sensitivity, with its checks and the loose-tolerance decks | 2,165 s |
| eq6 | under 1 s |
| montecarlo, 200 samples at every supply (the window of 2 and 2 periods that commit 6148722 replaced) | 2,998 s |
| the two full sign-off runs and the histograms | 46 s |

`make update` after a change to the sensitivity stage (commit 85df37b, where the checks at half the time step came to share a first run) took 26 s on two cores (`taskset -c 0,1`). It found the sensitivity, Eq. (6) and Monte Carlo stages stale, skipped the other eight, and reran the three from a cache that already held every deck, because the change left the decks as they were. The `make` that wrote the committed libraries and reports then ran from the cache in about a minute. A second build runs no simulation, because every ngspice result is cached by the sha256 of its deck, of every file the deck includes and of the ngspice version.
