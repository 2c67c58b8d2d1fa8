# lucidring

lucidring is a Tcl 8.6 study of ring-oscillator variability extraction on sky130. It extracts the kit cells' own layouts with `signoff extract`, simulates them in ngspice 45, and writes its own NLDM Liberty of sky130_fd_sc_hd and sky130_fd_sc_hdll cells, which OpenSTA and Yosys read. It builds seven-stage ring oscillators of the same cells and compares their periods with Eq. (1) of *Inhomogeneous Ring Oscillator for Within-Die Variability and RTN Characterization*, evaluated by OpenSTA on the written Liberty, computes the frequency sensitivity of every transistor of the three extraction rings after Eq. (5) of the same paper, and checks the frequency sigma that Eq. (6) predicts against an injected Monte Carlo. Every number in its libraries and reports comes from its own ngspice runs.

The method is described in the architecture and its design review. This guide covers setting up, running and reading the results.

## Setting up and running

On a fresh machine two commands do all the set-up and work:

```
make          # the whole study: extract the kit layouts, characterise, write the libraries, compare
              # inv_1 with the kit's tables, sweep the rings, compute the sensitivities, run the
              # Monte Carlo at every supply, write the reports, sign off the committed libraries
              # and draw the histograms of their table errors
make test     # extract the kit layouts, then run the tests; the last line reads
              # "N passed, N failed, N listed misses"
```

`make test` runs the test files two at a time, each in its own process with its own cache and run folders, and prints each file's output whole when the file ends (`LUCIDRING_TEST_JOBS` sets another count). A test that fails today stands in `signoff/pending` as `miss:test/FILE/NAME` with its measured error. `make test` prints it as a listed miss and does not fail on it, but fails on any other failure and on a listed test that passes or does not run. An accuracy gate can't stand on the list. The list holds no such row today.

There are two builds. `make` is the whole study: it characterises every built cell (inv_1, nand2_2, a21oi_1, mux2_1, xor2_1 and buf_8) of both libraries on the committed indexes into the committed libraries in `liberty/`, checks them at the half-point lattice, and writes the committed reports in `reports/`. `make sample` is the build that CI runs: the kit layouts extracted, inv_1 and mux2_1 of both libraries at every written corner in `build/liberty/sample/` with their 1.2 V check libraries, the inv_1 and mux2_1 rings, the sensitivities at the supplies of the gated comparisons (0.90 and 1.80 V, which are also the ends of every allowed sweep, where the step checks run), Eq. (6) and the Monte Carlo of the gated comparisons alone, with its reports in `build/reports/`, so that the committed reports in `reports/` stay those of `make`. `liberty/sample/` holds the committed sample, copied from a `make sample` by `lucidring keep-sample`. The index search (`lucidring index`) is in neither build.

`.ci/run` installs what is missing, runs `make sample` and `make test`, runs `signoff run` on every configuration in `signoff/`, draws the table-error histograms of the committed libraries from their sign-off runs with `lucidring histograms`, runs `lucidring stale` and prints the pending list. CI proves three things about the committed libraries. signoff's `[[rebuilt]]` holds every committed sample file to the sample that CI has just built. `tests/twins.test` holds every group of each sample cell to the same cell in the committed library. Each committed library records in its header comment a digest of everything that made it (the characteriser's Tcl files, the deck templates, the corner entry, and each cell's committed index, netlist and kit header), and `lucidring stale` fails when any of them has changed since, so a change to the characteriser fails CI until `make` is run and its libraries committed.

### Budgets

CI must end within 60 minutes on two cores. The CI run that landed commit ed51825 took 4,038 s, past that budget, where a `.ci/run` of the same commit on this machine had taken 3,312 s. Three engine changes followed. A batched arc deck takes a step of at least a 4000th of each run's window (see How a library is characterised), `make sample` sweeps the nominal rings alone for the periods of its sensitivity decks (see Sensitivities), and `make test` runs two test files at a time. With an empty cache and an empty HOME, `.ci/run` then took 3,014 s on two cores (`taskset -c 0,1`) on a clean clone of commit c1d41ee, with 694 tests passed, all four configurations signed off and both committed libraries current:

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

With xor2_1 and buf_8 in the committed libraries, `.ci/run` took 2,869 s on a clean clone of commit 058a8eb, on two cores of an otherwise idle machine, with 763 tests passed, all four configurations signed off, the histograms drawn and both committed libraries current. Its sample libraries were written after 14.6 min, its rings after 16.8 min, its sensitivities after 29.4 min and its Monte Carlo after 39.0 min, and `make test` took 395 s.

The index search is a design step and is in neither build. After the window step every index of the first four cells was searched again (the runs that `reports/index.md` names), with two workers for each of three searches at a time, from a cache that held the decks that did not change: mux2_1 took 1,566 s (hd) and 1,782 s (hdll) for both corners, a21oi_1 1,475 s and 2,079 s, nand2_2 274 s and 369 s, and inv_1 226 s and 207 s. The first searches of xor2_1 and buf_8, on the tree of commit 90a91d4 with their ring cells added, found almost nothing in the cache (`reports/index.md` names the runs that wrote their committed files again from that cache): xor2_1 took 1,716 s (hd) and 3,463 s (hdll), and buf_8 4,328 s (hd) and 2,895 s (hdll). The whole `make` from an empty cache has not been timed since the committed indexes, because no two cores were free for its hours. The `make` that wrote the committed libraries and reports then ran from the cache in about a minute. A second build runs no simulation, because every ngspice result is cached by the sha256 of its deck, of every file the deck includes and of the ngspice version.

The kit must be in `$PDK_ROOT` (sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll beside it).

### Packages

| Package | Used for | Source |
|---|---|---|
| Tcl 8.6 | every part of the study | Debian `tcl` |
| tcllib 2.0 | `sha256` (deck keys), `tcltest` (tests), `math::statistics` (the chi-square probability), `math::linearalgebra` (extraction, when built) | Debian `tcllib` |
| tcllib's C accelerator | the deck digests, which the pure-Tcl digest makes the slowest part of a cached build | Debian `tcllib-critcl` |
| coreutils `sha256sum` | hashing the 2 MB model files, which tcllib's pure-Tcl digest reads too slowly | Debian `coreutils` |
| ngspice 45 | every simulation | on the machine |
| OpenSTA 3.1.0 (`sta`) | Eq. (1) of the written Liberty, reading every written file | on the machine |
| Yosys | reading every written file (through `signoff`) | on the machine |
| `signoff` | the project's sign-off, and `signoff extract`, which writes the extracted netlist of every kit cell | on the machine |
| gnuplot | the PNG plots of the Monte Carlo and table-error histograms | Debian `gnuplot-nox` |

