# ======================================================================
# signoff_limits.toml  locked part of a made-up configuration
# ======================================================================
kind = "cells"

[[spec]]
name   = "dfxmh_1_tau_ratio"
figure = "tau_dfxmh_1.tau_ratio"
max    = 0.7

[[spec]]
name   = "sync2_1_clock_rule"
figure = "tau_sync2_1.clock_rule_pct"
max    = 5
unit   = "%"
