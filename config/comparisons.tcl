# Gated comparisons

# Eq. (6) against the injected Monte Carlo: the three extraction rings of each library
# at the lowest supply of the allowed sweep and at 1.80 V
set rings {
    {hd inv_std 0.90} {hd inv_std 1.80}
    {hd npass_i 0.90} {hd npass_i 1.80}
    {hd ppass_i 0.90} {hd ppass_i 1.80}
    {hdll inv_std 0.90} {hdll inv_std 1.80}
    {hdll npass_i 0.90} {hdll npass_i 1.80}
    {hdll ppass_i 0.90} {hdll ppass_i 1.80}
}

# The gated comparisons that make sample runs again, in the library where every mechanism of the
# extraction rings is covered. make runs every comparison above and CI gates the rest through
# the committed reports.
set sample_rings {
    {hd inv_std 0.90} {hd inv_std 1.80}
    {hd npass_i 0.90} {hd npass_i 1.80}
    {hd ppass_i 0.90} {hd ppass_i 1.80}
}

# Least share of the Eq. (6) variance of a gated comparison that a device must carry for make
# sample to run its step and time-step checks again
set sample_check_share 0.01