Every package that the specification names is served.

### Sign-off

`signoff` is a tool that the project needs and does not write. It reads a configuration in `signoff/`, simulates the kit cells again, and judges the written libraries. Every configuration sets `parasitics = "c"`, so signoff extracts the kit layout itself and simulates the same extracted netlist that the project characterises, and the libraries are judged in the specification's extracted class (a kit median error of at most 10%). There are two configurations for each library. `lucidring_hd.toml` and `lucidring_hdll.toml` judge the sample that `make sample` has just built in `build/liberty/sample/`, with a `[[rebuilt]]` entry that pairs it with the committed sample in `liberty/sample/`, and they hold the planted faults. `lucidring_hd_full.toml` and `lucidring_hdll_full.toml` judge the committed libraries in `liberty/`. Run them from the project's root after `make sample`:

```
signoff run signoff/lucidring_hd.toml
signoff run signoff/lucidring_hdll.toml
signoff run signoff/lucidring_hd_full.toml
signoff run signoff/lucidring_hdll_full.toml
```

In the `.ci/run` of commit c1d41ee all four configurations ended `SIGNOFF PASS`. The kit median error was 8.81% (hd) and 7.55% (hdll) on the sample of inv_1 and mux2_1, and 5.68% and 5.38% on the four cells that its committed libraries held. The arcs check passed 53 of 53 items on each sample and 107 of 107 on each committed library, the capacitance items among them, and the faults 2 of 2. On the committed libraries of the six cells (run 4536ce9), `signoff run signoff/lucidring_hd_full.toml` and `signoff run signoff/lucidring_hdll_full.toml`, run from the project's root on this machine, ended `SIGNOFF PASS` with a kit median error of 6.36% (hd) and 6.26% (hdll) and 159 of 159 and 158 of 158 arcs items passed. `reports/histograms.md` gives the errors behind these figures by cell and table. In the `.ci/run` of commit bb1a810, with inv_1 alone, both sample configurations ended `SIGNOFF PASS`, faults 2 of 2, with a kit median error of 9.47% (hd) and 7.44% (hdll) against the extracted class's 10%. The kit median mixes the four tables, which differ. At the 49 points of the kit's own grid, `reports/kit_tables.md` (run bb1a810) puts the extracted inv_1 cell_rise +25.76% (hd) and +24.59% (hdll) from the kit's tables, rise_transition +29.55% and +26.93%, cell_fall -3.91% and -3.99% and fall_transition -1.69% and -1.95% (medians). signoff's `reference.tt_025C_1v80.csv` compares the written 13 × 13 tables with the kit's tables at every point of the written grid, and between the kit's grid points it takes the kit's bilinear interpolation, which lies above the kit's own convex rise_transition. Read at the 49 kit points alone, the hd file of `signoff run signoff/lucidring_hd.toml --only reference` on the sample of commit 2fae12d gives the same four medians to two decimals, and at the other 120 points it gives rise_transition +12.76%, so the per-table medians depend on where they are taken. The arcs check, which simulates the same extracted netlists again, passed 13 of 13 items in each. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

## Commands

| Command | What it does |
|---|---|
| `bin/lucidring extract` | runs `signoff extract` on the layout of each of the six kit cells of both libraries and reads each netlist back from `build/extracted/` |
| `bin/lucidring index CELL [LIBRARY [CORNER]]` | runs the index search of a cell in both libraries (or one) at the written corner and the Eq. (1) check corner (or one), writes `config/index/` and `reports/index.md` (a design step, not part of `make`) |
| `bin/lucidring liberty [sample\|full]` | characterises the cells of a build on their committed indexes: `sample` (the default) writes inv_1 and mux2_1 of both libraries to `build/liberty/sample/` and its report to `build/reports/`, and `full` writes every built cell to the committed libraries in `liberty/` and `reports/arc_check.md`; both write the Eq. (1) check libraries to `build/liberty/check/` |
| `bin/lucidring stale` | fails when a committed library in `liberty/` is missing, holds other cells than `config/cells.tcl`, or records a digest that differs from that of its current characteriser files, deck templates, corner entry, indexes, netlists and kit header |
| `bin/lucidring kit-tables` | simulates inv_1 of both libraries at tt_025C_1v80 on the kit's own 7 x 7 grid on the extracted and the stress view, compares each with the kit's own timing tables and writes `reports/kit_tables.md` |
| `bin/lucidring rings` | checks that every ring of `homogeneous_rings` in `config/cells.tcl` inverts with its ties (the buf_8 ring through its closing inv_1), sweeps those rings of both libraries with the share of the period that the closing inv_1 takes, compares two supplies of every ring with Eq. (1), sweeps the inv_1 rings on the stress view and on the plain netlists for comparison, and writes `reports/rings.md` |
| `bin/lucidring kit-sigma` | probes the kit's own sigma of every device geometry and writes `reports/kit_sigma.md` |
| `bin/lucidring range` | probes the kit sigma, runs the range study at tt, ss and ff, writes `reports/ring_range.md` and checks the allowed sweep of `config/sweep.tcl` |
| `bin/lucidring sizing` | sweeps the candidate slow stages of `config/sizing.tcl`, writes `reports/cell_sizing.md` and checks `cells/` against the first candidate (a design step, not part of `make`) |
| `bin/lucidring sensitivity` | computes the sensitivities of the three extraction rings of both libraries over their allowed sweeps, runs the step and time-step checks and writes `reports/sensitivity.md` |
| `bin/lucidring eq6` | predicts the frequency sigma of the extraction rings after Eq. (6) under every model of `config/variation/` and writes `reports/eq6.md` |
| `bin/lucidring lattice LIBRARY CORNER FILE` | judges the timing tables of a written Liberty file at the check lattice of its own grids |
| `bin/lucidring montecarlo` | runs the injected Monte Carlo of the three extraction rings of both libraries at every supply of the sweep, compares it with Eq. (6), checks the gated comparisons and writes `reports/montecarlo.md` and the plots in `build/plots/` |
| `bin/lucidring quick` | the Monte Carlo of the gated comparisons with 50 samples, reported in `build/reports/` |
| `bin/lucidring run` | `extract`, `liberty full`, `kit-tables`, `rings`, `range`, `sensitivity`, `eq6` and `montecarlo` (`make`) |
| `bin/lucidring sample` | `extract`, `liberty sample`, `rings` (the inv_1 and mux2_1 rings), `sensitivity` and `eq6` at the supplies of the gated comparisons, and the Monte Carlo of the gated comparisons, reported in `build/reports/` (`make sample`, which CI runs) |
| `bin/lucidring bench` | times an arc point of hd inv_1 at tt_025C_1v80 on the 13 loads of the committed table's middle slew, as 13 decks of their own through the pool and as one batched deck in one ngspice, in a cache of its own under `build/bench/`, and prints the cost of a point of each and their ratio (the pool's time counts both workers) |
| `bin/lucidring keep-sample` | copies the built sample libraries into `liberty/sample/` |
| `bin/lucidring pending` | checks and prints `signoff/pending` |
| `bin/lucidring histograms` | reads the full sign-off runs in `build/signoff/lucidring_hd_full/` and `build/signoff/lucidring_hdll_full/` and writes `reports/histograms.md` and its gnuplot plots in `build/plots/`; it fails when either run or its reference file or arcs items are missing |

