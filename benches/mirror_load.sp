* mirror_load bench: NMOS load mirror mirror_n, 1:1, at equal drain voltages
* ===========================================================================

* supply and reference, fed into the diode through an ammeter
VDD  vdd 0 {vdd}
IREF vdd ref 25u
VIN  ref d0 0

* device under test, output held at the diode's voltage through an ammeter
XDUT  d0 d1 0 mirror_n
EHOLD hold 0 d0 0 1
VOUT  hold d1 0

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

op
let drawn = 1
let i_in_ua = i(vin) * 1e6
let i_out_ua = i(vout) * 1e6
let ratio = i_out_ua / i_in_ua / drawn
let ratio_pct = 100 * ratio
let ratio_error_pct = abs(ratio_pct - 100)
print i_in_ua i_out_ua v(d0) v(d1)
print ratio_pct ratio_error_pct
.endc

.end
