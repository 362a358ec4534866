# ============================================================================
# area.toml    signoff's area of the op-amp layout, alone
# ============================================================================
# signoff reports the area row's figure from the layout's bounding box
# without any bench run, so the search's drawn area is read against it.

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 3.0
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 3.6
temp    = -40

[[cell]]
name       = "opamp"
layout     = "build/gds/opamp.gds"
schematic  = "cells/opamp.spice"
ports      = "VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4"

[[spec]]
name    = "area"
figure  = "opamp.area_um2"
max     = 30000
unit    = "um2"
stretch = true
