Design review
=============

Rows 1 to 11 of this table hold the findings of *Design review of the first plan*, rows 12 to 16 those of its *Review of the change after the first landing*, rows 17 to 20 those of its *Review of the change after the third landing*, rows S1 to S4 hold the cases of *Cases from a second review of the plan*, rows R1 to R3 hold the finds of a check of the inv_1 sample libraries at review, which drew 20 random points inside each table and simulated them directly, rows T1 to T5 hold what the sensitivity and Monte Carlo runs found, rows T6 to T9 hold what the move to the extracted layouts found, and rows T10 and T11 hold the rising-edge gap to the kit's tables and the noise of the small sensitivities, rows T12 to T14 hold a fault of the job pool found while the indexes were searched, a false stop of the outlier check on hd nand2_2 and the pin capacitance that Eq. (1) of the nand2_2 ring needs, row T15 holds the cost of the long settling windows of mux2_1, row T16 holds the arc bound that the committed libraries missed through the input history, rows 21 to 27 hold the findings of *Review of the change after issues 11, 12 and 18*, rows 28 to 33 those of its *Finding of the held-out check after issues 11, 12 and 18*, rows P1 to P9 hold the cases of a newcomer's probe of bad input and failure handling on a clean clone, and row D1 holds a check of the documents against ngspice's modes and the pending list. For each one you can find its severity, its fix and the test or run that covers it, or, where none covers a part, a plain statement of that part: row D1 changed documents alone, and rows 29 and 31 name the cases that no test covers. Where a part is not built yet the last column names the test that will cover it and its row key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The plan divided by the slew derate where Liberty multiplies by it. With the hdll derate of 0.75, the hdll inv_1 slew at tt and index 0.01 ns was written as 6.3 ps instead of 11.3 ps, so every hdll slew table would fail the arcs check.
     - high
     - The input threshold time is the index × ``slew_derate_from_library``, the written slew is the measured time ÷ the derate, and hdll files give ``driver_model : "ramp"``. This is built.
     - ``hdll-slew-hand`` in ``tests/nldm.test``, and ``signoff run signoff/lucidring_hdll.toml``, whose arcs check holds slews within 5% or 2 ps.
   * - 2
     - The buf_8 ring of seven buf_8 closed by one inv_1 was treated as seven equal stages. At tt and 1.8 V the inv_1 carries about half of the variance, so stage 1 times seven gives 0.66 to 0.84 of the true sigma.
     - high
     - Every device of the buf_8 ring is perturbed, and the stage 1 against stage 4 test runs on every ring that uses the symmetry shortcut.
     - ``stage-4-hd-0.90``, ``stage-4-hd-1.80``, ``stage-4-hdll-0.90`` and ``stage-4-hdll-1.80`` in ``tests/sensitivity.test`` hold stage 4 of the INV-STD ring to stage 1 within 2% at both ends of its allowed sweep; on the extracted layouts the worst was -1.046% (hdll nMOS dF/dL at 0.90 V) in the ``.ci/run`` of commit 9575fed, and 1.48% (hd nMOS dF/dL at 0.90 V) on the plain netlists before. The buf_8 ring of seven buf_8 closed by one inv_1 is swept from 1.8 V to 1.0 V in both libraries, and ``reports/rings.md`` gives the closing inv_1's share of the period at every supply (8.46% hd and 8.48% hdll at 1.8 V). ``share-alone`` in ``tests/buf8.test`` holds that share to a second simulation of the inv_1 stage alone driven by the ring's own edge within 1%. The sensitivities of this ring, with every device perturbed, are pending as ``unbuilt:cell/hd/buf_8`` and ``unbuilt:cell/hdll/buf_8``.
   * - 3
     - The rebuilt pair set a two-cell CI build against the whole committed libraries, so the signoff check of file names and groups would fail on every landing.
     - high
     - ``liberty/sample/`` holds the same file names as the CI build in ``build/liberty/sample/``, and both signoff configurations pair them in a ``[[rebuilt]]`` entry. This is built.
     - The rebuilt check of ``signoff run`` on both configurations in every CI run.
   * - 4
     - An hdll card with ``m=k`` was drawn as one device, which gives k² instead of k times the finger variance. The hdll sigma is then √2 to √8 too high against its hd twin, and a Monte Carlo with the same model cannot see it.
     - medium
     - The injected sigma of a card is sigma ÷ √m, and the kit draw of each card is reported as a kit property in kit-mismatch mode.
     - Every deck now simulates the extracted layouts, where each finger is its own device with m = 1 (``kit-extracted-2`` in ``tests/kit.test``: the four ``m=2`` cards of the hdll nand2_2 are eight devices), so the rule divides by 1 there and applies to the plain netlists. The sensitivity of a card is taken for the card as a whole: ``card-fingers`` in ``tests/sensitivity.test`` holds the dF/dVth and dF/dL of an nMOS card with ``m=2`` to the sum of its two fingers written as two cards within 1% (measured -0.095% and -0.003%). The sigma ÷ √m of the variation rules is built: ``uniform-card`` and ``kit-shaped-card`` in ``tests/variation.test`` take the plain hdll nand2_2 cards (``m=2``) as their case. The kit draw of each card in kit-mismatch mode waits for the kit Monte Carlo, pending as ``unbuilt:method/montecarlo``.
   * - 5
     - All supplies of a ring share one set of 200 draws, so an error taken from independent rows is up to 2 times optimistic. The trial INV-NPASS-I cell also stopped at ss below 1.4 V, which left a range of only 1.5 to 1.8 V.
     - medium
     - The recovery uses generalised least squares with the sample row covariance and a bootstrap error, and the range rule works at tt with 0.1 V steps and a 4 sigma margin while ss and ff ranges are reported.
     - The range rule is built. ``range-rule-*`` in ``tests/range.test`` runs each extraction ring of both libraries at its lowest allowed supply, 0.1 V lower and with its sensitive devices 4 sigma slow, and ``lucidring range`` checks ``config/sweep.tcl`` against the study and writes the tt, ss and ff ranges to ``reports/ring_range.md``. The recovery fits by generalised least squares with the sample row covariance and a floor, and gives each sigma a standard error from that covariance and a bootstrap over the 200 samples shared by every row (``extraction::fit`` and ``extraction::bootstrap``, ``fit-*`` and ``bootstrap-repeat`` in ``tests/extraction.test``, and ``reports/extraction.md``).
   * - 6
     - Two planted faults crash the job instead of failing a check. A delvto in mV shifts the threshold by 10 V and stops the ring, and an unsquared Eq. (6) with S_n = -2.7e8 and S_p = 3.5e8 Hz/V takes the square root of a negative sum.
     - high
     - A single-device DC bench catches the mV fault against gm × 10 mV, comparisons are made on variances with a negative variance failing under its own message, and the injected sigma VthN and VthP differ by 1.5 times so that a swap shows.
     - The DC bench is built: ``dc-bench-nfet`` and ``dc-bench-pfet`` in ``tests/bench.test`` hold each current shift to gm × 10 mV within 30% with the sense of its type, and the ``delvto_millivolts`` fault entry of both signoff configurations plants ``tests/faults/delvto_millivolts.patch`` and runs that file, whose nfet shift then misses by -8876%. The Eq. (6) comparison is made on variances, and ``compare-negative`` and ``compare-garbled`` in ``tests/eq6.test`` hold a negative or non-numeric predicted variance to a failed comparison with its own message. ``hand-check`` holds Eq. (6) of an nMOS at -2.7e8 Hz/V and a pMOS at +3.5e8 Hz/V to the sum worked by hand, and the ``eq6_unsquared`` fault entry plants ``tests/faults/eq6_unsquared.patch``, which turns it into a negative variance of -136480 Hz². The recovery injects 15 mV and 10 mV, and the ``vth_swapped`` fault entry of both sample configurations plants ``tests/faults/vth_swapped.patch``, which puts each device's Vth sum in the other type's column, and runs ``tests/extraction.test``, whose ``synthetic-recovery`` then prints ``extraction: VthN and VthP columns swapped``.
   * - 7
     - At T/200 the inv_1 ring period moves 0.097% per halving of the step against the 0.02% asked, and passing would need T/800 at four times the cost. The sensitivity is already converged at T/200.
     - medium
     - The maximum step stays at T/200 with ten printed digits, F must move by less than 0.2% when the step is halved, and each central difference must hold within 1%. This is built for the ring frequency.
     - ``step-guard``, ``step-check-inside`` and ``step-check-past`` in ``tests/ring.test``. ``lucidring sensitivity`` runs the central differences again at half the maximum time step and at twice the step, at both ends of each allowed sweep, for both parameters of the sensitive devices and for dF/dVth of every other perturbed device (row T11), and ``reports/sensitivity.md`` lists all 304. The 26 checks that miss stand in ``signoff/pending`` under ``miss:sensitivity/`` with their errors (rows T1 and T11).
   * - 8
     - LVF was missing from the time budget. The 114 arc-device pairs of the hd cells need 44,688 transients per library and corner on the 7 × 7 grid, which is 6.4 h in all.
     - high
     - Sigma is computed on a 3 × 3 sub-grid with its interpolation error measured at unseen points, and CI rebuilds LVF for the sample cells only.
     - The sub-grid interpolation check and the Monte Carlo check of the sample LVF, pending as ``unbuilt:lvf/sample``.
   * - 9
     - A perfect model misses the 15% bound 0.45% of the time, so 24 ring and 288 LVF comparisons with fixed seeds give 10% and 76% odds of a miss that never clears. A 5% sensitivity error raises these odds to 64% and nearly 100%.
     - high
     - A fixed list of about 28 gated comparisons is reported with a paired error and its chi-square probability, sensitivities are held to 1%, and a miss is investigated instead of being cleared by a new seed.
     - ``config/comparisons.tcl`` lists the 12 ring comparisons (the three extraction rings of each library at 0.90 V and 1.80 V), and ``lucidring montecarlo`` and ``make sample`` stop where one misses 15%. ``reports/montecarlo.md`` gives each ring and supply its Eq. (6) error, paired error and chi-square probability. ``gated-pass``, ``gated-miss``, ``gated-missing``, ``figures-paired`` and ``probability-hand`` in ``tests/montecarlo.test`` cover the checks. The LVF points of the list are pending as ``unbuilt:lvf/sample``.
   * - 10
     - Sigma L cannot be recovered at kit-like spreads. With sigma VthN near 30 mV and sigma L of 3 nm, L carries 3% to 7% of the INV-STD variance, so the standard error of sigma L² is 140% to 370%. The kit has no L mismatch at all.
     - high
     - An identifiability budget comes before the Monte Carlo, the recovery case uses spreads whose expected errors are all at most 5%, and sigma L from kit data is reported as unresolved.
     - The budget of ``reports/extraction.md`` (run 14aacc5) fits 200 synthetic sets of each case and library before its Monte Carlo. At kit-like spreads (30 mV, 15 mV and 1 nm) it expects sigma L to miss 15% in 89% (hd) and 90.5% (hdll) of sets, and the kit-like fit left hdll sigma L unresolved and hd sigma L 78% high, which the report gives as reported figures. The recovery case injects 5 nm. ``budget-hand-check`` in ``tests/extraction.test`` holds the spread of one ring, one supply and one device to 1/√(2(N - 1)), 5.0%, within 4.0% to 6.2% (5.12% in the ``.ci/run`` of commit 5eafcc5).
   * - 11
     - The area rule misses the kit nfet mismatch by 3 to 4 times. The kit gives a sigma delvto of 32 mV at 0.65/0.15 and 55 mV at 0.42/0.15, where 3.356 mV um ÷ √(W L) gives 10.7 and 13.4 mV.
     - high
     - A probe deck with ``MC_MM_SWITCH=1`` measures the kit sigma of each instance, the kit-shaped rule scales it by the recovered k_N and k_P, and one LVF point is checked against the kit Monte Carlo.
     - The kit sigma probe is built (``reports/kit_sigma.md``). ``tests/kitsigma.test`` holds the probe of nfet_01v8 at 0.65/0.15 to the kit's mismatch expression evaluated by hand (32.19 mV) within 15%, and one pfet_01v8_hvt likewise. The LVF point against the kit Monte Carlo is pending as ``unbuilt:lvf/sample``.
   * - 12
     - The budget ran over when recounted. The injected Monte Carlo is 6,000 ring runs and the kit-mismatch Monte Carlo was left out, so a CI that ran ``make`` took about 64 of its 60 minutes.
     - high
     - Two builds: ``make`` is the whole study, and CI runs ``make sample``, a fixed sample that covers every mechanism. The committed LVF model fixes sigma L at 0, so LVF needs only the Vth runs.
     - ``make sample`` is the CI build: inv_1 and mux2_1 of both libraries at every written corner on their committed indexes, the sensitivities at the supplies of the gated comparisons and the Monte Carlo of the gated comparisons alone (row T9 and the CI time in the README). ``make`` writes the committed libraries of every built cell in ``liberty/``. The LVF of the sample and its check are pending as ``unbuilt:build/sample-target`` and the ss and ff corners as ``unbuilt:corner/*``. The recovery and the kit-mismatch Monte Carlo are ``make``'s (``reports/extraction.md``), and CI tests the estimator on synthetic sets without ngspice.
   * - 13
     - Nothing could be cut from CI, because CI ran ``make`` and ``[[rebuilt]]`` paired every committed file with a build.
     - medium
     - ``[[rebuilt]]`` covers only the sample files, a test holds each sample cell equal to its twin in the committed library, and a staleness digest in each committed library fails CI when anything that made it has changed.
     - ``twin-*`` in ``tests/twins.test`` holds every group of each sample cell in ``liberty/sample/`` to the same text in the committed library, and fails on one changed table value. Each committed library records in its header comment the cells and a digest of the characteriser's Tcl files, the deck templates, the corner entry and each cell's committed index, netlist and kit header, and ``lucidring stale``, run by ``.ci/run``, fails when it differs (``stale-current``, ``stale-changed-index``, ``stale-changed-code``, ``stale-missing``, ``stale-garbled`` and ``stale-no-file`` in ``tests/index.test``). ``[[rebuilt]]`` pairs only the sample files.
   * - 14
     - The committed index was not tied to what built it, so a changed template or netlist would leave a stale index that ``[[rebuilt]]`` still passes.
     - medium
     - Each index file records a digest of the template, the measurement code, the netlist and the kit header, ``make`` fails on a missing, garbled or mismatched index, and the search uses the batched decks.
     - ``lucidring index`` runs the search on the batched decks and writes ``config/index/`` with the digest, and ``make`` and ``make sample`` read it and never search. ``index-missing``, ``index-garbled-digest``, ``index-garbled-text``, ``index-garbled-axis``, ``index-other-cell``, ``index-mismatched``, ``index-changed-netlist``, ``index-changed-code`` and ``index-arcs-differ`` in ``tests/index.test``.
   * - 15
     - A failed run inside a batch could pass, because a ``tran`` that aborts after the last crossing still prints every name, or cost 85 decks, because a run that never converges looks like a short window and is retried three times at four times the length.
     - medium
     - Each run prints the time it reached, a shortfall fails the deck at once with the run's number, and only a run with too few crossings is retried, alone.
     - Built for the batched ring decks and the batched NLDM decks, where one deck covers every load of one slew of one arc and side state and a run whose output did not settle, or whose edge holds too few steps, runs again alone: ``batch-abort-middle``, ``batch-short-alone``, ``judge-*`` and ``judge-window-own-*`` in ``tests/sensitivity.test`` and ``tests/engine.test``, and ``batch-equal-single`` (13 loads in one deck against 13 decks of their own, equal to the printed digits except supply charges within 2.2e-6 of themselves, which ngspice moves with the control commands run before a ``tran``, as ``batch-alter-digits`` shows), ``batch-abort-middle``, ``batch-settle-*``, ``batch-finer-alone`` and ``batch-rebuild`` in ``tests/nldm.test``.
   * - 16
     - The kit rule gave an m-finger card one finger's sigma, so an hdll card with m = 2 and 32 mV a finger would be drawn as 32 mV instead of 22.6 mV, and the LVF point checked against the kit's Monte Carlo would show a false miss.
     - medium
     - The kit rule is the kit-shaped rule with k_N = k_P = 1, computed by the same function, and the LVF sum uses each device's own sigma.
     - ``kit-rule`` and ``kit-shaped-card`` in ``tests/variation.test``, and ``columns-kit-shaped`` in ``tests/extraction.test`` for the extraction's kit-shaped columns (the kit's sigma of one finger squared over m). The LVF that uses it and its check against the kit's Monte Carlo are pending as ``unbuilt:lvf/sample`` and ``unbuilt:rule/lvf-finger-sigma``.
   * - 17
     - CI could not hold the recovery test, and the budget counted a ring run at 0.4 s where 12,000 Monte Carlo runs took 60 minutes on two cores (0.6 s a run). Recovery over the full sweep of both libraries would take CI to about 73 minutes before any new cell, corner or LVF, and fewer supplies do not help, because sigma L at 1 nm has an expected error of 101% (hd) with only 0.90 and 1.80 V.
     - high
     - CI runs the resolvable recovery on hd at six supplies at most, and ``make`` runs both libraries on the full sweep. Ring runs start from the nominal ring's saved state and measure two periods, with a test that holds the period to the long window's within 0.01%. The quarter lattice moves into the index search, ``make`` checks the half lattice and CI the sample's cell centres.
     - The saved-state ring runs are built for the sensitivity and Monte Carlo decks, with two settling periods instead of one: with one, the hdll NPASS-I stage 4 nMOS dF/dVth at 0.90 V moved +1.49% from the long window, past the 1% sensitivity limit, and with two the worst of 120 sensitivities moved 0.61%. ``tests/saved.test`` holds a perturbed run of each extraction ring of both libraries at 0.90 V and 1.80 V to its long-window period within 0.01% (worst -0.00023% at the sensitivity tolerances and +0.00709% at the Monte Carlo ones) and two sensitivities at 0.90 V within 1%. One Monte Carlo sample of a probe missed the 0.01% at the Monte Carlo tolerances. The Monte Carlo decks now have a window of their own (settle 1 period, measure 1, in a window of 3), the shortest of the four tried in a probe on samples 1 to 5 of the hd extraction rings at both sweep ends, and ``window-held`` in ``tests/montecarlo.test`` holds those samples to 1% of each ring and supply's committed Monte Carlo sigma (the worst at 0.22 of that bound, hd PPASS-I at 1.80 V). The quarter-point lattice runs in the index search alone (``reports/index.md``), ``make`` checks the half-point lattice and ``make sample`` every cell centre and the last intervals (``build-check-half`` and ``build-check-centres`` in ``tests/nldm.test``, and ``reports/arc_check.md``). The CI run that landed commit ed51825 took 4,038 s, past the 60 minutes. The window step of row T15, the nominal sweep that gives ``make sample`` its sensitivity periods (``nominal-same-periods`` in ``tests/range.test`` holds them equal to the whole range study's) and ``make test`` two files at a time brought ``.ci/run`` of commit c1d41ee to 3,014 s on two cores of this machine, and with xor2_1 and buf_8 added, that of commit 058a8eb took 2,869 s on an otherwise idle machine (the CI time in the README and in *Builds and budgets*, section CI time). A saved-state ring run costs about 1.1 s at the sensitivity tolerances (the 60 runs of the hd NPASS-I deck at 0.90 V took 65 s in ngspice, run by hand outside the project's commands), not the 0.2 s that the CI plan assumed, so the sensitivities and their checks take about 14 minutes of it. The recovery over the whole sweep of both libraries is ``make``'s, and CI tests its estimator on a synthetic Monte Carlo without ngspice (``synthetic-recovery`` in ``tests/extraction.test``) and gates the committed ``reports/extraction.md``.
   * - 18
     - A 3 × 3 LVF sub-grid misses by up to 25%. On the plain hd inv_1 cell_fall, bilinear sigma from slews {0.01, 0.282, 1.5} ns and loads {0.5, 9.5, 181} fF was +25.4% off a direct computation at (0.467 ns, 67.9 fF), in the band where the input slew and the output edge are alike.
     - high
     - The sub-grid is a design step (``lucidring lvf-index``) that starts at 3 × 3, checks every written point, adds points where 5% of sigma is missed and is committed with a digest. Builds compute sigma only on it, and CI checks fixed unseen points.
     - Not built yet, pending as ``unbuilt:lvf/sample``.
   * - 19
     - POCV path sigma sits 13% to 14% below Monte Carlo by construction, because an LVF arc keeps only a device's effect on its own stage, while a path also carries it through the output slew into the next stage and through the input load into the previous one. A 15% gate would fail about 31% of the time per library.
     - high
     - POCV against Monte Carlo is reported with the measured coupling share, not gated. The gates are POCV against a hand root-sum-square of the written LVF (1%) and the path's Monte Carlo against its path-level Eq. (6) over every device (15%).
     - Not built yet, pending as ``unbuilt:design/mapped``.
   * - 20
     - One slowest-state table per arc breaks the xor2_1 ring and mapped paths. From the kit's hd tt tables at 0.053 ns and 3.57 fF, the xor2_1 ring's own state (B = 1) gives 203.3 ps of rise plus fall where the slowest of both states gives 299.1 ps, so Eq. (1) would be 47% long. mux2_1 S positive-unate rise is 130.8 ps against 197.8 ps negative-unate.
     - high
     - Side states of the same sense share a group with the slowest of them, opposite senses are separate groups with ``when`` and ``sdf_cond`` as the kit writes them, rings are timed with ``set_case_analysis`` on their tied pins, and path simulations hold side inputs at the state of the group that OpenSTA reports.
     - ``nldm::arcs`` splits an input into one arc per sense where side states give opposite senses, each with its ``when`` and ``sdf_cond`` (``arcs-xor``, ``arcs-mux-select``, ``arcs-mux-data`` and ``condition-two-states`` in ``tests/nldm.test``), and the mux2_1 S groups are written in both libraries. ``sta::ring_period`` holds the tied pins with ``set_case_analysis`` and disables the arcs that the ties leave constant, because OpenSTA 3.1.0 otherwise takes the output slew from both groups (``when-tie-high``, ``when-tie-low``, ``when-swapped-high`` and ``when-swapped-low`` in ``tests/sta.test``, against a hand period). The xor2_1 A and B inputs are written as one group per sense in both libraries (``reports/index.md``), and the xor2_1 ring, timed with B held high, lies within +2.53% (hd) and +2.68% (hdll) of ngspice at 1.8 V and within +2.13% and +3.41% at 1.2 V (``reports/rings.md``, run 948391d). The path simulations at the group's state are pending as ``unbuilt:design/mapped``.
   * - S1
     - The committed LVF needs a resolved sigma L from kit data that has no L variation. The fit returns a negative sigma L² about half the time, so no LVF is written and fixed seeds never clear it, or else a small positive value that is only noise.
     - high
     - The committed LVF model fixes sigma L at 0 and fits only k_N and k_P, while the three-unknown fit is kept for the injected recovery test and the method comparison.
     - The two-unknown fit of k_N and k_P with sigma L fixed at 0 is built and tested on noise-free and synthetic kit-shaped sets (``two-unknown-*`` in ``tests/methods.test``). On 200 samples of the kit's own mismatch (``reports/extraction.md`` of run 741773d) it gives k_N = 0.9924 and k_P = 0.9543 in hd and 0.9814 and 0.9970 in hdll, each usable, while the three-unknown fit gives sigma L of 1.24 nm (hd) and 0.87 nm (hdll, with 79 of 200 bootstrap resamples unresolved) where the kit has none. The LVF that uses them is pending as ``unbuilt:rule/lvf-sigma-l-fixed``.
   * - S2
     - The hdll LVF treats a card of m fingers as one finger, so its sigma is up to √m too large. The buf_8 output card (m=8) contributes 2.8 times as much as its hd twin, and both LVF checks pass because they use the same rule.
     - medium
     - The kit-shaped Vth sigma of a card is divided by √m, and kit Monte Carlo writes each ``m=k`` card as k instances.
     - The kit-shaped rule divides the sigma of one finger by √m (``kit-shaped-card`` in ``tests/variation.test``, on the plain hdll nand2_2 cards). The LVF Monte Carlo check of the hdll cells is pending as ``unbuilt:rule/lvf-finger-sigma``.
   * - S3
     - CI judges the old committed libraries instead of what it has just built, so a broken mux2_1 side state or ss temperature would pass on old files.
     - medium
     - CI builds every cell and corner of the committed libraries on the committed indexes without the midpoint search, with a few LVF points each, and signoff runs on that build.
     - The plan replaced this fix after finding 12: CI rebuilds the fixed sample (inv_1 and mux2_1, which cover side states and both senses of a non-unate arc) and signoff judges that build, while the twin test and the staleness digest of row 13 tie the committed libraries to what built them. A commit that breaks a mux2_1 side state fails on the sample, and one that changes the characteriser fails ``lucidring stale`` until ``make`` is run and its libraries committed.
   * - S4
     - The L column of the extraction omits the 1/m of the injected L deviations, so it is twice too large for hdll nand2_2 (m=2) and eight times too large for buf_8 (m=8).
     - medium
     - The L column sums S_L,i² ÷ m_i over the devices.
     - ``columns-unequal-m``, ``columns-mult`` and ``fit-noise-free-unequal-m`` in ``tests/extraction.test``: the L column sums S_L² ÷ m over cards with m = 1, 2 and 4, and a noise-free set of such rows gives every sigma back within 0.1%.
   * - R1
     - The arc time step followed the input ramp instead of the output edge. At the slowest input (1.5 ns) and the lightest load (0.5 fF) the step was 50 ps across an output edge of about 130 ps, and at review the transitions written by commit 3c77db3 were 4.2% (hd) and 3.9% (hdll) below a run with a 1 ps step, close to the 5% bound.
     - medium
     - The maximum step is a fiftieth of the expected output edge, the larger of a 5 kohm drive into the load and the input ramp divided by 20. A run whose measured output edge holds fewer than 25 steps is run once more with a fiftieth of that edge as its step. At that grid point the hd sample of commit 3c77db3 wrote a rise transition of 139.6 ps and a fall transition of 123.0 ps, and the sample of run 41dd68b35c56 writes 134.1 ps and 118.6 ps.
     - ``step-halved-hd-slow-light``, ``step-halved-hd-fast-heavy``, ``step-halved-hdll-slow-light`` and ``step-halved-hdll-fast-heavy`` in ``tests/nldm.test`` (halving the step moves every delay and slew by less than 0.2% or 0.1 ps), with the limits in ``step-change-*`` and the edge count in ``finer-step-*``.
   * - R2
     - One unseen point missed at review. The hd inv_1 cell_fall table of commit 3c77db3 interpolated 24.59 ps at 0.84631 ns and 1.674 fF where ngspice gives 26.92 ps, 2.33 ps against a bound of 2 ps. About 1.8 ps was bilinear interpolation where the delay bends near its sign change, and the check of the midpoints alone had reported 0.94 of the bound as its worst in the ``.ci/run`` of that commit.
     - high
     - The final check judges the tables at a fixed lattice of a quarter, a half and three quarters of every interval of both indexes (2,232 points on a 13 × 13 grid), and the table error from R1 is gone. On the hd sample of commit 3c77db3, ``lucidring lattice`` at commit 5533384 finds the cell_fall at 1.26 of the bound. On the new tables, ``make test`` at commit c3f01b0 printed 26.01 ps from the table against 26.91 ps from ngspice at that point, and ``reports/arc_check.md`` gives the worst lattice point of every inv_1 table within 0.85 of the bound.
     - ``unseen-hd-cell-fall`` (the point itself against the written library), and ``final-check-quarter-past``, ``final-check-quarter-within``, ``final-check-tables`` and ``check-points-last`` in ``tests/nldm.test``.
   * - R3
     - Internal power had outliers. The hd fall_power of commit 3c77db3 held -0.00433 and -0.00434 pJ in its first row, where the neighbours lie near -0.0013 pJ. The leakage of a window was the supply current sampled at the window's end, which is the instant the next input ramp starts, so it held that ramp's charging current, and the window's length multiplied it.
     - medium
     - The leakage of a window is the static supply power of the input level that the edge ends in, from operating points at the end of the same deck, and the energy given to a rising load is VDD × C × the output's measured swing. Every written table is searched for a point further from its neighbours' line than its larger neighbour's magnitude, which stops the build. In the hd sample of run 41dd68b35c56 the first row of fall_power reads -0.00132 to -0.00130 pJ from the 9th to the 13th load.
     - ``energy-window`` (the energies within 1% of a second run with the window doubled and the step halved), ``leakage-static`` (the operating points against the leakage decks within 0.1%), ``outlier-written`` (a point planted three times its row in a written table is caught, and the written tables are clean) and ``outlier-arc`` in ``tests/nldm.test``, and the ``outlier-*`` tests in ``tests/table.test``.
   * - T1
     - dF/dL of an nMOS moves by more than 1% between the ±1 nm and ±2 nm central differences, and in some rings between T/200 and T/400. On the plain netlists 9 checks missed, the worst being the INV-STD nMOS at 0.90 V (-5.2% hd, -4.2% hdll at twice the step). On the extracted layouts, with the cells sized again (row T8), 19 miss, all of them nMOS lengths: the worst are the NPASS-I inverter nMOS at 1.80 V (-17.1% hd, -18.9% hdll at twice the step) and the hd INV-STD nMOS at 0.90 V (+6.6% at half the time step). With the tighter tolerances of row T11 the time-step misses are gone and 12 dF/dL misses remain at twice the step, the worst -15.1% (hdll NPASS-I inverter nMOS at 1.80 V). The nfet_01v8 drain current at Vgs = Vds = 1.8 V moves 1.38 times more from -0.5 to -1 nm of ``xl`` than from 0 to -0.5 nm, so the model is not smooth in L at the drawn length, and where dF/dL is small the time-step noise shows as well: a change of the period estimate in the seventh digit moved the hdll pass gate's check at twice the step from +11.5% to +3.7%.
     - medium
     - The steps stay at ±1 nm, and each check that misses stands in ``signoff/pending`` with its error. ``lucidring sensitivity`` fails when a miss is not listed or a listed check passes. L carries a small share of the ring variance at kit-like spreads, so the effect on Eq. (6) is measured when the Monte Carlo is built.
     - ``xl-not-smooth`` in ``tests/bench.test`` (the ratio of 1.38), ``check-listed``, ``check-unlisted`` and ``check-stale`` in ``tests/sensitivity.test``, and the checks of ``reports/sensitivity.md``.
   * - T2
     - A +10 mV ``delvto`` moves the drain current at Vgs = Vds = 1.8 V by 17.7% more than gm × 10 mV for nfet_01v8 0.65/0.15, and by 14.6% more for pfet_01v8_hvt 1.0/0.15, because BSIM4's mobility degradation follows Vth as well as the overdrive. A bench limit of a few percent would fail on the kit itself.
     - low
     - The DC bench compares the shift with gm × 10 mV within 30%, which still fails a factor of 2 (-50% or +100%) and a swapped sign (-200%).
     - ``dc-bench-nfet``, ``dc-bench-pfet`` and ``bench-check-*`` in ``tests/bench.test`` (just inside and just past 30% for both types, half, double and swapped shifts).
   * - T3
     - ``xl`` leaves out the part of a length change that the kit writes into ``delvto``. pfet_01v8_hvt carries a ``delvto`` with terms in 1/l and 1/(l w), so its drawn length 1 nm longer at 0.16 um gives a current step 3.3% smaller than 1 nm of ``xl``. nfet_01v8 has no such term at tt and matches to every printed digit.
     - low
     - Not corrected. The architecture's L step is ``xl`` on the model copy, and the difference is 3.3% of dF/dL of the pfet_01v8_hvt devices, whose L share of the variance is small.
     - ``xl-drawn`` (nfet_01v8, four digits) and ``xl-drawn-pfet-hvt`` (four digits once the kit's ``delvto`` is held, and the 3.3% printed) in ``tests/bench.test``.
   * - T4
     - Seeding Tcl's ``rand`` with the base seed plus the sample number gives every sample nearly the same first uniform deviate (seeds one apart move it by 16807/2^31), so the first device of each sample drew about three sigma. In a 50-sample trial of ``lucidring quick`` on the working tree of commit 9ff446e, the PPASS-I ring at 0.90 V showed a mean 8% above F0 and an Eq. (6) error of +22%, in both libraries at once.
     - high
     - The deviates come from SplitMix64, seeded with the base seed plus the sample number, whose first outputs after seeds one apart are independent. In the same trial with SplitMix64 the PPASS-I error was +0.2% (hd) and -0.3% (hdll).
     - ``splitmix-reference`` (the published outputs of seed 0), ``normal-moments`` and ``draws-independent`` (the first deviate of 200 consecutive samples has a sigma within 15% of one and a neighbour correlation within 0.2) in ``tests/montecarlo.test``.
   * - T5
     - The plan puts one sample in a deck with every ring and supply. A deck's ``.ic`` state holds the levels of one supply, and three rings in one netlist would triple every run's device evaluations.
     - low
     - One deck holds every sample of one ring at one supply, and the draws of a sample come from Tcl, so every ring and supply of a sample still shares them.
     - ``draws-seed``, ``draws-order`` and ``draws-added-ring`` in ``tests/montecarlo.test``.
   * - T6
     - The kit's plain netlists have no junction or wiring capacitance, while the kit's tables and the shuttle's silicon have both. On the extracted layouts of ``signoff extract`` the inv_1 ring at 1.8 V is 1.424 times (hd) and 1.491 times (hdll) as slow as on the plain netlists (``reports/rings.md`` of run e5b38b3, and 1.422 and 1.490 in run bb1a810, whose plain sweep takes the extracted ring's Eq. (1) period as the first expected period), and in ``make test`` on the working tree that became commit 5b20f5e the hd inv_1 cell_fall at 0.84631 ns and 1.674 fF simulated 48.91 ps where the table characterised on the plain netlist gave 26.01 ps.
     - high
     - Every deck of a kit cell reads ``build/extracted/CELL.spice``, which ``make``, ``make sample`` and ``make test`` write with ``signoff extract``. The reader takes only the extracted form and stops on anything else with the cell's name. Both signoff configurations set ``parasitics = "c"``, so the libraries are judged in the extracted class (a kit median of at most 10%). The plain netlists stay for comparison in ``reports/rings.md``.
     - ``kit-extracted-1`` to ``kit-extracted-13`` in ``tests/kit.test`` (the form, the ports, a missing file, a stray card, a cut file, a bad capacitor, an unknown key, no device, two subcircuits and a failed extraction), ``deck-extracted-key``, ``deck-view`` and ``plain-slower-less`` in ``tests/ring.test``, and the reference check of ``signoff run`` on both configurations.
   * - T7
     - The fall internal energy of the extracted inv_1 is small, and ngspice's default charge tolerance of 1e-14 C left a noise of about 0.005 fJ in it. Test ``energy-window`` (1.8 V, 0.01 ns, 181 fF) printed -0.2620 fJ, and -0.2664 fJ with the window doubled and the step halved, on the working tree that became commit 5b20f5e, so it missed its 1%. A probe of the same deck outside the project's commands gave -0.2590 fJ at a quarter of the step, and at 1.2 V and 181 fF it gave -0.00890, -0.00313 and -0.00202 fJ at the step, half of it and a quarter of it. The outlier search then stopped the 1.2 V check library at two hd fall_power points, -9.04e-18 J where their column gives -4.20e-18 J. The trapezoidal method left the same noise in that probe.
     - medium
     - The arc and pin capacitance decks set ``chgtol=1e-18``. Neither the outlier search nor the 1% bound was changed. In the same probe the run time of the 49 kit grid points of the hd inv_1 at 1.8 V did not change (6.0 s against 6.1 s).
     - ``energy-window`` and ``energy-step-small`` (1.2 V, 181 fF: the fall energy at half and a quarter of the step within 1%) in ``tests/nldm.test``. At commit d292eba they printed -0.2670 and -0.2668 fJ, and -0.00993, -0.00994 and -0.00993 fJ. The outlier search of every written table runs in ``make``.
   * - T8
     - The slow stage's share of the period fell when the inv_1 stages became extracted layouts, which are about 1.4 times slower. In ``lucidring sizing`` on them, the PPASS-I cell of the earlier landing (candidate p2) holds 0.53 (hd) and 0.48 (hdll) of the period at the lowest allowed supply, below the target of half, and none of the first four PPASS-I candidates holds half in hdll. For NPASS-I the earlier cell (n4) and n2 both hold 0.56 (hd) and 0.51 (hdll), and n2 ranks first.
     - medium
     - Four more PPASS-I candidates were swept. p8 (pfet_01v8_lvt pass gate 0.42/0.35, inverter nfet_01v8 1.95/0.15 and pfet_01v8_hvt 3.0/0.15) holds 0.55 (hd) and 0.50 (hdll), just at the target, and the range rule allows 0.90 V at tt and ss. p6 and p7, with a pass gate 0.5 um long, hold 0.63 and 0.61 but stop at ss. ``cells/`` now holds n2 and p8, and the range study, the sensitivities and the Monte Carlo were run again on them.
     - ``lucidring sizing`` (``reports/cell_sizing.md``), which fails when ``cells/`` differs from the first candidate, and the ``range-rule-*`` tests in ``tests/range.test``.
   * - T9
     - CI ran close to its 60 minutes on the extracted layouts. In the ``.ci/run`` of commit 3997c01 on two cores, the liberty step took about 26 minutes, because the settling time after each input ramp (0.2 ns plus 50 kohm times the load) was too short at 1.2 V: the two 1.2 V check libraries retried 1,488 (hd) and 1,628 (hdll) decks with four times the settling time, about half of their points, each a whole deck. The sensitivities of all ten supplies of every ring took about 14 minutes more, and the build was stopped in its Monte Carlo with about 56 minutes expected in all.
     - medium
     - A retried deck's results record its number of retries, and a new midpoint or lattice point starts with the longest settling time that the grid points around it ended with; a point simulated already keeps its own deck. In a run of ``nldm::characterise hd tt_025C_1v20 inv_1`` with an empty cache, outside the project's commands, the hd 1.2 V library then needed 117 retries and 262 s, and in the ``.ci/run`` of commit 9575fed the two 1.2 V libraries retried 117 (hd) and 153 (hdll) decks and the whole run took 2,401 s. ``make sample`` computes the sensitivities at the supplies of the gated comparisons, which are also the ends of every allowed sweep where the step checks run; ``make`` computes the whole sweep. No bound, sample count or retry rule was changed.
     - ``pool-retry-tries`` in ``tests/engine.test``, ``settle-known``, ``settle-new``, ``settle-order`` and ``settle-factor-deck`` in ``tests/nldm.test``, ``enclosing-*`` in ``tests/table.test``, ``studied-*`` in ``tests/sensitivity.test``, and the time of ``.ci/run`` in the README.
   * - T10
     - The rising edge of the extracted inv_1 lies far above the kit's tables. At the 49 points of the kit's grid the median cell_rise error is +25.76% (hd) and +24.59% (hdll) and the median rise_transition error +29.55% and +26.93%, while cell_fall lies at -3.91% and -3.99% (``reports/kit_tables.md`` of run bb1a810). Every device card of the kit CDL carries the stress keys ``sa``, ``sb`` and ``sd``, which the device models use, and the extracted netlists that signoff simulates carry none.
     - medium
     - The libraries are still characterised on the extracted netlists as written, because signoff judges exactly those. A stress view (the extracted netlist with the CDL's keys on each matched device) is measured beside them. On it the median cell_rise error falls to +9.62% and +8.35% and the rise_transition error to +13.18% and +11.06%, so the stress keys remove 63% and 66% of the cell_rise excess and 55% and 59% of the rise_transition excess. The rest is not explained. The inv_1 rings on the stress view run at 0.951 (hd) and 0.948 (hdll) times the extracted period at 1.8 V and 0.684 and 0.617 times at 1.0 V (``reports/rings.md`` of run bb1a810), which the shuttle team's predictions must take into account. signoff's per-table medians of rise_transition (+15.5% and +18.6% in the ``.ci/run`` of commit 9575fed) are lower because between the kit's grid points signoff compares with the kit's bilinear interpolation; read at the 49 kit points alone, its hd file of the sample of commit 2fae12d gives the same medians as ``reports/kit_tables.md``.
     - ``stress-shift-n`` and ``stress-shift-p`` in ``tests/bench.test`` (the current shift of the hd CDL's inv_1 devices with and without the stress keys, -5.87% and +15.71%, each within 30% of -5.9% and +15.7%) with ``stress-check-*`` for the limits, the ``kit-stress-*`` tests in ``tests/kit.test`` (the view differs from the extracted netlist only in the three keys, and an unmatched or conflicting device stops the read with the cell's name), ``tests/kittables.test`` (the kit table reader against the raw kit text, and one point of the report against a separate deck by hand), and ``lucidring kit-tables`` and ``lucidring rings`` in ``make``.
   * - T11
     - The ratios of ``reports/sensitivity.md`` carried the noise of their smallest sensitivities. A probe at review ran the step and time-step checks on the far inv_1 nMOS devices of the hd NPASS-I ring at 1.2 V and 0.9 V, and they missed the 1% limit by 1% to 30%, because each moves F by only 2 to 5 × 10^-4 of F0 over its step, while equal stages scattered by up to 2.5 times at 0.9 V. These devices form the median of every ratio. In probe decks of the hd NPASS-I ring at 0.90 V outside the project's commands, on the tree of commit 2fae12d, the dF/dVth of stages 4 to 7 moved by up to 29% between ``reltol=1e-5`` and ``reltol=1e-7``, and by less than 2% between ``reltol=1e-7`` and ``reltol=1e-8``.
     - medium
     - The sensitivity decks run at ``reltol=1e-7 vntol=1e-9`` (``config/sensitivity.tcl``), while the ring sweeps, the range study and the Monte Carlo keep ``reltol=1e-5``. In the same probe a deck of 49 runs took 105 s instead of 38 s. The step and time-step checks run on every device that a ratio or its median uses, at both ends of each sweep, and the report runs every dF/dVth again at ``reltol=1e-5``, so that it shows which devices need the tighter tolerances. In ``reports/sensitivity.md`` of run 74563a7, on runs of the long window, the sensitive devices moved by at most 0.62% (NPASS-I and PPASS-I) and 0.93% (INV-STD) between the two tolerances, so Eq. (6) is not affected, and the other devices by up to 30%; of 304 checks 26 missed, one of them at half the time step. The runs from a saved state (row 17) measure two periods instead of five. In ``reports/sensitivity.md`` of run bb1a810, on those runs, the sensitive devices move by at most 0.50% (NPASS-I and PPASS-I) and 1.43% (INV-STD), the other devices by up to 31%, and of 304 checks 31 miss and are listed (row T1), three of them at half the time step (1.1% to 1.6%).
     - ``job-parameters``, ``job-tolerances``, ``largest-change`` and ``largest-change-*`` in ``tests/sensitivity.test``, ``tolerance-*`` in ``tests/ring.test``, the ``stage-4-*`` tests (stage 4 against stage 1 of INV-STD, now within 0.72%), and ``lucidring sensitivity``, which fails when a missed check is not listed or a listed one passes.
   * - T12
     - Two lucidring processes that share ``build/run`` can run each other's decks. A cache warm-up started beside an index search used the same worker folders, and one of its batched decks printed only its first run: between the warm-up writing ``job.sp`` and ngspice reading it, the search deleted the folder and wrote its own one-run deck. The other way round, a job whose expected names all appear in another deck's output would have cached that deck's figures under its own key.
     - high
     - The pool claims the parent of its worker folders for its process (``build/run/owner`` with the process id) and refuses folders whose owner still runs. Every run's output must name its own deck's circuit title, or the job fails. The cache entries written while the two processes overlapped were deleted and their decks run again.
     - ``pool-claim-live``, ``pool-claim-stale``, ``pool-circuit-same``, ``pool-circuit-other`` and ``pool-circuit-missing`` in ``tests/engine.test``.
   * - T13
     - The outlier check stopped the hd nand2_2 build on a smooth table. Its falling-output energy (the table in ``tests/cases/nldm/``, characterised on the index of run e806c257b0f3) lies between -1.1 fJ and +3.1 fJ and crosses zero along most of its rows and columns, and over the first, short slew interval it bends strongly, so the first point of its second column lay 0.25 fJ off the line through the two points below it, past the 0.23 fJ that the line's own magnitudes allow.
     - medium
     - An energy table is judged on at least a quarter of its whole spread, because an energy is the small difference of larger supply terms. Timing tables keep the scale of their own lines.
     - ``outlier-energy-zero`` (the table that the build wrote passes on its spread and fails on its lines' scale), ``outlier-energy-spike`` and ``outlier-timing-own-line`` in ``tests/nldm.test``, and ``outlier-floor-within`` and ``outlier-floor-past`` in ``tests/table.test``.
   * - T14
     - Eq. (1) of the nand2_2 ring missed its 10% bound. With the pin capacitance taken as the mean over the pin's side states, in a cache warm-up of the ring study outside the project's commands on the tree of commit 440393a, Eq. (1) gave 0.5961 ns (hd) and 0.6716 ns (hdll) at 1.8 V where ngspice gave 0.6624 ns and 0.7514 ns, and the a21oi_1 ring lay about 5% short. The hd nand2_2 A pin takes 4.83 fF with B high, where the output swings and couples charge back through the gate, and 3.38 fF (rise) with B low, and the ring drives it with B high.
     - high
     - The written pin capacitance, rise and fall apart, is the greatest over the pin's side states. With it Eq. (1) gave 0.6452 ns and 0.7244 ns for the same rings (``reports/rings.md`` of run 103932a), and signoff's capacitance items, which span the states, passed for every pin.
     - ``pin-capacitance-first``, ``pin-capacitance-second`` and ``pin-capacitance-none`` in ``tests/nldm.test``, and the Eq. (1) table of ``reports/rings.md``.
   * - T15
     - A CI run took longer than its 60 minutes on two cores (4,038 s), and the NLDM of mux2_1 was the largest part of it. At 1.2 V and at the lightest loads the index search ended with settling times 16 times the first estimate, because the cell's two stages are slow there, while the step stayed a fiftieth of the expected edge, which the 10 ps floor set to 0.2 ps. One run of the hd S to X deck at 0.088 ns and 0.5 fF then held 37,800 steps, 691 of them across its 138 ps output edge. In a ``make sample`` of commit ed51825 on two cores of a loaded machine, the hd mux2_1 grid and centre decks at tt_025C_1v80 took 411 s and its 1.2 V decks 166 s, against 24 s for inv_1 at tt_025C_1v80.
     - medium
     - A run's step is the expected edge's or a 4000th of its whole window, whichever is coarser. The window sets it only where the settling time is long. The indexes of every cell were searched again on the new decks, and their grids did not change.
     - ``step-halved-window-hd`` and ``step-halved-window-hdll`` (the hd and hdll mux2_1 S to X at 1.2 V, 0.01 ns and 0.5 fF with 16 times the settling time, where the window sets the step: halving it moved every delay and slew by at most 0.029 and 0.048 of the 0.2% or 0.1 ps limit), and ``window-step-edge``, ``window-step-window``, ``window-step-length`` and ``window-step-batched`` in ``tests/nldm.test``.
   * - T16
     - Both committed libraries missed the arc bound on rising outputs through a series pMOS stack: hd a21oi_1 A1 cell_rise 78.16 ps against 83.94 ps from DC (libraries of run 14aacc5).
     - high
     - Rows 28 to 32.
     - ``dc-*`` in ``tests/history.test``.
   * - 21
     - The recovery's budget depends on the estimator more than on the supplies. A fit that weights each row by its own variance and ignores the shared draws recovered hd sigma_VthP with a spread of 12% to 24% and sigma L at 1 nm with 70%, at two, four or ten supplies alike.
     - high
     - Generalised least squares with the sample row covariance and a model-error floor (row 23), and a budget found by fitting synthetic sets with the same estimator and shared draws. This is built (``extraction::fit`` and ``extraction::budget``).
     - ``synthetic-recovery`` in ``tests/extraction.test`` draws one synthetic Monte Carlo of 200 samples under a fixed seed through the linear model of the committed sensitivities at the kept rows, with the draws of a ring shared by its supplies and the budget's model errors (the case ``tests/cases/extraction/recovery.tcl`` and its generator), and recovers every sigma of both libraries within 15% (worst hdll sigma L, -8.16%, in the ``.ci/run`` of commit 5eafcc5).
   * - 22
     - CI could not hold the recovery, LVF and the mapped design. The run of commit f91568b spent 14.1 min on the NLDM sample, 13.5 min on sensitivities with 304 step and time-step checks and 9.3 min on 12 Monte Carlo comparisons, 48 min in all, and the recovery over the sweep is 6,000 ring runs a library.
     - high
     - The sample covers each mechanism once (inv_1 of both libraries, mux2_1 of hd, the hd extraction rings at 0.90 and 1.80 V with the checks of the devices that carry at least 1% of a gated comparison's variance), every committed report carries a stage digest, CI gates the committed reports that it does not rebuild, and every recomputed figure must equal its committed twin. This is built. The checks at twice the step start from the study's own first run, and the checks at half the time step of one ring and supply share one first run at their own step, because from the study's state they would not check the step. The whole ``make`` of commit 31f1bc1 is timed.
     - ``stage-*`` in ``tests/stage.test`` (a changed input makes exactly its stage and the stages that read it stale, garbled, missing and changed reports fail, ``make update`` reruns the stale stages in order), ``gate-*`` and ``provenance-*`` in ``tests/gate.test``, ``batch-given-first`` in ``tests/sensitivity.test``, and ``lucidring stale``, ``lucidring gates`` and ``lucidring provenance`` in every ``.ci/run``. ``shared-firsts`` in ``tests/sensitivity.test`` holds the checks at half the time step of one ring and supply to one first run of their own. ``make update`` of commit 85df37b after a change to the sensitivity stage took 26 s on two cores (Builds and budgets).
   * - 23
     - Generalised least squares with the sample covariance alone breaks on errors far below the project's tolerances. The 30-row correlation matrix has a condition number near 1e12, and a 1% error in each row's variance sent hd sigma_VthN to -2.4 times the truth and sigma L to -13 times.
     - high
     - A model-error floor of at least 2% of each row on the covariance's diagonal, a budget with errors as large as the measured paired errors and the sensitivity tolerances, and a recovery case whose sigma L the budget resolves. This is built. In ``reports/extraction.md`` (run 14aacc5) the recovery case came back within 15% for five of the six sigmas, and hd sigma_VthP 18.28% high, a listed miss. Its bootstrap interval (10.36 mV to 13.14 mV) excludes the truth, and so does that of hd sigma L, so the error is systematic: the kept hd INV-STD rows at 1.40 V to 1.60 V measured +5.1% to +7.2% paired error in the linearity run where the rule predicted at most +4.5%, and the budget's model errors come from the 1 nm Eq. (6) Monte Carlo. The budget itself expected a 12% miss chance for hd sigma_VthP and 10.5% for hdll sigma L, past the 5% limit, and both stand in ``signoff/pending``.
     - ``fit-robust-inv_std``, ``fit-robust-npass_i`` and ``fit-robust-ppass_i`` in ``tests/extraction.test`` move one row's sigma by 1% and hold every recovered sigma within 2% (largest move 1.36%, hdll sigma L when the INV-STD row at 1.30 V moves, in the ``.ci/run`` of commit 5eafcc5), and ``fit-unequal-errors-*`` hold the fit to the row with the smaller error in both orders.
   * - 24
     - Two rules for a recovery miss contradicted each other. CI failed on a recovered sigma outside 15% and also let it stand as a listed miss.
     - medium
     - A recovered sigma outside 15% is a listed miss with its value. CI fails on an unlisted miss, on a listed one that passes, and on a stale report. This is built.
     - ``gate-extraction-listed`` (16% with its row passes), ``gate-extraction-unlisted`` (16% without it fails), ``gate-extraction-passing`` (14% with a row fails), ``gate-extraction-bound`` (15.00% passes, 15.01% and unresolved miss) and ``gate-extraction-disagrees`` in ``tests/gate.test``. ``lucidring gates`` in every ``.ci/run`` and ``lucidring extraction`` judge ``reports/extraction.md`` against ``signoff/pending``.
   * - 25
     - The rows were chosen after the Monte Carlo by a figure that moves with the seed. hd NPASS-I at 0.90 V had a paired error of -4.1% at seed 1000 (kept) and -5.8% at seed 4421 (dropped).
     - medium
     - The rows are fixed before the Monte Carlo by the curvature of the step checks at the case's spreads and written in ``config/``. A kept row past 5% paired error is a listed miss. This is built. ``lucidring extraction-rows`` runs every device of the three rings at the step and at twice the step at every supply, predicts each row's linearisation error from the second and third derivatives at each case's spreads, and writes the rows within 5% to ``config/extraction_rows.tcl`` with the digest of its inputs (``reports/extraction_rows.md``).
     - ``derivatives-hand``, ``linearisation-hand``, ``linearisation-linear`` and the ``kept-rows-*`` tests in ``tests/extraction.test`` (a missing, garbled, stale or incomplete rows file fails), and ``gate-extraction-rows`` and ``gate-extraction-linearity`` in ``tests/gate.test`` (a kept row past 5% in the linearity run or the case's Monte Carlo is a listed miss).
   * - 26
     - A drafted second-order correction of the rows needed the unknowns and closed little of the gap. On hd NPASS-I at 0.90 V it moved sigma by +0.7% against a 4.1-point paired error.
     - medium
     - Dropped from the extraction work. The paired error of each row stays the measure of linearisation.
     - The paired error column of ``reports/montecarlo.md``, which every ``make`` and ``make sample`` writes.
   * - 27
     - The two-unknown fit of k_N and k_P with sigma L fixed at 0 has a singular covariance, because the INV-STD block has rank 3, and the unfloored fit returned k near 0, which would write near-zero ``ocv_sigma`` tables.
     - high
     - The same floored estimator. LVF uses k_N and k_P only where each is resolved, within 15% of 1, with a bootstrap interval inside ±15%, and otherwise the kit rule, said in the library's header. This is not built yet.
     - The floored estimator is built (row 23). ``two-unknown-synthetic`` in ``tests/methods.test`` fits 200 synthetic sets of the hd rings under the kit rule with sigma L fixed at 0 and the measured paired errors, and recovers k_N and k_P within 15% in 100% and 98.5% of them (``.ci/run`` of commit 5eafcc5). ``usable-k-0.3`` marks a k of 0.3 unusable and makes ``methods::lvf_model`` fall back to the kit rule with its reason. On the kit's own mismatch (run 741773d) the two-unknown fit gives k within 4.6% of 1 with bootstrap intervals inside ±15% in both libraries, so the committed LVF would use the kit-shaped rule with them. The LVF that reads them is pending as ``unbuilt:rule/lvf-sigma-l-fixed`` and the other methods as ``unbuilt:method/comparison``.
   * - 28
     - The tables of cells with a series stack held an arbitrary input history. hd xor2_1 B (when A) cell_rise at 0.01 ns and 0.5 fF is 76.59 ps in the table, the deck's 0.225 ns gap, against 83.41 ps from DC, and 11 of the 30 timing groups could not be reproduced at their grid corners by a run from DC within 1%.
     - high
     - Every measured edge is a run of its own from the DC operating point of its initial input state. This is built.
     - ``deck-hd-xor2_1-B-cell_rise`` in ``tests/history.test`` holds the arc decks at that point within 0.2% of a single run from DC in a deck written in the test (83.410 ps both, in the ``.ci/run`` of commit 5a9e1cd).
   * - 29
     - A check of the second edge against a DC run at three grid corners passes arcs whose history peaks inside the grid (hdll mux2_1 A0 fall_transition +1.95% at 0.01 ns and 7.71 fF, hd mux2_1 A1 +2.62% at 9.30 fF).
     - medium
     - No check and no per-arc choice. Every edge is a run of its own from DC. This is built.
     - ``deck-hdll-mux2_1-A0-fall_transition`` in ``tests/history.test`` holds the first point within 0.2% of single runs from DC (126.993 ps against 126.989 ps, in the ``.ci/run`` of commit 5a9e1cd). The hd mux2_1 A1 point is not tested, because the finding gives no input slew for it.
   * - 30
     - A rerun of the missed arcs would cost CI 2 to 6 minutes. On 48 points of hd mux2_1 A1, two-edge runs took 17.1 s and two-edge plus DC runs 25.5 s.
     - medium
     - Split single-edge runs, which took 16.6 s on the same points. This is built.
     - ``make sample`` took 858 s in the ``.ci/run`` of commit aa43ec3 on two cores (``taskset -c 0,1``, with the extraction stage on the other six), against 1,006 s with the two-edge runs in that of commit 5eafcc5 on an idle machine.
   * - 31
     - The pin-capacitance deck keeps the history, and energy follows delay. hd a21oi_1 A2 fall capacitance is 2.3221 fF after the rise against 2.3521 fF from DC, and hd xor2_1 B (A = 1) falling-input energy 13.28 fJ against 14.49 fJ.
     - medium
     - The pin deck's swings are split the same way, and each edge's energy comes from its own run. This is built.
     - ``pin-hd-a21oi_1-A2`` in ``tests/history.test`` holds the pin decks within 0.5% of single swings from DC (2.3644 fF against 2.3686 fF, in the ``.ci/run`` of commit 5a9e1cd). The energy is not compared with a run outside the arc decks.
   * - 32
     - The DC value depends on gmin, which no deck set. xor2_1 B (A = 1) from DC moves from 83.410 ps to 84.329 ps when gmin goes from 1e-12 to 1e-15.
     - medium
     - ``option gmin=1e-12`` in every arc and pin deck, named in the definition and covered by the digest. This is built.
     - ``gmin-every-deck`` in ``tests/history.test`` finds the option before the first transient of the 14 arc and pin decks of hd a21oi_1.
   * - 33
     - The report of the history effect measured the deck's shortest gap, not what a ring stage sees. hd mux2_1 S at 1.8 V moves 2.86% at the deck's 0.405 ns gap but 0.55% at the ring's half period of 1.92 ns.
     - medium
     - ``reports/rings.md`` gives the change from DC to each ring's own half period at its own slew and load. This is not built yet.
     - The history table of ``reports/rings.md``, pending as ``unbuilt:repair/input-history``.
   * - P1
     - ``lucidring lattice LIBRARY CORNER FILE`` exited 0 when its check missed (a cell_fall value changed by hand, "worst 11.255 of the bound missed").
     - medium
     - A lattice check with any arc past its bound fails the command, naming the count of missed arcs and the worst. This is built.
     - ``lattice-report-fails``, ``lattice-verdict-inside`` (0.999 of the bound), ``lattice-verdict-past`` (1.001) and ``lattice-verdict-worst-first`` and ``-worst-last`` in ``tests/lattice.test``.
   * - P2
     - ``lattice hd ss_n40C_1v44`` on a tt_025C_1v80 file ran 1,212 decks for about ten minutes and ended with exit 0.
     - medium
     - The file's ``nom_voltage``, ``nom_temperature`` and ``default_operating_conditions`` must match the corner entry before any deck runs, and a mismatch names both. This is built.
     - ``lattice-other-corner`` (no cache entry is written) and ``lattice-check-corner`` in ``tests/lattice.test``, and ``other-corner`` in ``tests/command.test``.
   * - P3
     - ``lattice nokit tt_025C_1v80 FILE`` ended in Tcl's ``key "nokit" not known in dictionary``.
     - low
     - An unknown library, corner or cell on the command line names itself and the known ones. This is built.
     - ``lattice-unknown-library`` and ``lattice-unknown-corner`` in ``tests/lattice.test``, and ``unknown-library``, ``unknown-index-library`` and ``unknown-cell`` in ``tests/command.test``.
   * - P4
     - A configuration file with a syntax error, an unknown command or a text where a number belongs gave the interpreter's message without the file.
     - medium
     - The one configuration reader names the file, and the line where Tcl gives one, and checks the entries that must be numbers. This is built.
     - ``config-brace``, ``config-command``, ``config-text-number``, ``config-text-list``, ``config-text-limit`` and ``config-missing`` in ``tests/config.test``.
   * - P5
     - ``measure::first_error`` used ``\b``, a backspace in Tcl's expressions, so "Error on line 3 or its substitute:" was never found, and a single-run deck whose ngspice exited non-zero was retried with a longer window.
     - medium
     - ``\y`` ends the word, and a non-zero exit fails the job at once with ngspice's first error line, before any retry or cache write. Every deck of the project exits 0 in normal use. This is built.
     - ``measure-error-*`` on the ngspice 45 logs in ``tests/fixtures/ngspice/``, and ``pool-exit-*`` and ``pool-judge-status`` in ``tests/engine.test``.
   * - P6
     - A cache entry with one digit of one figure changed was used silently.
     - medium
     - Each entry carries a sha256 of its key and results, checked on every read. This is built.
     - ``cache-digit-changed``, ``cache-lines-swapped``, ``cache-copied-key``, ``cache-copied-key-renamed`` and ``cache-older-format`` in ``tests/engine.test``.
   * - P7
     - ``lucidring bench`` deleted its owner file before it claimed the run folders, so two bench processes ran ngspice in the same worker folders, and an owner file holding any live process id (``1``) blocked every run.
     - medium
     - The owner file holds the process id and its start time, is created exclusively, and a mismatch is a stale owner. Bench claims first and then clears. This is built.
     - ``pool-claim-*`` and ``bench-live-owner`` in ``tests/engine.test``.
   * - P8
     - The command line ignored extra arguments (``pending extra words`` exited 0) and had no help.
     - low
     - ``lucidring help`` lists every command with its rough cost, ``COMMAND --help`` prints its arguments, extra arguments are an error, and every command that writes a file says where. ``make``, ``make test`` and ``.ci/run`` call ``bin/setup``, which installs only what is missing. This is built.
     - ``help-*``, ``extra-*``, ``too-few`` and ``unknown-*`` in ``tests/command.test``, and ``setup-*`` in ``tests/setup.test``.
   * - P9
     - Every committed library's header said "Netlists: the kit's hd cells", where every table comes from the cells' layouts extracted by ``signoff extract`` with capacitances only.
     - low
     - The header names the extracted layouts of the kit library's cells, Magic and ``signoff extract``, and the models. This is built.
     - ``header-netlists`` and ``header-committed`` in ``tests/index.test``.
   * - D1
     - No document named ngspice's mode; under hsa the hdll pMOS, on a bin edge, binds another bin. Two pending rows hid misses; a range clause was false.
     - low
     - *Kit views* names it; the rows give the misses.
     - Documents only.
