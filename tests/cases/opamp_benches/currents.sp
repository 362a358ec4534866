* currents case: tail and output-stage unit currents of the follower
* ===========================================================================

* supply, bias and common mode
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VINP  inp 0 1.2

* device under test as a follower, with load
XDUT vdd 0 inp out out ibias opamp
CL   out 0 5p

* start near the follower's operating point, RZ1 included, because
* without it the first Newton step meets a singular matrix inside the rppd
.nodeset v(out)=1.2 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95

.control
op
let tail_unit_ua   = @n.xdut.xm5_1.nsg13_hv_pmos[ids] * 1e6
let source_unit_ua = @n.xdut.xm7_1.nsg13_hv_pmos[ids] * 1e6
print tail_unit_ua source_unit_ua
.endc

.end
