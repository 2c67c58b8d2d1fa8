# Histograms of table error

Every timing table of the written libraries is compared twice, once with the kit's own table of the same cell, arc and corner and once with signoff's fresh ngspice runs. Both comparisons are read from the folders that `signoff run` leaves in the build, so this report simulates nothing and is only as recent as those folders. They were:

| Library | Signoff folder | Signoff version | Verdict | Inputs read by signoff (SHA-256) |
|---|---|---|---|---|
| hd | build/signoff/lucidring_hd_full | 1.6c | PASS | liberty/lucidring_sky130_fd_sc_hd__tt_025C_1v80.lib (916260832074) |
| hdll | build/signoff/lucidring_hdll_full | 1.6c | PASS | liberty/lucidring_sky130_fd_sc_hdll__tt_025C_1v80.lib (c53536a05eac) |

## Errors and bins

The kit error is taken at every point of `models/reference.CORNER.csv`, where signoff lines up each written table (`own_ps`) with the kit's table at the same point (`kit_ps`). It is (own_ps - kit_ps) / |kit_ps| x 100. The magnitude is used because a few kit delays at the largest slew and the smallest load are negative, and with it a written value above the kit's is always positive. A kit value of zero stops the report.

The ngspice error is taken at every delay and slew item of signoff's arcs check that carries `table_ps`, the written table's value at the checked point. The item's `ngspice_ps` holds two values, the lowest and the highest time of signoff's ngspice runs of the arc at that point, which cover the side states that the arc's `when` allows. Both are equal when the runs agree. The error is (table_ps - highest) / highest x 100. The highest is taken because the written tables hold the slowest side state, with its greatest delay and its greatest slew. Note that the arcs check does not judge the table against the highest value alone, so an item can pass that check and still show an error here beyond its tolerance.

| Error | Bins | Below the bins | Above the bins |
|---|---|---|---|
| kit | 24 of 2.5% from -30% to +30% | under -30% | +30% and over |
| ngspice | 20 of 0.5% from -5% to +5% | under -5% | +5% and over |

A value on an edge is counted in the bin above that edge. The median keeps its sign, so it need not equal the figure of signoff's reference check. The worst error is the one of greatest magnitude, given with its sign and its point, and of two equal magnitudes the first read is kept. The PNG plots drawn by gnuplot are in `plots/` of the build folder, one for each library, corner and error.

## hd tt_025C_1v80

### Table against the kit

| Cell | Table | Points | Median (%) | Worst (%) | Worst point |
|---|---|---|---|---|---|
| a21oi_1 | all | 1768 | +5.12 | -383.01 | a21oi_1 B1-Y cell_fall at 12 0 |
| buf_8 | all | 676 | -4.90 | +189.52 | buf_8 A-X cell_rise at 12 0 |
| inv_1 | all | 676 | +6.04 | -170.54 | inv_1 A-Y cell_fall at 12 0 |
| mux2_1 | all | 1584 | +8.56 | +23.36 | mux2_1 S-X@A0&!A1 rise_transition at 0 5 |
| nand2_2 | all | 1352 | +3.50 | +27.91 | nand2_2 A-Y cell_fall at 11 0 |
| xor2_1 | all | 1740 | +8.83 | +27.42 | xor2_1 B-X@A cell_fall at 10 0 |
| all | cell_fall | 1949 | +2.32 | -383.01 | a21oi_1 B1-Y cell_fall at 12 0 |
| all | cell_rise | 1949 | +8.60 | +189.52 | buf_8 A-X cell_rise at 12 0 |
| all | fall_transition | 1949 | +2.90 | -17.87 | buf_8 A-X fall_transition at 9 10 |
| all | rise_transition | 1949 | +9.13 | +38.86 | inv_1 A-Y rise_transition at 0 0 |
| all | all | 7796 | +5.69 | -383.01 | a21oi_1 B1-Y cell_fall at 12 0 |

Points per bin (histogram_hd_tt_025C_1v80_kit.png)

