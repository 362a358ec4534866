* cmrr bench: common-mode rejection of the op-amp at 10 Hz
* ===========================================================================
* LFB closes the loop from OUT to INN for DC, so OUT settles at VCM 1.2 V
* plus the offset, and CFB holds INN to the source VINN for AC, so the AC loop
* is open. The first AC run moves both inputs by 1, the second drives them
* apart by 0.5 and -0.5, and the ratio of the two gains at 10 Hz is printed.

* supply, bias and inputs
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VINP  inp 0 dc 1.2 ac 1
VINN  drive 0 dc 0 ac 1

* trim code 16, TRIM4 at VDD
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 vdd 0

* device under test and load
XDUT vdd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 opamp
CL   out 0 5p

* DC feedback, AC open
LFB  out inn 1g
CFB  inn drive 1

* start near the follower's operating point, because ngspice finds a
* false one at some temperature and supply ends without it. RZ1 and the
* trim drive's nets from VP to VN are set too, or the first Newton step
* meets a singular matrix inside the rppd. TAIL is left free, because at
* the default reltol a start on it moved the figures at ff by up to 2 %.
.nodeset v(out)=1.2 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95
.nodeset v(xdut.vp)=0.65 v(xdut.vn)=0.65 v(xdut.rd1)=0.65 v(xdut.rd2)=0.65 v(xdut.rd3)=0.65 v(xdut.rd4)=0.65 v(xdut.rd5)=0.65 v(xdut.rd6)=0.65 v(xdut.rd7)=0.65

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

* nets of the block, VSS being ground
set nets = ( vdd inp inn out ibias trim0 trim1 trim2 trim3 trim4 xdut.da xdut.x1 xdut.tail xdut.cz xdut.rz1 xdut.vp xdut.vn xdut.rd1 xdut.rd2 xdut.rd3 xdut.rd4 xdut.rd5 xdut.rd6 xdut.rd7 xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.ga0 xdut.ga1 xdut.ga2 xdut.ga3 xdut.ga4 xdut.gb0 xdut.gb1 xdut.gb2 xdut.gb3 xdut.gb4 xdut.trimb0 xdut.trimb1 xdut.trimb2 xdut.trimb3 xdut.trimb4 )

* operating point
op
let out_v = v(out)
let expected_v = v(inp)

* OUT at its level
let true_point = abs(out_v - expected_v) lt 10m
if true_point eq 0
  echo false operating point with OUT at $&out_v V instead of $&expected_v V
end

* every net of the block within 0.1 V of the rails
let low_v = -0.1
let high_v = v(vdd) + 0.1
foreach net $nets
  * a net missing from the plot keeps this value, so it fails too
  let net_v = 1e30
  let net_v = v($net)
  if not (net_v ge low_v and net_v le high_v)
    echo false operating point with $net at $&net_v V outside $&low_v V to $&high_v V
    let true_point = 0
  end
end

* no figures from a false operating point
if true_point
  * common mode
  ac lin 1 10 10
  set common_run = $curplot
  let acm = mag(v(out))

  * difference
  alter vinp acmag=0.5
  alter vinn acmag=0.5
  alter vinn acphase=180
  ac lin 1 10 10
  let adm = mag(v(out))

  let acm = {$common_run}.acm
  let cmrr_db = db(adm / acm)
  print cmrr_db
end
.endc

.end
