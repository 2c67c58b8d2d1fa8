# Variation models, Eq. (6) and Monte Carlo

A variation model in `config/variation/` gives every device its sigma of Vth and of L by one of three rules.

| Model | Rule | sigma of a device |
|---|---|---|
| `uniform` | uniform | 15 mV for an nMOS, 10 mV for a pMOS and 1 nm for L, each divided by the root of the card's fingers |
| `kit_like` | kit-shaped | k_N or k_P (both 1) times the kit's own sigma of one finger of that geometry, and 1 nm for L, each divided by the root of the card's fingers |
| `kit` | kit | the kit-shaped rule with k_N = k_P = 1 and no L sigma, computed by the same function |

The kit's own sigma of one finger comes from the kit sigma probe. A card of k fingers (`m=k` on a plain hdll card) varies as k independent fingers do, so its sigma is that of one finger over √k, and a hd twin drawn as k separate devices gets the same variance. The extracted netlists that every deck simulates draw each finger as its own device, so there the rule divides by 1. The tests of the rule keep the plain hdll nand2_2 cards (`m=2`) as their case.

## Eq. (6)

`lucidring eq6` predicts the frequency variance after Eq. (6) from the sensitivities: the sum over devices of (dF/dVth)² σ_Vth² + (dF/dL)² σ_L², where stage 1 of INV-STD counts for each of its seven stages. `reports/eq6.md` gives sigma_F / F0 of every ring, library and supply under each model, and the shares of the variance from VthN, VthP and L. A comparison is made on variances, and a negative or non-numeric predicted variance is a failed comparison with its own message. The hand check of `tests/eq6.test` holds Eq. (6) of an nMOS and a pMOS whose sensitivities have opposite signs to the sum of squares worked by hand, and the planted fault `tests/faults/eq6_unsquared.patch`, which sums the sensitivities unsquared, turns it into a negative variance. Its comparison with the Monte Carlo follows.

## Monte Carlo

`lucidring montecarlo` runs 200 samples of the three extraction rings of both libraries at every supply of the sweep, with the variation model named in `config/montecarlo.tcl` (`uniform`: 15 mV for an nMOS and 10 mV for a pMOS, the kit's own sigma of the slow-stage inverter devices as the cells were first sized, and 1 nm for L). Each sample draws a Gaussian `delvto` and `xl` deviation for every device of every stage in Tcl, under the base seed of `config/seeds.tcl` plus the sample number, in sorted order of ring type and device, so a sample keeps its draws when a ring type sorted after the others is added. The deviates come from SplitMix64, because Tcl's own `rand` gives nearly equal first draws after seeds one apart. The samples of one ring at one supply follow a run at the own values and start from its saved state (see *Rings*, section Runs from a saved state), and every ring and supply of a sample shares its draws. A sample sets every device to its own values plus its deviations with `alter` and `altermod`. A sample whose ring stops fails its deck and the study.

Each ring and supply is compared with Eq. (6) on variances, and `reports/montecarlo.md` gives three figures for each: the Eq. (6) error of sigma, the paired error (the sigma of the linear model F0 + Σ S_i Δ_i on the same draws against the Monte Carlo sigma, which has no sampling term), and the chi-square probability of a sigma ratio at least as far from 1 with 199 degrees of freedom. The gated comparisons of `config/comparisons.tcl` (the three rings of each library at 0.90 V and 1.80 V) must hold the Eq. (6) error within 15%, and the study stops where one misses. A ring and supply whose paired error passes 5% is outside the linear range, and the report names it. The report also gives a histogram of each ring and library by (F - mean) / sigma at every supply, and gnuplot draws the same as PNG plots in `build/plots/`.

`lucidring quick` runs the Monte Carlo of the gated comparisons with 50 samples and reports it in `build/reports/`.
