# Sensitivity settings

# Central-difference steps: delvto in volts and xl in metres
set steps {vth 0.010 l 1e-9}

# Supply step of the sweep, which runs over the allowed sweep of each ring type
set supply_step 0.1

# Simulator tolerances of the sensitivity decks, tighter than the other ring decks. The far
# inv_1 devices of NPASS-I and PPASS-I move F by only 2 to 5e-4 of F0 over the whole step, which
# the time-step noise of reltol 1e-5 matches; vntol follows, because it binds below reltol times VDD.
set tolerances {reltol 1e-7 vntol 1e-9}

# Stages whose devices are perturbed: only the first where all stages are equal
set perturbed {
    inv_std {1}
    npass_i *
    ppass_i *
}

# Limits in percent: a sensitivity against the one at twice the step, against the one
# at half the maximum time step, stage 1 against stage 4 of an equal-stage ring, and one
# from runs that start from a saved state against the same from the long window
set limits {step 1.0 timestep 1.0 stage 2.0 window 1.0}

# Supply of the single-device DC bench, and the limit in percent on its current shift
# against gm times the step. BSIM4's mobility degradation follows Vth as well as the
# overdrive, which puts the shift of a kit device 15% to 18% beyond gm times the step;
# the limit still fails a factor of 2 (-50% or +100%) and a swapped sign (-200%).
set bench {vdd 1.8 limit 30.0}

# Drain current shift in percent that the kit CDL's sa, sb and sd give an inv_1 device on the
# bench, by model, as direct ngspice runs of the hd inv_1 devices gave it, and the limit in
# percent of each shift's magnitude, which fails half or twice a shift and a swapped sign
set stress_bench {
    shifts {sky130_fd_pr__nfet_01v8 -5.9 sky130_fd_pr__pfet_01v8_hvt 15.7}
    limit 30.0
}
