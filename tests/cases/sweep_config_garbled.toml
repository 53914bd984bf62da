# ----------------------------------------------------------------------------
# sweep_config_garbled.toml : configuration with an unclosed string
# ----------------------------------------------------------------------------

[[spec]]
name   = "trim"
figure = "trim.error_pct
max    = 5
