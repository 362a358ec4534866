# ============================================================================
# opamp.toml    small op-amp specification for the datasheet tests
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
name = "opamp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
[[spec]]
name   = "dc_gain"
figure = "loop.gain_db"
min    = 75
unit   = "dB"

[[spec]]
name   = "gbw"
figure = "loop.ugf_mhz"
min    = 20
unit   = "MHz"

[[spec]]
name   = "supply_current"
figure = "supply.idd_ma"
max    = 0.8
unit   = "mA"

[[spec]]
name    = "dc_gain_mc"
figure  = "loop.gain_db"
min     = 75
unit    = "dB"
samples = 3

[[spec]]
name    = "area"
figure  = "opamp.area_um2"
max     = 30000
unit    = "um2"
stretch = true

[[spec]]
name      = "trimmed_offset"
figure    = "trim.vos_within"
min       = 0.95
samples   = 3
statistic = "mean"
