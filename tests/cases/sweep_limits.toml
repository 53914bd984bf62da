# ----------------------------------------------------------------------------
# sweep_limits.toml : limits included by sweep_config.toml
# ----------------------------------------------------------------------------

kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {vdd_core = 1.8}

[[spec]]
name    = "trim"
figure  = "trim.error_pct"
max     = 5
unit    = "%"
samples = 20
corners = ["tt", "ss_cold"]

[[spec]]
name    = "trim_drift"
figure  = "trim.drift_pct"
stretch = true
unit    = "%"

[[spec]]
name    = "window"
figure  = "sp.s21_db"
min     = -1.5e1
max     = 20
unit    = "dB"
