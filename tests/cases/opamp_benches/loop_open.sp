* loop_open case: follower loop gain with the loop opened by an inductor
* ===========================================================================
* LFB closes the follower for DC, and CIN drives INN for AC while LFB keeps
* the loop open, so the loop gain is -V(OUT)/V(INN). OUT does not see the
* gate capacitance of INN here, unlike in the loop bench.

* supply, bias and common mode
VDD    vdd 0 {vdd}
IBIAS  ibias 0 10u
VINP   inp 0 1.2
VDRIVE drive 0 dc 0 ac 1

* trim code 16, TRIM4 at VDD
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 vdd 0

* device under test and load
XDUT vdd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 opamp
CL   out 0 5p

* DC feedback, AC drive
LFB  out inn 1g
CIN  inn drive 1

* start near the follower's operating point, RZ1 and the trim drive's
* nets included, because without them the first Newton step meets a
* singular matrix inside the rppd
.nodeset v(out)=1.2 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95
.nodeset v(xdut.vp)=0.65 v(xdut.vn)=0.65 v(xdut.rd1)=0.65 v(xdut.rd2)=0.65 v(xdut.rd3)=0.65 v(xdut.rd4)=0.65 v(xdut.rd5)=0.65 v(xdut.rd6)=0.65 v(xdut.rd7)=0.65

.control
ac dec 50 1 10g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi * cph(loop)

* gain at 1 Hz, crossing and margin
let gain_db = loop_db[0]
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=crossing_hz
let ugf_mhz = crossing_hz / 1e6
let pm_deg = 180 + crossing_deg
print gain_db ugf_mhz pm_deg
.endc

.end
