# Uniform variation model

# One sigma for each device type and one for the length, each divided by the root of
# a card's fingers
set rule uniform
set sigma_vth {n 0.032 p 0.020}
set sigma_l 1e-9
