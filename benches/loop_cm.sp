* loop_cm bench: loop gain and offset shift at both common-mode ends
* ===========================================================================
* The loop of the loop bench, with VSHIFT in the feedback path outside the
* probe. VSHIFT is set to VCM - VDD/2, so INN sits at VCM while OUT stays at
* VDD/2, and the AC loop is unchanged. The offset V(INN) - V(INP) is taken
* at VCM 1.2 V first. Each end, 0.2 V and VDD - 1.4 V, then prints the loop
* figures and the magnitude of its offset's change from 1.2 V, so every
* name is printed twice, once per end.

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

* device under test and load
XDUT vdd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 opamp
CL   out 0 5p

* loop break between OUT and INN, level shift outside the probe
VPROBE fb out dc 0 ac 1
IPROBE 0 fb dc 0 ac 0
VSHIFT inn fb 0

* offsets of a few uV need tighter tolerances than ngspice's defaults
.option reltol=1e-5 vntol=1e-9

* start near the follower's operating point, because ngspice finds a
* false one at some temperature and supply ends without it. RZ1 and the
* trim drive's nets from VP to VN are set too, or the first Newton step
* meets a singular matrix inside the rppd. TAIL is left free, because at
* the default reltol a start on it moved the figures at ff by up to 2 %.
.nodeset v(out)=1.65 v(xdut.x1)=0.95 v(xdut.rz1)=0.95 v(xdut.cz)=0.95 v(xdut.da)=0.95
.nodeset v(xdut.vp)=0.65 v(xdut.vn)=0.65 v(xdut.rd1)=0.65 v(xdut.rd2)=0.65 v(xdut.rd3)=0.65 v(xdut.rd4)=0.65 v(xdut.rd5)=0.65 v(xdut.rd6)=0.65 v(xdut.rd7)=0.65

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

* nets of the block, VSS being ground
set nets = ( vdd inp inn out ibias trim0 trim1 trim2 trim3 trim4 xdut.da xdut.x1 xdut.tail xdut.cz xdut.rz1 xdut.vp xdut.vn xdut.rd1 xdut.rd2 xdut.rd3 xdut.rd4 xdut.rd5 xdut.rd6 xdut.rd7 xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.ga0 xdut.ga1 xdut.ga2 xdut.ga3 xdut.ga4 xdut.gb0 xdut.gb1 xdut.gb2 xdut.gb3 xdut.gb4 xdut.trimb0 xdut.trimb1 xdut.trimb2 xdut.trimb3 xdut.trimb4 )

* offset at 1.2 V
let shift = 1.2 - @vdd[dc] / 2
alter vshift dc = shift
op
set middle_run = $curplot
let offset = v(inn) - v(inp)
let out_v = v(out)
let expected_v = @vdd[dc] / 2

* OUT at its level
let true_point = abs(out_v - expected_v) lt 10m
if true_point eq 0
  echo false operating point at VCM 1.2 V with OUT at $&out_v V instead of $&expected_v V
end

* every net of the block within 0.1 V of the rails
let low_v = -0.1
let high_v = v(vdd) + 0.1
foreach net $nets
  * a net missing from the plot keeps this value, so it fails too
  let net_v = 1e30
  let net_v = v($net)
  if not (net_v ge low_v and net_v le high_v)
    echo false operating point at VCM 1.2 V with $net at $&net_v V outside $&low_v V to $&high_v V
    let true_point = 0
  end
end

* no figures from a false operating point, in the middle or at an end
if true_point
  let high = @vdd[dc] - 1.4
  foreach vcm 0.2 $&high
    * offset at this end
    alter vinp dc = $vcm
    let shift = $vcm - @vdd[dc] / 2
    alter vshift dc = shift
    op
    let out_v = v(out)
    let expected_v = @vdd[dc] / 2

    * OUT and every net of the block, as in the middle
    let true_point = abs(out_v - expected_v) lt 10m
    if true_point eq 0
      echo false operating point at VCM $vcm V with OUT at $&out_v V instead of $&expected_v V
    end
    let low_v = -0.1
    let high_v = v(vdd) + 0.1
    foreach net $nets
      let net_v = 1e30
      let net_v = v($net)
      if not (net_v ge low_v and net_v le high_v)
        echo false operating point at VCM $vcm V with $net at $&net_v V outside $&low_v V to $&high_v V
        let true_point = 0
      end
    end

    if true_point
      let offset = v(inn) - v(inp)
      let vos_shift_uv = abs(offset - {$middle_run}.offset) * 1e6
      print vos_shift_uv

      * voltage injection
      alter vprobe acmag=1
      alter iprobe acmag=0
      ac dec 50 1 10g
      set voltage_run = $curplot
      let b = -i(vprobe)
      let d = v(fb)

      * current injection
      alter vprobe acmag=0
      alter iprobe acmag=1
      ac dec 50 1 10g
      let a = -i(vprobe)
      let c = v(fb)

      * Tian's formula, a and b the currents into FB through the probe, c and d its voltages
      let b = {$voltage_run}.b
      let d = {$voltage_run}.d
      let loop = (2*(a*d - b*c) - a + d) / (2*(b*c - a*d) + a - d + 1)
      let loop_db = db(loop)
      let loop_deg = 180/pi * cph(loop)

      * gain at 1 Hz, crossing and margin
      let gain_db = loop_db[0]
      meas ac crossing_hz when loop_db=0 fall=1
      meas ac crossing_deg find loop_deg at=crossing_hz
      let ugf_mhz = crossing_hz / 1e6
      let pm_deg = 180 + crossing_deg
      print gain_db ugf_mhz pm_deg
    end
  end
end
.endc

.end
