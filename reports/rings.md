# inv_1 rings

Each ring has 7 inv_1 stages of the kit library and is simulated in ngspice at tt_025C_1v80 (tt, 25 C). Each stage is the cell's own layout, extracted by `signoff extract` with the drain and source areas and perimeters of its devices and its wiring capacitance. It starts from one valid logic state on every stage output but the ring input node, so it oscillates from the first step. The period is the mean of 5 consecutive periods of the ring input node at VDD/2, taken after 3 start-up periods, and the frequency is its inverse. The supplies are run from high to low. The expected period of the highest supply comes from Eq. (1) on the written Liberty, that of every lower supply is extrapolated from the points above it, and the maximum time step is the expected period divided by 200.

The libraries and this study simulate the extracted netlists as written, because signoff's arcs check simulates exactly those with `parasitics = "c"`. The extracted netlists carry no stress parameters, while every device card of the kit CDL carries `sa`, `sb` and `sd`. The stress columns give the same rings on the stress view, which is the extracted netlist with the CDL's `sa`, `sb` and `sd` added to each device. Silicon carries the stress, so the ring periods that the shuttle team predicts from the extracted columns move by the stress / extracted ratio. The first expected period of a stress sweep is the extracted ring's period at the highest supply.

The plain columns give the same rings on the kit's plain netlists, which have neither junction nor wiring capacitance, for comparison. Their first expected period is the extracted ring's Eq. (1) period, which is longer than their own, so at the highest supply their maximum time step is a larger share of the period than at the other supplies.

| Supply (V) | hd period (ns) | hd frequency (MHz) | hd stress period (ns) | hd stress / extracted | hd plain period (ns) | hd extracted / plain | hdll period (ns) | hdll frequency (MHz) | hdll stress period (ns) | hdll stress / extracted | hdll plain period (ns) | hdll extracted / plain |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 | 0.5283 | 1892.9 | 0.5024 | 0.951 | 0.3714 | 1.422 | 0.6022 | 1660.7 | 0.5711 | 0.948 | 0.4042 | 1.490 |
| 1.70 | 0.5898 | 1695.5 | 0.5583 | 0.947 | 0.4124 | 1.430 | 0.6801 | 1470.4 | 0.6406 | 0.942 | 0.4513 | 1.507 |
| 1.60 | 0.6737 | 1484.2 | 0.6336 | 0.940 | 0.4688 | 1.437 | 0.7876 | 1269.8 | 0.7347 | 0.933 | 0.5152 | 1.529 |
| 1.50 | 0.7924 | 1262.0 | 0.7376 | 0.931 | 0.5482 | 1.446 | 0.9414 | 1062.2 | 0.8658 | 0.920 | 0.6039 | 1.559 |
| 1.40 | 0.9693 | 1031.7 | 0.8878 | 0.916 | 0.6660 | 1.455 | 1.1748 | 851.2 | 1.0573 | 0.900 | 0.7330 | 1.603 |
| 1.30 | 1.2523 | 798.5 | 1.1176 | 0.892 | 0.8537 | 1.467 | 1.5581 | 641.8 | 1.3551 | 0.870 | 0.9325 | 1.671 |
| 1.20 | 1.7539 | 570.2 | 1.4979 | 0.854 | 1.1842 | 1.481 | 2.2638 | 441.7 | 1.8595 | 0.821 | 1.2686 | 1.785 |
| 1.10 | 2.7883 | 358.6 | 2.2026 | 0.790 | 1.8611 | 1.498 | 3.8088 | 262.6 | 2.8278 | 0.742 | 1.9092 | 1.995 |
| 1.00 | 5.4771 | 182.6 | 3.7461 | 0.684 | 3.6069 | 1.519 | 8.2097 | 121.8 | 5.0695 | 0.617 | 3.3806 | 2.428 |

## Eq. (1) against ngspice

Eq. (1) is evaluated by OpenSTA on the written inv_1 Liberty of each library: a chain of seven stages, each loading the next, whose input slew is set to its own output slew. The 1.20 V library is written only for this check. The bound is 10%.

| Library | Supply (V) | ngspice period (ns) | Eq. (1) period (ns) | Error (%) | Within 10% |
|---|---|---|---|---|---|
| hd | 1.80 | 0.5283 | 0.5227 | -1.06 | yes |
| hd | 1.20 | 1.7539 | 1.6771 | -4.38 | yes |
| hdll | 1.80 | 0.6022 | 0.5943 | -1.30 | yes |
| hdll | 1.20 | 2.2638 | 2.2161 | -2.11 | yes |

This report was made by `lucidring run` in run bb1a81003aee, 2026-12-20 19:37 UTC.
