# ============================================================================
# opamp.toml    op-amp record case for the Rz record rewrite
# ============================================================================
# Copy of the record written by python3 -m overtrim.sizing (make size).
# Lengths in um. Each device is repeated units of w/l with ng fingers.

[opamp]
ibias_ua = 10

# input pair, INN side
[opamp.m1]
type  = "pmos"
w     = 6.8
l     = 1
ng    = 1
units = 20

# input pair, INP side
[opamp.m2]
type  = "pmos"
w     = 6.8
l     = 1
ng    = 1
units = 20

# load mirror diode
[opamp.m3]
type  = "nmos"
w     = 6.25
l     = 3
ng    = 1
units = 2

# load mirror output
[opamp.m4]
type  = "nmos"
w     = 6.25
l     = 3
ng    = 1
units = 2

# tail
[opamp.m5]
type  = "pmos"
w     = 26
l     = 2
ng    = 2
units = 5

# second-stage driver
[opamp.m6]
type  = "nmos"
w     = 11.04
l     = 1
ng    = 2
units = 8

# second-stage source
[opamp.m7]
type  = "pmos"
w     = 26
l     = 2
ng    = 2
units = 53

# bias diode
[opamp.m8]
type  = "pmos"
w     = 26
l     = 2
ng    = 2
units = 1

# Miller capacitor, cap_cmim units
[opamp.cc]
side  = 8
units = 16

# nulling resistor, rppd segments in series (1598 Ohm by the formula at tt)
[opamp.rz]
w        = 1
l        = 3.04
segments = 2
