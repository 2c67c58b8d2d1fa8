# inv_1 rings

Each ring has 7 inv_1 stages of the kit library and is simulated in ngspice at tt_025C_1v80 (tt, 25 C). It starts from one valid logic state on every stage output but the ring input node, so it oscillates from the first step. The period is the mean of 5 consecutive periods of the ring input node at VDD/2, taken after 3 start-up periods, and the frequency is its inverse. The supplies are run from high to low. The expected period of the highest supply comes from Eq. (1) on the written Liberty, that of every lower supply is extrapolated from the points above it, and the maximum time step is the expected period divided by 200.

| Supply (V) | hd period (ns) | hd frequency (MHz) | hdll period (ns) | hdll frequency (MHz) |
|---|---|---|---|---|
| 1.80 | 0.3711 | 2694.6 | 0.4039 | 2475.8 |
| 1.70 | 0.4124 | 2424.7 | 0.4513 | 2215.9 |
| 1.60 | 0.4688 | 2133.3 | 0.5152 | 1941.1 |
| 1.50 | 0.5482 | 1824.3 | 0.6039 | 1655.9 |
| 1.40 | 0.6660 | 1501.5 | 0.7330 | 1364.3 |
| 1.30 | 0.8537 | 1171.4 | 0.9325 | 1072.4 |
| 1.20 | 1.1842 | 844.5 | 1.2686 | 788.3 |
| 1.10 | 1.8611 | 537.3 | 1.9092 | 523.8 |
| 1.00 | 3.6069 | 277.2 | 3.3806 | 295.8 |

## Eq. (1) against ngspice

Eq. (1) is evaluated by OpenSTA on the written inv_1 Liberty of each library: a chain of seven stages, each loading the next, whose input slew is set to its own output slew. The 1.20 V library is written only for this check. The bound is 10%.

| Library | Supply (V) | ngspice period (ns) | Eq. (1) period (ns) | Error (%) | Within 10% |
|---|---|---|---|---|---|
| hd | 1.80 | 0.3711 | 0.3713 | +0.06 | yes |
| hd | 1.20 | 1.1842 | 1.1395 | -3.77 | yes |
| hdll | 1.80 | 0.4039 | 0.3987 | -1.30 | yes |
| hdll | 1.20 | 1.2686 | 1.1978 | -5.58 | yes |

This report was made by `lucidring run` in run d1133359e106, 2026-12-20 02:49 UTC.
