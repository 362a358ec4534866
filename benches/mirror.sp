* mirror bench: PMOS bias mirror mirror_p, 1:7:35, at equal drain voltages
* ===========================================================================
* D1 (M5, 7 units) and D2 (M7, 35 units) are read against the diode D0 (M8),
* both outputs held at the diode's voltage. ratio_error_pct is printed once
* for each output, D1 first, and every value printed is judged. A sigma
* needs one value a run, so ratio_pct is printed once, as the ratio of the
* output further from its drawn value in that run. ratio1_pct and
* ratio2_pct are each output's own.
* The drawn counts are those of designs/primitives.toml, held equal to it
* by tests/test_benches.py.

* supply and reference, drawn out of the diode through an ammeter
VDD  vdd 0 {vdd}
VIN  d0 ref 0
IREF ref 0 10u

* device under test, outputs held at the diode's voltage through ammeters
XDUT  d0 d1 d2 vdd mirror_p
EHOLD hold 0 d0 0 1
VOUT1 d1 hold 0
VOUT2 d2 hold 0

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

op
let drawn1 = 7
let drawn2 = 35
let i_in_ua = i(vin) * 1e6
let i_out1_ua = i(vout1) * 1e6
let i_out2_ua = i(vout2) * 1e6
let ratio1_pct = 100 * i_out1_ua / i_in_ua / drawn1
let ratio2_pct = 100 * i_out2_ua / i_in_ua / drawn2
print i_in_ua i_out1_ua i_out2_ua v(d0) v(d1) v(d2)
print ratio1_pct ratio2_pct

* each output's error
let ratio_error_pct = abs(ratio1_pct - 100)
print ratio_error_pct
let ratio_error_pct = abs(ratio2_pct - 100)
print ratio_error_pct

* the output further from its drawn ratio
if abs(ratio1_pct - 100) > abs(ratio2_pct - 100)
  let ratio_pct = ratio1_pct
else
  let ratio_pct = ratio2_pct
end
print ratio_pct
.endc

.end
