# Characterising a library

A written library holds the NLDM tables, pin capacitances, leakage and internal energy of every built cell (inv_1, nand2_2, a21oi_1, mux2_1, xor2_1 and buf_8), simulated from the kit cell's extracted layout on the grid that the index search committed. `lucidring liberty` characterises the cells of a build on their committed indexes. `sample` (the default) writes inv_1 and mux2_1 of both libraries to `build/liberty/sample/` and its report to `build/reports/`, and `full` writes every built cell to the committed libraries in `liberty/` and `reports/arc_check.md`. Both write the Eq. (1) check libraries to `build/liberty/check/`.

## Function check

Before any arc is simulated, the cell's function, which the Liberty writer takes from the kit Verilog, is checked against a DC truth table of its extracted netlist. One deck sets every input to 0 or VDD in each input state in turn, finds the operating point and prints every output voltage. The plot is destroyed before the next state, because a state whose operating point made no plot would otherwise print the voltage of the state before it. An output above 90% of VDD is a 1 and one below 10% is a 0. An output between the two levels, or at the level opposite to the function, stops the build with the library, cell, input state and voltage, so such a cell is never written. `tests/truth.test` holds nand2_2, a21oi_1 and mux2_1 of both libraries to their kit functions at tt_025C_1v80. It fails a mux with A0 and A1 swapped, a nor function on nand2_2, an inv_1 netlist that buffers, and an inv_1 netlist whose output a second pull-down holds at 0.38 V.

## Arc decks

Each cell arc is simulated on the kit cell's own grid of input slew and output load. One deck covers every load of one input slew of one arc and side state, because loading the device models costs more than a short transient. Its control block runs the loads in turn and changes only what differs between them: the load (with `alter`), the timing of the input source, and the step and window, which depend on the load. Each load has two runs, one with the input rising and one with it falling. Each run is a transient of its own that starts from the DC operating point of its initial input level, so every measured edge has the same input history, the one that signoff's arcs check simulates, and none follows the charge that an earlier edge left on the inner node of a series stack. Every arc and pin deck sets `option gmin=1e-12`, because that inner node settles at the operating point where leakage meets gmin. Each run prints its figures with its number (`delay_r7`) and the simulation time it reached, and the plot is destroyed before the next run. Runs 2k-1 and 2k of a deck are the rising and the falling input at its k-th load, and each gives one output edge. The input is a straight ramp whose time between the slew thresholds is the index value times `slew_derate_from_library` (1.0 for hd, 0.75 for hdll). Delay runs from the input threshold to the output threshold, and the written slew is the output time between the slew thresholds divided by the derate. The thresholds, units and operating conditions are read from the kit Liberty of the same library and corner, and never typed into the project.

## Time step

