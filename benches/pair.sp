* pair bench: input offset of the PMOS common-centroid pair pair_p
* ===========================================================================
* The tail is 50 uA and both drains sit at 0.8 V, near the load mirror's
* gate voltage. The offset is the gate difference that balances the drain
* currents, found on a DC sweep of GA about the common mode of 1.2 V.

* supply, tail and common mode
VDD vdd 0 {vdd}
ITAIL vdd s 50u
VCM gb 0 1.2
VDM ga gb 0

* device under test, drains held through ammeters
XDUT da db ga gb s vdd pair_p
VDA da 0 0.8
VDB db 0 0.8

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

dc vdm -10m 10m 20u
let imbalance = i(vda) - i(vdb)
meas dc vos when imbalance=0
let vos_uv = vos * 1e6
print vos_uv
.endc

.end
