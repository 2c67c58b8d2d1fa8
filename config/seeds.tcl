# Seeds

# Kit sigma probe: base seed of the mismatch draws and copies of each device
set kit_sigma {seed 1 samples 200}

# Injected Monte Carlo: sample k draws its deviations under this seed plus k
set montecarlo {seed 1000}
