# Seeds

# Kit sigma probe: base seed of the mismatch draws and copies of each device
set kit_sigma {seed 1 samples 200}
