# ======================================================================
# signoff.toml  spec rows of a made-up configuration
# ======================================================================
include = "tests/cases/tau/signoff_limits.toml"

[[spec]]
name    = "dfxmh_1_window"
figure  = "tau_dfxmh_1.window_ps"
stretch = true
unit    = "ps"

[[spec]]
name    = "sync2_1_window"
figure  = "tau_sync2_1.window_ps"
stretch = true
unit    = "ps"