A command that fails prints the job, cell or file at fault. A failed ngspice job leaves its deck and log in its worker folder (`build/run/worker1` or `build/run/worker2`) and nothing is cached for it. One process at a time may run ngspice jobs in `build/run`: the pool records its process id in `build/run/owner`, a second process stops with that id while the first still runs, and a run whose output names another deck's circuit title fails its job.

## How a library is characterised

Before any arc is simulated, the cell's function, which the Liberty writer takes from the kit Verilog, is checked against a DC truth table of its extracted netlist. One deck sets every input to 0 or VDD in each input state in turn, finds the operating point and prints every output voltage. The plot is destroyed before the next state, because a state whose operating point made no plot would otherwise print the voltage of the state before it. An output above 90% of VDD is a 1 and one below 10% is a 0. An output between the two levels, or at the level opposite to the function, stops the build with the library, cell, input state and voltage, so such a cell is never written. `tests/truth.test` holds nand2_2, a21oi_1 and mux2_1 of both libraries to their kit functions at tt_025C_1v80. It fails a mux with A0 and A1 swapped, a nor function on nand2_2, an inv_1 netlist that buffers, and an inv_1 netlist whose output a second pull-down holds at 0.38 V.

Each cell arc is simulated on the kit cell's own grid of input slew and output load. One deck covers every load of one input slew of one arc and side state, because loading the device models costs more than a short transient. Its control block runs the loads in turn and changes only what differs between them: the load (with `alter`), the timing of the input source, and the step and window, which depend on the load. Each run prints its figures with its number (`delay_1_r7`) and the simulation time it reached, and the plot is destroyed before the next run. Each run holds a rising and a falling input edge, so it gives both output edges. The input is a straight ramp whose time between the slew thresholds is the index value times `slew_derate_from_library` (1.0 for hd, 0.75 for hdll). Delay runs from the input threshold to the output threshold, and the written slew is the output time between the slew thresholds divided by the derate. The thresholds, units and operating conditions are read from the kit Liberty of the same library and corner, and never typed into the project.

