# Slow stage sizing

Each candidate slow stage closes a ring of six inv_1 stages of each library and is swept as in the range study, at tt_025C_1v80 and at ss_n40C_1v44. A candidate is usable when the range rule allows a supply at tt_025C_1v80 in both libraries and the slow stage holds at least half of the period at the lowest allowed supply in both. The usable candidates are ranked by the higher of the two libraries' lowest allowed supplies at tt_025C_1v80, then the same at ss_n40C_1v44, then the smaller of the two shares, and the first is the cell's netlist in cells/.

## inv_npass_i

| Candidate | Pass gate | Inverter nMOS | Inverter pMOS | Library | Lowest allowed at tt_025C_1v80 (V) | Share there | Lowest allowed at ss_n40C_1v44 (V) | Usable | Rank |
|---|---|---|---|---|---|---|---|---|---|
| n2 | nfet_01v8_lvt 0.42 0.15 | nfet_01v8 0.65 0.15 | pfet_01v8_hvt 1.0 0.15 | hd | 0.90 | 0.56 | 0.90 | yes | 1 |
| n2 | nfet_01v8_lvt 0.42 0.15 | nfet_01v8 0.65 0.15 | pfet_01v8_hvt 1.0 0.15 | hdll | 0.90 | 0.51 | 0.90 | yes | 1 |
| n4 | nfet_01v8_lvt 0.42 0.15 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hd | 0.90 | 0.56 | 0.90 | yes | 2 |
| n4 | nfet_01v8_lvt 0.42 0.15 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hdll | 0.90 | 0.51 | 0.90 | yes | 2 |
| n3 | nfet_01v8 0.42 0.15 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hd | 1.50 | 0.44 | none | no | 3 |
| n3 | nfet_01v8 0.42 0.15 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hdll | 1.50 | 0.41 | none | no | 3 |
| n1 | nfet_01v8 0.42 0.15 | nfet_01v8 0.65 0.15 | pfet_01v8_hvt 1.0 0.15 | hd | 1.60 | 0.38 | none | no | 4 |
| n1 | nfet_01v8 0.42 0.15 | nfet_01v8 0.65 0.15 | pfet_01v8_hvt 1.0 0.15 | hdll | 1.60 | 0.35 | none | no | 4 |

## inv_ppass_i

| Candidate | Pass gate | Inverter nMOS | Inverter pMOS | Library | Lowest allowed at tt_025C_1v80 (V) | Share there | Lowest allowed at ss_n40C_1v44 (V) | Usable | Rank |
|---|---|---|---|---|---|---|---|---|---|
| p8 | pfet_01v8_lvt 0.42 0.35 | nfet_01v8 1.95 0.15 | pfet_01v8_hvt 3.0 0.15 | hd | 0.90 | 0.55 | 0.90 | yes | 1 |
| p8 | pfet_01v8_lvt 0.42 0.35 | nfet_01v8 1.95 0.15 | pfet_01v8_hvt 3.0 0.15 | hdll | 0.90 | 0.50 | 0.90 | yes | 1 |
| p6 | pfet_01v8_lvt 0.42 0.5 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hd | 0.90 | 0.63 | none | yes | 2 |
| p6 | pfet_01v8_lvt 0.42 0.5 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hdll | 0.90 | 0.61 | none | yes | 2 |
| p7 | pfet_01v8_lvt 0.42 0.5 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 1.0 0.15 | hd | 0.90 | 0.63 | none | yes | 3 |
| p7 | pfet_01v8_lvt 0.42 0.5 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 1.0 0.15 | hdll | 0.90 | 0.61 | none | yes | 3 |
| p2 | pfet_01v8_lvt 0.42 0.35 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hd | 0.90 | 0.53 | 0.90 | no | 4 |
| p2 | pfet_01v8_lvt 0.42 0.35 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hdll | 0.90 | 0.48 | 0.90 | no | 4 |
| p4 | pfet_01v8_lvt 0.84 0.35 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hd | 0.90 | 0.52 | 0.90 | no | 5 |
| p4 | pfet_01v8_lvt 0.84 0.35 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hdll | 0.90 | 0.46 | 0.90 | no | 5 |
| p1 | pfet_01v8_lvt 0.42 0.35 | nfet_01v8 0.65 0.15 | pfet_01v8_hvt 1.0 0.15 | hd | 0.90 | 0.49 | 0.95 | no | 6 |
| p1 | pfet_01v8_lvt 0.42 0.35 | nfet_01v8 0.65 0.15 | pfet_01v8_hvt 1.0 0.15 | hdll | 0.90 | 0.44 | 0.95 | no | 6 |
| p5 | pfet_01v8_lvt 0.42 0.35 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 1.0 0.15 | hd | 0.90 | 0.53 | none | no | 7 |
| p5 | pfet_01v8_lvt 0.42 0.35 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 1.0 0.15 | hdll | 0.90 | 0.48 | none | no | 7 |
| p3 | pfet_01v8 0.42 0.15 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hd | none | - | none | no | 8 |
| p3 | pfet_01v8 0.42 0.15 | nfet_01v8 1.3 0.15 | pfet_01v8_hvt 2.0 0.15 | hdll | none | - | none | no | 8 |

This report was made by `lucidring sizing` in run b150b45b29df, 2026-12-20 09:17 UTC.
