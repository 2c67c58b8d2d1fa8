# Committed arc indexes

Each arc's index is the kit cell's grid refined by the midpoint rule: a midpoint between neighbouring index values joins the index where bilinear interpolation misses it by more than 2% or 1 ps, in at most two rounds and up to 13 values an axis. The final grid is then checked at the quarter-point lattice (a quarter, a half and three quarters of every interval of both indexes, on and between the grid lines) against fresh ngspice runs, with the specification's bound of 5% or 2 ps. The worst figure is given as a share of that bound, and an arc over 1 is left out of the written library. Each side state that sensitises an arc is simulated. At every point a delay table holds the greatest delay of the states of its timing group, and a slew table the greatest slew, because the states' slews cross at other loads than their delays. The last column counts, for the rising and the falling output edge, the grid points at which each state had the greatest delay. Where side states give opposite senses, each sense is a timing group of its own with its when condition.

| Library | Corner | Cell | Arc | when | Index | Lattice points | Worst (of the bound) | Worst table | Slowest side state, rise; fall | Digest current |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v20 | a21oi_1 | A1-Y | none | 10x12 | 1545 | 0.326 | fall_transition | A2=1,B1=0 120; A2=1,B1=0 120 | yes |
| hd | tt_025C_1v20 | buf_8 | A-X | none | 10x13 | 1683 | 0.397 | rise_transition | alone 130; alone 130 | yes |
| hd | tt_025C_1v20 | inv_1 | A-Y | none | 12x13 | 2049 | 0.398 | fall_transition | alone 156; alone 156 | yes |
| hd | tt_025C_1v20 | mux2_1 | S-X/negative | A0&!A1 | 11x10 | 1407 | 0.718 | cell_rise | A0=1,A1=0 110; A0=1,A1=0 110 | yes |
| hd | tt_025C_1v20 | nand2_2 | A-Y | none | 11x12 | 1713 | 0.372 | fall_transition | B=1 132; B=1 132 | yes |
| hd | tt_025C_1v20 | xor2_1 | A-X/negative | B | 10x10 | 1269 | 0.212 | fall_transition | B=1 100; B=1 100 | yes |
| hd | tt_025C_1v80 | a21oi_1 | A1-Y | none | 11x13 | 1866 | 0.393 | fall_transition | A2=1,B1=0 143; A2=1,B1=0 143 | yes |
| hd | tt_025C_1v80 | a21oi_1 | A2-Y | none | 10x13 | 1683 | 0.403 | fall_transition | A1=1,B1=0 130; A1=1,B1=0 130 | yes |
| hd | tt_025C_1v80 | a21oi_1 | B1-Y | none | 13x13 | 2232 | 0.349 | cell_fall | A1=1,A2=0 169; A1=1,A2=0 169 | yes |
| hd | tt_025C_1v80 | buf_8 | A-X | none | 13x13 | 2232 | 0.560 | cell_rise | alone 169; alone 169 | yes |
| hd | tt_025C_1v80 | inv_1 | A-Y | none | 13x13 | 2232 | 0.445 | cell_fall | alone 169; alone 169 | yes |
| hd | tt_025C_1v80 | mux2_1 | A0-X | none | 9x11 | 1254 | 0.361 | cell_rise | A1=0,S=0 35, A1=1,S=0 64; A1=1,S=0 99 | yes |
| hd | tt_025C_1v80 | mux2_1 | A1-X | none | 9x11 | 1254 | 0.362 | cell_rise | A0=0,S=1 37, A0=1,S=1 62; A0=1,S=1 99 | yes |
| hd | tt_025C_1v80 | mux2_1 | S-X/positive | !A0&A1 | 9x10 | 1131 | 0.226 | cell_rise | A0=0,A1=1 90; A0=0,A1=1 90 | yes |
| hd | tt_025C_1v80 | mux2_1 | S-X/negative | A0&!A1 | 12x9 | 1377 | 0.915 | cell_rise | A0=1,A1=0 108; A0=1,A1=0 108 | yes |
| hd | tt_025C_1v80 | nand2_2 | A-Y | none | 13x13 | 2232 | 0.433 | cell_fall | B=1 169; B=1 169 | yes |
| hd | tt_025C_1v80 | nand2_2 | B-Y | none | 13x13 | 2232 | 0.353 | cell_fall | A=1 169; A=1 169 | yes |
| hd | tt_025C_1v80 | xor2_1 | A-X/positive | !B | 9x10 | 1131 | 0.344 | fall_transition | B=0 90; B=0 90 | yes |
| hd | tt_025C_1v80 | xor2_1 | A-X/negative | B | 10x13 | 1683 | 0.406 | fall_transition | B=1 130; B=1 130 | yes |
| hd | tt_025C_1v80 | xor2_1 | B-X/positive | !A | 8x9 | 885 | 0.487 | fall_transition | A=0 72; A=0 72 | yes |
| hd | tt_025C_1v80 | xor2_1 | B-X/negative | A | 11x13 | 1866 | 0.390 | fall_transition | A=1 143; A=1 143 | yes |
| hdll | tt_025C_1v20 | a21oi_1 | A1-Y | none | 10x12 | 1545 | 0.302 | fall_transition | A2=1,B1=0 120; A2=1,B1=0 120 | yes |
| hdll | tt_025C_1v20 | buf_8 | A-X | none | 7x7 | 576 | 0.268 | cell_rise | alone 49; alone 49 | yes |
| hdll | tt_025C_1v20 | inv_1 | A-Y | none | 11x12 | 1713 | 0.416 | fall_transition | alone 132; alone 132 | yes |
| hdll | tt_025C_1v20 | mux2_1 | S-X/negative | A0&!A1 | 7x7 | 576 | 0.319 | cell_rise | A0=1,A1=0 49; A0=1,A1=0 49 | yes |
| hdll | tt_025C_1v20 | nand2_2 | A-Y | none | 10x12 | 1545 | 0.377 | rise_transition | B=1 120; B=1 120 | yes |
| hdll | tt_025C_1v20 | xor2_1 | A-X/negative | B | 9x10 | 1131 | 0.327 | fall_transition | B=1 90; B=1 90 | yes |
| hdll | tt_025C_1v80 | a21oi_1 | A1-Y | none | 11x13 | 1866 | 0.340 | cell_rise | A2=1,B1=0 143; A2=1,B1=0 143 | yes |
| hdll | tt_025C_1v80 | a21oi_1 | A2-Y | none | 10x13 | 1683 | 0.437 | fall_transition | A1=1,B1=0 130; A1=1,B1=0 130 | yes |
| hdll | tt_025C_1v80 | a21oi_1 | B1-Y | none | 12x13 | 2049 | 0.376 | cell_fall | A1=1,A2=0 156; A1=1,A2=0 156 | yes |
| hdll | tt_025C_1v80 | buf_8 | A-X | none | 9x12 | 1377 | 0.388 | cell_rise | alone 108; alone 108 | yes |
| hdll | tt_025C_1v80 | inv_1 | A-Y | none | 13x13 | 2232 | 0.376 | cell_fall | alone 169; alone 169 | yes |
| hdll | tt_025C_1v80 | mux2_1 | A0-X | none | 10x12 | 1545 | 0.316 | fall_transition | A1=0,S=0 56, A1=1,S=0 64; A1=1,S=0 120 | yes |
| hdll | tt_025C_1v80 | mux2_1 | A1-X | none | 9x13 | 1500 | 0.385 | cell_rise | A0=1,S=1 109, A0=0,S=1 8; A0=1,S=1 117 | yes |
| hdll | tt_025C_1v80 | mux2_1 | S-X/positive | !A0&A1 | 8x10 | 993 | 0.312 | cell_rise | A0=0,A1=1 80; A0=0,A1=1 80 | yes |
| hdll | tt_025C_1v80 | mux2_1 | S-X/negative | A0&!A1 | 12x9 | 1377 | 0.714 | cell_rise | A0=1,A1=0 108; A0=1,A1=0 108 | yes |
| hdll | tt_025C_1v80 | nand2_2 | A-Y | none | 12x13 | 2049 | 0.432 | fall_transition | B=1 156; B=1 156 | yes |
| hdll | tt_025C_1v80 | nand2_2 | B-Y | none | 12x13 | 2049 | 0.341 | cell_fall | A=1 156; A=1 156 | yes |
| hdll | tt_025C_1v80 | xor2_1 | A-X/positive | !B | 8x9 | 885 | 0.344 | cell_rise | B=0 72; B=0 72 | yes |
| hdll | tt_025C_1v80 | xor2_1 | A-X/negative | B | 9x13 | 1500 | 0.393 | fall_transition | B=1 117; B=1 117 | yes |
| hdll | tt_025C_1v80 | xor2_1 | B-X/positive | !A | 8x8 | 777 | 0.577 | fall_transition | A=0 64; A=0 64 | yes |
| hdll | tt_025C_1v80 | xor2_1 | B-X/negative | A | 11x13 | 1866 | 0.289 | cell_fall | A=1 143; A=1 143 | yes |

