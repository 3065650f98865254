# ==============================================================================
# limits.toml    Sampled rows of the mismatch report cases
# ==============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.6
temp    = 27
params  = {ptat = 1.0}

[[spec]]
name   = "input_noise"
figure = "noise.vin_uvrms"
max    = 150
unit   = "uV"

[[spec]]
name    = "supply_current_mc"
figure  = "ac.idd_na"
max     = 8
unit    = "nA"
samples = 30

[[spec]]
name    = "centre_frequency_mc"
figure  = "ac.fc_hz"
min     = 750
max     = 1250
unit    = "Hz"
samples = 30

[[spec]]
name    = "midband_gain_mc"
figure  = "ac.k_db"
min     = -4
unit    = "dB"
samples = 30

[[spec]]
name    = "start_up_mc"
figure  = "startup.t_settle_ms"
max     = 3
unit    = "ms"
samples = 30