The maximum time step of a run is a fiftieth of the expected output edge, which is the larger of a 5 kohm drive into the load and the input ramp divided by 20 (the cell's gain sharpens a slow ramp), or a 4000th of the run's whole window where that is coarser. The input crossings need no step of their own, because the corners of the ramp are breakpoints and the ramp is straight between them. The window sets the step only where the settling time is long, which is where a cell of two stages at a low supply needed settling times 16 times the first estimate: its output edge is then slow, and a fiftieth of the expected edge filled one run with tens of thousands of steps. A batched deck of hd mux2_1 S to X at 1.2 V (0.088 ns, ten loads), as commit ed51825 wrote it and as commit 5ae1fa8 writes it, run by hand with ngspice outside the project's commands, held 691 steps across its first output edge at the lightest load with the edge's step and 69 with a tenth as many steps in the window, took 29 s with the edge's step and 7.1 s with the window's, and moved no delay, slew or supply charge by more than 0.019%. Tests `step-halved-window-hd` and `step-halved-window-hdll` in `tests/nldm.test` halve such a step at 1.2 V, and every delay and slew moves by at most 0.048 of the limit of 0.2% or 0.1 ps (0.029 hd and 0.048 hdll). Each run is then checked on its own measured output edge: where the time between the slew thresholds holds fewer than 25 steps, the run is simulated again alone, in a deck of its own, with a fiftieth of that time as its step and the settling time that it ended with, and a run that still falls short stops the build. buf_8 drives its largest loads (5 pF in hd and 0.67 pF in hdll at tt_025C_1v80) much faster than the 5 kohm drive of the expected edge. The first settling time held at every grid point of both its indexes (every settling factor is 1), and its quarter-point lattice lies within 0.560 (hd) and 0.388 (hdll) of the bound. The step from the expected edge is too coarse at its heavy loads, so the span rule ran 1,304 (hd) and 897 (hdll) runs of its first index searches (on the tree of commit 90a91d4 with the ring cells of xor2_1 and buf_8 added) again alone with a finer step, and a build from an empty cache pays for them again.

A run that stopped short of its window (no convergence, a timestep too small) fails the whole deck at once with the run's number, and is never retried. The settling time after each input ramp is first estimated as 0.2 ns plus 50 kohm times the load. A run whose output has not settled within 1% of the supply by the end of a window runs again alone, in a deck of its own, with a settling time four times longer, at most three times in all, and the cached results say how many such retries it needed. At 1.2 V the extracted inv_1 needed such retries at about half of its points (1,488 hd and 1,628 hdll decks in the `.ci/run` of commit 3997c01), and each cost a whole deck. A midpoint or lattice point therefore starts with the longest settling time that the grid points around it ended with. The index search records in the index file the factor on the first settling time that each grid point ended with, and a build starts every grid point there, so that it does not pay again for the windows that the search found too short. In a `.ci/run` of commit 05563e4, before builds started there and stopped after its hd libraries, the hd sample reran 326 runs in decks of their own (112 for mux2_1 at tt_025C_1v80, and 104 for inv_1 and 110 for mux2_1 at 1.20 V). A point simulated already is not asked for again and keeps the figures of its own deck, so a cached build runs the same decks. In the `.ci/run` of commit 9575fed the two 1.2 V libraries retried 117 (hd) and 153 (hdll) decks.

A batched deck gives the figures of single decks to their printed digits, except for last digits that ngspice moves with the control commands it runs before a `tran`. On hd inv_1 at tt_025C_1v80, a deck of the 13 committed loads at the middle slew (0.282 ns) gave the same delays, slews, swings and static powers as 13 decks of their own, and supply charges within 2.2e-6 of themselves (test `batch-equal-single`). A deck of its own that runs one `alter` of its unchanged load before the `tran` gives the supply charge of the batched run exactly (test `batch-alter-digits`), so the difference is not one of the circuit. The supply charge of a falling output is a small net of far larger currents, so it shows these digits first. At the first, fourth, tenth and last slew of the same table, one delay differed in the last of its seven printed digits (0.1 fs in 71 ps) and the supply charges differed by at most 5.8e-6 of themselves. `lucidring bench` times the same 13 points both ways. In its run at commit 2bdde70, on a machine loaded by other ngspice runs, a point cost 0.326 worker-seconds as a deck of its own through the pool and 0.085 s in one batched deck, a ratio of 3.84.

The grid of each arc is found once, by the index search, and committed. `lucidring index CELL` refines the kit cell's grid where bilinear interpolation would be poor. A midpoint is simulated between every pair of neighbouring index values and at the centre of every cell of the grid. Where interpolation misses a midpoint's delay or slew by more than 2% or 1 ps, whichever is larger, the midpoint joins the index. At most two rounds are run and each index holds at most 13 points. The final grid is then checked at the quarter-point lattice, a fixed set of points that are not grid points: a quarter, a half and three quarters of every interval of both indexes, on the grid lines and between them, so 2,232 points on a 13 × 13 grid. Each is simulated with the same batched decks and compared with the bilinear value of the tables against the specification's arc bound of 5% or 2 ps, whichever is larger. The search writes `config/index/LIBRARY/CORNER/CELL.tcl`, a generated file that names its command and run and holds each arc's index, its lattice check and the side state that was slowest at each grid point, and `reports/index.md`, which gathers them. The search is a design step. It runs on the developer's machine when a cell or corner is added and is not part of `make` or CI.

Each index file records a digest of what the search depended on: the batched deck template, the text of every procedure that builds, runs or measures the decks or judges the search, the rule values, the cell's extracted netlist, the kit header and grid, the corner entry and the arcs kept. `make` and `make sample` characterise every cell on its committed index and never search. A missing index, one that does not read as Tcl or holds a bad axis, or one whose digest differs from the current one, stops the build with the cell and file (tests `index-missing`, `index-garbled-*`, `index-mismatched`, `index-changed-netlist` and `index-changed-code` in `tests/index.test`), so a changed template or netlist forces a new search. A build runs the grid points in decks of their own and its check points in others, so that `make` and `make sample` simulate the same grid decks. `make` checks the committed libraries at the half-point lattice of every final grid (every edge midpoint and every cell centre, 456 points on 13 × 13, where bilinear error peaks on a smooth table). `make sample` checks the sample at every cell centre and at the edge midpoints of the last interval of each axis. The 1.2 V check libraries are neither written libraries nor the sample, so no build checks them again: they keep the quarter-point lattice check of their index search, and Eq. (1) judges them against the ring. An arc that misses its check, here or in its index search, is left out of the written library and must stand on the pending list with its error. `reports/arc_check.md` gives the worst check point of each table of each written arc, and `build/liberty/refinement.txt` holds the same in text. Every arc of the four cells passed. The worst quarter-lattice point of `reports/index.md` lies at 0.915 of the bound and the worst half-lattice point of `reports/arc_check.md` (run 103932a) at 0.614, both on the cell_rise of hd mux2_1 S to X in its negative-unate group.

Where a cell has side inputs, every side state that sensitises an arc is simulated. States that give the same sense share one timing group. At every point its delay tables hold the greatest delay of its states and its slew tables the greatest slew, and `reports/index.md` counts the grid points at which each state had the greatest delay. The slews are taken apart from the delays because the states' slews cross at other loads: on hd mux2_1 A0 to X at a 1.5 ns input slew, the rise delays of A1 = 0 and A1 = 1 cross near 4.9 fF, where their rise slews differ by 10% (92.6 ps against 102.6 ps in probe decks outside the project's commands, on the tree of commit db5298d), so a slew table that followed the slowest delay jumped there, and an index search on that tree missed the arc bound by 8.4% at the quarter-point lattice. Where side states give opposite senses (the S input of mux2_1), each sense is a timing group of its own with its `when` and `sdf_cond` (S is `positive_unate` when `!A0&A1` and `negative_unate` when `A0&!A1`), as the kit writes them. The 1.2 V check libraries hold only the arc that each cell's ring times, because they serve the Eq. (1) check alone. Pin capacitance is the charge into the pin over the swing, rise and fall separately, and the written value is the greatest over the pin's side states. A state that sensitises the pin's arc adds the charge that the output swing couples back through the gate, and a ring or path drives the pin in such a state: the hd nand2_2 A pin takes 4.83 fF with B high and 3.38 fF (rise) with B low (its pin decks at tt_025C_1v80, read back by a probe outside the project's commands on the tree of commit 440393a). With the mean over both states, Eq. (1) of the nand2_2 ring at 1.8 V was 10.0% (hd) and 10.6% (hdll) short of ngspice, and the a21oi_1 ring about 5% short, in a cache warm-up of the ring study outside the project's commands on the same tree. Leakage is the power from every source in each input state. Internal energy is the supply energy of an edge less the leakage of its window and, for a rising output, the energy that the supply gave the load, which is VDD × C × the output's swing over the window. The leakage of a window is the static supply power of the input level that the edge ends in, times the window's length. It comes from two operating points at the end of the deck, one at each input level, which every run of the deck shares because they do not depend on the load.

Every written table is then searched for a point far off its neighbours, along its rows and its columns. An inner point is judged against the line through its two neighbours, and an end point against the nearest two inner points that passed. A point further from that line than its larger neighbour's magnitude (so twice its equal neighbours, or of the opposite sign) stops the build with its table, row and column, because it marks a broken measurement and not a property of the cell. An energy table is judged on at least a quarter of its whole spread (its greatest value less its least), because an energy is the small difference of larger supply terms. The falling-output energy of hd nand2_2 A to Y lies between -1.1 fJ and +3.1 fJ, crosses zero along most rows and columns and bends strongly over the first slew interval, so the first point of its second column lay 0.25 fJ off the line through the two below it, past that line's own scale of 0.23 fJ, although the table is smooth (test `outlier-energy-zero`, on that table in `tests/cases/nldm/`, whose header says how it was made). A point moved by the table's whole spread is still caught (`outlier-energy-spike`).