The index files were made by `lucidring index a21oi_1 hd` in run 5ae1fa80652f, 2026-12-21 04:11 UTC, `lucidring index a21oi_1 hdll` in run 90a91d43e712 with uncommitted changes, 2026-12-21 04:36 UTC, `lucidring index buf_8` in run 9934560ca7a1, 2026-12-21 06:32 UTC, `lucidring index inv_1 hd` in run 90a91d43e712 with uncommitted changes, 2026-12-21 04:42 UTC, `lucidring index inv_1 hdll` in run 90a91d43e712 with uncommitted changes, 2026-12-21 04:47 UTC, `lucidring index mux2_1 hd` in run 5ae1fa80652f, 2026-12-21 04:11 UTC, `lucidring index mux2_1 hdll` in run 5ae1fa80652f, 2026-12-21 04:11 UTC, `lucidring index nand2_2 hd` in run 90a91d43e712 with uncommitted changes, 2026-12-21 04:37 UTC, `lucidring index nand2_2 hdll` in run 90a91d43e712 with uncommitted changes, 2026-12-21 04:41 UTC, `lucidring index xor2_1` in run a1fe9abdf294, 2026-12-21 06:28 UTC. This report was made by `lucidring index buf_8` in run 9934560ca7a1, 2026-12-21 06:32 UTC.
