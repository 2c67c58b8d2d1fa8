# Extraction settings

# Ring types of the paper's method, each of which a fit needs
set ring_types {inv_std npass_i ppass_i}

# Least model error of a row, as a share of its variance, added squared on the diagonal of the
# row covariance
set floor 0.02

# Error of a sensitivity that its step and time-step checks allow, as a share
set sensitivity_error 0.01

# Cases: the variation model that each injects, and the samples of the recovery case's
# linearity run. The kit case draws no injected deviations; its samples are the kit's own
# mismatch, and its model is the truth that the kit rule gives.
set cases {
    recovery {model recovery linearity_samples 50}
    kit_like {model kit_inv}
    kit {model kit source kit}
}

# Limits in percent: a recovered sigma against the injected one, the linearisation error of a
# kept row, and the budget's chance of a miss in the recovery case
set limits {recovery 15.0 linear 5.0 miss_chance 5.0}

# Budget: synthetic sets of each case and library, samples in each, and their base seed
set budget {sets 200 samples 200 seed 20000}

# Bootstrap: resamples of each fit and their seed
set bootstrap {resamples 200 seed 30000}

# Kit-mismatch Monte Carlo: the base seed of the kit's draws (sample k runs under it plus k),
# and the window and measured periods of each run from the logic state, as multiples of the
# nominal period
set kit_montecarlo {seed 5000 window_periods 9 measured_periods 2}
