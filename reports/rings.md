# Homogeneous rings

Each ring has 7 stages of one kit cell (inv_1, nand2_2, a21oi_1, mux2_1, xor2_1, buf_8) and is simulated in ngspice at tt_025C_1v80 (tt, 25 C). Each stage reads the output of the stage before it on its ring pin, and its side pins are tied to the supply or to ground so that it inverts, as the table below gives from `config/cells.tcl`. Before any deck is built, the kit's function of each cell is evaluated with these ties at both levels of the ring pin, and a cell that does not give the inverse stops the study with the ring's name.

| Cell | Ring pin | Side pins | Output |
|---|---|---|---|
| inv_1 | A | none | Y |
| nand2_2 | A | B to VPWR | Y |
| a21oi_1 | A1 | A2 to VPWR, B1 to VGND | Y |
| mux2_1 | S | A0 to VPWR, A1 to VGND | X |
| xor2_1 | A | B to VPWR | X |
| buf_8 | A | none | X |

The buf_8 ring is the exception. buf_8 follows its ring pin, so its ring closes through one inv_1 of the same library, which is placed as stage 1 and reads the output of the last buf_8. Its check requires each of the two cells to invert or follow its ring pin and an odd number of its 8 stages to invert, and its initial logic state holds each buf_8 output at the level of its input.

Each stage is the cell's own layout, extracted by `signoff extract` with the drain and source areas and perimeters of its devices and its wiring capacitance. A ring starts from one valid logic state on every stage output but the ring input node, so it oscillates from the first step. The period is the mean of 5 consecutive periods of the ring input node at VDD/2, taken after 3 start-up periods, and the frequency is its inverse. The supplies are run from high to low. The expected period of the highest supply comes from Eq. (1) on the written Liberty, that of every lower supply is extrapolated from the points above it, and the maximum time step is the expected period divided by 200.

## inv_1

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

## nand2_2

| Supply (V) | hd period (ns) | hd frequency (MHz) | hdll period (ns) | hdll frequency (MHz) |
|---|---|---|---|---|
| 1.80 | 0.6623 | 1509.8 | 0.7513 | 1331.0 |
| 1.70 | 0.7413 | 1348.9 | 0.8486 | 1178.5 |
| 1.60 | 0.8482 | 1179.0 | 0.9812 | 1019.1 |
| 1.50 | 0.9977 | 1002.3 | 1.1690 | 855.4 |
| 1.40 | 1.2177 | 821.2 | 1.4502 | 689.6 |
| 1.30 | 1.5648 | 639.1 | 1.9044 | 525.1 |
| 1.20 | 2.1682 | 461.2 | 2.7239 | 367.1 |
| 1.10 | 3.3817 | 295.7 | 4.4710 | 223.7 |
| 1.00 | 6.4312 | 155.5 | 9.2881 | 107.7 |

## a21oi_1

| Supply (V) | hd period (ns) | hd frequency (MHz) | hdll period (ns) | hdll frequency (MHz) |
|---|---|---|---|---|
| 1.80 | 1.3161 | 759.8 | 1.5115 | 661.6 |
| 1.70 | 1.4842 | 673.8 | 1.7191 | 581.7 |
| 1.60 | 1.7139 | 583.5 | 2.0046 | 498.9 |
| 1.50 | 2.0406 | 490.1 | 2.4156 | 414.0 |
| 1.40 | 2.5311 | 395.1 | 3.0425 | 328.7 |
| 1.30 | 3.3239 | 300.9 | 4.0787 | 245.2 |
| 1.20 | 4.7434 | 210.8 | 5.9990 | 166.7 |
| 1.10 | 7.6980 | 129.9 | 10.2032 | 98.0 |
| 1.00 | 15.3614 | 65.1 | 21.9535 | 45.6 |

## mux2_1

| Supply (V) | hd period (ns) | hd frequency (MHz) | hdll period (ns) | hdll frequency (MHz) |
|---|---|---|---|---|
| 1.80 | 3.8451 | 260.1 | 4.3803 | 228.3 |
| 1.70 | 4.3593 | 229.4 | 4.9981 | 200.1 |
| 1.60 | 5.0584 | 197.7 | 5.8428 | 171.2 |
| 1.50 | 6.0510 | 165.3 | 7.0595 | 141.7 |
| 1.40 | 7.5327 | 132.8 | 8.8996 | 112.4 |
| 1.30 | 9.9003 | 101.0 | 11.9118 | 84.0 |
| 1.20 | 14.0633 | 71.1 | 17.3550 | 57.6 |
| 1.10 | 22.4697 | 44.5 | 28.8774 | 34.6 |
| 1.00 | 43.2291 | 23.1 | 59.2509 | 16.9 |

## xor2_1

| Supply (V) | hd period (ns) | hd frequency (MHz) | hdll period (ns) | hdll frequency (MHz) |
|---|---|---|---|---|
| 1.80 | 1.9699 | 507.6 | 2.3246 | 430.2 |
| 1.70 | 2.2271 | 449.0 | 2.6544 | 376.7 |
| 1.60 | 2.5779 | 387.9 | 3.1082 | 321.7 |
| 1.50 | 3.0773 | 325.0 | 3.7606 | 265.9 |
| 1.40 | 3.8276 | 261.3 | 4.7579 | 210.2 |
| 1.30 | 5.0427 | 198.3 | 6.4101 | 156.0 |
| 1.20 | 7.2242 | 138.4 | 9.4772 | 105.5 |
| 1.10 | 11.7691 | 85.0 | 16.2085 | 61.7 |
| 1.00 | 23.5529 | 42.5 | 34.9853 | 28.6 |

