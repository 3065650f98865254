# ==============================================================================
# garbled.toml    A configuration with a line that is no TOML
# ==============================================================================

include = "tests/cases/mismatch/limits.toml"

[[spec]]
name    = "section_match_mc"
figure  = "ac.f0_ratio"
min     = 0.9
max     1.1
samples = 30