| Error (%) | a21oi_1 | buf_8 | inv_1 | mux2_1 | nand2_2 | xor2_1 | all |
|---|---|---|---|---|---|---|---|
| below -30 | 4 | 0 | 19 | 0 | 0 | 0 | 23 |
| -30 to -27.5 | 1 | 0 | 1 | 0 | 0 | 0 | 2 |
| -27.5 to -25 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -25 to -22.5 | 0 | 0 | 3 | 0 | 1 | 0 | 4 |
| -22.5 to -20 | 0 | 0 | 1 | 0 | 0 | 0 | 1 |
| -20 to -17.5 | 3 | 4 | 4 | 0 | 0 | 0 | 11 |
| -17.5 to -15 | 0 | 52 | 3 | 0 | 0 | 0 | 55 |
| -15 to -12.5 | 1 | 112 | 3 | 0 | 0 | 0 | 116 |
| -12.5 to -10 | 1 | 60 | 4 | 0 | 0 | 0 | 65 |
| -10 to -7.5 | 4 | 58 | 10 | 0 | 0 | 0 | 72 |
| -7.5 to -5 | 9 | 50 | 21 | 0 | 32 | 0 | 112 |
| -5 to -2.5 | 33 | 70 | 135 | 44 | 204 | 0 | 486 |
| -2.5 to 0 | 180 | 79 | 39 | 64 | 171 | 8 | 541 |
| 0 to 2.5 | 297 | 88 | 46 | 198 | 181 | 98 | 908 |
| 2.5 to 5 | 334 | 36 | 37 | 232 | 237 | 299 | 1175 |
| 5 to 7.5 | 377 | 26 | 25 | 168 | 287 | 315 | 1198 |
| 7.5 to 10 | 341 | 9 | 34 | 161 | 143 | 313 | 1001 |
| 10 to 12.5 | 121 | 1 | 31 | 142 | 66 | 541 | 902 |
| 12.5 to 15 | 45 | 1 | 5 | 108 | 22 | 113 | 294 |
| 15 to 17.5 | 17 | 5 | 12 | 65 | 6 | 29 | 134 |
| 17.5 to 20 | 0 | 1 | 20 | 95 | 0 | 7 | 123 |
| 20 to 22.5 | 0 | 2 | 33 | 196 | 1 | 8 | 240 |
| 22.5 to 25 | 0 | 2 | 26 | 111 | 0 | 4 | 143 |
| 25 to 27.5 | 0 | 2 | 22 | 0 | 0 | 5 | 29 |
| 27.5 to 30 | 0 | 1 | 54 | 0 | 1 | 0 | 56 |
| 30 and above | 0 | 17 | 88 | 0 | 0 | 0 | 105 |

### Table against signoff's ngspice

The lowest and the highest ngspice result differ in 28 of the 120 items.

| Cell | Table | Points | Median (%) | Worst (%) | Worst point |
|---|---|---|---|---|---|
| a21oi_1 | all | 24 | -0.34 | -5.61 | a21oi_1 delay/A1-Y/rise/between |
| buf_8 | all | 8 | -0.09 | -0.57 | buf_8 delay/A-X/fall/between |
| inv_1 | all | 8 | -0.08 | +0.61 | inv_1 slew/A-Y/rise/between |
| mux2_1 | all | 32 | -0.47 | -2.13 | mux2_1 slew/A1-X/fall |
| nand2_2 | all | 16 | -0.33 | -0.98 | nand2_2 slew/A-Y/fall/between |
| xor2_1 | all | 32 | -0.21 | -5.41 | xor2_1 delay/B-X@A/rise/between |
| all | cell_fall | 30 | -0.04 | -1.95 | xor2_1 delay/A-X@!B/fall |
| all | cell_rise | 30 | -0.37 | -5.61 | a21oi_1 delay/A1-Y/rise/between |
| all | fall_transition | 30 | -0.38 | -2.13 | mux2_1 slew/A1-X/fall |
| all | rise_transition | 30 | -0.22 | +2.94 | a21oi_1 slew/A2-Y/rise/between |
| all | all | 120 | -0.29 | -5.61 | a21oi_1 delay/A1-Y/rise/between |

Points per bin (histogram_hd_tt_025C_1v80_ngspice.png)

