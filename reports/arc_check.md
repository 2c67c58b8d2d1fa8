# Final check of the written arcs

Each arc is characterised on the kit cell's grid, refined by the midpoint rule, and then checked at a fixed lattice of points that are not points of its tables: a quarter, a half and three quarters of every interval of both indexes, on and between the grid lines, the last interval of each axis included. The half points of the final grid include the midpoints that the last refinement round judged at 2% or 1 ps, and the quarter points were simulated for this check alone. At each point the tables are interpolated bilinearly and compared with a fresh ngspice run of the same deck. The bound is the specification's 5% or 2 ps, whichever is larger, and the figure given is the worst error as a share of it. An arc over 1 is left out of the written library. The 1.20 V libraries are written only for the Eq. (1) check of the rings.

| Library | Corner | Cell | Arc | Index | Check points | Table | Worst (of the bound) | Slew (ns) | Load (fF) | Table (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | cell_rise | 0.266 | 0.37442 | 5.0542 | 202.910 | 205.645 | 1.33 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | cell_fall | 0.445 | 1.3938 | 1.8927 | 30.574 | 31.464 | 2.83 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | rise_transition | 0.382 | 0.038092 | 0.81319 | 24.818 | 24.055 | 3.17 |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | 13x13 | 2232 | fall_transition | 0.388 | 0.038092 | 5.0542 | 28.933 | 28.157 | 2.76 |
| hd | tt_025C_1v20 | sky130_fd_sc_hd__inv_1 | A-Y | 12x13 | 2049 | cell_rise | 0.123 | 1.2877 | 5.0542 | 978.806 | 984.885 | 0.62 |
| hd | tt_025C_1v20 | sky130_fd_sc_hd__inv_1 | A-Y | 12x13 | 2049 | cell_fall | 0.213 | 0.37442 | 5.0542 | 242.138 | 244.747 | 1.07 |
| hd | tt_025C_1v20 | sky130_fd_sc_hd__inv_1 | A-Y | 12x13 | 2049 | rise_transition | 0.347 | 0.37442 | 0.6044 | 90.872 | 89.321 | 1.74 |
| hd | tt_025C_1v20 | sky130_fd_sc_hd__inv_1 | A-Y | 12x13 | 2049 | fall_transition | 0.399 | 0.37442 | 13.496 | 153.078 | 150.082 | 2.00 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | cell_rise | 0.228 | 0.37442 | 4.3482 | 183.816 | 185.938 | 1.14 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | cell_fall | 0.376 | 0.37442 | 10.923 | 125.787 | 128.199 | 1.88 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | rise_transition | 0.311 | 0.37442 | 10.923 | 205.324 | 202.181 | 1.55 |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__inv_1 | A-Y | 13x13 | 2232 | fall_transition | 0.374 | 0.038092 | 3.7518 | 30.472 | 29.723 | 2.52 |
| hdll | tt_025C_1v20 | sky130_fd_sc_hdll__inv_1 | A-Y | 11x12 | 1713 | cell_rise | 0.102 | 0.86306 | 0.68902 | 512.228 | 514.862 | 0.51 |
| hdll | tt_025C_1v20 | sky130_fd_sc_hdll__inv_1 | A-Y | 11x12 | 1713 | cell_fall | 0.227 | 0.86306 | 10.923 | 425.348 | 430.226 | 1.13 |
| hdll | tt_025C_1v20 | sky130_fd_sc_hdll__inv_1 | A-Y | 11x12 | 1713 | rise_transition | 0.356 | 0.86306 | 1.4935 | 209.208 | 205.553 | 1.78 |
| hdll | tt_025C_1v20 | sky130_fd_sc_hdll__inv_1 | A-Y | 11x12 | 1713 | fall_transition | 0.417 | 1.3938 | 68.934 | 873.840 | 856.003 | 2.08 |

This report was made by `lucidring run` in run bb1a81003aee, 2026-12-20 19:37 UTC.
