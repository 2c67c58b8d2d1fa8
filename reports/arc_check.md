# Final check of the written arcs

Each arc is characterised on the kit cell's grid, refined by the midpoint rule, and then checked at a fixed lattice of points that are not points of its tables: a quarter, a half and three quarters of every interval of both indexes, on and between the grid lines, the last interval of each axis included. The half points of the final grid include the midpoints that the last refinement round judged at 2% or 1 ps, and the quarter points were simulated for this check alone. At each point the tables are interpolated bilinearly and compared with a fresh ngspice run of the same deck. The bound is the specification's 5% or 2 ps, whichever is larger, and the figure given is the worst error as a share of it. An arc over 1 is left out of the written library. The 1.20 V libraries are written only for the Eq. (1) check of the rings.

| Library | Corner | Cell | Arc | Index | Check points | Table | Worst (of the bound) | Slew (ns) | Load (fF) | Table (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | cell_rise | 0.308 | 0.37442 | 5.0542 | 190.699 | 193.684 | 1.54 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | cell_fall | 0.848 | 1.2877 | 1.8927 | 8.605 | 10.301 | 16.47 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | rise_transition | 0.290 | 0.32836 | 13.496 | 173.503 | 171.021 | 1.45 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | fall_transition | 0.300 | 0.070468 | 11.508 | 54.112 | 53.311 | 1.50 |
| hd | tt_025C_1v20 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | cell_rise | 0.151 | 1.2877 | 5.0542 | 944.888 | 952.087 | 0.76 |
| hd | tt_025C_1v20 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | cell_fall | 0.214 | 1.2877 | 36.039 | 944.689 | 954.896 | 1.07 |
| hd | tt_025C_1v20 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | rise_transition | 0.408 | 0.16243 | 0.70879 | 47.585 | 46.634 | 2.04 |
| hd | tt_025C_1v20 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | fall_transition | 0.415 | 0.16243 | 5.0542 | 58.576 | 57.385 | 2.08 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | cell_rise | 0.300 | 0.37442 | 4.3482 | 152.651 | 154.972 | 1.50 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | cell_fall | 0.450 | 1.2877 | 1.7309 | 55.875 | 57.163 | 2.25 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | rise_transition | 0.372 | 0.070468 | 0.5 | 22.452 | 23.195 | 3.21 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | fall_transition | 0.290 | 0.37442 | 27.441 | 203.508 | 200.603 | 1.45 |
| hdll | tt_025C_1v20 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | cell_rise | 0.144 | 0.37442 | 0.68902 | 213.823 | 215.373 | 0.72 |
| hdll | tt_025C_1v20 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | cell_fall | 0.180 | 0.37442 | 1.7309 | 164.153 | 165.645 | 0.90 |
| hdll | tt_025C_1v20 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | rise_transition | 0.420 | 0.37442 | 1.4935 | 100.747 | 98.675 | 2.10 |
| hdll | tt_025C_1v20 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | fall_transition | 0.360 | 0.37442 | 9.425 | 149.549 | 146.905 | 1.80 |

This report was made by `lucidring run` in run d1133359e106, 2026-12-20 02:49 UTC.
