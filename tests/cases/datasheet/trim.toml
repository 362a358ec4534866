# ============================================================================
# trim.toml    small op-amp specification with the trim rows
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
params  = {vos_limit = 300e-6}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 3.0
temp    = 125
res     = "wcs"
cap     = "wcs"
params  = {vos_limit = 300e-6}

[[cell]]
name = "opamp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "trim"
deck = "benches/trim.sp"

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
[[spec]]
name   = "dc_gain"
figure = "loop.gain_db"
min    = 75
unit   = "dB"

[[spec]]
name      = "trimmed_offset"
figure    = "trim.vos_within"
min       = 0.95
samples   = 3
statistic = "mean"
corners   = ["tt", "ss"]
reason    = "two corners are enough for the case"

[[spec]]
name      = "trimmed_offset_ends"
figure    = "trim.vos_within_ends"
min       = 0.95
samples   = 3
statistic = "mean"
corners   = ["tt", "ss"]
reason    = "two corners are enough for the case"

[[spec]]
name    = "trimmed_offset_value"
figure  = "trim.vos_trimmed_uv"
max     = 300
unit    = "uV"
samples = 3
corners = ["tt", "ss"]
reason  = "two corners are enough for the case"
stretch = true

[[spec]]
name    = "trim_msb_step"
figure  = "trim.msb_step"
unit    = "step"
samples = 3
stretch = true

[[spec]]
name      = "untrimmed_offset_sigma"
figure    = "trim.vos_raw_uv"
unit      = "uV"
samples   = 3
statistic = "sigma"
stretch   = true

[[spec]]
name    = "trim_step"
figure  = "trim.step_uv"
unit    = "uV"
samples = 3
corners = ["tt", "ss"]
reason  = "two corners are enough for the case"
stretch = true

[[spec]]
name    = "trim_range_low"
figure  = "trim.range_low_uv"
unit    = "uV"
samples = 3
corners = ["tt", "ss"]
reason  = "two corners are enough for the case"
stretch = true

[[spec]]
name    = "trim_range_high"
figure  = "trim.range_high_uv"
unit    = "uV"
samples = 3
corners = ["tt", "ss"]
reason  = "two corners are enough for the case"
stretch = true

[[spec]]
name    = "trimmed_offset_ends_value"
figure  = "trim.vos_ends_uv"
max     = 300
unit    = "uV"
samples = 3
corners = ["tt", "ss"]
reason  = "two corners are enough for the case"
stretch = true