### Netlists

Every deck simulates the kit cell's own layout. `lucidring extract` runs `signoff extract` on each kit cell, which writes `build/extracted/CELL.spice`: one flat subcircuit with the schematic's ports in their order, every finger as its own device (so `m` is 1 throughout) with its drain and source areas and perimeters, and the wiring capacitors. The reader takes only `X` devices of the `sky130_fd_pr__` FETs with `w`, `l`, `ad`, `pd`, `as` and `ps`, and capacitors of two nodes and a positive value. A missing netlist, any other card, another key, ports out of the schematic's order, a cut file, a file without a device or with more than one subcircuit, or a failed `signoff extract` stops the build with the cell's name. The netlist text is part of every deck, so the cache key of every deck takes it. The project's own cells have no layout and are simulated from their schematics.

The plain netlists stay for comparison: `reports/rings.md` gives the inv_1 rings on them beside the extracted ones. They have no junction or wiring capacitance. The hd netlists are read from the kit SPICE as they are. The hdll CDL cards become X instances of the `sky130_fd_pr__` devices with their `w`, `l`, `m`, `mult`, `sa`, `sb` and `sd`. The stress keys `sa`, `sb` and `sd` lower an hdll nMOS current against the same hd device, which has none. In the `.ci/run` of commit 544b979, test `kit-ngspice-1` printed an hdll/hd current ratio of 0.9413 for inv_1 and 0.9363 for nand2_2 at Vgs = Vds = 1.8 V, and 1.0000 for both with the stress keys removed. So the two libraries differ by more than their drawn sizes.

The extracted netlists carry no stress parameters, while every device card of the kit CDL carries `sa`, `sb` and `sd`, which the device models use. The `cdl` view of `config/libraries.tcl` names the kit CDL of each library (for hdll it is the file of the plain netlists). The stress view (`kit::subckt LIBRARY CELL stress`) is the extracted netlist with the CDL's `sa`, `sb` and `sd` added to each device card, which is otherwise unchanged. An extracted device takes the keys of the CDL devices with its model, gate and bulk and the same drain and source nets in either order, with net names compared without case as SPICE reads them. A device that matches no CDL device, or matches CDL devices with different keys, stops the read with the cell's name. Every hdll kit cell and the hd inv_1 have a stress view. The other hd cells have none, because Magic names their internal nets otherwise than the CDL (test `kit-stress-7`). The libraries and every study use the extracted netlists as written, because signoff's arcs check simulates exactly those with `parasitics = "c"`. The stress view is reported beside them in `reports/rings.md` and `reports/kit_tables.md`, because silicon carries the stress.

### Kit tables

`lucidring kit-tables` measures how far the extracted inv_1 lies from the kit's own timing tables, and how much of that the stress keys account for. It simulates inv_1 of both libraries at tt_025C_1v80 at the 49 points of the kit's own 7 x 7 grid, with the same arc decks as the libraries, on the extracted view and on the stress view. Each simulated cell_rise, cell_fall, rise_transition and fall_transition is compared with the kit's table of the same arc, read in seconds by the units of the kit's header. The kit writes a transition as the time between the slew thresholds divided by `slew_derate_from_library`, as the project writes its slew, so the two compare directly. In `reports/kit_tables.md` of run bb1a810 the median cell_rise error is +25.76% (hd) and +24.59% (hdll) on the extracted view and +9.62% and +8.35% on the stress view, so the stress keys remove 63% and 66% of the median excess. The median rise_transition error falls from +29.55% and +26.93% to +13.18% and +11.06% (55% and 59% removed). The falling edge moves the other way, from -3.91% and -3.99% to +2.60% and +3.03% for cell_fall, because the stress keys lower the nfet_01v8 current.

So the stress keys explain about two thirds of the rising gap, and the rest is not explained. On the stress view the rising edge still lies about 9% (cell_rise) and 11% to 13% (rise_transition) above the kit's tables, while the falling edge lies within about 3% of them. A probe at review found that model corner, model set, input shape, thresholds, temperature and supply do not account for it, and nothing in this project has looked further. The libraries are still characterised on the extracted netlists as written, because signoff judges exactly those, and they pass its extracted class.

The written files say `driver_model : "ramp"` for both libraries, because both are characterised with a straight ramp, as signoff simulates them.

## Rings

Each ring has seven stages and starts from `.ic` values of one valid state on every stage output but the measured node, so it oscillates from the first step. The period is the mean of five consecutive periods at VDD/2 after three start-up periods. The maximum time step is the expected period divided by 200, with gear integration and `reltol=1e-5`. A window with too few crossings is retried at most three times at four times the length, and a ring that still does not oscillate stops the run with its name and supply. The supplies of every ring sweep of `reports/rings.md` are set in `config/sweep.tcl`. In that report (run 103932a) the extracted inv_1 ring at 1.8 V is 1.422 (hd) and 1.490 (hdll) times as slow as the same ring on the plain netlists, 1.519 and 2.428 times at 1.0 V, and Eq. (1) on the written Liberty lies within -1.06% and -4.38% (hd) and -1.30% and -2.11% (hdll) of ngspice at 1.8 V and 1.2 V. The same report gives the rings on the stress view at 0.951 (hd) and 0.948 (hdll) times the extracted period at 1.8 V, and 0.684 and 0.617 times at 1.0 V. Silicon carries the stress, so the shuttle team's ring predictions from the extracted netlists move by that ratio.

### Rings of one kit cell

`lucidring rings` sweeps rings of seven equal stages of one kit cell. Each stage reads the output of the stage before it on its ring pin, and its side pins are tied to VPWR or VGND so that it inverts:

| Cell | Ring pin | Side pins | Stage |
|---|---|---|---|
| inv_1 | A | none | Y = !A |
| nand2_2 | A | B to VPWR | Y = !A |
| a21oi_1 | A1 | A2 to VPWR, B1 to VGND | Y = !A1 |
| mux2_1 | S | A0 to VPWR, A1 to VGND | X = !S |
| xor2_1 | A | B to VPWR | X = !A |
| buf_8 | A | none | X = A, closed by one inv_1 |

