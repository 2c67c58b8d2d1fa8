# Kit-like variation model

# The kit's own sigma of one finger of each instance, scaled by k of its type, and one
# sigma for the length, each divided by the root of a card's fingers
set rule kit_shaped
set k {n 1.0 p 1.0}
set sigma_l 1e-9
