# Rings

Each ring has seven stages and starts from `.ic` values of one valid state on every stage output but the measured node, so it oscillates from the first step. The period is the mean of five consecutive periods at VDD/2 after three start-up periods. The maximum time step is the expected period divided by 200, with gear integration and `reltol=1e-5`. A window with too few crossings is retried at most three times at four times the length, and a ring that still does not oscillate stops the run with its name and supply. The supplies of every ring sweep of `reports/rings.md` are set in `config/sweep.tcl`. In that report (run 948391d) the extracted inv_1 ring at 1.8 V is 1.422 (hd) and 1.490 (hdll) times as slow as the same ring on the plain netlists, 1.519 and 2.428 times at 1.0 V, and Eq. (1) on the written Liberty lies within -1.07% and -4.38% (hd) and -1.30% and -2.11% (hdll) of ngspice at 1.8 V and 1.2 V. The same report gives the rings on the stress view at 0.951 (hd) and 0.948 (hdll) times the extracted period at 1.8 V, and 0.684 and 0.617 times at 1.0 V. Silicon carries the stress, so the shuttle team's ring predictions from the extracted netlists move by that ratio.

## Rings of one kit cell

`lucidring rings` sweeps rings of seven equal stages of one kit cell in both libraries, compares two supplies of every ring with Eq. (1), sweeps the inv_1 rings on the stress view and on the plain netlists for comparison, and writes `reports/rings.md`. Each stage reads the output of the stage before it on its ring pin, and its side pins are tied to VPWR or VGND so that it inverts:

| Cell | Ring pin | Side pins | Stage |
|---|---|---|---|
| inv_1 | A | none | Y = !A |
| nand2_2 | A | B to VPWR | Y = !A |
| a21oi_1 | A1 | A2 to VPWR, B1 to VGND | Y = !A1 |
| mux2_1 | S | A0 to VPWR, A1 to VGND | X = !S |
| xor2_1 | A | B to VPWR | X = !A |
| buf_8 | A | none | X = A, closed by one inv_1 |

buf_8 follows its ring pin, so its ring closes through one inv_1 of the same library, placed as stage 1, where it reads the last buf_8, so that the measured node stays the last stage's output. Its stages are not equal, and `reports/rings.md` gives the share of the period that the closing inv_1 takes at every supply, from its own delay over a rising and a falling edge. Its Eq. (1) chain holds the inv_1 and the seven buf_8 in ring order. Test `share-alone` in `tests/buf8.test` records the inv_1's input in the hd ring at 1.8 V and drives an inv_1 alone, loaded by the next two stages, with that waveform, and its delay must lie within 1% of the same stage's in the ring. The test prints both delays.

The pins and ties are set in `ring_cells` of `config/cells.tcl`. `homogeneous_rings` names the cells that `make` sweeps (all six) and `sample_homogeneous_rings` those of `make sample` (inv_1 and mux2_1). Before any deck is built, the kit's function of each cell is evaluated with its ties at both levels of the ring pin, and a stage that does not invert stops the run with the ring's library, cell and ties. A side pin tied the wrong way holds every stage output at one level, and such a deck would otherwise fail only after its three retries (test `wrong-tie-deck`, 28 s for hd nand2_2 with B tied to VGND at a coarse step). The stress and plain comparisons are run for inv_1 alone. In `reports/rings.md` of run 948391d every ring oscillates from 1.8 V down to 1.0 V. At 1.8 V the hd rings take 0.528 ns (inv_1), 0.662 ns (nand2_2), 1.316 ns (a21oi_1), 3.845 ns (mux2_1), 1.970 ns (xor2_1) and 1.325 ns (buf_8), and the hdll rings 0.602, 0.751, 1.512, 4.380, 2.325 and 1.524 ns. Eq. (1) lies within 10% of ngspice for every ring at 1.8 V and 1.2 V: the worst is hd nand2_2 at 1.2 V, -6.47%, xor2_1 lies at +2.13% to +3.41%, a21oi_1 at +2.63% to +4.57%, mux2_1 at +1.81% to +2.70% and buf_8 at -1.05% to -2.81%. The tables measure every edge from the DC operating point, while a ring stage follows the opposite edge half a period earlier; with the tables measured after the opposite edge, a21oi_1 had lain at -1.48% to +1.10% and xor2_1 at -0.52% to +1.17% (run 14aacc5). The change of a stage's delay from DC to the ring's half period is not reported yet (`unbuilt:repair/input-history`). The closing inv_1 takes 8.46% (hd) and 8.48% (hdll) of the buf_8 ring's period at 1.8 V and 7.32% and 7.58% at 1.0 V.

Eq. (1) holds the side pins of every stage of its OpenSTA chain at the ring's ties with `set_case_analysis`, so that an arc with timing groups under `when` conditions is timed by the group of the ring's own state. OpenSTA 3.1.0 times the path through that group but merges the output slews of every group of the arc, so the chain script also disables every arc that the ties leave constant. The tests of Eq. (1) hold a chain of a two-input cell, whose two groups on one pin differ threefold in their constant and load terms, to the period worked by hand in both tie orders.

## Extraction rings

The three extraction rings are listed in `config/cells.tcl`:

| Ring | Stages |
|---|---|
| `inv_std` | seven inv_1 of the library |
| `npass_i` | the project's INV-NPASS-I, then six inv_1 of the library |
| `ppass_i` | the project's INV-PPASS-I, then six inv_1 of the library |

The slow stage comes first, so that the measured node is the output of an inv_1, which restores the levels that the slow stage leaves short of the rails.

