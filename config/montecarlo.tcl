# Monte Carlo settings

# Variation model of the injected deviations, from config/variation
set model uniform

# Samples of the study and of CI, and of a quick run
set samples 200
set quick_samples 50

# Limits in percent: the Eq. (6) sigma against the Monte Carlo sigma on the gated
# comparisons, and the linear model's sigma on the same draws against it
set limits {eq6 15.0 paired 5.0}
