# ==============================================================================
# shaper.toml    Configuration of the mismatch report cases
# ==============================================================================

include = "tests/cases/mismatch/limits.toml"
name    = "shaper"

[library]
cells = ["shaper",
         "section1"]

[[bench]]
name = "ac"
deck = "build/benches/ac.sp"

[[bench]]
name = "noise"
deck = "build/benches/noise.sp"

[[spec]]
name    = "section_match_mc"
figure  = "ac.f0_ratio"
min     = 0.9
max     = 1.1
samples = 30    # the project's own row
about   = "centre frequency of section 2 over that of section 1"