## buf_8

| Supply (V) | hd period (ns) | hd frequency (MHz) | hdll period (ns) | hdll frequency (MHz) |
|---|---|---|---|---|
| 1.80 | 1.3249 | 754.8 | 1.5235 | 656.4 |
| 1.70 | 1.4807 | 675.4 | 1.7231 | 580.3 |
| 1.60 | 1.6923 | 590.9 | 1.9966 | 500.8 |
| 1.50 | 1.9920 | 502.0 | 2.3895 | 418.5 |
| 1.40 | 2.4386 | 410.1 | 2.9851 | 335.0 |
| 1.30 | 3.1542 | 317.0 | 3.9648 | 252.2 |
| 1.20 | 4.4239 | 226.0 | 5.7678 | 173.4 |
| 1.10 | 7.0391 | 142.1 | 9.7130 | 103.0 |
| 1.00 | 13.8347 | 72.3 | 20.9273 | 47.8 |

The closing inv_1 takes the share of the period below: its delay over one falling and one rising edge of its input, each from VDD/2 at its input to VDD/2 at its output, divided by the period. An equal share of the 8 stages would be 12.5%.

| Supply (V) | hd inv_1 share (%) | hdll inv_1 share (%) |
|---|---|---|
| 1.80 | 8.46 | 8.48 |
| 1.70 | 8.31 | 8.35 |
| 1.60 | 8.17 | 8.23 |
| 1.50 | 8.02 | 8.11 |
| 1.40 | 7.88 | 8.00 |
| 1.30 | 7.74 | 7.90 |
| 1.20 | 7.60 | 7.79 |
| 1.10 | 7.46 | 7.69 |
| 1.00 | 7.32 | 7.58 |

## Eq. (1) against ngspice

Eq. (1) is evaluated by OpenSTA on the written Liberty of each library: a chain of 7 stages of the ring's cell, each loading the next, whose input slew is set to its own output slew. The buf_8 chain holds its closing inv_1 as its first stage, as the ring does, and one more inv_1 loads its last buf_8. The side pins of every stage are held at the ring's ties with `set_case_analysis`, so that an arc with timing groups under `when` conditions is timed by the group of the ring's own state. OpenSTA 3.1.0 times the path through that group but merges the output slews of every group of the arc, so every arc that the ties leave constant is also disabled. The 1.20 V library is written only for this check. The bound is 10%.

| Cell | Library | Supply (V) | ngspice period (ns) | Eq. (1) period (ns) | Error (%) | Within 10% |
|---|---|---|---|---|---|---|
| inv_1 | hd | 1.80 | 0.5283 | 0.5227 | -1.06 | yes |
| inv_1 | hd | 1.20 | 1.7539 | 1.6771 | -4.38 | yes |
| inv_1 | hdll | 1.80 | 0.6022 | 0.5943 | -1.30 | yes |
| inv_1 | hdll | 1.20 | 2.2638 | 2.2161 | -2.11 | yes |
| nand2_2 | hd | 1.80 | 0.6623 | 0.6452 | -2.59 | yes |
| nand2_2 | hd | 1.20 | 2.1682 | 2.0279 | -6.47 | yes |
| nand2_2 | hdll | 1.80 | 0.7513 | 0.7244 | -3.59 | yes |
| nand2_2 | hdll | 1.20 | 2.7239 | 2.5978 | -4.63 | yes |
| a21oi_1 | hd | 1.80 | 1.3161 | 1.3221 | +0.45 | yes |
| a21oi_1 | hd | 1.20 | 4.7434 | 4.6731 | -1.48 | yes |
| a21oi_1 | hdll | 1.80 | 1.5115 | 1.5281 | +1.10 | yes |
| a21oi_1 | hdll | 1.20 | 5.9990 | 5.9870 | -0.20 | yes |
| mux2_1 | hd | 1.80 | 3.8451 | 3.9044 | +1.54 | yes |
| mux2_1 | hd | 1.20 | 14.0633 | 14.2430 | +1.28 | yes |
| mux2_1 | hdll | 1.80 | 4.3803 | 4.4951 | +2.62 | yes |
| mux2_1 | hdll | 1.20 | 17.3550 | 17.6804 | +1.87 | yes |
| xor2_1 | hd | 1.80 | 1.9699 | 1.9841 | +0.72 | yes |
| xor2_1 | hd | 1.20 | 7.2242 | 7.1868 | -0.52 | yes |
| xor2_1 | hdll | 1.80 | 2.3246 | 2.3441 | +0.84 | yes |
| xor2_1 | hdll | 1.20 | 9.4772 | 9.5885 | +1.17 | yes |
| buf_8 | hd | 1.80 | 1.3249 | 1.3109 | -1.05 | yes |
| buf_8 | hd | 1.20 | 4.4239 | 4.2989 | -2.82 | yes |
| buf_8 | hdll | 1.80 | 1.5235 | 1.5025 | -1.38 | yes |
| buf_8 | hdll | 1.20 | 5.7678 | 5.6386 | -2.24 | yes |

This report was made by `lucidring run` in run 4536ce92bbec, 2026-12-21 07:19 UTC.
