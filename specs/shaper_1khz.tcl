# ==============================================================================
# shaper_1khz.tcl    Specification of the 1 kHz wake-up shaper
# ==============================================================================

kit     sky130A
vdd     0.6
fc_hz   1000

# Specification limits
limits {
    # Most
    idd_na        8
    noise_uv      150
    settle_ms     3

    # Least
    gain_db       -4
    linear_mv     15

    # Fraction of fc_hz either side
    fc_tolerance  0.25
}

# Design targets
targets {
    # Most
    idd_na        6
    noise_uv      100

    # Widest -3 dB band of the cascade
    band_hz       3000

    # Least
    gain_db       -3

    # Fraction of fc_hz either side
    fc_tolerance  0.15
}
