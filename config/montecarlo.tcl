# Monte Carlo settings

# Variation model of the injected deviations, from config/variation
set model uniform

# Samples of the study and of CI, and of a quick run
set samples 200
set quick_samples 50

# Limits in percent: the Eq. (6) sigma against the Monte Carlo sigma on the gated
# comparisons, and the linear model's sigma on the same draws against it
set limits {eq6 15.0 paired 5.0}

# Saved-state window of the Monte Carlo decks in periods: settling, measured and the whole
# window. It is the shortest whose period errors against the long window, on samples 1 to 5
# at both ends of each sweep, stay below the share of the Monte Carlo sigma that window_limit
# gives, which adds at most its square to the variance (tests/montecarlo.test).
set window {settling 1 measured 1 window 3}
set window_limit 0.01
