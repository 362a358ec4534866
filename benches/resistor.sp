* resistor bench: ratio of the two rppd segments of rz_array
* ===========================================================================
* 50 uA is forced from R0 to R2, which sits at 1 V, so both segments carry
* the same current and the ratio of their voltage drops is the ratio of
* their resistances.

* supply, current and end voltage
VDD  vdd 0 {vdd}
IRZ  0 r0 50u
VR2  r2 0 1.0

* device under test
XDUT r0 r1 r2 0 rz_array

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

op
let r0_ohm = (v(r0) - v(r1)) / 50u
let r1_ohm = (v(r1) - v(r2)) / 50u
let r_total_ohm = r0_ohm + r1_ohm
let ratio_pct = 100 * r0_ohm / r1_ohm
print r0_ohm r1_ohm r_total_ohm
print ratio_pct
.endc

.end
