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
