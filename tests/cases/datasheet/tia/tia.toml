# ============================================================================
# tia.toml    small TIA specification for the datasheet tests
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

# ---------------------------------------------------------------------------
# Corners and benches
# ---------------------------------------------------------------------------
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "typ"
cap     = "typ"

[[corner]]
name    = "ss"
process = "ss"
vdd     = 3.0
temp    = 125
res     = "wcs"
cap     = "wcs"

[[cell]]
name = "tia"

[[bench]]
name = "tia_supply"
deck = "benches/tia_supply.sp"

[[bench]]
name = "tia_trim"
deck = "benches/tia_trim.sp"

[[bench]]
name = "tia_step"
deck = "benches/tia_step.sp"

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
[[spec]]
name   = "supply_current"
figure = "tia_supply.idd_ma"
max    = 0.8
unit   = "mA"

[[spec]]
name    = "transimpedance_error"
figure  = "tia_trim.zt_error_pct"
max     = 1
unit    = "%"
stretch = true

[[spec]]
name    = "transimpedance_error_mc"
figure  = "tia_trim.zt_error_pct"
max     = 1
unit    = "%"
samples = 2
stretch = true

[[spec]]
name    = "step_overshoot"
figure  = "tia_step.overshoot_pct"
max     = 10
unit    = "%"
stretch = true

[[spec]]
name    = "transimpedance_drift"
figure  = "tia_trim.zt_drift_pct"
unit    = "%"
stretch = true

[[spec]]
name   = "transimpedance_trimmed"
figure = "tia_trim.zt_error_pct"
max    = 1
unit   = "%"
