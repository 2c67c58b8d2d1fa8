# Kit sigma of delvto

Each row is one device of the kit at one width and length, with one finger (m=1, mult=1); an m on a cell's card is left out, and ngspice does not pass it to the kit's mult, so the fingers of such a card share one draw with the sigma of one finger. The kit cells are read from their extracted layouts, where every finger is its own device. A deck holds 200 copies of the device at tt_025C_1v80 with the kit's mismatch switched on (MC_MM_SWITCH=1), so that each copy draws its own AGAUSS deviate. ngspice seeds the draws by `.option seed`, which is the base seed 1 of config/seeds.tcl plus a checksum of the model, width and length: every row has its own draws, and a rerun gives the same ones. An operating point reads back the delvto of each copy, the threshold shift that the kit applies to it. The mean is over the copies, and the sigma is their sample standard deviation about that mean, because some flavours carry a non-zero nominal shift. With 200 copies, one standard error of a sigma is 5.0% of it.

| Model | W (um) | L (um) | Cells | Mean delvto (mV) | Sigma delvto (mV) |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hdll__mux2_1 | 0.59 | 59.21 |
| sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_2, sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hdll__inv_1, sky130_fd_sc_hdll__nand2_2, sky130_fd_sc_hdll__a21oi_1, sky130_fd_sc_hdll__mux2_1, sky130_fd_sc_hdll__xor2_1, sky130_fd_sc_hdll__buf_8, inv_npass_i | 3.05 | 30.07 |
| sky130_fd_pr__nfet_01v8 | 1.95 | 0.15 | inv_ppass_i | 1.11 | 11.23 |
| sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.15 | inv_npass_i | -3.21 | 21.95 |
| sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | sky130_fd_sc_hd__mux2_1 | -10.35 | 20.90 |
| sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.18 | sky130_fd_sc_hdll__mux2_1 | -7.00 | 18.18 |
| sky130_fd_pr__pfet_01v8_hvt | 1.0 | 0.15 | sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_2, sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__buf_8, inv_npass_i | -13.48 | 15.19 |
| sky130_fd_pr__pfet_01v8_hvt | 1.0 | 0.18 | sky130_fd_sc_hdll__inv_1, sky130_fd_sc_hdll__nand2_2, sky130_fd_sc_hdll__a21oi_1, sky130_fd_sc_hdll__mux2_1, sky130_fd_sc_hdll__xor2_1, sky130_fd_sc_hdll__buf_8 | -11.53 | 12.47 |
| sky130_fd_pr__pfet_01v8_hvt | 3.0 | 0.15 | inv_ppass_i | -14.89 | 8.39 |
| sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | inv_ppass_i | -0.01 | 28.75 |

This report was made by `lucidring run` in run 4536ce92bbec, 2026-12-21 07:19 UTC.
