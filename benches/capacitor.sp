* capacitor bench: ratio of the two halves of cc_array
* ===========================================================================
* The common bottom plate B is driven with 1 V of AC and each half's top
* plate is held at AC ground through an ammeter, so each ammeter reads that
* half's capacitance to B alone, wiring to B included.

* supply, drive and ammeters
VDD  vdd 0 {vdd}
VB   b 0 dc 1.0 ac 1
VT0  t0 0 0
VT1  t1 0 0

* device under test
XDUT t0 t1 b 0 cc_array

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

ac lin 1 1meg 1meg
let c0_pf = mag(i(vt0)) / (2 * pi * 1meg) * 1e12
let c1_pf = mag(i(vt1)) / (2 * pi * 1meg) * 1e12
let c_total_pf = c0_pf + c1_pf
let ratio_pct = 100 * c0_pf / c1_pf
print c0_pf c1_pf c_total_pf
print ratio_pct
.endc

.end
