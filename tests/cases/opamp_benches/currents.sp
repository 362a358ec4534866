* currents case: tail and output-stage unit currents of the follower
* ===========================================================================

* supply, bias and common mode
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VINP  inp 0 1.2

* trim code 16, TRIM4 at VDD
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 vdd 0

* device under test as a follower, with load
XDUT vdd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 opamp
CL   out 0 5p

* start near the follower's operating point, RZ1 and the trim drive's
* nets included, because without them the first Newton step meets a
* singular matrix inside the rppd
.nodeset v(out)=1.2 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95
.nodeset v(xdut.vp)=0.65 v(xdut.vn)=0.65 v(xdut.rd1)=0.65 v(xdut.rd2)=0.65 v(xdut.rd3)=0.65 v(xdut.rd4)=0.65 v(xdut.rd5)=0.65 v(xdut.rd6)=0.65 v(xdut.rd7)=0.65

.control
op
let tail_unit_ua   = @n.xdut.xm5_1.nsg13_hv_pmos[ids] * 1e6
let source_unit_ua = @n.xdut.xm7_1.nsg13_hv_pmos[ids] * 1e6
print tail_unit_ua source_unit_ua
.endc

.end
