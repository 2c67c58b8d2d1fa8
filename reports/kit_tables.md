# Kit tables against the extracted and stress views

Each library's inv_1 is simulated at tt_025C_1v80 on the kit cell's own grid of input slew and output load, with the same arc decks as the written libraries, once on the extracted netlist as written and once on the stress view, which is the extracted netlist with the kit CDL's `sa`, `sb` and `sd` added to each device. The kit's own cell_rise, cell_fall, rise_transition and fall_transition tables of the same arc are read from the kit Liberty. The error at each grid point is the simulated value less the kit's, in percent of the kit's. The kit's transitions and the simulated slews are both the time between the slew thresholds divided by `slew_derate_from_library`.

The written libraries use the extracted netlists as written, because signoff's arcs check simulates exactly those with `parasitics = "c"`. The stress view is measured here because silicon carries the stress.

| Library | Arc | View | Table | Points | Median error (%) | Worst error (%) | Worst at slew (ns) | Worst at load (fF) | Kit (ps) | ngspice (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | A to Y | extracted | cell_rise | 49 | +25.76 | +60.12 | 1.5 | 0.5 | 183.348 | 293.583 |
| hd | A to Y | extracted | cell_fall | 49 | -3.91 | -170.54 | 1.5 | 0.5 | 31.748 | -22.394 |
| hd | A to Y | extracted | rise_transition | 49 | +29.55 | +38.86 | 0.01 | 0.5 | 14.542 | 20.194 |
| hd | A to Y | extracted | fall_transition | 49 | -1.69 | +4.96 | 0.65074 | 0.5 | 75.627 | 79.379 |
| hd | A to Y | stress | cell_rise | 49 | +9.62 | +13.46 | 1.5 | 0.5 | 183.348 | 208.019 |
| hd | A to Y | stress | cell_fall | 49 | +2.60 | +29.28 | 1.5 | 0.5 | 31.748 | 41.044 |
| hd | A to Y | stress | rise_transition | 49 | +13.18 | +22.49 | 0.01 | 0.5 | 14.542 | 17.813 |
| hd | A to Y | stress | fall_transition | 49 | +1.75 | +9.65 | 0.01 | 0.5 | 7.806 | 8.560 |
| hdll | A to Y | extracted | cell_rise | 49 | +24.59 | +40.10 | 1.5 | 0.5 | 211.381 | 296.135 |
| hdll | A to Y | extracted | cell_fall | 49 | -3.99 | -103.47 | 1.5 | 0.5 | 32.629 | -1.131 |
| hdll | A to Y | extracted | rise_transition | 49 | +26.93 | +29.13 | 0.023051 | 0.5 | 23.095 | 29.823 |
| hdll | A to Y | extracted | fall_transition | 49 | -1.95 | -4.83 | 0.01 | 19.913 | 126.502 | 120.392 |
| hdll | A to Y | stress | cell_rise | 49 | +8.35 | +12.07 | 0.12247 | 125.67 | 828.506 | 928.482 |
| hdll | A to Y | stress | cell_fall | 49 | +3.03 | +34.38 | 1.5 | 0.5 | 32.629 | 43.848 |
| hdll | A to Y | stress | rise_transition | 49 | +11.06 | +14.15 | 0.023051 | 0.5 | 23.095 | 26.363 |
| hdll | A to Y | stress | fall_transition | 49 | +1.17 | +4.01 | 0.01 | 0.5 | 11.266 | 11.718 |

The share of the excess removed is 1 - median_stress / median_extracted, the part of the extracted view's median error over the kit's table that the stress keys take away.

| Library | Arc | Table | Extracted median (%) | Stress median (%) | Share of the excess removed |
|---|---|---|---|---|---|
| hd | A to Y | cell_rise | +25.76 | +9.62 | 0.626 |
| hd | A to Y | rise_transition | +29.55 | +13.18 | 0.554 |
| hdll | A to Y | cell_rise | +24.59 | +8.35 | 0.661 |
| hdll | A to Y | rise_transition | +26.93 | +11.06 | 0.589 |

This report was made by `lucidring run` in run 4536ce92bbec, 2026-12-21 07:19 UTC.