| Error (%) | a21oi_1 | buf_8 | inv_1 | mux2_1 | nand2_2 | xor2_1 | all |
|---|---|---|---|---|---|---|---|
| below -5 | 1 | 0 | 0 | 0 | 0 | 1 | 2 |
| -5 to -4.5 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |
| -4.5 to -4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -4 to -3.5 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |
| -3.5 to -3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -3 to -2.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -2.5 to -2 | 0 | 0 | 0 | 1 | 0 | 1 | 2 |
| -2 to -1.5 | 0 | 0 | 0 | 0 | 0 | 2 | 2 |
| -1.5 to -1 | 0 | 0 | 0 | 3 | 0 | 1 | 4 |
| -1 to -0.5 | 7 | 1 | 0 | 10 | 3 | 3 | 24 |
| -0.5 to 0 | 10 | 3 | 5 | 15 | 11 | 17 | 61 |
| 0 to 0.5 | 3 | 4 | 2 | 2 | 2 | 5 | 18 |
| 0.5 to 1 | 1 | 0 | 1 | 1 | 0 | 0 | 3 |
| 1 to 1.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1.5 to 2 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |
| 2 to 2.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2.5 to 3 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |
| 3 to 3.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 3.5 to 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 4 to 4.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 4.5 to 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5 and above | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## hdll tt_025C_1v80

### Table against the kit

| Cell | Table | Points | Median (%) | Worst (%) | Worst point |
|---|---|---|---|---|---|
| a21oi_1 | all | 1716 | +5.75 | +18.27 | a21oi_1 A1-Y cell_fall at 9 0 |
| buf_8 | all | 432 | -7.69 | -17.33 | buf_8 A-X fall_transition at 2 11 |
| inv_1 | all | 676 | +3.80 | -103.47 | inv_1 A-Y cell_fall at 12 0 |
| mux2_1 | all | 1700 | +7.58 | +21.90 | mux2_1 S-X@!A0&A1 cell_rise at 0 9 |
| nand2_2 | all | 1248 | +1.58 | +11.23 | nand2_2 A-Y cell_rise at 10 0 |
| xor2_1 | all | 1584 | +9.00 | +26.73 | xor2_1 B-X@A cell_fall at 9 0 |
| all | cell_fall | 1839 | +4.01 | -103.47 | inv_1 A-Y cell_fall at 12 0 |
| all | cell_rise | 1839 | +9.22 | +40.10 | inv_1 A-Y cell_rise at 12 0 |
| all | fall_transition | 1839 | +1.74 | -17.33 | buf_8 A-X fall_transition at 2 11 |
| all | rise_transition | 1839 | +8.71 | +29.13 | inv_1 A-Y rise_transition at 1 0 |
| all | all | 7356 | +5.61 | -103.47 | inv_1 A-Y cell_fall at 12 0 |

Points per bin (histogram_hdll_tt_025C_1v80_kit.png)

| Error (%) | a21oi_1 | buf_8 | inv_1 | mux2_1 | nand2_2 | xor2_1 | all |
|---|---|---|---|---|---|---|---|
| below -30 | 0 | 0 | 11 | 0 | 0 | 0 | 11 |
| -30 to -27.5 | 0 | 0 | 3 | 0 | 0 | 0 | 3 |
| -27.5 to -25 | 0 | 0 | 1 | 0 | 0 | 0 | 1 |
| -25 to -22.5 | 0 | 0 | 1 | 0 | 0 | 0 | 1 |
| -22.5 to -20 | 0 | 0 | 3 | 0 | 0 | 0 | 3 |
| -20 to -17.5 | 0 | 0 | 1 | 0 | 0 | 0 | 1 |
| -17.5 to -15 | 0 | 98 | 4 | 0 | 0 | 0 | 102 |
| -15 to -12.5 | 1 | 28 | 3 | 0 | 0 | 0 | 32 |
| -12.5 to -10 | 0 | 38 | 6 | 0 | 0 | 0 | 44 |
| -10 to -7.5 | 0 | 55 | 4 | 0 | 0 | 0 | 59 |
| -7.5 to -5 | 1 | 58 | 26 | 0 | 51 | 0 | 136 |
| -5 to -2.5 | 10 | 62 | 125 | 41 | 273 | 0 | 511 |
| -2.5 to 0 | 149 | 28 | 81 | 63 | 201 | 1 | 523 |
| 0 to 2.5 | 291 | 39 | 50 | 126 | 160 | 90 | 756 |
| 2.5 to 5 | 299 | 14 | 26 | 312 | 266 | 237 | 1154 |
| 5 to 7.5 | 376 | 10 | 30 | 304 | 214 | 270 | 1204 |
| 7.5 to 10 | 392 | 2 | 26 | 128 | 63 | 492 | 1103 |
| 10 to 12.5 | 163 | 0 | 12 | 125 | 20 | 362 | 682 |
| 12.5 to 15 | 25 | 0 | 4 | 117 | 0 | 80 | 226 |
| 15 to 17.5 | 7 | 0 | 16 | 193 | 0 | 27 | 243 |
| 17.5 to 20 | 2 | 0 | 31 | 170 | 0 | 11 | 214 |
| 20 to 22.5 | 0 | 0 | 29 | 121 | 0 | 6 | 156 |
| 22.5 to 25 | 0 | 0 | 33 | 0 | 0 | 4 | 37 |
| 25 to 27.5 | 0 | 0 | 44 | 0 | 0 | 4 | 48 |
| 27.5 to 30 | 0 | 0 | 80 | 0 | 0 | 0 | 80 |
| 30 and above | 0 | 0 | 26 | 0 | 0 | 0 | 26 |

