# ==============================================================================
# statistic.toml    A sampled row judged by its statistic
# ==============================================================================

include = "tests/cases/mismatch/limits.toml"

[[spec]]
name      = "section_match_mc"
figure    = "ac.f0_ratio"
max       = 0.05
statistic = "sigma"
samples   = 30
