* offset case: input offset of the op-amp with OUT held near VDD/2
* ===========================================================================
* VSHIFT sits in the feedback path as in the loop_cm bench, so the inputs
* are near VINP while OUT stays near VDD/2.

* supply, bias and common mode
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VINP  inp 0 {vcm}

* trim code 16, TRIM4 at VDD
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 vdd 0

* device under test with the level shift in its feedback
XDUT   vdd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 opamp
VSHIFT inn out {shift}
CL     out 0 5p

* The default reltol can leave OUT some 100 uV from its solution, which is
* the whole offset, so the operating point is solved more tightly.
.option reltol=1e-5

* start near the operating point, RZ1 and the trim drive's nets included,
* because without them the first Newton step meets a singular matrix
* inside the rppd at some corners
.nodeset v(out)=1.65 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95
.nodeset v(xdut.vp)=0.65 v(xdut.vn)=0.65 v(xdut.rd1)=0.65 v(xdut.rd2)=0.65 v(xdut.rd3)=0.65 v(xdut.rd4)=0.65 v(xdut.rd5)=0.65 v(xdut.rd6)=0.65 v(xdut.rd7)=0.65

.control
op
let offset_uv = (v(inn) - v(inp)) * 1e6
print offset_uv
.endc

.end
