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

# trim DAC as overtrim.opamp.trim_rule sizes it for these devices, with
# the unit pair and tail lengths cut to the kit's 10 um
# trim DAC, weights[k] unit pairs on TRIM<k>, the benches' code
[opamp.trim]
weights = [1, 2, 4, 8, 16]
code    = 16

# unit pair device, A and B sides
[opamp.trim.aux]
type  = "pmos"
w     = 1.16
l     = 10
ng    = 1
units = 62

# unit pair tail
[opamp.trim.tail]
type  = "pmos"
w     = 1.51
l     = 10
ng    = 1
units = 31

# bias copy through the drive resistor
[opamp.trim.copy]
type  = "pmos"
w     = 1.51
l     = 10
ng    = 1
units = 8

# drive diode
[opamp.trim.diode]
type  = "nmos"
w     = 2
l     = 3
ng    = 1
units = 1

# steering switch
[opamp.trim.switch]
type  = "nmos"
w     = 1
l     = 0.45
ng    = 1
units = 20

# bit inverter, pull-up
[opamp.trim.inv_p]
type  = "pmos"
w     = 2
l     = 0.4
ng    = 1
units = 5

# bit inverter, pull-down
[opamp.trim.inv_n]
type  = "nmos"
w     = 1
l     = 0.45
ng    = 1
units = 5

# drive resistor, rppd segments in series from VP to VN
[opamp.trim.rd]
w        = 1
l        = 11.24
segments = 7
