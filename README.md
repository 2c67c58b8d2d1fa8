# lucidring

lucidring is a Tcl 8.6 study of ring-oscillator variability extraction on sky130. It reads the kit's cell netlists, simulates them in ngspice 45, and writes its own NLDM Liberty of sky130_fd_sc_hd and sky130_fd_sc_hdll cells, which OpenSTA and Yosys read. It builds seven-stage ring oscillators of the same cells and compares their periods with Eq. (1) of *Inhomogeneous Ring Oscillator for Within-Die Variability and RTN Characterization*, evaluated by OpenSTA on the written Liberty. Every number in its libraries and reports comes from its own ngspice runs.

The method is described in the architecture and its design review. This guide covers setting up, running and reading the results.

## Setting up and running

On a fresh machine two commands do all the set-up and work:

```
make          # characterise, write the libraries, sweep the rings, write the reports
make test     # run the tests; the last line reads "N passed, N failed"
```

With an empty cache, `.ci/run` (which runs `make`, `make test` and signoff) took 309 s on two cores on a clean clone of commit 4ed82a3, and most of it is `make`. A second `make` runs no simulation, because every ngspice result is cached by the sha256 of its deck, of every file the deck includes and of the ngspice version. `.ci/run` installs what is missing, runs both commands, runs `signoff run` on every configuration in `signoff/`, and prints the pending list.

The kit must be in `$PDK_ROOT` (sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll beside it).

### Packages

| Package | Used for | Source |
|---|---|---|
| Tcl 8.6 | every part of the study | Debian `tcl` |
| tcllib 2.0 | `sha256` (deck keys), `tcltest` (tests), `math::linearalgebra` (extraction, when built) | Debian `tcllib` |
| tcllib's C accelerator | the deck digests, which take 12 ms a deck in pure Tcl and 0.5 ms with it | Debian `tcllib-critcl` |
| coreutils `sha256sum` | hashing the 2 MB model files, which tcllib's pure-Tcl digest reads too slowly | Debian `coreutils` |
| ngspice 45 | every simulation | on the machine |
| OpenSTA 3.1.0 (`sta`) | Eq. (1) of the written Liberty, reading every written file | on the machine |
| Yosys | reading every written file (through `signoff`) | on the machine |
| `signoff` | the project's sign-off | on the machine |

Every package that the specification names is served. gnuplot, which the histograms will need, is not used yet.

### Sign-off

`signoff` is a tool that the project needs and does not write. It reads a configuration in `signoff/`, simulates the kit's own netlists again with its own conversion, and judges the written libraries. Run it from the project's root after `make`:

