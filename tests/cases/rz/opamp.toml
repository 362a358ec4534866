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
w     = 7.4
l     = 1
ng    = 1
units = 20

# input pair, INP side
[opamp.m2]
type  = "pmos"
w     = 7.4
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
w     = 10.76
l     = 1
ng    = 2
units = 8

# second-stage source
[opamp.m7]
type  = "pmos"
w     = 26
l     = 2
ng    = 2
units = 61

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

# nulling resistor, rppd segments in series (1624 Ohm by the formula at tt)
[opamp.rz]
w        = 1
l        = 2.89
segments = 2

# trim DAC, weights[k] unit pairs on TRIM<k>, the benches' code
[opamp.trim]
weights = [1, 2, 4, 8, 16]
code    = 16

# unit pair device, A and B sides
[opamp.trim.aux]
type  = "pmos"
w     = 4.99
l     = 5.62
ng    = 1
units = 62

# unit pair tail
[opamp.trim.tail]
type  = "pmos"
w     = 1.56
l     = 4
ng    = 1
units = 31

# bias copy through the drive resistor
[opamp.trim.copy]
type  = "pmos"
w     = 1.56
l     = 4
ng    = 1
units = 3

# drive diode
[opamp.trim.diode]
type  = "nmos"
w     = 6.25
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
l        = 10.48
segments = 8
