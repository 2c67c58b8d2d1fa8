# Sensitivities

`lucidring sensitivity` computes dF/dVth and dF/dL of every perturbed device of the three extraction rings of both libraries at tt, at every supply of the allowed sweep in 0.1 V steps. Each is a central difference of ±10 mV on the device's `delvto` and ±1 nm on `xl`, with the steps in `config/sensitivity.tcl`.

| Parameter | How the step is applied |
|---|---|
| Vth | `alter @m.<instance>.m<model>[delvto]` to the instance's own value plus the step; the deck reads the own value first, because pfet_01v8_hvt carries a non-zero one |
| L | `altermod @<instance>:<bin>[xl]` to the own value plus the step, on the instance's own model copy; `l` itself is never changed, because the hd devices sit at the smallest bin, where a shorter drawn length has no model, and the hdll pMOS sits on a bin edge (see *Kit views*) |

The model bin of each device is found by a probe deck that asks every bin of the device's model for its `lmin`, and only the bin that ngspice chose answers. The probe's result is cached with the deck, which holds the netlist. INV-STD has seven equal stages, so only stage 1 is perturbed and its sensitivities stand for each stage. Every device of the NPASS-I and PPASS-I rings is perturbed. In the extracted netlists every finger is its own device, so each finger has its own sensitivity. A card with `m=k`, as in the plain hdll netlists and test `card-fingers`, is one ngspice device, so its step moves all k fingers and its sensitivity is that of the card.

Every step of one ring at one supply follows the nominal run and starts from its saved state (see *Rings*, section Runs from a saved state). Each deck reads the own values of every perturbed parameter, and each run sets its parameter, runs `tran`, prints the time it reached, its period and its swing with the run's number, and puts the parameter back. The maximum time step is the nominal period that the range study measured at the same supply divided by 200, as for the ring sweeps. `make sample` needs those periods and not the range rule, so it sweeps the nominal rings alone from the top of the range study down to its lowest studied supply, with the range study's own decks, and runs none of the shifted rings (test `nominal-same-periods` in `tests/range.test` holds the periods of such a sweep equal to the whole study's). The simulator tolerances of the sensitivity decks are tighter (`reltol=1e-7 vntol=1e-9` against the sweeps' `reltol=1e-5`, set in `config/sensitivity.tcl`). An inv_1 stage far from the slow stage of NPASS-I or PPASS-I moves F by only 2 to 5 parts in 10^4 over its ±10 mV step, and at `reltol=1e-5` the time-step noise of the period was of the same order.

## Step checks

Two checks run at both ends of each allowed sweep, on dF/dVth and dF/dL of the sensitive devices of each ring and on dF/dVth of every other perturbed device, which the ratios of the report use. The central difference at twice the step, and the one at half the maximum time step, must each stay within 1% of the sensitivity. In `reports/sensitivity.md` of run bb1a810, 304 checks run and 31 miss, each standing in `signoff/pending` with its measured error. Twelve are dF/dL checks of nMOS lengths at twice the step, because the kit's nfet current is not smooth in L at the drawn length. Sixteen are dF/dVth checks at twice the step at 0.90 V, where twice the step shows the curvature of F in Vth. Three are time-step checks between 1.1% and 1.6% (hd INV-STD dF/dL at 1.80 V, hd NPASS-I stage6.X0 and hdll NPASS-I stage7.X1 dF/dVth at 0.90 V). The largest misses fall on devices whose dF/dVth is below 1% of the slow stage's. `lucidring sensitivity` fails when a miss is missing from the list or a listed check passes. A check deck at twice the step starts its runs from the saved state of the study's own first run of the same ring and supply, which is the same simulation, so it runs no long first run of its own (test `batch-given-first`, where the check's periods equal those from a first run of its own). That removes 20 long first runs from `make` (two libraries, two sweep ends and five check groups) and the ones of `make sample`'s checks at twice the step, and every figure of `reports/sensitivity.md` stayed as it was in the `make update` of commit 7e5b19e. The checks at half the time step of one ring and supply share one first run of their own at that step, which the first check group runs and the others start from (test `shared-firsts`). They can't start from the study's state, because from it hd INV-STD dF/dL of stage1.X0 at 1.80 V moved from -1.128% to -0.001% at half the time step, so the check would depend on the state it starts from and not on the step. That removed 8 more long first runs from `make` and every figure of `reports/sensitivity.md` stayed as it was (`make update` of commit 85df37b). A loose-tolerance deck of one ring and supply holds every device, so it runs one first run at its own tolerances. Each long first run that is left is a different simulation from the study's, one for each check kind and ring and supply. The report's last table runs every dF/dVth at the ends of each sweep again at the sweeps' `reltol=1e-5`. It is a report and not a check, so only `make` runs it, and the report of `make sample` says that it was not run. The sensitive devices of NPASS-I and PPASS-I move by at most 0.50%, so their Eq. (6) is not affected, and those of INV-STD by at most 1.43%, while the other devices of NPASS-I and PPASS-I move by up to 31%, which is why the ratios need the tighter tolerances.

`reports/sensitivity.md` gives the nominal frequencies, every sensitivity across the sweep in Hz/V and Hz/m, the ratio of each slow-stage device's |dF/dVth| to the median of the six inv_1 stages of the same ring, the paper's ratios beside them for comparison only, and the checks.

## Device bench

The Vth step is checked against a single-device DC bench (`tests/bench.test`), which writes its deviation with the same deck writer. The drain current at Vgs = Vds = VDD moves by gm × 10 mV within 30%, with the sense of the device type. The shift is 15% to 18% beyond gm × 10 mV, because BSIM4's mobility degradation follows Vth as well as the overdrive, and the 30% still fails a factor of 2 or a swapped sign. The planted fault `tests/faults/delvto_millivolts.patch` writes the deviation in millivolts, and the bench fails it with a shift about 90 times gm × 10 mV. The same bench shows that 1 nm of `xl` equals a drawn length 1 nm longer at 0.16 um to four digits. For pfet_01v8_hvt that holds only when the kit's length-dependent `delvto` is held, which `xl` leaves out and which changes the current step of 1 nm by 3.3%.

The same bench measures what the stress keys of the kit CDL (`sa`, `sb` and `sd`, which the extracted netlists do not carry) do to the two inv_1 devices of the hd CDL, with the sizes and values read from the CDL. At |Vgs| = |Vds| = 1.8 V they lower the nfet_01v8 current by 5.87% and raise the pfet_01v8_hvt current by 15.71%. Each shift must stay within 30% of its expected value in `config/sensitivity.tcl` (-5.9% and +15.7%), so half or twice a shift and a swapped sign fail.
