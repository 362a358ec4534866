* mirror bench: PMOS bias mirror mirror_p, 1:5, at equal drain voltages
* ===========================================================================

* supply and reference, drawn out of the diode through an ammeter
VDD  vdd 0 {vdd}
VIN  d0 ref 0
IREF ref 0 10u

* device under test, output held at the diode's voltage through an ammeter
XDUT  d0 d1 vdd mirror_p
EHOLD hold 0 d0 0 1
VOUT  d1 hold 0

.control
op
let drawn = 5
let i_in_ua = i(vin) * 1e6
let i_out_ua = i(vout) * 1e6
let ratio = i_out_ua / i_in_ua / drawn
let ratio_pct = 100 * ratio
let ratio_error_pct = abs(ratio_pct - 100)
print i_in_ua i_out_ua v(d0) v(d1)
print ratio_pct ratio_error_pct
.endc

.end