### Table against signoff's ngspice

The lowest and the highest ngspice result differ in 30 of the 120 items.

| Cell | Table | Points | Median (%) | Worst (%) | Worst point |
|---|---|---|---|---|---|
| a21oi_1 | all | 24 | -0.16 | -4.91 | a21oi_1 delay/A1-Y/rise |
| buf_8 | all | 8 | -0.41 | -0.91 | buf_8 slew/A-X/fall/between |
| inv_1 | all | 8 | -0.20 | -0.48 | inv_1 slew/A-Y/rise |
| mux2_1 | all | 32 | -0.46 | -1.33 | mux2_1 delay/S-X@A0&!A1/rise/between |
| nand2_2 | all | 16 | -0.15 | -1.35 | nand2_2 slew/B-Y/rise/between |
| xor2_1 | all | 32 | -0.15 | -6.12 | xor2_1 delay/B-X@A/rise |
| all | cell_fall | 30 | -0.02 | -1.69 | xor2_1 delay/A-X@!B/fall |
| all | cell_rise | 30 | -0.56 | -6.12 | xor2_1 delay/B-X@A/rise |
| all | fall_transition | 30 | -0.32 | -1.03 | xor2_1 slew/B-X@A/fall/between |
| all | rise_transition | 30 | -0.19 | +3.25 | xor2_1 slew/A-X@B/rise/between |
| all | all | 120 | -0.20 | -6.12 | xor2_1 delay/B-X@A/rise |

Points per bin (histogram_hdll_tt_025C_1v80_ngspice.png)

| Error (%) | a21oi_1 | buf_8 | inv_1 | mux2_1 | nand2_2 | xor2_1 | all |
|---|---|---|---|---|---|---|---|
| below -5 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |
| -5 to -4.5 | 2 | 0 | 0 | 0 | 0 | 1 | 3 |
| -4.5 to -4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -4 to -3.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -3.5 to -3 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |
| -3 to -2.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -2.5 to -2 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |
| -2 to -1.5 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |
| -1.5 to -1 | 1 | 0 | 0 | 1 | 2 | 4 | 8 |
| -1 to -0.5 | 0 | 4 | 0 | 13 | 2 | 2 | 21 |
| -0.5 to 0 | 12 | 1 | 6 | 13 | 9 | 17 | 58 |
| 0 to 0.5 | 5 | 3 | 2 | 5 | 3 | 4 | 22 |
| 0.5 to 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 to 1.5 | 2 | 0 | 0 | 0 | 0 | 0 | 2 |
| 1.5 to 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 2 to 2.5 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |
| 2.5 to 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 3 to 3.5 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |
| 3.5 to 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 4 to 4.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 4.5 to 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5 and above | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

This report was made by `lucidring histograms` in run 0d20dbc0c927, 2026-12-21 07:21 UTC.