buf_8 follows its ring pin, so its ring closes through one inv_1 of the same library, placed as stage 1, where it reads the last buf_8, so that the measured node stays the last stage's output. Its stages are not equal, and `reports/rings.md` gives the share of the period that the closing inv_1 takes at every supply, from its own delay over a rising and a falling edge. Its Eq. (1) chain holds the inv_1 and the seven buf_8 in ring order. Test `share-alone` in `tests/buf8.test` records the inv_1's input in the hd ring at 1.8 V and drives an inv_1 alone, loaded by the next two stages, with that waveform, and its delay must lie within 1% of the same stage's in the ring. The test prints both delays.

The pins and ties are set in `ring_cells` of `config/cells.tcl`. `homogeneous_rings` names the cells that `make` sweeps (all six) and `sample_homogeneous_rings` those of `make sample` (inv_1 and mux2_1). Before any deck is built, the kit's function of each cell is evaluated with its ties at both levels of the ring pin, and a stage that does not invert stops the run with the ring's library, cell and ties. A side pin tied the wrong way holds every stage output at one level, and such a deck would otherwise fail only after its three retries (test `wrong-tie-deck`, 28 s for hd nand2_2 with B tied to VGND at a coarse step). The stress and plain comparisons are run for inv_1 alone. In `reports/rings.md` of run a4b1347 every ring oscillates from 1.8 V down to 1.0 V. At 1.8 V the hd rings take 0.528 ns (inv_1), 0.662 ns (nand2_2), 1.316 ns (a21oi_1), 3.845 ns (mux2_1), 1.970 ns (xor2_1) and 1.325 ns (buf_8), and the hdll rings 0.602, 0.751, 1.512, 4.380, 2.325 and 1.524 ns. Eq. (1) lies within 10% of ngspice for every ring at 1.8 V and 1.2 V: the worst is hd nand2_2 at 1.2 V, -6.47%, xor2_1 lies at -0.52% to +1.17% and buf_8 at -1.05% to -2.82%. The closing inv_1 takes 8.46% (hd) and 8.48% (hdll) of the buf_8 ring's period at 1.8 V and 7.32% and 7.58% at 1.0 V.

Eq. (1) holds the side pins of every stage of its OpenSTA chain at the ring's ties with `set_case_analysis`, so that an arc with timing groups under `when` conditions is timed by the group of the ring's own state. OpenSTA 3.1.0 times the path through that group but merges the output slews of every group of the arc, so the chain script also disables every arc that the ties leave constant. The tests of Eq. (1) hold a chain of a two-input cell, whose two groups on one pin differ threefold in their constant and load terms, to the period worked by hand in both tie orders.

### Extraction rings

The three extraction rings are listed in `config/cells.tcl`:

| Ring | Stages |
|---|---|
| `inv_std` | seven inv_1 of the library |
| `npass_i` | the project's INV-NPASS-I, then six inv_1 of the library |
| `ppass_i` | the project's INV-PPASS-I, then six inv_1 of the library |

The slow stage comes first, so that the measured node is the output of an inv_1, which restores the levels that the slow stage leaves short of the rails.

### Runs from a saved state

The sensitivity and Monte Carlo decks run one ring at one supply many times with different device parameters. The first run of such a batch starts from the logic state and runs the long way, as above, and its voltage at every stage output and at every inner net of each stage is measured at its last measured crossing. Every other run starts from those voltages (`.ic` in a second deck), settles for two periods and takes the mean of the next two, in a window of five periods of the first run. Crossings are counted from a quarter of the first run's period on, so the crossing at time zero is never counted. A run that stops short of its window fails its deck at once with its number. A run with too few crossings runs again alone from the same state, with a window four times longer, at most three times. The settling, measured and window periods are set in `config/sweep.tcl`.

In the `.ci/run` of commit fec3882, the test file `tests/saved.test` held the period of a run from the saved state to the same run's period in the long window within 0.01%. The run has the first sensitive device of stage 1 shifted by 10 mV, on each extraction ring of both libraries at 0.90 V and 1.80 V. At the sensitivity decks' tolerances the worst case is -0.00023%, and at the Monte Carlo decks' `reltol=1e-5` it is +0.00709% (hd PPASS-I at 0.90 V). The same file holds dF/dVth of the NPASS-I pass gate and of the stage 4 nMOS at 0.90 V to the long window's within 1%, and the stage 4 nMOS gives -0.270% (hd) and -0.326% (hdll). The runs settle for two periods, because after one settling period the stage 4 nMOS of hdll gave +1.49%.

Measured on one worker in probe decks outside the project's commands, on the tree of commit e5fdb96 and with a cache of their own, an NPASS-I sensitivity deck of 61 runs at 0.90 V or 1.80 V costs 1.02 s to 1.26 s a run in either library, of which the 60 runs from the saved state take 0.99 s to 1.21 s each, against 2.39 s to 2.91 s a run the long way. A Monte Carlo deck of 50 samples of the hd INV-STD or NPASS-I ring costs 0.28 s to 0.32 s a sample against 0.53 s to 0.61 s, except NPASS-I at 0.90 V (0.62 s against 0.95 s), where 8 of the 50 samples are too slow for the window and run again alone.

### The project's cells

INV-NPASS-I and INV-PPASS-I are in `cells/`, built from `sky130_fd_pr` devices. In INV-NPASS-I an nfet pass gate with its gate at VPWR drives the gate of an inverter, so the inverter's input rises only to VPWR less the pass gate's threshold, and its falling output is slow. INV-PPASS-I is the mirror image with a pfet pass gate at VGND and a slow rising output. The sensitive devices are the pass gate and the inverter device of the slow edge. These cells have no layout, so they are simulated from their schematics.

The sizes and flavours were chosen by `lucidring sizing`, which sweeps the candidates of `config/sizing.tcl` as the range study does, closed by six extracted inv_1 stages, at tt and ss, and writes `reports/cell_sizing.md`. A candidate is usable when the range rule allows a supply at tt in both libraries and the slow stage holds at least half of the period at the lowest allowed supply. The usable candidates are ranked by their lowest allowed supply at tt, then at ss, then by the share. The command fails when the netlists in `cells/` differ from the first candidate. It is a design step and is not part of `make`.

### Kit sigma

`lucidring kit-sigma` measures the kit's own sigma of delvto for every device geometry and flavour that the six cells of both libraries and the project's cells use. A deck holds 200 copies of one device with `MC_MM_SWITCH=1`, each drawing its own deviate, under a fixed `.option seed` that is the base seed of `config/seeds.tcl` plus a checksum of the model and size. The sigma is the sample standard deviation about the mean, because some flavours (pfet_01v8_hvt) carry a non-zero nominal delvto. The results are in `reports/kit_sigma.md`. The kit draws one deviate for a card whatever its `m`, so every row is the sigma of one finger.

