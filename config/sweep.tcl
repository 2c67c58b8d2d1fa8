# Supply sweep

# Supplies of each ring, by cell and library, in volts
set supplies {
    inv_1 {
        hd {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
        hdll {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
    }
    nand2_2 {
        hd {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
        hdll {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
    }
    a21oi_1 {
        hd {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
        hdll {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
    }
    mux2_1 {
        hd {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
        hdll {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
    }
    xor2_1 {
        hd {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
        hdll {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
    }
    buf_8 {
        hd {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
        hdll {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
    }
}

# Ring run settings. Every run of a batched deck after the first starts from the first
# run's state at a crossing, with its own settling, measured and window periods. It settles
# for two periods, because after one the dF/dVth of the far inv_1 nMOS of the hdll NPASS-I
# ring at 0.90 V lay 1.49% from the long window's.
set ring {
    stages 7
    startup_periods 3
    measured_periods 5
    window_periods 12
    retries 3
    retry_factor 4
    steps_per_period 200
    tolerances {reltol 1e-5}
    saved_settling_periods 2
    saved_measured_periods 2
    saved_window_periods 5
}

# Range study at every corner: supplies from high to low, and the period expected
# at the highest supply before any point has been run
set range_study {high 1.95 low 0.80 step 0.05 first_estimate 1e-9}

# Allowed sweep of each extraction ring at tt, lowest and highest supply in volts,
# as the range study measured them (reports/ring_range.md)
set allowed {
    inv_std {hd {0.90 1.80} hdll {0.90 1.80}}
    npass_i {hd {0.90 1.80} hdll {0.90 1.80}}
    ppass_i {hd {0.90 1.80} hdll {0.90 1.80}}
}
