# Kit variation model

# The kit's own mismatch: the kit-shaped rule with k of 1 and no length sigma
set rule kit
