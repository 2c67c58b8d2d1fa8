# Supply sweep

# Supplies of each ring, by cell and library, in volts
set supplies {
    inv_1 {
        hd {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
        hdll {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
    }
}

# Ring run settings
set ring {
    stages 7
    startup_periods 3
    measured_periods 5
    window_periods 12
    retries 3
    retry_factor 4
    steps_per_period 200
}
