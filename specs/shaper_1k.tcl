# ==============================================================================
# shaper_1k.tcl    Specification of the 1 kHz wake-up shaper
# ==============================================================================

fc_hz           1000
fc_tolerance    0.25
k_min_db        -4
noise_max_uv    150
idd_max_na      8
vdd             0.6
linear_min_mv   15
settle_max_ms   3