### Range study

`lucidring range` sweeps the three extraction rings of both libraries from 1.95 V down to 0.80 V in 0.05 V steps at tt, ss and ff, until each stops. At every supply up to the corner's own (1.80 V at tt, 1.44 V at ss, 1.95 V at ff) the ring is run again with its sensitive devices shifted by four kit sigmas toward the slow side (an nMOS delvto up, a pMOS delvto down, each sigma divided by the root of the card's fingers), with the nominal period as the expected one. A ring stops when its crossings do not show within the retried windows, so a shifted ring more than about 45 times slower than the nominal one counts as stopped, or when its measured node swings less than 80% of the supply.

The range rule allows a supply when the nominal ring oscillates there and at every supply above it up to the corner's own, when it still oscillates 0.1 V lower with no supply in between where it stopped, and when the shifted ring oscillates there and at every supply above it. The lowest allowed supply at tt is written in `config/sweep.tcl`, and `lucidring range` fails when the study and that file disagree. `ring::check_supply` refuses any supply outside the allowed sweep. The ranges at ss and ff are reported for the shuttle team in `reports/ring_range.md`, with each ring's period, the slow stage's share of the period and the shifted ring's slowdown at every supply.

## Sensitivities

`lucidring sensitivity` computes dF/dVth and dF/dL of every perturbed device of the three extraction rings of both libraries at tt, at every supply of the allowed sweep in 0.1 V steps. Each is a central difference of ±10 mV on the device's `delvto` and ±1 nm on `xl`, with the steps in `config/sensitivity.tcl`.

| Parameter | How the step is applied |
|---|---|
| Vth | `alter @m.<instance>.m<model>[delvto]` to the instance's own value plus the step; the deck reads the own value first, because pfet_01v8_hvt carries a non-zero one |
| L | `altermod @<instance>:<bin>[xl]` to the own value plus the step, on the instance's own model copy; `l` itself is never changed, because the devices sit at the smallest bin |

The model bin of each device is found by a probe deck that asks every bin of the device's model for its `lmin`, and only the bin that ngspice chose answers. The probe's result is cached with the deck, which holds the netlist. INV-STD has seven equal stages, so only stage 1 is perturbed and its sensitivities stand for each stage. Every device of the NPASS-I and PPASS-I rings is perturbed. In the extracted netlists every finger is its own device, so each finger has its own sensitivity. A card with `m=k`, as in the plain hdll netlists and test `card-fingers`, is one ngspice device, so its step moves all k fingers and its sensitivity is that of the card.

Every step of one ring at one supply follows the nominal run and starts from its saved state (see Runs from a saved state). Each deck reads the own values of every perturbed parameter, and each run sets its parameter, runs `tran`, prints the time it reached, its period and its swing with the run's number, and puts the parameter back. The maximum time step is the nominal period that the range study measured at the same supply divided by 200, as for the ring sweeps. `make sample` needs those periods and not the range rule, so it sweeps the nominal rings alone from the top of the range study down to its lowest studied supply, with the range study's own decks, and runs none of the shifted rings (test `nominal-same-periods` in `tests/range.test` holds the periods of such a sweep equal to the whole study's). The simulator tolerances of the sensitivity decks are tighter (`reltol=1e-7 vntol=1e-9` against the sweeps' `reltol=1e-5`, set in `config/sensitivity.tcl`). An inv_1 stage far from the slow stage of NPASS-I or PPASS-I moves F by only 2 to 5 parts in 10^4 over its ±10 mV step, and at `reltol=1e-5` the time-step noise of the period was of the same order.

Two checks run at both ends of each allowed sweep, on dF/dVth and dF/dL of the sensitive devices of each ring and on dF/dVth of every other perturbed device, which the ratios of the report use. The central difference at twice the step, and the one at half the maximum time step, must each stay within 1% of the sensitivity. In `reports/sensitivity.md` of run bb1a810, 304 checks run and 31 miss, each standing in `signoff/pending` with its measured error. Twelve are dF/dL checks of nMOS lengths at twice the step, because the kit's nfet current is not smooth in L at the drawn length. Sixteen are dF/dVth checks at twice the step at 0.90 V, where twice the step shows the curvature of F in Vth. Three are time-step checks between 1.1% and 1.6% (hd INV-STD dF/dL at 1.80 V, hd NPASS-I stage6.X0 and hdll NPASS-I stage7.X1 dF/dVth at 0.90 V). The largest misses fall on devices whose dF/dVth is below 1% of the slow stage's. `lucidring sensitivity` fails when a miss is missing from the list or a listed check passes. The report's last table runs every dF/dVth at the ends of each sweep again at the sweeps' `reltol=1e-5`. It is a report and not a check, so only `make` runs it, and the report of `make sample` says that it was not run. The sensitive devices of NPASS-I and PPASS-I move by at most 0.50%, so their Eq. (6) is not affected, and those of INV-STD by at most 1.43%, while the other devices of NPASS-I and PPASS-I move by up to 31%, which is why the ratios need the tighter tolerances.

`reports/sensitivity.md` gives the nominal frequencies, every sensitivity across the sweep in Hz/V and Hz/m, the ratio of each slow-stage device's |dF/dVth| to the median of the six inv_1 stages of the same ring, the paper's ratios beside them for comparison only, and the checks.

The Vth step is checked against a single-device DC bench (`tests/bench.test`), which writes its deviation with the same deck writer. The drain current at Vgs = Vds = VDD moves by gm × 10 mV within 30%, with the sense of the device type. The shift is 15% to 18% beyond gm × 10 mV, because BSIM4's mobility degradation follows Vth as well as the overdrive, and the 30% still fails a factor of 2 or a swapped sign. The planted fault `tests/faults/delvto_millivolts.patch` writes the deviation in millivolts, and the bench fails it with a shift about 90 times gm × 10 mV. The same bench shows that 1 nm of `xl` equals a drawn length 1 nm longer at 0.16 um to four digits. For pfet_01v8_hvt that holds only when the kit's length-dependent `delvto` is held, which `xl` leaves out and which changes the current step of 1 nm by 3.3%.

The same bench measures what the stress keys of the kit CDL (`sa`, `sb` and `sd`, which the extracted netlists do not carry) do to the two inv_1 devices of the hd CDL, with the sizes and values read from the CDL. At |Vgs| = |Vds| = 1.8 V they lower the nfet_01v8 current by 5.87% and raise the pfet_01v8_hvt current by 15.71%. Each shift must stay within 30% of its expected value in `config/sensitivity.tcl` (-5.9% and +15.7%), so half or twice a shift and a swapped sign fail.

