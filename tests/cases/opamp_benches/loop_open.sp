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

* device under test and load
XDUT vdd 0 inp inn out ibias opamp
CL   out 0 5p

* DC feedback, AC drive
LFB  out inn 1g
CIN  inn drive 1

* start near the follower's operating point, RZ1 included, because
* without it the first Newton step meets a singular matrix inside the rppd
.nodeset v(out)=1.2 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95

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
