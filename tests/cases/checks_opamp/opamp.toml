# ============================================================================
# opamp.toml    small op-amp record for the own checks' tests
# ============================================================================
# Counts fit the cells that tests/test_check_opamp.py draws: four units per
# pair half in two A B B A rows, and a bias array of 1 + 2 + 6 units.
# Lengths in um.

[opamp]
ibias_ua = 10

[opamp.m1]
type  = "pmos"
w     = 2
l     = 1
ng    = 1
units = 4

[opamp.m2]
type  = "pmos"
w     = 2
l     = 1
ng    = 1
units = 4

[opamp.m3]
type  = "nmos"
w     = 2
l     = 3
ng    = 1
units = 2

[opamp.m4]
type  = "nmos"
w     = 2
l     = 3
ng    = 1
units = 2

[opamp.m5]
type  = "pmos"
w     = 2
l     = 2
ng    = 1
units = 2

[opamp.m6]
type  = "nmos"
w     = 2
l     = 1
ng    = 1
units = 2

[opamp.m7]
type  = "pmos"
w     = 2
l     = 2
ng    = 1
units = 6

[opamp.m8]
type  = "pmos"
w     = 2
l     = 2
ng    = 1
units = 1

[opamp.cc]
side  = 8
units = 16

[opamp.rz]
w        = 1
l        = 3.04
segments = 2
