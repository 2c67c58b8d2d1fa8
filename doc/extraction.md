# Extraction

The extraction reads the device sigmas back from the frequency sigmas of the three extraction rings (INV-STD, NPASS-I and PPASS-I) over their allowed supply sweeps. The unknowns are sigma_VthN², sigma_VthP² and sigma_L² of the uniform rule. Each kept ring and supply gives one row.

| Term | Definition |
|---|---|
| y | sigma_F² / F0² of the row's injected Monte Carlo |
| nMOS column | the sum over nMOS of S_Vth² / m, over F0² |
| pMOS column | the sum over pMOS of S_Vth² / m, over F0² |
| L column | the sum over all devices of S_L² / m, over F0² |

The sensitivities are those of `reports/sensitivity.md`, and stage 1 of INV-STD stands for each of its seven stages. Under the kit-shaped rule the Vth columns weight each device by the kit's sigma of one finger squared over m, and the unknowns become k_N², k_P² and sigma_L².

## Estimator

All supplies of one ring share its 200 draws, so the rows are strongly correlated. The fit is generalised least squares. Its row covariance is the sample covariance of the per-sample squared deviations across rows, over the sample count, plus (f y)² on the diagonal. The floor f of a row is 2% of its variance, or twice the larger of its paired error on the Eq. (6) Monte Carlo and the 1% sensitivity tolerance where that is more. Without the floor the fit draws its precision from tiny contrasts between nearly dependent rows and breaks on errors far below the project's tolerances. The normal equations are solved with `math::linearalgebra` after whitening by the Cholesky factor of the covariance.

Each recovered sigma has two errors. The standard error comes from the inverse of the normal matrix. The bootstrap refits 200 resamples of the samples, drawn with replacement under a fixed seed and shared by every row, and gives the spread and the 2.5% and 97.5% points. A negative variance is written as unresolved with its value and is never clipped. A row set without all three ring types fails with a message that names the missing types, and so does a column that no row carries.

## Rows

