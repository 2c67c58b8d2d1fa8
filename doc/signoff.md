# Sign-off

`signoff` is a tool that the project needs and does not write. It reads a configuration in `signoff/`, simulates the kit cells again, and judges the written libraries. Every configuration sets `parasitics = "c"`, so signoff extracts the kit layout itself and simulates the same extracted netlist that the project characterises, and the libraries are judged in the specification's extracted class (a kit median error of at most 10%). There are two configurations for each library. `lucidring_hd.toml` and `lucidring_hdll.toml` judge the sample that `make sample` has just built in `build/liberty/sample/`, with a `[[rebuilt]]` entry that pairs it with the committed sample in `liberty/sample/`, and they hold the planted faults. `lucidring_hd_full.toml` and `lucidring_hdll_full.toml` judge the committed libraries in `liberty/`. Run them from the project's root after `make sample`:

```
signoff run signoff/lucidring_hd.toml
signoff run signoff/lucidring_hdll.toml
signoff run signoff/lucidring_hd_full.toml
signoff run signoff/lucidring_hdll_full.toml
```

The last line of a run is its verdict, one of `SIGNOFF PASS`, `SIGNOFF OPEN`, `SIGNOFF PARTIAL`, `SIGNOFF FAIL` or `SIGNOFF ERROR`, and signoff writes its figures to `report.json` in `build/signoff/NAME/`.

| Verdict | Meaning |
|---|---|
| `SIGNOFF PASS` | every check passed or had nothing to judge, and only this verdict is signed off |
| `SIGNOFF OPEN` | everything that failed is on the pending list |
| `SIGNOFF PARTIAL` | `--only` or `--early` left checks out |
| `SIGNOFF FAIL` | a check failed that is not on the pending list |
| `SIGNOFF ERROR` | the configuration cannot be read |

## Results of the runs

In the `.ci/run` of commit c1d41ee all four configurations ended `SIGNOFF PASS`. The kit median error was 8.81% (hd) and 7.55% (hdll) on the sample of inv_1 and mux2_1, and 5.68% and 5.38% on the four cells that its committed libraries held. The arcs check passed 53 of 53 items on each sample and 107 of 107 on each committed library, the capacitance items among them, and the faults 2 of 2. On the committed libraries of the six cells (run 948391d), `signoff run signoff/lucidring_hd_full.toml` and `signoff run signoff/lucidring_hdll_full.toml`, run from the project's root on this machine, ended `SIGNOFF PASS` with a kit median error of 6.52% (hd) and 6.56% (hdll) and 159 of 159 and 158 of 158 arcs items passed. `reports/histograms.md` gives the errors behind these figures by cell and table. In the `.ci/run` of commit bb1a810, with inv_1 alone, both sample configurations ended `SIGNOFF PASS`, faults 2 of 2, with a kit median error of 9.47% (hd) and 7.44% (hdll) against the extracted class's 10%. The kit median mixes the four tables, which differ. At the 49 points of the kit's own grid, `reports/kit_tables.md` (run 948391d) puts the extracted inv_1 cell_rise +25.76% (hd) and +24.59% (hdll) from the kit's tables, rise_transition +29.55% and +26.93%, cell_fall -3.91% and -3.99% and fall_transition -1.69% and -1.95% (medians). signoff's `reference.tt_025C_1v80.csv` compares the written 13 × 13 tables with the kit's tables at every point of the written grid, and between the kit's grid points it takes the kit's bilinear interpolation, which lies above the kit's own convex rise_transition. Read at the 49 kit points alone, the hd file of `signoff run signoff/lucidring_hd.toml --only reference` on the sample of commit 2fae12d gives the same four medians to two decimals, and at the other 120 points it gives rise_transition +12.76%, so the per-table medians depend on where they are taken. The arcs check, which simulates the same extracted netlists again, passed 13 of 13 items in each. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

## Histograms

`lucidring histograms` reads the full sign-off runs in `build/signoff/lucidring_hd_full/` and `build/signoff/lucidring_hdll_full/` and writes `reports/histograms.md` (or `histograms.md` in the folder it is given, which CI sets to `build/reports/`) and its gnuplot plots in `build/plots/`. It fails when either run or its reference file or arcs items are missing.

## Pending list

`signoff/pending` holds every part of the specification that is not built or not met, a row each, with a key and its reason. `lucidring pending` checks and prints it. Nothing is released while `signoff/pending` holds a row.
