* tia supply bench: supply current at zero photocurrent
* ===========================================================================
* The supply current includes the 10 uA of IBIAS and the gain inverters.
* GAIN is held at code 16, the middle of the range.

* supply, bias and reference
VDD   vdd 0 {vdd}
IBIAS ibias 0 10u
VREF  vref 0 0.5

* offset trim code 16, TRIM4 at VDD
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 vdd 0

* gain code 16, GAIN4 at VDD
VGAIN0 gain0 0 0
VGAIN1 gain1 0 0
VGAIN2 gain2 0 0
VGAIN3 gain3 0 0
VGAIN4 gain4 vdd 0

* photodiode, cathode on IN, dark
IPD in 0 0
CPD in 0 10p

* device under test
XDUT vdd 0 in vref out ibias trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 tia

* start near the operating point, on nets that extraction keeps
.nodeset v(out)=0.5 v(xdut.xa.x1)=0.95 v(xdut.xa.cz)=0.95 v(xdut.xa.da)=0.95 v(xdut.xa.vp)=0.65 v(xdut.xa.vn)=0.65

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

* nets of the block, VSS being ground
* The inner nets of a resistor string lie between its two ends at DC, so
* only the ends are listed. Their names follow the records' segment counts
* and weights, and the netlist extracted from the TIA's layout keeps none
* of the op-amp's (RZ1, RD1 to RD7).
set nets = ( vdd in vref out ibias trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 xdut.tg1 xdut.tg2 xdut.tg3 xdut.tg4 xdut.tf xdut.gb0 xdut.gb1 xdut.gb2 xdut.gb3 xdut.gb4 xdut.xa.da xdut.xa.x1 xdut.xa.tail xdut.xa.cz xdut.xa.vp xdut.xa.vn xdut.xa.s0 xdut.xa.s1 xdut.xa.s2 xdut.xa.s3 xdut.xa.s4 xdut.xa.ga0 xdut.xa.ga1 xdut.xa.ga2 xdut.xa.ga3 xdut.xa.ga4 xdut.xa.gb0 xdut.xa.gb1 xdut.xa.gb2 xdut.xa.gb3 xdut.xa.gb4 xdut.xa.trimb0 xdut.xa.trimb1 xdut.xa.trimb2 xdut.xa.trimb3 xdut.xa.trimb4 )

* operating point
op
let in_v = v(in)
let expected_v = v(vref)

* IN held at VREF
let true_point = abs(in_v - expected_v) lt 10m
if true_point eq 0
  echo false operating point with IN at $&in_v V instead of $&expected_v V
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
  let idd_ma = -i(vdd) * 1e3
  print idd_ma
end
.endc

.end
