# ----------------------------------------------------------------------------
# sweep_config.toml : configuration read by test_sweeps.tcl
# ----------------------------------------------------------------------------

include = "tests/cases/sweep_limits.toml"

[library]
cells = [
    "lna_core",
    "lna_bias",   # trailing comment
]

[[corner]]
name    = "ss_cold_hv"
process = "ss"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"
params  = {vdd_core = 1.98}

[[spec]]
name   = "mu"
figure = "sp.mu_min"
min    = 1
about  = "stability factor, # not a comment"
