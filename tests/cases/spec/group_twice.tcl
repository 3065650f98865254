# ==============================================================================
# group_twice.tcl    Specification giving a noise target twice
# ==============================================================================

kit     sky130A
vdd     0.6
fc_hz   1000

limits {
    idd_na        8
    fc_tolerance  0.25
    gain_db       -4
    noise_uv      150
    linear_mv     15
    settle_ms     3
}

targets {
    idd_na        6
    fc_tolerance  0.15
    gain_db       -3
    noise_uv      100
    band_hz       3000
    noise_uv      120
}