```
signoff run signoff/lucidring_hd.toml
signoff run signoff/lucidring_hdll.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

## Commands

| Command | What it does |
|---|---|
| `bin/lucidring liberty` | characterises the sample cells of both libraries and writes `build/liberty/sample/`, the Eq. (1) check libraries in `build/liberty/check/` and `reports/arc_check.md` |
| `bin/lucidring rings` | sweeps the inv_1 rings of both libraries, compares two supplies with Eq. (1), and writes `reports/rings_inv_1.md` |
| `bin/lucidring run` | both of the above (`make`) |
| `bin/lucidring sample` | copies the built sample libraries into `liberty/sample/` (`make sample`) |
| `bin/lucidring pending` | checks and prints `signoff/pending` |

A command that fails prints the job, cell or file at fault. A failed ngspice job leaves its deck and log in its worker folder (`build/run/worker1` or `build/run/worker2`) and nothing is cached for it.

## How a library is characterised

Each cell arc is simulated on the kit cell's own grid of input slew and output load. One deck holds a rising and a falling input edge, so it gives both output edges. The input is a straight ramp whose time between the slew thresholds is the index value times `slew_derate_from_library` (1.0 for hd, 0.75 for hdll). Delay runs from the input threshold to the output threshold, and the written slew is the output time between the slew thresholds divided by the derate. The thresholds, units and operating conditions are read from the kit Liberty of the same library and corner, and never typed into the project.

The maximum time step of a deck is a fiftieth of the expected output edge, which is the larger of a 5 kohm drive into the load and the input ramp divided by 20 (the cell's gain sharpens a slow ramp). The input crossings need no step of their own, because the corners of the ramp are breakpoints and the ramp is straight between them. Each run is then checked on its own measured output edge: where the time between the slew thresholds holds fewer than 25 steps, the deck is run once more with a fiftieth of that time as its step, and a deck that still falls short stops the build.

The grid is refined where bilinear interpolation would be poor. A midpoint is simulated between every pair of neighbouring index values and at the centre of every cell of the grid. Where interpolation misses a midpoint's delay or slew by more than 2% or 1 ps, whichever is larger, the midpoint joins the index. At most two rounds are run and each index holds at most 13 points. The final grid is then checked at a fixed lattice of points that are not grid points: a quarter, a half and three quarters of every interval of both indexes, on the grid lines and between them, so 2,232 points on a 13 × 13 grid. The quarter points are simulated for this check alone. Each is simulated with the same deck and compared with the bilinear value of the tables against the specification's arc bound of 5% or 2 ps, whichever is larger. An arc that misses it is left out of the written library and must stand on the pending list with its error. `reports/arc_check.md` gives each arc's final grid and the worst lattice point of each of its tables, and `build/liberty/refinement.txt` holds the same in text.

Where a cell has side inputs, every side state that sensitises an arc is simulated and the table holds the slowest. Pin capacitance is the charge into the pin over the swing, rise and fall separately. Leakage is the power from every source in each input state. Internal energy is the supply energy of an edge less the leakage of its window and, for a rising output, the energy that the supply gave the load, which is VDD × C × the output's swing over the window. The leakage of a window is the static supply power of the input level that the edge ends in, from an operating point at the end of the same deck, times the window's length.

Every written table is then searched for a point far off its neighbours, along its rows and its columns. An inner point is judged against the line through its two neighbours, and an end point against the nearest two inner points that passed. A point further from that line than its larger neighbour's magnitude (so twice its equal neighbours, or of the opposite sign) stops the build with its table, row and column, because it marks a broken measurement and not a property of the cell.

The hd netlists are read from the kit SPICE as they are. The hdll CDL cards become X instances of the `sky130_fd_pr__` devices with their `w`, `l`, `m`, `mult`, `sa`, `sb` and `sd`. The stress keys `sa`, `sb` and `sd` lower an hdll nMOS current against the same hd device, which has none. In the `.ci/run` of commit 544b979, test `kit-ngspice-1` printed an hdll/hd current ratio of 0.9413 for inv_1 and 0.9363 for nand2_2 at Vgs = Vds = 1.8 V, and 1.0000 for both with the stress keys removed. So the two libraries differ by more than their drawn sizes.

The written files say `driver_model : "ramp"` for both libraries, because both are characterised with a straight ramp, as signoff simulates them.

## Rings

Each ring has seven stages of one kit cell and starts from `.ic` values of one valid state, so it oscillates from the first step. The period is the mean of five consecutive periods at VDD/2 after three start-up periods. The maximum time step is the expected period divided by 200, with gear integration and `reltol=1e-5`. A window with too few crossings is retried at most three times at four times the length, and a ring that still does not oscillate stops the run with its name and supply. The supply sweep is set in `config/sweep.tcl`.

## Results

| Path | Contents |
|---|---|
| `liberty/sample/` | the committed sample libraries, generated by `make` and `make sample` |
| `reports/arc_check.md` | each written arc's final grid and the worst point of each table at the check lattice |
| `reports/rings_inv_1.md` | the inv_1 ring periods of both libraries and the Eq. (1) comparison |
| `signoff/pending` | every part of the specification that is not built or not met, with its reason |
| `doc/design_review.rst` | the project's review table: each finding, its fix and the test or run that covers it |

Nothing is released while `signoff/pending` holds a row.

## Repository

| Folder | Contents |
|---|---|
| `bin/` | the `lucidring` command |
| `tcl/` | the Tcl package, one file per stage |
| `decks/` | SPICE deck templates |
| `config/` | libraries, corners, cells and the ring sweep |
| `signoff/` | signoff configurations and the pending list |
| `liberty/` | committed Liberty samples |
| `reports/` | committed short reports |
| `tests/` | tcltest files, `cases/` (inputs the project writes), `fixtures/` (files taken from elsewhere), `faults/` |
| `doc/` | the review table |

`build/` and `tests/work/` hold results and scratch files, and git ignores them.