## Runs from a saved state

The sensitivity and Monte Carlo decks run one ring at one supply many times with different device parameters. The first run of such a batch starts from the logic state and runs the long way, as above, and its voltage at every stage output and at every inner net of each stage is measured at its last measured crossing. Every other run starts from those voltages (`.ic` in a second deck), settles for two periods and takes the mean of the next two, in a window of five periods of the first run. Crossings are counted from a quarter of the first run's period on, so the crossing at time zero is never counted. A run that stops short of its window fails its deck at once with its number. A run with too few crossings runs again alone from the same state, with a window four times longer, at most three times. The settling, measured and window periods are set in `config/sweep.tcl`.

In the `.ci/run` of commit fec3882, the test file `tests/saved.test` held the period of a run from the saved state to the same run's period in the long window within 0.01%. The run has the first sensitive device of stage 1 shifted by 10 mV, on each extraction ring of both libraries at 0.90 V and 1.80 V. At the sensitivity decks' tolerances the worst case is -0.00023%, and at the Monte Carlo decks' `reltol=1e-5` it is +0.00709% (hd PPASS-I at 0.90 V). The same file holds dF/dVth of the NPASS-I pass gate and of the stage 4 nMOS at 0.90 V to the long window's within 1%, and the stage 4 nMOS gives -0.270% (hd) and -0.326% (hdll). The runs settle for two periods, because after one settling period the stage 4 nMOS of hdll gave +1.49%.

Measured on one worker in probe decks outside the project's commands, on the tree of commit e5fdb96 and with a cache of their own, an NPASS-I sensitivity deck of 61 runs at 0.90 V or 1.80 V costs 1.02 s to 1.26 s a run in either library, of which the 60 runs from the saved state take 0.99 s to 1.21 s each, against 2.39 s to 2.91 s a run the long way. A Monte Carlo deck of 50 samples of the hd INV-STD or NPASS-I ring costs 0.28 s to 0.32 s a sample against 0.53 s to 0.61 s, except NPASS-I at 0.90 V (0.62 s against 0.95 s), where 8 of the 50 samples are too slow for the window and run again alone.

The Monte Carlo decks have a saved-state window of their own (`window` in `config/montecarlo.tcl`), because their bound is the Monte Carlo sigma and not a sensitivity. A sample's period error against the same sample's long window must stay below 1% of that ring and supply's Monte Carlo sigma, which adds at most 0.01% to the variance. In a probe outside the project's commands, on the tree of commit 8567990, samples 1 to 5 of the three hd extraction rings at 0.90 V and 1.80 V were run in the long window and from the saved state with four windows (settle 1 and measure 1 in a window of 3 periods, 1 and 2 in 4, 2 and 1 in 4, and 2 and 2 in 5). Every window held every sample. The shortest had its worst case on hd PPASS-I at 1.80 V, +0.00893% against a bound of 0.02434%, and on hd NPASS-I at 1.80 V, +0.00818% against 0.01725%. The Monte Carlo decks therefore settle for 1 period and measure 1 in a window of 3. Test `window-held` in `tests/montecarlo.test` runs the same samples with the decks' own window and holds each to the bound. Its worst case is 0.22 of the bound (hd PPASS-I at 1.80 V). The sensitivity decks keep 2 and 2 in a window of 5.

## The project's cells

INV-NPASS-I and INV-PPASS-I are in `cells/`, built from `sky130_fd_pr` devices. In INV-NPASS-I an nfet pass gate with its gate at VPWR drives the gate of an inverter, so the inverter's input rises only to VPWR less the pass gate's threshold, and its falling output is slow. INV-PPASS-I is the mirror image with a pfet pass gate at VGND and a slow rising output. The sensitive devices are the pass gate and the inverter device of the slow edge. These cells have no layout, so they are simulated from their schematics.

The sizes and flavours were chosen by `lucidring sizing`, which sweeps the candidates of `config/sizing.tcl` as the range study does, closed by six extracted inv_1 stages, at tt and ss, and writes `reports/cell_sizing.md`. A candidate is usable when the range rule allows a supply at tt in both libraries and the slow stage holds at least half of the period at the lowest allowed supply. The usable candidates are ranked by their lowest allowed supply at tt, then at ss, then by the share. The command fails when the netlists in `cells/` differ from the first candidate. It is a design step and is not part of `make`.

## Range study

`lucidring range` sweeps the three extraction rings of both libraries from 1.95 V down to 0.80 V in 0.05 V steps at tt, ss and ff, until each stops. At every supply up to the corner's own (1.80 V at tt, 1.44 V at ss, 1.95 V at ff) the ring is run again with its sensitive devices shifted by four kit sigmas toward the slow side (an nMOS delvto up, a pMOS delvto down, each sigma divided by the root of the card's fingers), with the nominal period as the expected one. A ring stops when its crossings do not show within the retried windows, or when its measured node swings less than 80% of the supply.

The range rule allows a supply when the nominal ring oscillates there and at every supply above it up to the corner's own, when it still oscillates 0.1 V lower with no supply in between where it stopped, and when the shifted ring oscillates there and at every supply above it. The lowest allowed supply at tt is written in `config/sweep.tcl`, and `lucidring range` fails when the study and that file disagree. `ring::check_supply` refuses any supply outside the allowed sweep. The ranges at ss and ff are reported for the shuttle team in `reports/ring_range.md`, with each ring's period, the slow stage's share of the period and the shifted ring's slowdown at every supply. The hdll figures at ss and ff depend on the pMOS bin (see *Kit views*).