The rows are fixed before any Monte Carlo by `lucidring extraction-rows`, a design step. It runs every device of the three rings at the sensitivity step and at twice the step, at every supply of the sweep, from the sensitivity study's own first runs. The two steps give the second and third derivatives of F in each parameter, and at a case's spreads these add the sum of (S F''' + F''² / 2) sigma⁴ to the variance of F. A ring and supply whose sigma that moves by more than 5% is left out of the case. The step writes `reports/extraction_rows.md` and `config/extraction_rows.tcl`, which holds the digest of the step's inputs, and the extraction fails on a missing, garbled or mismatched file. Mixed derivatives of two devices are not measured, so the rule can't see them. A kept row whose paired error in its own Monte Carlo passes 5% is a listed miss.

## Budget

Before the Monte Carlo of a case, `make` fits 200 synthetic sets of 200 samples for each library. Each set is drawn through the linear model F0 + sum S_i Δ_i of the committed sensitivities at the kept rows, with the draws of a ring shared by its supplies. Each row's deviations are scaled by a draw of its model error (the larger of its measured paired error and the sensitivity tolerance), and each sensitivity by a draw of the 1% tolerance. The budget gives the bias and spread of each recovered sigma and its chance of a 15% miss, which must stay within 5% for the recovery case.

## Cases

| Case | Model | Injected spreads | Judged |
|---|---|---|---|
| recovery | `recovery` | 15 mV for an nMOS, 10 mV for a pMOS, 5 nm for L, each over the root of a card's fingers | every sigma within 15%, the specification's bound |
| kit-like | `kit_inv` | 30 mV and 15 mV, the kit's own sigma of the hd inv_1 devices rounded, and 1 nm for L | reported |
| kit | `kit` | none injected: the kit's own mismatch (`MC_MM_SWITCH=1`), whose truth is k_N = k_P = 1 and no sigma L | k_N and k_P usable for LVF, else a listed miss |

The recovery case has its own injected Monte Carlo of 200 samples at its kept rows, after a linearity run of 50 samples, because the Eq. (6) comparisons keep their model at 1 nm. The two Vth sigmas are 1.5 times apart, so a swap of the two columns moves both by about 50%. The per-sample frequencies go to `build/extraction/` and the fit reads them back from there.

## Gates

A recovered sigma of the recovery case outside 15%, a kept row past 5% paired error and a recovery budget past a 5% miss chance are misses that must stand in `signoff/pending` with their values. `lucidring gates` and `make` fail on an unlisted miss, on a listed one that passes and on a stale report. A miss is investigated with the budget and the bootstrap, and it is never cleared by changing a seed.

CI tests the estimator on every landing without ngspice (`tests/extraction.test`). A noise-free set whose devices have unequal m recovers every sigma to 0.1%. A synthetic Monte Carlo through the linear model of committed sensitivities, under a fixed seed, recovers every sigma within 15%. Moving one row's sigma by 1% moves no recovered sigma by more than 2%. A hand check on one ring, one supply and one device holds the spread of the recovered sigma to 1/√(2(N - 1)), about 5.0%. The planted fault `vth_swapped` swaps the two Vth columns, and the synthetic recovery test names the swap.

## Methods and the kit-shaped model

The study compares three methods, each on the injected truth and on the kit's own mismatch.

| Method | Rings | Supplies |
|---|---|---|
| paper | INV-STD, NPASS-I, PPASS-I | the whole allowed sweep |
| single | the same three rings | one supply |
| homogeneous | INV-STD and the homogeneous rings of the other five cells | the whole allowed sweep |

`methods::rows` keeps a method's rows and fails where they are too few for its unknowns. On kit data the truth is the kit-shaped rule with k_N = k_P = 1 and sigma L = 0, and the committed LVF model is the two-unknown fit of k_N and k_P with sigma L fixed at 0, by the same floored estimator. `methods::usable` marks a k usable only where it is resolved, lies within 15% of 1 and has a bootstrap interval inside ±15%, and `methods::lvf_model` falls back to the kit rule otherwise and says why. `tests/methods.test` recovers k_N and k_P to 0.1% from noise-free kit-shaped rows, holds 200 synthetic sets of the hd rings under the kit rule with the measured paired errors to k within 15% in at least 95% of sets (`tests/cases/extraction/kit.tcl`, written by `tests/cases/extraction/generate.tcl kit`), and marks a k of 0.3 unusable. The single-supply and homogeneous-only methods have not been run yet, and `signoff/pending` holds them.

## Kit mismatch

The kit case fits the kit's own statistical model (`reports/extraction.md` of run 1168bef, whose kit figures equal those of runs ed0ddc3 and 741773d). Each of 200 samples is one deck that holds the three extraction rings on the extracted netlists, where every finger is its own device, with `MC_MM_SWITCH=1` and `.option seed` set to 5000 plus the sample number. The deck runs each ring at each supply of its allowed sweep from its logic state, with the other two rings unpowered, and measures two periods after the start-up in a window of nine nominal periods. A sample too slow for that window runs once more with windows three times as long, and one that still stops fails the deck with its number. The per-sample frequencies stay in `build/extraction/`. `tests/kitmc.test` holds the deck to the seed it was given, two samples to different figures, a ring run after another supply to the same figure within 0.01% (so the supplies share the sample's draws), the deck with the mismatch off to the ring sweep's period within 0.1%, and a ring that stops to a failed deck that names its sample.

| Library | k_N | k_P | sigma L of the three-unknown fit |
|---|---|---|---|
| hd | 0.9924 (-0.76%) | 0.9543 (-4.57%) | 1.24 nm |
| hdll | 0.9814 (-1.86%) | 0.9970 (-0.30%) | 0.87 nm, 79 of 200 bootstrap resamples unresolved |

The k factors come from the two-unknown fit with sigma L fixed at 0, at the rows that the linearisation rule keeps under the kit rule, and each is usable for LVF: resolved, within 15% of 1, and with a bootstrap interval inside ±15%. The kit has no L mismatch, so the three-unknown fit's sigma L is noise. The budget of the two-unknown fit expected biases of -5.2% to -6.0% in k, which the measured k lie above. The 400 decks took about 25,700 s of CPU time in ngspice (53 samples ran again with the longer window), so the kit-mismatch Monte Carlo adds about 3.6 hours to `make` on two workers. On this machine it ran in 74 minutes on six.

## Results

`reports/extraction.md` of run 1168bef holds the recovery of both libraries, with the same figures as its runs ed0ddc3, 14aacc5, d8932f7 and 741773d.

| Library | sigma_VthN | sigma_VthP | sigma L |
|---|---|---|---|
| hd, recovery | 16.238 mV (+8.25%) | 11.828 mV (+18.28%) | 4.437 nm (-11.25%) |
| hdll, recovery | 16.627 mV (+10.85%) | 11.075 mV (+10.75%) | 4.389 nm (-12.22%) |
| hd, kit-like | 28.530 mV (-4.90%) | 14.947 mV (-0.35%) | 1.785 nm (+78.48%) |
| hdll, kit-like | 29.284 mV (-2.39%) | 15.573 mV (+3.82%) | unresolved |

Five of the six recovered sigmas lie within 15%. hd sigma_VthP misses, and it stands in `signoff/pending` with its value. The error is systematic, not sampling: both Vth sigmas come back 8% to 18% high and sigma L 11% to 12% low in both libraries, and the bootstrap intervals of hd sigma_VthP and sigma L exclude the truth. At 5 nm the L draws reach 15 nm, where the kit's nfet is not smooth in L. The rule's derivatives come from 1 nm and 2 nm steps and predicted at most +4.5% for the kept hd INV-STD rows at 1.40 V to 1.60 V, which measured +5.1% to +7.2% in the linearity run. These rows and both NPASS-I rows at 0.90 V are listed misses. The budget, whose model errors come from the 1 nm Eq. (6) Monte Carlo, expected a 12% chance of a miss for hd sigma_VthP and 10.5% for hdll sigma L, past the 5% limit. At kit-like spreads the budget expected sigma L to miss in about 90% of sets, as the review found, while both Vth sigmas are recovered within 5%. Every Vth sigma of the budget carries a bias of -3.3% to -5.2%, and the two-unknown synthetic sets of `tests/methods.test` show -5.0% and -5.3% in k. The estimator's own bias has not been investigated yet. A likely cause is that the floor and the row covariance scale with each row's measured variance, so a row that came out low weighs more.

The recovery's Monte Carlo (200 samples of the recovery and kit-like cases at their kept rows, and the 50-sample linearity run) took about 9,100 s of CPU time in ngspice, and the four budgets about 15 minutes of Tcl, so the injected cases add about 1.4 hours to `make` on two cores, and with the kit-mismatch Monte Carlo (section Kit mismatch) the stage adds about 5 hours. On this machine it took about 45 minutes of wall time, with its Monte Carlo spread over three processes of four to six workers each. The stage has not been timed from an empty cache on two cores.