The maximum time step of a run is a fiftieth of the expected output edge, which is the larger of a 5 kohm drive into the load and the input ramp divided by 20 (the cell's gain sharpens a slow ramp), or a 4000th of the windows of the load's two runs together where that is coarser. The input crossings need no step of their own, because the corners of the ramp are breakpoints and the ramp is straight between them. The window sets the step only where the settling time is long, which is where a cell of two stages at a low supply needed settling times 16 times the first estimate: its output edge is then slow, and a fiftieth of the expected edge filled one run with tens of thousands of steps. A batched deck of hd mux2_1 S to X at 1.2 V (0.088 ns, ten loads), as commit ed51825 wrote it and as commit 5ae1fa8 writes it, run by hand with ngspice outside the project's commands, held 691 steps across its first output edge at the lightest load with the edge's step and 69 with a tenth as many steps in the window, took 29 s with the edge's step and 7.1 s with the window's, and moved no delay, slew or supply charge by more than 0.019%. Tests `step-halved-window-hd` and `step-halved-window-hdll` in `tests/nldm.test` halve such a step at 1.2 V, and every delay and slew moves by at most 0.048 of the limit of 0.2% or 0.1 ps (0.029 hd and 0.048 hdll). Each run is then checked on its own measured output edge: where the time between the slew thresholds holds fewer than 25 steps, the run is simulated again alone, in a deck of its own, with a fiftieth of that time as its step and the settling time that it ended with, and a run that still falls short stops the build. buf_8 drives its largest loads (5 pF in hd and 0.67 pF in hdll at tt_025C_1v80) much faster than the 5 kohm drive of the expected edge. The first settling time held at every grid point of its indexes at tt_025C_1v80 in both libraries (every settling factor is 1), and its quarter-point lattice lies within 0.560 (hd) and 0.388 (hdll) of the bound. The step from the expected edge is too coarse at its heavy loads, so the span rule ran 4,960 (hd) and 1,811 (hdll) runs of its index searches for both corners (on the tree of commit 103997d, from an empty cache, where each load has a run for each input edge) again alone with a finer step, and a build from an empty cache pays for them again.

## Settling

A run that stopped short of its window (no convergence, a timestep too small) fails the whole deck at once with the run's number, and is never retried. The settling time after each input ramp is first estimated as 0.2 ns plus 50 kohm times the load. A run whose output has not settled within 1% of the supply by the end of a window runs again alone, in a deck of its own, with a settling time four times longer, at most three times in all, and the cached results say how many such retries it needed. At 1.2 V the extracted inv_1 needed such retries at about half of its points (1,488 hd and 1,628 hdll decks in the `.ci/run` of commit 3997c01), and each cost a whole deck. A midpoint or lattice point therefore starts with the longest settling time that the grid points around it ended with. The index search records in the index file the factor on the first settling time that each grid point ended with, and a build starts every grid point there, so that it does not pay again for the windows that the search found too short. In a `.ci/run` of commit 05563e4, before builds started there and stopped after its hd libraries, the hd sample reran 326 runs in decks of their own (112 for mux2_1 at tt_025C_1v80, and 104 for inv_1 and 110 for mux2_1 at 1.20 V). A point simulated already is not asked for again and keeps the figures of its own deck, so a cached build runs the same decks. In the `.ci/run` of commit 9575fed the two 1.2 V libraries retried 117 (hd) and 153 (hdll) decks.

## Index search and lattice checks

The grid of each arc is found once, by the index search, and committed. `lucidring index CELL` refines the kit cell's grid where bilinear interpolation would be poor. A midpoint is simulated between every pair of neighbouring index values and at the centre of every cell of the grid. Where interpolation misses a midpoint's delay or slew by more than 2% or 1 ps, whichever is larger, the midpoint joins the index. At most two rounds are run and each index holds at most 13 points. The final grid is then checked at the quarter-point lattice, a fixed set of points that are not grid points: a quarter, a half and three quarters of every interval of both indexes, on the grid lines and between them, so 2,232 points on a 13 × 13 grid. Each is simulated with the same batched decks and compared with the bilinear value of the tables against the specification's arc bound of 5% or 2 ps, whichever is larger. The search writes `config/index/LIBRARY/CORNER/CELL.tcl`, a generated file that names its command and run and holds each arc's index, its lattice check and the side state that was slowest at each grid point, and `reports/index.md`, which gathers them. The search is a design step. It runs on the developer's machine when a cell or corner is added and is not part of `make` or CI.

Each index file records a digest of what the search depended on: the batched deck template, the text of every procedure that builds, runs or measures the decks or judges the search, the rule values, the cell's extracted netlist, the kit header and grid, the corner entry and the arcs kept. `make` and `make sample` characterise every cell on its committed index and never search. A missing index, one that does not read as Tcl or holds a bad axis, or one whose digest differs from the current one, stops the build with the cell and file (tests `index-missing`, `index-garbled-*`, `index-mismatched`, `index-changed-netlist` and `index-changed-code` in `tests/index.test`), so a changed template or netlist forces a new search. A build runs the grid points in decks of their own and its check points in others, so that `make` and `make sample` simulate the same grid decks. `make` checks the committed libraries at the half-point lattice of every final grid (every edge midpoint and every cell centre, 456 points on 13 × 13, where bilinear error peaks on a smooth table). `make sample` checks the sample at every cell centre and at the edge midpoints of the last interval of each axis. The 1.2 V check libraries are neither written libraries nor the sample, so no build checks them again: they keep the quarter-point lattice check of their index search, and Eq. (1) judges them against the ring. An arc that misses its check, here or in its index search, is left out of the written library and must stand on the pending list with its error. `reports/arc_check.md` gives the worst check point of each table of each written arc, and `build/liberty/refinement.txt` holds the same in text. Every arc of the six cells passed. The worst quarter-lattice point of `reports/index.md` (the searches of the tree of commit 103997d) lies at 0.577 of the bound, on the fall_transition of hdll xor2_1 B to X in its positive-unate group, and the worst half-lattice point of `reports/arc_check.md` (run 948391d) at 0.548, on the cell_rise of hd buf_8.

`lucidring lattice LIBRARY CORNER FILE` judges the timing tables of a written Liberty file at the check lattice of its own grids.

## Side states, pin capacitance, leakage and energy

Where a cell has side inputs, every side state that sensitises an arc is simulated. States that give the same sense share one timing group. At every point its delay tables hold the greatest delay of its states and its slew tables the greatest slew, and `reports/index.md` counts the grid points at which each state had the greatest delay. The slews are taken apart from the delays because the states' slews cross at other loads: on hd mux2_1 A0 to X at a 1.5 ns input slew, the rise delays of A1 = 0 and A1 = 1 cross near 4.9 fF, where their rise slews differ by 10% (92.6 ps against 102.6 ps in probe decks outside the project's commands, on the tree of commit db5298d), so a slew table that followed the slowest delay jumped there, and an index search on that tree missed the arc bound by 8.4% at the quarter-point lattice. Where side states give opposite senses (the S input of mux2_1), each sense is a timing group of its own with its `when` and `sdf_cond` (S is `positive_unate` when `!A0&A1` and `negative_unate` when `A0&!A1`), as the kit writes them. The 1.2 V check libraries hold only the arc that each cell's ring times, because they serve the Eq. (1) check alone. Pin capacitance is the charge into the pin over the swing, rise and fall separately, each swing a run of its own from the DC operating point of the pin's initial level, and the written value is the greatest over the pin's side states. A state that sensitises the pin's arc adds the charge that the output swing couples back through the gate, and a ring or path drives the pin in such a state: the hd nand2_2 A pin takes 4.83 fF with B high and 3.38 fF (rise) with B low (its pin decks at tt_025C_1v80, read back by a probe outside the project's commands on the tree of commit 440393a). With the mean over both states, Eq. (1) of the nand2_2 ring at 1.8 V was 10.0% (hd) and 10.6% (hdll) short of ngspice, and the a21oi_1 ring about 5% short, in a cache warm-up of the ring study outside the project's commands on the same tree. Leakage is the power from every source in each input state. Internal energy is the supply energy of an edge less the leakage of its window and, for a rising output, the energy that the supply gave the load, which is VDD × C × the output's swing over the window. The leakage of a window is the static supply power of the input level that the edge ends in, times the window's length. It comes from two operating points at the end of the deck, one at each input level, which every run of the deck shares because they do not depend on the load.

## Outliers

Every written table is then searched for a point far off its neighbours, along its rows and its columns. An inner point is judged against the line through its two neighbours, and an end point against the nearest two inner points that passed. A point further from that line than its larger neighbour's magnitude (so twice its equal neighbours, or of the opposite sign) stops the build with its table, row and column, because it marks a broken measurement and not a property of the cell. An energy table is judged on at least a quarter of its whole spread (its greatest value less its least), because an energy is the small difference of larger supply terms. The falling-output energy of hd nand2_2 A to Y lies between -1.1 fJ and +3.1 fJ, crosses zero along most rows and columns and bends strongly over the first slew interval, so the first point of its second column lay 0.25 fJ off the line through the two below it, past that line's own scale of 0.23 fJ, although the table is smooth (test `outlier-energy-zero`, on that table in `tests/cases/nldm/`, whose header says how it was made). A point moved by the table's whole spread is still caught (`outlier-energy-spike`).

## Driver model

The written files say `driver_model : "ramp"` for both libraries, because both are characterised with a straight ramp, as signoff simulates them.