## Variation models and Eq. (6)

A variation model in `config/variation/` gives every device its sigma of Vth and of L by one of three rules.

| Model | Rule | sigma of a device |
|---|---|---|
| `uniform` | uniform | 15 mV for an nMOS, 10 mV for a pMOS and 1 nm for L, each divided by the root of the card's fingers |
| `kit_like` | kit-shaped | k_N or k_P (both 1) times the kit's own sigma of one finger of that geometry, and 1 nm for L, each divided by the root of the card's fingers |
| `kit` | kit | the kit-shaped rule with k_N = k_P = 1 and no L sigma, computed by the same function |

The kit's own sigma of one finger comes from the kit sigma probe. A card of k fingers (`m=k` on a plain hdll card) varies as k independent fingers do, so its sigma is that of one finger over √k, and a hd twin drawn as k separate devices gets the same variance. The extracted netlists that every deck simulates draw each finger as its own device, so there the rule divides by 1. The tests of the rule keep the plain hdll nand2_2 cards (`m=2`) as their case.

`lucidring eq6` predicts the frequency variance after Eq. (6) from the sensitivities: the sum over devices of (dF/dVth)² σ_Vth² + (dF/dL)² σ_L², where stage 1 of INV-STD counts for each of its seven stages. `reports/eq6.md` gives sigma_F / F0 of every ring, library and supply under each model, and the shares of the variance from VthN, VthP and L. A comparison is made on variances, and a negative or non-numeric predicted variance is a failed comparison with its own message. The hand check of `tests/eq6.test` holds Eq. (6) of an nMOS and a pMOS whose sensitivities have opposite signs to the sum of squares worked by hand, and the planted fault `tests/faults/eq6_unsquared.patch`, which sums the sensitivities unsquared, turns it into a negative variance. Its comparison with the Monte Carlo follows.

## Monte Carlo

`lucidring montecarlo` runs 200 samples of the three extraction rings of both libraries at every supply of the sweep, with the variation model named in `config/montecarlo.tcl` (`uniform`: 15 mV for an nMOS and 10 mV for a pMOS, the kit's own sigma of the slow-stage inverter devices as the cells were first sized, and 1 nm for L). Each sample draws a Gaussian `delvto` and `xl` deviation for every device of every stage in Tcl, under the base seed of `config/seeds.tcl` plus the sample number, in sorted order of ring type and device, so a sample keeps its draws when a ring type sorted after the others is added. The deviates come from SplitMix64, because Tcl's own `rand` gives nearly equal first draws after seeds one apart. The samples of one ring at one supply follow a run at the own values and start from its saved state (see Runs from a saved state), and every ring and supply of a sample shares its draws. A sample sets every device to its own values plus its deviations with `alter` and `altermod`. A sample whose ring stops fails its deck and the study.

Each ring and supply is compared with Eq. (6) on variances, and `reports/montecarlo.md` gives three figures for each: the Eq. (6) error of sigma, the paired error (the sigma of the linear model F0 + Σ S_i Δ_i on the same draws against the Monte Carlo sigma, which has no sampling term), and the chi-square probability of a sigma ratio at least as far from 1 with 199 degrees of freedom. The gated comparisons of `config/comparisons.tcl` (the three rings of each library at 0.90 V and 1.80 V) must hold the Eq. (6) error within 15%, and the study stops where one misses. A ring and supply whose paired error passes 5% is outside the linear range, and the report names it. The report also gives a histogram of each ring and library by (F - mean) / sigma at every supply, and gnuplot draws the same as PNG plots in `build/plots/`.

## Results

| Path | Contents |
|---|---|
| `liberty/` | the committed libraries, one file for each library and written corner with every built cell, generated by `make` |
| `liberty/sample/` | the committed sample libraries (inv_1 and mux2_1), generated by `make sample` and copied by `lucidring keep-sample` |
| `config/index/` | the committed index of every arc of every built cell, generated by `lucidring index` |
| `reports/index.md` | each committed index, its quarter-point lattice check and the slowest side state of each timing group |
| `reports/arc_check.md` | each written arc's final grid and the worst point of each table at the check lattice |
| `reports/rings.md` | the wiring of each ring cell, the ring periods of every swept cell in both libraries on the extracted netlists, the inv_1 stress and plain periods beside them, and the Eq. (1) comparison of every ring |
| `reports/kit_tables.md` | the median and worst error of the inv_1 timing tables of both libraries against the kit's own, on the extracted and the stress view, and the share of the excess that the stress keys remove |
| `reports/kit_sigma.md` | the kit's own sigma of delvto of every device geometry |
| `reports/ring_range.md` | the range of each extraction ring at tt, ss and ff, with periods, slow-stage shares and shifted slowdowns |
| `reports/cell_sizing.md` | the candidate slow stages and the one chosen for `cells/` |
| `reports/sensitivity.md` | the per-transistor sensitivities of the extraction rings, the slow-stage ratios and the step checks |
| `reports/eq6.md` | the frequency sigma that Eq. (6) predicts for each ring, library and supply under each variation model |
| `reports/montecarlo.md` | the injected Monte Carlo of the extraction rings against Eq. (6), with its histograms |
| `reports/histograms.md` | the error of every written timing table against the kit's own tables and against signoff's ngspice runs, by library and cell, with its text histograms (the PNG plots are in `build/plots/`) |
| `signoff/pending` | every part of the specification that is not built or not met, with its reason |
| `doc/design_review.rst` | the project's review table: each finding, its fix and the test or run that covers it |

Nothing is released while `signoff/pending` holds a row.

## Repository

| Folder | Contents |
|---|---|
| `bin/` | the `lucidring` command |
| `tcl/` | the Tcl package, one file per stage |
| `decks/` | SPICE deck templates |
| `cells/` | the project's INV-NPASS-I and INV-PPASS-I netlists |
| `config/` | libraries, corners, cells and ring types, the ring sweeps and allowed sweeps, seeds, the sizing candidates, the sensitivity steps and the variation models |
| `signoff/` | signoff configurations and the pending list |
| `liberty/` | committed Liberty samples |
| `reports/` | committed short reports |
| `tests/` | tcltest files, `cases/` (inputs the project writes), `fixtures/` (files taken from elsewhere), `faults/` |
| `doc/` | the review table |

`build/` and `tests/work/` hold results and scratch files, and git ignores them.
