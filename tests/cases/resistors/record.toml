# ============================================================================
# record.toml    design record for the rppd check cases
# ============================================================================
# rz_array and cc_array repeat designs/primitives.toml, so that the Magic
# netlists beside this file match it.

[rz_array]
primitive  = "rppd_array"
w          = 1.0
l          = 3.04
segments   = 2
connection = "series"

[rz_parallel]
primitive  = "rppd_array"
w          = 2.0
l          = 5.0
segments   = 3
connection = "parallel"

[cc_array]
primitive = "cmim_array"
side      = 8.0
units     = 16
spacing   = 4.48
groups    = 2
