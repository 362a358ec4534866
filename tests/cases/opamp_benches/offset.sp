* offset case: input offset of the op-amp with OUT held near VDD/2
* ===========================================================================
* VSHIFT sits in the feedback path as in the loop_cm bench, so the inputs
* are near VINP while OUT stays near VDD/2.

* supply, bias and common mode
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VINP  inp 0 {vcm}

* device under test with the level shift in its feedback
XDUT   vdd 0 inp inn out ibias opamp
VSHIFT inn out {shift}
CL     out 0 5p

* The default reltol can leave OUT some 100 uV from its solution, which is
* the whole offset, so the operating point is solved more tightly.
.option reltol=1e-5

* start near the operating point, RZ1 included, because without it the
* first Newton step meets a singular matrix inside the rppd at some corners
.nodeset v(out)=1.65 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95

.control
op
let offset_uv = (v(inn) - v(inp)) * 1e6
print offset_uv
.endc

.end
